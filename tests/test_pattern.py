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

def ideal_run(q_delay=Q_DELAY, wrong_read=None, stray_row=None, stray_volts=0.3, idle_flip=None,
              slow_read=None, runts=()):
    """Waveforms of a macro that does exactly what the pattern expects.

    Q takes each read word q_delay after its rising edge. The supply draws
    READ_AMPS through the first nanosecond of a read cycle and IDLE_AMPS
    otherwise. A read listed in wrong_read returns its word inverted,
    stray_row lifts that word line to stray_volts in the first cycle, and
    idle_flip inverts Q in the middle of that cycle, and the read listed in
    slow_read gives its Q 0.5 ns late. CLKW falls through the low phase
    before each write; each (cycle, volts) of runts pulls it down by volts
    for 0.2 ns, 0.2 ns after the clock falls before that cycle.
    """
    sequence = pattern.cycles()
    t = np.arange(0.0, pattern.stop_time(), STEP)
    clock = np.zeros_like(t)
    current = np.full_like(t, -IDLE_AMPS)
    bits = np.zeros((pattern.BITS, t.size))
    lines = np.zeros((pattern.WORDS, t.size))
    control = {name: np.zeros_like(t) for name in ("start", "wlen", "dly", "sae")}
    gated = np.full_like(t, VDD)

    for index, cycle in enumerate(sequence):
        edge = pattern.edge_time(index)
        clock[(t >= edge) & (t < edge + pattern.PERIOD / 2)] = VDD
        if cycle.enable and cycle.write:
            gated[(t >= edge - pattern.PERIOD / 2 + 0.2e-9) & (t < edge)] = 0.0
        if cycle.enable:
            lines[cycle.address] += word_line(t, edge)
        if not cycle.read:
            continue
        for name, (rise, fall) in EVENTS.items():
            control[name][(t >= edge + rise) & (t < edge + fall)] = VDD
        current[(t >= edge) & (t < edge + 1e-9)] = -READ_AMPS
        word = cycle.data
        if wrong_read is not None and index == wrong_read:
            word = tuple(1 - bit for bit in word)
        start = t >= edge + q_delay + (0.5e-9 if index == slow_read else 0.0)
        for bit in range(pattern.BITS):
            bits[bit, start] = VDD * word[bit]

    if stray_row is not None:
        edge = pattern.edge_time(0)
        lines[stray_row, (t >= edge + 1e-9) & (t < edge + 2e-9)] = stray_volts
    if idle_flip is not None:
        middle = pattern.edge_time(idle_flip) + pattern.PERIOD / 2
        bits[:, t >= middle] = VDD - bits[:, t >= middle]

    for index, volts in runts:
        fall = pattern.edge_time(index) - pattern.PERIOD / 2
        gated[(t >= fall + 0.2e-9) & (t < fall + 0.4e-9)] -= volts

    columns = {"time": t, "v(clk)": clock, "i(vdd)": current, "v(xmacro.clkw)": gated}
    for bit in range(pattern.BITS):
        columns[f"v(q{bit})"] = bits[bit]
    for row in range(pattern.WORDS):
        columns[f"v(xmacro.wl{row})"] = lines[row]
    for name, wave in control.items():
        columns[f"v(xmacro.{name})"] = wave
    return Waves("ideal", columns)


# Control edges of a read after its clock edge (rise, fall), and a word line
# that ramps up in WL_RAMP from WL_UP and down from WL_DOWN.
EVENTS = {"start": (0.5e-9, 3e-9), "wlen": (0.7e-9, 1.7e-9), "dly": (1.6e-9, 3e-9), "sae": (1.8e-9, 3e-9)}
WL_UP = 0.8e-9
WL_DOWN = 1.8e-9
WL_RAMP = 100e-12


def word_line(t, edge):
    times = edge + np.array([WL_UP - WL_RAMP / 2, WL_UP + WL_RAMP / 2,
                             WL_DOWN - WL_RAMP / 2, WL_DOWN + WL_RAMP / 2])
    return np.interp(t, times, [0.0, VDD, VDD, 0.0], left=0.0, right=0.0)


def with_bitlines(run, level=VDD - 0.1, droop=0.3, deep=(), flat_read=None):
    """The run with the bitline pairs of the saved columns.

    In each read, the line that reads low falls by droop from the word line's
    50% rise to its 50% fall, and the other rises by 0.1 V. deep lists
    (cycle, column, volts) of deeper reads. A write pulls its low line to
    ground. Both lines are back at level by 3 ns after the edge. The read
    cycle flat_read has its word line held low.
    """
    t = run["time"]
    lines = {name: np.full_like(t, level) for name in pattern.bitline_vectors()}
    deeper = {(cycle, column): volts for cycle, column, volts in deep}
    for index, cycle in enumerate(pattern.cycles()):
        if not cycle.enable:
            continue
        edge = pattern.edge_time(index)
        times = edge + np.array([WL_UP, WL_DOWN, 2.5e-9, 3e-9])
        shape = np.interp(t, times, [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)
        for column in pattern.DROOP_COLUMNS:
            low, high = pattern.bitline_vectors([column])
            if cycle.data[column]:
                low, high = high, low
            fall = level if cycle.write else deeper.get((index, column), droop)
            lines[low] = lines[low] - fall * shape
            if cycle.read:
                lines[high] = lines[high] + 0.1 * shape
    columns = dict(run)
    columns.update(lines)
    if flat_read is not None:
        row = pattern.cycles()[flat_read].address
        edge = pattern.edge_time(flat_read)
        inside = (t >= edge) & (t < edge + pattern.PERIOD)
        columns[f"v(xmacro.wl{row})"] = np.where(inside, 0.0, run[f"v(xmacro.wl{row})"])
    return Waves("bitlines", columns)


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def test_checkerboard_and_inverse():
    assert pattern.checkerboard(0)[:4] == (0, 1, 0, 1)
    assert pattern.checkerboard(1)[:4] == (1, 0, 1, 0)
    assert pattern.checkerboard(0, inverse=True)[:4] == (1, 0, 1, 0)


def test_sequence_order():
    sequence = pattern.cycles()
    assert len(sequence) == 69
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


def test_idle_cycles_change_address_data_and_write_enable():
    idle = [index for index, cycle in enumerate(pattern.cycles()) if not cycle.enable]
    assert len(idle) == 3
    sequence = pattern.cycles()
    for index in idle:
        before = sequence[index - 1]
        assert sequence[index].address != before.address
        assert sequence[index].data != before.data
    assert {sequence[index].write for index in idle} == {0, 1}


def test_closing_write_is_read_back_and_moves_every_bit():
    sequence = pattern.cycles()
    write, read = sequence[-3], sequence[-2]
    assert write.enable and write.write and read.read
    assert write.address == read.address and write.data == read.data
    held = sequence[63].data
    assert all(a != b for a, b in zip(held, read.data))


def test_q_expected_unchanged_through_idle_and_write():
    expected = pattern.expected_q()
    assert expected[64] == expected[65] == expected[66] == expected[63]
    assert expected[67] == pattern.cycles()[67].data
    assert expected[68] == expected[67]


def test_read_after_all_address_bits_change():
    addresses = [cycle.address for cycle in pattern.cycles() if cycle.read]
    assert any((a ^ b) == 0b1111 for a, b in zip(addresses, addresses[1:]))


TABLE_HEADER = "# Generated by make timing; do not edit.\ncorner,deck,figure,value,unit\n"


def timing_table(tmp_path, setups=None, holds=None, corners=("tt", "ss_cold"), extra=""):
    """A timing table with the given setup and hold times in ps (A, D, WE, CE)."""
    setups = setups or {"a": -80.0, "d": -210.0, "we": 200.0, "ce": 190.0}
    holds = holds or {"a": 120.0, "d": 380.0, "we": 110.0, "ce": 120.0}
    lines = [TABLE_HEADER]
    for corner in corners:
        lines.append(f"{corner},phases,low_phase_ps,2200,ps\n")
        for pin in pattern.PINS:
            lines.append(f"{corner},timing,{pin}_setup_ps,{setups[pin]},ps\n")
            lines.append(f"{corner},timing,{pin}_hold_ps,{holds[pin]},ps\n")
        lines.append(f"{corner},timing,status,done,\n")
    path = tmp_path / "timing.csv"
    path.write_text("".join(lines) + extra)
    return path


def edge_between(text, name, start, stop):
    """Start of the one edge of a pin's PWL that begins inside [start, stop)."""
    line = next(line for line in text.splitlines() if line.startswith(f"V{name.upper()} "))
    words = line.split("PWL(")[1].rstrip(")").split()
    times = [float(word[:-1]) * 1e-9 for word in words[0::2]]
    levels = words[1::2]
    changes = [times[k] for k in range(1, len(times) - 1, 2)
               if levels[k] != levels[k + 1] and start <= times[k] < stop]
    assert len(changes) == 1, changes
    return changes[0]


def around(index):
    """Half a period either side of a cycle's rising edge."""
    edge = pattern.edge_time(index)
    return edge - pattern.PERIOD / 2, edge + pattern.PERIOD / 2


def test_timing_table_reads_setups_and_holds(tmp_path):
    table = pattern.read_timing_table(timing_table(tmp_path))
    assert table["tt"]["we_setup_ps"] == pytest.approx(200e-12)
    assert table["ss_cold"]["d_hold_ps"] == pytest.approx(380e-12)
    assert "low_phase_ps" not in table["tt"]


def test_timing_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        pattern.read_timing_table(tmp_path / "absent.csv")
    with pytest.raises(MeasureError, match="not a number"):
        pattern.read_timing_table(timing_table(tmp_path, extra="tt,timing,we_setup_ps,fast,ps\n"))
    with pytest.raises(MeasureError, match="fields"):
        pattern.read_timing_table(timing_table(tmp_path, extra="tt,timing,we_setup_ps\n"))
    path = timing_table(tmp_path)
    path.write_text(path.read_text().replace("tt,timing,ce_hold_ps,120.0,ps\n", ""))
    with pytest.raises(MeasureError, match="tt has no ce_hold_ps"):
        pattern.read_timing_table(path)
    path.write_text("corner,deck\n")
    with pytest.raises(MeasureError, match="header"):
        pattern.read_timing_table(path)
    path.write_text("# Generated by make timing; do not edit.\n")
    with pytest.raises(MeasureError, match="no setup or hold figure"):
        pattern.read_timing_table(path)


def test_setup_stimulus_places_each_pin_at_its_setup(tmp_path):
    times = pattern.setup_change_times(pattern.read_timing_table(timing_table(tmp_path)))
    text = pattern.stimulus(times)
    first_write_after_read = 32
    edge = pattern.edge_time(first_write_after_read)
    # WE rises 200 ps plus the margin before the edge, D changes after it
    window = around(first_write_after_read)
    assert edge_between(text, "we", *window) == pytest.approx(edge - 215e-12, abs=1e-13)
    assert edge_between(text, "d0", *window) == pytest.approx(edge + 195e-12, abs=1e-13)
    assert edge_between(text, "a0", *around(1)) == pytest.approx(pattern.edge_time(1) + 65e-12, abs=1e-13)


def test_setup_stimulus_needs_its_corner(tmp_path):
    table = pattern.read_timing_table(timing_table(tmp_path, corners=("ss_cold",)))
    with pytest.raises(MeasureError, match="no corner tt"):
        pattern.setup_change_times(table)


def test_controller_stimulus_launches_after_the_edge(tmp_path):
    times = pattern.controller_change_times(pattern.read_timing_table(timing_table(tmp_path)))
    text = pattern.stimulus(times)
    for name, index in (("we", 32), ("d15", 32), ("a0", 33), ("ce", 64)):
        start, stop = pattern.edge_time(index - 1), pattern.edge_time(index)
        assert edge_between(text, name, start, stop) == pytest.approx(start + pattern.LAUNCH, abs=1e-13)


@pytest.mark.parametrize("pin", ["d", "we"])
def test_controller_launch_inside_a_hold_fails(tmp_path, pin):
    holds = {"a": 120.0, "d": 380.0, "we": 110.0, "ce": 120.0}
    holds[pin] = 490.0
    table = pattern.read_timing_table(timing_table(tmp_path, holds=holds))
    with pytest.raises(MeasureError, match=f"{pin}_hold_ps"):
        pattern.controller_change_times(table)


def test_writes_after_reads_and_idle_cycles_carry_new_data():
    sequence = pattern.cycles()
    registers = None
    checked = 0
    for before, cycle in zip(sequence, sequence[1:]):
        if cycle.write and cycle.enable and not (before.write and before.enable):
            assert registers is not None
            assert all(a != b for a, b in zip(cycle.data, registers))
            checked += 1
        if cycle.write and cycle.enable:
            registers = cycle.data
    assert checked == 2


def test_stimulus_has_every_input_through_source_resistance(tmp_path):
    text = pattern.stimulus(pattern.setup_change_times(pattern.read_timing_table(timing_table(tmp_path))))
    for name in ["clk", "ce", "we", "a0", "a3", "d0", "d15"]:
        assert f"R{name.upper()} {name}_src {name} 1000" in text
    assert text.count("CQ") == 16


def test_initial_conditions_are_inverse_checkerboard():
    text = pattern.initial_conditions()
    assert ".ic v(xmacro.xcol0.xcell0_q)={vdd}\n" in text
    assert ".ic v(xmacro.xcol0.xcell1_q)=0\n" in text
    assert "_qb)" not in text


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_ideal_macro_has_no_errors():
    assert pattern.bit_errors(ideal_run(), VDD) == 0


def test_one_wrong_read_counts_every_bit():
    third_read = 18
    assert pattern.bit_errors(ideal_run(wrong_read=third_read), VDD) == 16


def test_q_moving_in_an_idle_cycle_counts_every_bit():
    assert pattern.bit_errors(ideal_run(idle_flip=65), VDD) == 16 * 4


def test_access_time_known():
    times = pattern.access_times(ideal_run(), VDD)
    assert len(times) == 33
    assert max(times) == pytest.approx(Q_DELAY, abs=2 * STEP)


def test_access_time_follows_delay():
    slow = max(pattern.access_times(ideal_run(q_delay=2 * Q_DELAY), VDD))
    assert slow == pytest.approx(2 * Q_DELAY, abs=2 * STEP)


def test_read_energy_known():
    energies = pattern.read_energies(ideal_run(), VDD)
    expected = VDD * (READ_AMPS * 1e-9 + IDLE_AMPS * (pattern.PERIOD - 1e-9))
    assert np.mean(energies) == pytest.approx(expected, rel=0.01)
    assert all(energy > 0 for energy in energies)


def test_write_energy_known():
    # the ideal macro draws only its idle current in a write cycle
    energies = pattern.write_energies(ideal_run(), VDD)
    assert len(energies) == 33
    assert np.mean(energies) == pytest.approx(VDD * IDLE_AMPS * pattern.PERIOD, rel=0.01)


def test_unselected_word_line_peak():
    assert pattern.unselected_word_line_peak(ideal_run()) == 0
    assert pattern.unselected_word_line_peak(ideal_run(stray_row=5)) == pytest.approx(0.3)


def test_selected_word_line_is_not_counted():
    assert pattern.unselected_word_line_peak(ideal_run(stray_row=0, stray_volts=1.0)) == 0


def test_read_path_known():
    path = pattern.read_path(ideal_run(), VDD)
    tolerance = 2 * STEP * 1e9
    assert path["clk_to_start_ns"] == pytest.approx(0.5, abs=tolerance)
    assert path["start_to_wlen_ns"] == pytest.approx(0.2, abs=tolerance)
    assert path["wlen_to_wl_ns"] == pytest.approx(0.1, abs=tolerance)
    assert path["wl_pulse_ns"] == pytest.approx(1.0, abs=tolerance)
    assert path["dly_to_sae_ns"] == pytest.approx(0.2, abs=tolerance)
    assert path["sae_to_q_ns"] == pytest.approx(0.2, abs=tolerance)
    assert path["read_path_ns"] == pytest.approx(2.0, abs=tolerance)


def test_word_line_edge_known():
    edge = pattern.word_line_edge(ideal_run(), VDD)
    assert edge["wl_delay_ps"] == pytest.approx(100.0, abs=2 * STEP * 1e12)
    assert edge["wl_rise_ps"] == pytest.approx(0.8 * WL_RAMP * 1e12, abs=2 * STEP * 1e12)


def test_word_line_edge_coarse_steps_fail():
    run = ideal_run()
    coarse = Waves("coarse", {name: wave[::10] for name, wave in run.items()})
    with pytest.raises(MeasureError, match="time step"):
        pattern.word_line_edge(coarse, VDD)


def test_word_line_edge_needs_a_read():
    with pytest.raises(MeasureError, match="not a read"):
        pattern.word_line_edge(ideal_run(), VDD, index=0)


def test_stimulus_grid_covers_the_first_read(tmp_path):
    text = pattern.stimulus(pattern.setup_change_times(pattern.read_timing_table(timing_table(tmp_path))))
    grid = next(line for line in text.splitlines() if line.startswith("VGRID"))
    times = [float(word[:-1]) * 1e-9 for word in grid.split()[5::2]]
    edge = pattern.edge_time(pattern.GRID_CYCLE)
    assert pattern.cycles()[pattern.GRID_CYCLE].read
    assert times[0] == pytest.approx(edge + pattern.GRID_START)
    assert times[-1] == pytest.approx(edge + pattern.GRID_STOP)
    assert max(b - a for a, b in zip(times, times[1:])) == pytest.approx(pattern.GRID_STEP)


@pytest.mark.parametrize("slow", [17, 60])
def test_read_path_takes_the_slowest_read(slow):
    path = pattern.read_path(ideal_run(slow_read=slow), VDD)
    assert path["read_cycle"] == slow
    assert path["sae_to_q_ns"] == pytest.approx(0.7, abs=2 * STEP * 1e9)


def test_read_path_missing_control_signal_fails():
    run = ideal_run()
    del run["v(xmacro.sae)"]
    with pytest.raises(MeasureError, match="sae"):
        pattern.read_path(run, VDD)


def test_bitline_vectors():
    assert pattern.bitline_vectors([0, 15]) == ["v(xmacro.xcol0.bl)", "v(xmacro.xcol0.blb)",
                                                "v(xmacro.xcol15.bl)", "v(xmacro.xcol15.blb)"]


def test_bitline_droop_known_from_precharge_level():
    # precharged to 1.7 V, so 300 mV and not the 400 mV below the supply
    droop = pattern.bitline_droop(with_bitlines(ideal_run()), VDD)
    assert droop["bitline_droop_mv"] == pytest.approx(300.0, abs=1.0)
    assert droop["read_cycle"] == 16
    assert droop["column"] == 0


@pytest.mark.parametrize("deep, cycle, column", [
    (((17, 15, 0.5), (60, 0, 0.4)), 17, 15),
    (((17, 15, 0.4), (60, 0, 0.5)), 60, 0),
])
def test_bitline_droop_takes_the_deepest_read(deep, cycle, column):
    droop = pattern.bitline_droop(with_bitlines(ideal_run(), deep=deep), VDD)
    assert droop["bitline_droop_mv"] == pytest.approx(500.0, abs=1.0)
    assert (droop["read_cycle"], droop["column"]) == (cycle, column)


def test_bitline_droop_missing_bitline_fails():
    run = with_bitlines(ideal_run())
    del run["v(xmacro.xcol7.blb)"]
    with pytest.raises(MeasureError, match="xcol7"):
        pattern.bitline_droop(run, VDD)


def test_bitline_droop_read_without_word_line_fails():
    with pytest.raises(MeasureError, match="read cycle 20"):
        pattern.bitline_droop(with_bitlines(ideal_run(), flat_read=20), VDD)


def test_bitline_droop_garbled_bitline_fails():
    run = with_bitlines(ideal_run())
    run["v(xmacro.xcol15.bl)"] = run["v(xmacro.xcol15.bl)"][:-1]
    with pytest.raises(MeasureError):
        pattern.bitline_droop(run, VDD)


def test_load_match_known_and_both_orders():
    macro = {"wl_delay_ps": 100.0, "wl_rise_ps": 80.0}
    assert pattern.load_match_pct(macro, {"wl_delay_ps": 104.0, "wl_rise_ps": 80.0}) == pytest.approx(4.0)
    assert pattern.load_match_pct(macro, {"wl_delay_ps": 100.0, "wl_rise_ps": 72.0}) == pytest.approx(10.0)
    assert pattern.load_match_pct(macro, {"wl_delay_ps": 90.0, "wl_rise_ps": 84.0}) == pytest.approx(10.0)


def test_load_match_garbled_fails():
    with pytest.raises(MeasureError):
        pattern.load_match_pct({"wl_delay_ps": 0.0, "wl_rise_ps": 80.0}, {"wl_delay_ps": 1.0, "wl_rise_ps": 80.0})
    with pytest.raises(MeasureError):
        pattern.load_match_pct({"wl_delay_ps": 100.0, "wl_rise_ps": 80.0}, {"wl_delay_ps": "x", "wl_rise_ps": 80.0})
    with pytest.raises(KeyError):
        pattern.load_match_pct({"wl_delay_ps": 100.0}, {"wl_delay_ps": 100.0, "wl_rise_ps": 80.0})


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


# ----------------------------------------------------------------------------
# Write clock outside writes
# ----------------------------------------------------------------------------

def test_write_clock_quiet_outside_writes():
    dip = pattern.write_clock_dip(ideal_run(), VDD)
    assert dip["write_clock_dip_mv"] == pytest.approx(0.0, abs=1e-9)


def test_write_clock_runt_after_a_write_is_measured():
    first_read_after_writes = 16
    dip = pattern.write_clock_dip(ideal_run(runts=[(first_read_after_writes, 0.42)]), VDD)
    assert dip["write_clock_dip_mv"] == pytest.approx(420.0, abs=1e-6)
    assert dip["cycle"] == first_read_after_writes


def test_write_clock_fall_before_a_write_is_not_counted():
    first_write_after_reads = 32
    assert pattern.cycles()[first_write_after_reads].write
    dip = pattern.write_clock_dip(ideal_run(runts=[(first_write_after_reads, 0.42)]), VDD)
    assert dip["write_clock_dip_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("runts, expected", [([(16, 0.3), (49, 0.5)], (500.0, 49)),
                                             ([(16, 0.5), (49, 0.3)], (500.0, 16))])
def test_write_clock_deepest_runt_wins(runts, expected):
    dip = pattern.write_clock_dip(ideal_run(runts=runts), VDD)
    assert (dip["write_clock_dip_mv"], dip["cycle"]) == pytest.approx(expected)


def test_write_clock_missing_or_garbled_fails():
    run = ideal_run()
    without = Waves("without", {name: wave for name, wave in run.items() if name != "v(xmacro.clkw)"})
    with pytest.raises(MeasureError, match="clkw"):
        pattern.write_clock_dip(without, VDD)
    garbled = Waves("garbled", dict(run.items()))
    garbled["v(xmacro.clkw)"] = np.where(run["time"] > 100e-9, np.nan, run["v(xmacro.clkw)"])
    with pytest.raises(MeasureError, match="not a number"):
        pattern.write_clock_dip(garbled, VDD)
