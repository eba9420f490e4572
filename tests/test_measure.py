# ----------------------------------------------------------------------------
# test_measure.py : tests of the waveform reader and measures
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from moiret import MeasureError, measure, waves

CASES = Path(__file__).parent / "cases"
VDD = 1.8
NS = 1e-9


# ----------------------------------------------------------------------------
# waves.load
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_load_ngspice_file():
    data = waves.load(CASES / "wrdata_rc_step.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert len(data["time"]) == 9
    assert data["time"][-1] == pytest.approx(2e-9)
    assert data["v(a)"][4] == pytest.approx(1.8)
    assert data["i(V1)"][1] == pytest.approx(-3.98164885e-04)


def test_load_missing_signal():
    data = waves.load(CASES / "wrdata_rc_step.txt")
    with pytest.raises(MeasureError, match="v\\(q\\)"):
        data["v(q)"]


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


def test_load_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        waves.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " 0.0 1.0\n 1.0 2.0\n",
    " time v(a)\n 0.0 1.0\n 1.0 x2.0\n",
    " time v(a)\n 0.0 1.0\n 1.0\n",
    " time v(a)\n 0.0 1.0\n 1.0 nan\n",
    " time v(a) time v(b)\n 0 1 0 2\n",
])
def test_load_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        waves.load(write(tmp_path, text))


# ----------------------------------------------------------------------------
# crossing
# ----------------------------------------------------------------------------

TRIANGLE_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE_V = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def test_crossing_rise_and_fall():
    assert measure.crossing(TRIANGLE_T, TRIANGLE_V, 0.25, "rise") == pytest.approx(0.25)
    assert measure.crossing(TRIANGLE_T, TRIANGLE_V, 0.25, "fall") == pytest.approx(1.75)


def test_crossing_after():
    assert measure.crossing(TRIANGLE_T, TRIANGLE_V, 0.25, "rise", after=1.0) == pytest.approx(2.25)
    assert measure.crossing(TRIANGLE_T, TRIANGLE_V, 0.75, "rise", after=2.5) == pytest.approx(2.75)
    assert measure.crossing(TRIANGLE_T, TRIANGLE_V, 0.75, "fall", after=2.5) == pytest.approx(3.25)


def test_crossing_never():
    with pytest.raises(MeasureError, match="no rise"):
        measure.crossing(TRIANGLE_T, TRIANGLE_V, 0.5, "rise", after=3.5)
    with pytest.raises(MeasureError):
        measure.crossing(TRIANGLE_T, TRIANGLE_V, 2.0, "fall")


@pytest.mark.parametrize("t, v, edge", [
    (TRIANGLE_T, TRIANGLE_V[:-1], "rise"),
    (TRIANGLE_T, [0.0, 1.0, np.nan, 1.0, 0.0], "rise"),
    (TRIANGLE_T, TRIANGLE_V, "up"),
])
def test_crossing_bad_input(t, v, edge):
    with pytest.raises(MeasureError):
        measure.crossing(t, v, 0.5, edge)


# ----------------------------------------------------------------------------
# access_time
# ----------------------------------------------------------------------------

ACCESS_T = np.linspace(0.0, 10.0, 1001) * NS


def ramp(points):
    times, values = zip(*points)
    return np.interp(ACCESS_T, np.array(times) * NS, values)


# clock falls at 0.5 ns and rises through 0.9 V at 1.1 ns
CLK = ramp([(0, VDD), (0.4, VDD), (0.6, 0), (1.0, 0), (1.2, VDD), (10, VDD)])
# bit falling into its band (0.18 V) at 2.9 ns
FALL = ramp([(0, VDD), (2, VDD), (3, 0), (10, 0)])
# bit rising into its band (1.62 V) at 3.8 ns
RISE = ramp([(0, 0), (2, 0), (4, VDD), (10, VDD)])
# bit that dips out of its band and is back in it at 5.8875 ns
DIP = ramp([(0, VDD), (5, VDD), (5.5, 1.0), (6, VDD), (10, VDD)])


def test_access_time_latest_bit():
    start = 1.1 * NS
    value = measure.access_time(ACCESS_T, CLK, [FALL, RISE], VDD, 0.0, [0, 1], 9 * NS)
    assert value == pytest.approx(3.8 * NS - start, rel=1e-6)
    value = measure.access_time(ACCESS_T, CLK, [RISE, FALL], VDD, 0.0, [1, 0], 9 * NS)
    assert value == pytest.approx(3.8 * NS - start, rel=1e-6)


def test_access_time_single_fall():
    value = measure.access_time(ACCESS_T, CLK, [FALL], VDD, 0.0, [0], 9 * NS)
    assert value == pytest.approx(1.8 * NS, rel=1e-6)


def test_access_time_must_stay():
    value = measure.access_time(ACCESS_T, CLK, [FALL, DIP], VDD, 0.0, [0, 1], 9 * NS)
    assert value == pytest.approx(5.8875 * NS - 1.1 * NS, rel=1e-6)


def test_access_time_wrong_level():
    with pytest.raises(MeasureError, match="bit 1"):
        measure.access_time(ACCESS_T, CLK, [FALL, RISE], VDD, 0.0, [0, 0], 9 * NS)


def test_access_time_no_clock_edge():
    with pytest.raises(MeasureError):
        measure.access_time(ACCESS_T, CLK, [FALL], VDD, 2 * NS, [0], 9 * NS)


def test_access_time_bad_input():
    with pytest.raises(MeasureError):
        measure.access_time(ACCESS_T, CLK, [FALL, RISE], VDD, 0.0, [0], 9 * NS)
    with pytest.raises(MeasureError):
        measure.access_time(ACCESS_T, CLK[:-1], [FALL], VDD, 0.0, [0], 9 * NS)


# ----------------------------------------------------------------------------
# bit_errors
# ----------------------------------------------------------------------------

def test_bit_errors():
    t = np.array([0.0, 1.0, 2.0]) * NS
    bits = [[VDD, 1.0, 0.0],
            [0.0, 0.8, VDD]]
    times = [0.0, 1 * NS, 2 * NS]
    assert measure.bit_errors(t, bits, VDD, times, [[1, 0], [1, 0], [0, 1]]) == 0
    assert measure.bit_errors(t, bits, VDD, times, [[0, 1], [1, 0], [0, 1]]) == 2
    assert measure.bit_errors(t, bits, VDD, times, [[0, 1], [0, 1], [1, 0]]) == 6


def test_bit_errors_bad_input():
    t = np.array([0.0, 1.0]) * NS
    bits = [[0.0, VDD], [VDD, 0.0]]
    with pytest.raises(MeasureError):
        measure.bit_errors(t, bits, VDD, [0.5 * NS], [[1, 0], [0, 1]])
    with pytest.raises(MeasureError):
        measure.bit_errors(t, bits, VDD, [0.5 * NS], [[1]])
    with pytest.raises(MeasureError):
        measure.bit_errors(t, bits, VDD, [3 * NS], [[1, 0]])


# ----------------------------------------------------------------------------
# droop
# ----------------------------------------------------------------------------

def test_droop_sign():
    t = np.array([0.0, 1.0]) * NS
    bl = [VDD, VDD]
    blb = [VDD, VDD - 0.3]
    assert measure.droop(t, bl, blb, 0.5 * NS) == pytest.approx(0.15)
    assert measure.droop(t, blb, bl, 0.5 * NS) == pytest.approx(-0.15)


def test_droop_bad_input():
    t = np.array([0.0, 1.0]) * NS
    with pytest.raises(MeasureError):
        measure.droop(t, [VDD, VDD], [VDD], 0.5 * NS)
    with pytest.raises(MeasureError):
        measure.droop(t, [VDD, VDD], [VDD, VDD], 2 * NS)


def test_bitline_droop_from_level_at_start():
    # 1.7 V at start, down to 1.2 V, back up to 1.8 V by stop
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    line = [1.7, 1.7, 1.2, 1.8]
    assert measure.bitline_droop(t, line, 0.5 * NS, 3 * NS) == pytest.approx(0.5)


def test_bitline_droop_interpolates_the_window():
    t = np.array([0.0, 1.0, 2.0]) * NS
    line = [VDD, 1.0, 1.0]
    assert measure.bitline_droop(t, line, 0.5 * NS, 2 * NS) == pytest.approx(0.4)
    assert measure.bitline_droop(t, line, 0.0, 0.5 * NS) == pytest.approx(0.4)


def test_bitline_droop_ignores_a_rise():
    t = np.array([0.0, 1.0, 2.0]) * NS
    assert measure.bitline_droop(t, [1.0, 1.6, 1.3], 0.0, 2 * NS) == 0.0


def test_bitline_droop_bad_input():
    t = np.array([0.0, 1.0]) * NS
    with pytest.raises(MeasureError):
        measure.bitline_droop(t, [VDD], 0.0, NS)
    with pytest.raises(MeasureError):
        measure.bitline_droop(t, [VDD, float("nan")], 0.0, NS)
    with pytest.raises(MeasureError):
        measure.bitline_droop(t, [VDD, VDD], NS, 0.5 * NS)
    with pytest.raises(MeasureError):
        measure.bitline_droop(t, [VDD, VDD], 0.0, 2 * NS)


# ----------------------------------------------------------------------------
# energy
# ----------------------------------------------------------------------------

def test_energy_constant_current():
    t = np.linspace(0.0, 10.0, 11) * NS
    current = np.full(t.size, -1e-3)
    assert measure.energy(t, current, VDD, 0.0, 10 * NS) == pytest.approx(18e-12)
    assert measure.energy(t, current, VDD, 2.5 * NS, 4.5 * NS) == pytest.approx(3.6e-12)
    assert measure.energy(t, -current, VDD, 0.0, 10 * NS) == pytest.approx(-18e-12)


def test_energy_charges_capacitor():
    # 1 pF charged to v(b) at the end, so the source gives 1e-12 * v(b) coulombs
    data = waves.load(CASES / "wrdata_rc_step.txt")
    charge = 1e-12 * data["v(b)"][-1]
    value = measure.energy(data["time"], data["i(v1)"], 1.0, 0.0, 2e-9)
    assert value == pytest.approx(charge, rel=0.01)


def test_energy_bad_input():
    t = np.array([0.0, 1.0]) * NS
    with pytest.raises(MeasureError):
        measure.energy(t, [-1e-3, -1e-3], VDD, 1 * NS, 0.0)
    with pytest.raises(MeasureError):
        measure.energy(t, [-1e-3, np.nan], VDD, 0.0, 1 * NS)


# ----------------------------------------------------------------------------
# read_snm
# ----------------------------------------------------------------------------

def vtc(threshold, gain, vdd=VDD):
    """Ideal inverter: rails outside a straight transition of the given gain."""
    half = 0.5 * vdd / gain
    return np.array([0.0, threshold - half, threshold + half, vdd]), np.array([vdd, vdd, 0.0, 0.0])


def test_read_snm_symmetric():
    # identical curves of gain 4 switching at vdd/2 leave a square of vdd/2 - vdd/(2*4)
    vin, vout = vtc(0.9, 4.0)
    snm, lobe1, lobe2 = measure.read_snm(vin, vout, vin, vout)
    assert lobe1 == pytest.approx(0.675)
    assert lobe2 == pytest.approx(0.675)
    assert snm == pytest.approx(0.675)


def test_read_snm_asymmetric_both_orders():
    # steps at Q = 0.9 V and QB = 1.26 V leave squares of 0.54 V and 0.9 V
    vin_a, vout_a = vtc(0.9, 1e9)
    vin_b, vout_b = vtc(1.26, 1e9)
    snm, lobe1, lobe2 = measure.read_snm(vin_a, vout_a, vin_b, vout_b)
    assert (snm, lobe1, lobe2) == pytest.approx((0.54, 0.54, 0.9))

    vin_b, vout_b = vtc(0.54, 1e9)
    snm, lobe1, lobe2 = measure.read_snm(vin_a, vout_a, vin_b, vout_b)
    assert (snm, lobe1, lobe2) == pytest.approx((0.54, 0.9, 0.54))


def test_read_snm_smooth_curves():
    # largest squares of these tanh curves found by a direct search of corner positions
    q = np.linspace(0.0, VDD, 2001)
    qb_a = 0.9 * (1 - np.tanh(6 * (q - 0.8)))
    q_b = 0.9 * (1 - np.tanh(4 * (q - 1.0)))
    snm, lobe1, lobe2 = measure.read_snm(q, qb_a, q, q_b)
    assert lobe1 == pytest.approx(0.4077, abs=1e-3)
    assert lobe2 == pytest.approx(0.6077, abs=1e-3)
    assert snm == lobe1


def test_read_snm_sweep_direction():
    vin, vout = vtc(0.9, 4.0)
    assert measure.read_snm(vin[::-1], vout[::-1], vin, vout)[0] == pytest.approx(0.675)


def test_read_snm_monostable():
    # Q stays high whatever QB does, so only the Q-high lobe is left
    vin_a, vout_a = vtc(0.9, 1e9)
    snm, lobe1, lobe2 = measure.read_snm(vin_a, vout_a, [0.0, VDD], [VDD, VDD])
    assert lobe1 == 0.0
    assert lobe2 == pytest.approx(0.9)
    assert snm == 0.0


@pytest.mark.parametrize("curve_b", [
    ([0.0, 0.9, 1.8], [1.8, 0.0]),
    ([0.0, 0.9, 1.8], [1.8, np.nan, 0.0]),
    ([0.0, 0.9, 1.8], [0.0, 0.9, 1.8]),
    ([0.0, 0.9, 1.8], ["1.8", "x", "0"]),
])
def test_read_snm_bad_input(curve_b):
    vin_a, vout_a = vtc(0.9, 4.0)
    with pytest.raises(MeasureError):
        measure.read_snm(vin_a, vout_a, *curve_b)


# ----------------------------------------------------------------------------
# worst
# ----------------------------------------------------------------------------

def test_worst_both_orders():
    assert measure.worst([1, 3], "max") == 3
    assert measure.worst([3, 1], "max") == 3
    assert measure.worst([1, 3], "min") == 1
    assert measure.worst([3, 1], "min") == 1


@pytest.mark.parametrize("values, mode", [([], "max"), ([1.0, np.nan], "min"), ([1.0], "mean")])
def test_worst_bad_input(values, mode):
    with pytest.raises(MeasureError):
        measure.worst(values, mode)
