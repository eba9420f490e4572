# ----------------------------------------------------------------------------
# test_characterise.py : tests of the model's characterisation
# ----------------------------------------------------------------------------

import math

import pytest

from moiret import MeasureError
from moiret.characterise import (TRIAL_FIELDS, case_value, cell_slews, fall_extra_ps,
                                 isolation_differential_mv, isolation_end_ps, latch_offset_mv,
                                 lags_ps, parse_trials, sense_delay_ps, sense_points, slew_code,
                                 turn_on_lead_ps)

LEVELS = (20.0, 80.0)


def trial(**fields):
    record = {name: 0.0 for name in TRIAL_FIELDS}
    record.update(wl_rise_ps=-1, wl_fall_ps=-1, q_ps=-1, bl_low_ps=-1, bl_high_ps=-1, ramp_ps=-1)
    record.update(fields)
    return record


def line(record):
    return "trial " + " ".join(f"{name} {record[name]:g}" for name in TRIAL_FIELDS)


def read(case, code=1, rise=1000.0, fall=1400.0, iso=1100.0, bl_low=1010.0, slope=2.0, phase=2, **fields):
    """A read whose bitline differential rises at slope mV/ps."""
    return trial(phase=phase, code=code, case=case, wl_rise_ps=rise, wl_fall_ps=fall, iso_ps=iso,
                 sae_ps=iso + 40, bl_low_ps=bl_low, bl_high_ps=bl_low + (LEVELS[1] - LEVELS[0]) / slope,
                 pulse_ps=fall - rise, **fields)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_parse_known_record():
    record = read(3, d_iso_mv=-12.5)
    text = "noise = 1\n" + line(record) + "\ntrials = 1\n"
    parsed = parse_trials(text)
    assert len(parsed) == 1
    assert parsed[0]["d_iso_mv"] == -12.5
    assert parsed[0]["bl_high_ps"] == pytest.approx(1040.0)


@pytest.mark.parametrize("bad", [
    lambda text: text.replace(" d_iso_mv ", " d_iso_v "),
    lambda text: text.replace(" 1400", " nan"),
    lambda text: text.replace(" 1400", " fast"),
    lambda text: text.rsplit(" ", 2)[0],
])
def test_garbled_record_fails(bad):
    with pytest.raises(MeasureError):
        parse_trials(bad(line(read(3))))


def test_no_record_fails():
    with pytest.raises(MeasureError):
        parse_trials("trials = 0\n")


def test_case_values():
    assert [case_value(case) for case in (0, 1, 16, 17)] == [0, 1, 1, 0]


def test_slew_code():
    assert slew_code(-1) == 0
    assert slew_code(4) == 5
    with pytest.raises(MeasureError):
        slew_code(15)


# ----------------------------------------------------------------------------
# Cells and word line
# ----------------------------------------------------------------------------

def every_case(slope_of=lambda case: 2.0, **fields):
    return [read(case, slope=slope_of(case), **fields) for case in range(32)]


def test_cell_slews_known_answer():
    # 20 mV at 1010 ps with 2 mV/ps: zero differential at 1000 ps, the word line's 50% rise
    slews, leads = cell_slews(every_case(lambda case: 3.0 if case == 17 else 2.0), 1, LEVELS)
    assert slews[(1, 1)] == pytest.approx(2.0)
    assert slews[(1, 0)] == pytest.approx(3.0)
    assert leads[(1, 1)] == pytest.approx(0.0)
    assert leads[(1, 0)] == pytest.approx(1000 - (1010 - 20 / 3.0))


def test_cell_slews_take_the_last_read_of_a_case():
    trials = every_case()
    trials.append(read(5, slope=4.0))
    slews, _ = cell_slews(trials, 1, LEVELS)
    assert slews[(5, 1)] == pytest.approx(4.0)


def test_cell_slews_need_every_case():
    with pytest.raises(MeasureError, match="case 7"):
        cell_slews([t for t in every_case() if t["case"] != 7], 1, LEVELS)
    with pytest.raises(MeasureError, match="case 0"):
        cell_slews(every_case(), 2, LEVELS)


def test_cell_slews_need_both_levels():
    trials = every_case()
    trials[4]["bl_high_ps"] = -1
    with pytest.raises(MeasureError, match="case 4"):
        cell_slews(trials, 1, LEVELS)


def sweep(codes=range(16)):
    """The pulse sweep's reads of case 1, one at each code, ISO 100 ps before
    the word line's fall."""
    return [read(1, code=code, phase=1, rise=1000.0, fall=1200.0 + 100 * code,
                 iso=1100.0 + 100 * code) for code in codes]


def test_lags_known_answer():
    # ISO rises 100 ps before the sweep's word line falls at every code
    off, sae = lags_ps(sweep(), 5.0)
    assert off == pytest.approx(-100 + 5)
    assert sae == pytest.approx(-100 + 40)


def test_lags_take_the_sweep_not_the_search():
    # the search's reads, 50 ps nearer, outnumber the sweep's but are left out
    trials = sweep() + every_case(iso=1350.0)
    assert lags_ps(trials, 0.0)[0] == pytest.approx(-100)
    assert lags_ps(list(reversed(trials)), 0.0)[0] == pytest.approx(-100)


def test_lags_median_of_the_sweep():
    # one code 30 ps apart moves the median not at all; three of five do
    trials = sweep(range(5))
    trials[0]["iso_ps"] -= 30
    assert lags_ps(trials, 0.0)[0] == pytest.approx(-100)
    for index in (1, 2):
        trials[index]["iso_ps"] -= 30
    assert lags_ps(trials, 0.0)[0] == pytest.approx(-130)


def test_lags_need_a_whole_sweep_read():
    with pytest.raises(MeasureError, match="sweep"):
        lags_ps(every_case(), 0.0)
    trials = sweep(range(3))
    for t in trials:
        t["wl_fall_ps"] = -1
    with pytest.raises(MeasureError, match="sweep"):
        lags_ps(trials, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_turn_on_lead_is_the_latest_cell_either_order(order):
    # the cell whose differential starts 30 ps after the word line's 50% rise
    leads = {(0, 0): -5.0, (0, 1): -30.0, (1, 0): 2.0, (1, 1): -12.0}
    assert turn_on_lead_ps(dict(list(leads.items())[::order])) == pytest.approx(-30.0)


def test_turn_on_lead_from_measured_reads():
    # one case starts 15 ps late: its lead, not the median of 0, is taken
    trials = every_case()
    trials[7]["bl_low_ps"] += 15
    trials[7]["bl_high_ps"] += 15
    _, leads = cell_slews(trials, 1, LEVELS)
    assert turn_on_lead_ps(leads) == pytest.approx(-15.0)


def test_turn_on_lead_needs_leads():
    with pytest.raises(MeasureError):
        turn_on_lead_ps({})
    with pytest.raises(MeasureError):
        turn_on_lead_ps({(0, 0): float("nan")})


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------

def offset_trials(order):
    # differential 1 mV for each 100 nA; the latch flips between 7 and 9 mV
    entries = {0: 0, 700: 0, 900: 1, 2000: 1, -500: 0}
    return [trial(inject=1, amps_na=amps, high=entries[amps], d_iso_mv=amps / 100,
                  sae_ps=1200, q_ps=1700 if entries[amps] == 0 else -1) for amps in order]


@pytest.mark.parametrize("order", [[0, 700, 900, 2000, -500], [2000, 900, -500, 700, 0]])
def test_offset_between_nearest_trials_either_order(order):
    assert latch_offset_mv(offset_trials(order)) == pytest.approx(8.0)


def test_offset_needs_both_results():
    trials = [t for t in offset_trials([0, 700, 900]) if t["high"] == 1]
    with pytest.raises(MeasureError):
        latch_offset_mv(trials)


def test_offset_rejects_crossed_results():
    trials = offset_trials([700, 900])
    trials[0]["high"], trials[1]["high"] = 1, 0
    with pytest.raises(MeasureError):
        latch_offset_mv(trials)


def ramp(start, high, slope=2.0, iso=1100.0, amps=60000.0):
    return trial(inject=2, ramp_ps=start, high=high, iso_ps=iso, sae_ps=iso + 40, amps_na=amps,
                 bl_low_ps=start + 20 + 10.0, bl_high_ps=start + 20 + 10.0 + 60 / slope)


FIRST = ramp(800, 1, slope=5.0)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 1, 2, 0]])
def test_isolation_end_either_order(order):
    # zero differential 20 ps after the start; read up to 1060, missed from 1070:
    # start 1085 ps, plus 8 mV at 2 mV/ps, less ISO at 1100 ps
    ramps = [ramp(1000, 1), ramp(1060, 1), ramp(1070, 0), ramp(1150, 0)]
    trials = [FIRST] + [ramps[index] for index in order]
    assert isolation_end_ps(trials, 8.0, LEVELS) == pytest.approx(1085 + 4 - 1100)


def test_isolation_end_ramp_toward_zero():
    # a latch that favours 1 (offset -8 mV) is ramped toward 0, and reads 0 when it sees the ramp
    ramps = [FIRST, ramp(1060, 0, amps=-60000.0), ramp(1070, 1, amps=-60000.0)]
    assert isolation_end_ps(ramps, -8.0, LEVELS) == pytest.approx(1085 + 4 - 1100)


def test_isolation_end_leaves_out_the_first_ramp():
    # a first ramp that the latch misses, late, must not bound the start
    late_first = ramp(1200, 0, slope=5.0)
    ramps = [late_first, ramp(1060, 1), ramp(1070, 0)]
    assert isolation_end_ps(ramps, 8.0, LEVELS) == pytest.approx(1085 + 4 - 1100)


def test_isolation_end_rejects_crossed_or_mixed_ramps():
    with pytest.raises(MeasureError):
        isolation_end_ps([FIRST, ramp(1060, 0), ramp(1070, 1)], 8.0, LEVELS)
    with pytest.raises(MeasureError):
        isolation_end_ps([FIRST, ramp(1060, 1), ramp(1070, 0, amps=-60000.0)], 8.0, LEVELS)
    with pytest.raises(MeasureError):
        isolation_end_ps([FIRST], 8.0, LEVELS)


# ----------------------------------------------------------------------------
# Sense delay
# ----------------------------------------------------------------------------

def test_sense_delay_known_answer():
    table = [(10.0, 900.0), (100.0, 500.0), (1000.0, 300.0)]
    assert sense_delay_ps(table, 38.0) == pytest.approx(900 - 400 * math.log10(3.8))
    assert sense_delay_ps(table, 545.0) == pytest.approx(500 - 200 * math.log10(5.45))
    assert sense_delay_ps(table, 1.0) == pytest.approx(1300.0)
    assert sense_delay_ps(table, 5000.0) == 300.0


def test_sense_points_from_right_rising_reads():
    trials = [
        read(1, d_iso_mv=108.0, ok=1, high=1, q_ps=1140 + 500),
        read(3, d_iso_mv=28.0, ok=1, high=1, q_ps=1140 + 700),
        read(2, d_iso_mv=-108.0, ok=1, high=0),
        read(5, d_iso_mv=208.0, ok=0, high=1, q_ps=1140 + 100),
        ramp(1000, 1) | {"d_iso_mv": 58.0, "q_ps": 1140 + 600},
    ]
    assert sense_points(trials, 8.0) == [(20.0, 700.0), (50.0, 600.0), (100.0, 500.0)]


def test_sense_points_need_two():
    with pytest.raises(MeasureError):
        sense_points([read(1, d_iso_mv=108.0, ok=1, high=1, q_ps=1640)], 8.0)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_fall_extra_from_the_largest_overdrive_either_order(order):
    # 100 mV of overdrive: the rising table gives 500 ps, the falling Q 650 ps
    table = [(10.0, 900.0), (100.0, 500.0)]
    falls = [trial(inject=1, high=0, d_iso_mv=-92.0, sae_ps=1200, q_ps=1200 + 650),
             trial(inject=1, high=0, d_iso_mv=6.0, sae_ps=1200, q_ps=1200 + 1500)]
    assert fall_extra_ps([falls[index] for index in order], 8.0, table) == pytest.approx(150.0)


def test_fall_extra_needs_a_falling_trial():
    with pytest.raises(MeasureError):
        fall_extra_ps([trial(inject=1, high=1, d_iso_mv=20.0, sae_ps=1200)], 8.0,
                      [(10.0, 900.0), (100.0, 500.0)])


# ----------------------------------------------------------------------------
# Differential at isolation close
# ----------------------------------------------------------------------------

def test_isolation_differential_toward_stored_value():
    # case 1 stores 1 and case 0 stores 0, so a negative differential reads 0
    trials = [read(1, code=3, d_iso_mv=466.5), read(0, code=3, d_iso_mv=-420.0),
              read(1, code=2, d_iso_mv=180.0)]
    assert isolation_differential_mv(trials, 3) == pytest.approx(420.0)
    assert isolation_differential_mv(trials, 2) == pytest.approx(180.0)


@pytest.mark.parametrize("order", [1, -1])
def test_isolation_differential_smallest_either_order(order):
    trials = [read(1, code=3, d_iso_mv=466.5), read(17, code=3, d_iso_mv=-300.0)][::order]
    assert isolation_differential_mv(trials, 3) == pytest.approx(300.0)


def test_isolation_differential_wrong_side_is_negative():
    assert isolation_differential_mv([read(0, code=3, d_iso_mv=5.0)], 3) == pytest.approx(-5.0)


def test_isolation_differential_leaves_out_loads_and_latch_trials():
    trials = [read(1, code=3, d_iso_mv=400.0), read(1, code=3, load=2, d_iso_mv=50.0),
              read(1, code=3, d_iso_mv=10.0, inject=1), read(1, code=3, d_iso_mv=20.0, inject=2)]
    assert isolation_differential_mv(trials, 3) == pytest.approx(400.0)


def test_isolation_differential_needs_a_read_at_the_code():
    with pytest.raises(MeasureError, match="code 4"):
        isolation_differential_mv([read(1, code=3, d_iso_mv=400.0),
                                   read(1, code=4, load=2, d_iso_mv=400.0)], 4)
