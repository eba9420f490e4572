# ----------------------------------------------------------------------------
# test_pattern.py : tests of the checkerboard pattern and its figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from moiret import MeasureError, pattern
from moiret.waves import Waves

VDD = 1.8
STEP = 10e-12
Q_DELAY = 2.0e-9
READ_AMPS = 1e-3
IDLE_AMPS = 1e-4


# ----------------------------------------------------------------------------
# Ideal macro
# ----------------------------------------------------------------------------

def ideal_run(q_delay=Q_DELAY, wrong_read=None, stray_row=None, stray_volts=0.3):
    """Waveforms of a macro that does exactly what the pattern expects.

    Q takes each read word q_delay after its rising edge. The supply draws
    READ_AMPS through the first nanosecond of a read cycle and IDLE_AMPS
    otherwise. A read listed in wrong_read returns its word inverted, and
    stray_row lifts that word line to stray_volts in the first cycle.
    """
    sequence = pattern.cycles()
    t = np.arange(0.0, pattern.stop_time(), STEP)
    clock = np.zeros_like(t)
    current = np.full_like(t, -IDLE_AMPS)
    bits = np.zeros((pattern.BITS, t.size))
    lines = np.zeros((pattern.WORDS, t.size))

    for index, cycle in enumerate(sequence):
        edge = pattern.edge_time(index)
        clock[(t >= edge) & (t < edge + pattern.PERIOD / 2)] = VDD
        lines[cycle.address, (t >= edge + 1e-9) & (t < edge + 2e-9)] = VDD
        if not cycle.read:
            continue
        current[(t >= edge) & (t < edge + 1e-9)] = -READ_AMPS
        word = cycle.data
        if wrong_read is not None and index == wrong_read:
            word = tuple(1 - bit for bit in word)
        start = t >= edge + q_delay
        for bit in range(pattern.BITS):
            bits[bit, start] = VDD * word[bit]

    if stray_row is not None:
        edge = pattern.edge_time(0)
        lines[stray_row, (t >= edge + 1e-9) & (t < edge + 2e-9)] = stray_volts

    columns = {"time": t, "v(clk)": clock, "i(vdd)": current}
    for bit in range(pattern.BITS):
        columns[f"v(q{bit})"] = bits[bit]
    for row in range(pattern.WORDS):
        columns[f"v(xmacro.wl{row})"] = lines[row]
    return Waves("ideal", columns)


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def test_checkerboard_and_inverse():
    assert pattern.checkerboard(0)[:4] == (0, 1, 0, 1)
    assert pattern.checkerboard(1)[:4] == (1, 0, 1, 0)
    assert pattern.checkerboard(0, inverse=True)[:4] == (1, 0, 1, 0)


def test_sequence_order():
    sequence = pattern.cycles()
    assert len(sequence) == 64
    assert [cycle.address for cycle in sequence[16:32]] == list(range(16))
    assert [cycle.address for cycle in sequence[48:64]] == list(reversed(range(16)))
    assert all(cycle.write for cycle in sequence[:16] + sequence[32:48])
    assert not any(cycle.write for cycle in sequence[16:32] + sequence[48:64])


def test_every_read_moves_every_bit():
    held = None
    for cycle in pattern.cycles():
        if not cycle.read:
            continue
        if held is not None:
            assert all(a != b for a, b in zip(held, cycle.data))
        held = cycle.data


def test_read_after_all_address_bits_change():
    addresses = [cycle.address for cycle in pattern.cycles() if cycle.read]
    assert any((a ^ b) == 0b1111 for a, b in zip(addresses, addresses[1:]))


def test_stimulus_has_every_input_through_source_resistance():
    text = pattern.stimulus()
    for name in ["clk", "ce", "we", "a0", "a3", "d0", "d15"]:
        assert f"R{name.upper()} {name}_src {name} 1000" in text
    assert text.count("CQ") == 16


def test_initial_conditions_are_inverse_checkerboard():
    text = pattern.initial_conditions()
    assert ".ic v(xmacro.xcol0.xcell0.q)={vdd} v(xmacro.xcol0.xcell0.qb)=0" in text
    assert ".ic v(xmacro.xcol0.xcell1.q)=0 v(xmacro.xcol0.xcell1.qb)={vdd}" in text


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_ideal_macro_has_no_errors():
    assert pattern.bit_errors(ideal_run(), VDD) == 0


def test_one_wrong_read_counts_every_bit():
    third_read = 18
    assert pattern.bit_errors(ideal_run(wrong_read=third_read), VDD) == 16


def test_access_time_known():
    times = pattern.access_times(ideal_run(), VDD)
    assert len(times) == 32
    assert max(times) == pytest.approx(Q_DELAY, abs=2 * STEP)


def test_access_time_follows_delay():
    slow = max(pattern.access_times(ideal_run(q_delay=2 * Q_DELAY), VDD))
    assert slow == pytest.approx(2 * Q_DELAY, abs=2 * STEP)


def test_read_energy_known():
    energies = pattern.read_energies(ideal_run(), VDD)
    expected = VDD * (READ_AMPS * 1e-9 + IDLE_AMPS * (pattern.PERIOD - 1e-9))
    assert np.mean(energies) == pytest.approx(expected, rel=0.01)
    assert all(energy > 0 for energy in energies)


def test_unselected_word_line_peak():
    assert pattern.unselected_word_line_peak(ideal_run()) == 0
    assert pattern.unselected_word_line_peak(ideal_run(stray_row=5)) == pytest.approx(0.3)


def test_selected_word_line_is_not_counted():
    assert pattern.unselected_word_line_peak(ideal_run(stray_row=0, stray_volts=1.0)) == 0


def test_missing_signal_fails():
    run = ideal_run()
    del run["v(q7)"]
    with pytest.raises(MeasureError, match="v\\(q7\\)"):
        pattern.bit_errors(run, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pattern.txt"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        pattern.figures(path, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pattern.figures(tmp_path / "pattern.txt", VDD)
