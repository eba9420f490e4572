# ----------------------------------------------------------------------------
# test_trim.py : tests of the trim search rule and pulse ratios
# ----------------------------------------------------------------------------

import pytest

from moiret import MeasureError
from moiret.trim import choose_code, die_result, first_failing_code, pulse_figures, read_figures

P, F, N = True, False, None


def codes(failing_below, tried=range(16)):
    """Results of a monotonic die whose codes below failing_below fail."""
    return [(code >= failing_below) if code in tried else None for code in range(16)]


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------

def test_rule_known_answer():
    assert first_failing_code(codes(6)) == 5
    assert choose_code(codes(6)) == (7, 0)


def test_rule_on_bisection_results():
    tried = [F, N, N, N, F, P, N, N, P, N, N, N, N, N, N, N]
    assert choose_code(tried) == (6, 0)


def test_rule_f_14_keeps_15_with_flag():
    assert choose_code(codes(15)) == (15, 1)


def test_rule_f_15_keeps_15_with_flag():
    assert choose_code([F] * 16) == (15, 1)
    assert choose_code([F] + [N] * 14 + [F]) == (15, 1)


def test_rule_f_13_sets_15_without_flag():
    assert choose_code(codes(14)) == (15, 0)


def test_rule_no_failing_code_keeps_1_with_flag():
    assert choose_code([P] * 16) == (1, 1)
    assert choose_code([P] + [N] * 15) == (1, 1)


def test_rule_non_monotonic_fails():
    tried = codes(6)
    tried[10] = F
    with pytest.raises(MeasureError, match="monotonic"):
        choose_code(tried)


def test_rule_non_monotonic_fails_both_orders():
    with pytest.raises(MeasureError, match="monotonic"):
        choose_code([F, P, F] + [N] * 13)
    with pytest.raises(MeasureError, match="monotonic"):
        choose_code([P, F] + [P] * 14)


def test_rule_picks_highest_failing_code_in_either_order():
    assert first_failing_code([F, F, P] + [N] * 13) == 1
    assert first_failing_code([F, N, F, P] + [N] * 12) == 2


def test_rule_needs_the_code_above_f_read_in_full():
    with pytest.raises(MeasureError, match="not read in full"):
        first_failing_code([F, N, N, P] + [N] * 12)
    with pytest.raises(MeasureError, match="not read in full"):
        first_failing_code([F] + [N] * 15)


def test_rule_no_fail_needs_code_0_read():
    with pytest.raises(MeasureError, match="code 0"):
        first_failing_code([N] * 15 + [P])


@pytest.mark.parametrize("tried", [[P] * 15, [P] * 17, [P] * 15 + [1], [P] * 15 + ["yes"]])
def test_rule_garbled_input_fails(tried):
    with pytest.raises(MeasureError):
        choose_code(tried)


# ----------------------------------------------------------------------------
# Pulse figures
# ----------------------------------------------------------------------------

EVEN = [100.0 + 50.0 * code for code in range(16)]


def test_pulse_figures_known_answer():
    result = pulse_figures(EVEN, 200.0, 5)
    assert result["rule_pulse_ratio"] == pytest.approx(350.0 / 200.0)
    assert result["t_off_ps"] == 100.0
    assert result["step_min_ratio"] == pytest.approx(0.25)
    assert result["step_max_ratio"] == pytest.approx(0.25)


def test_pulse_figures_short_and_long_step_in_both_orders():
    early = list(EVEN)
    early[1] = 110.0
    late = list(EVEN)
    late[14] = 840.0
    for pulses in (early, late):
        result = pulse_figures(pulses, 200.0, 7)
        assert result["step_min_ratio"] == pytest.approx(0.05)
        assert result["step_max_ratio"] == pytest.approx(0.45)


def test_pulse_figures_see_a_falling_step():
    pulses = list(EVEN)
    pulses[8] = 430.0
    assert pulse_figures(pulses, 200.0, 7)["step_min_ratio"] == pytest.approx(-0.1)


@pytest.mark.parametrize("pulses, t_min, code", [
    (EVEN[:15], 200.0, 5),
    (EVEN[:15] + ["x"], 200.0, 5),
    (EVEN[:15] + [float("nan")], 200.0, 5),
    (EVEN, 0.0, 5),
    (EVEN, 200.0, 16),
])
def test_pulse_figures_garbled_input_fails(pulses, t_min, code):
    with pytest.raises(MeasureError):
        pulse_figures(pulses, t_min, code)


# ----------------------------------------------------------------------------
# Trim deck output
# ----------------------------------------------------------------------------

def deck_log(tried, code, flag, t_min=None, ratio=None):
    lines = ["m_dly               =  1.2e-09", "Total analysis time (seconds) = 3"]
    lines += [f"tried{index} = {entry}" for index, entry in enumerate(tried)]
    lines += [f"pulse{index}_ps = {pulse}" for index, pulse in enumerate(EVEN)]
    lines += [f"trim_code = {code}", f"trim_flag = {flag}", "code0_fails = 1",
              "t_off_ps = 100", "wl_delay_ps = 123.5", "wl_rise_ps = 89.7"]
    if t_min is not None:
        figures = pulse_figures(EVEN, t_min, code)
        if ratio is not None:
            figures["rule_pulse_ratio"] = ratio
        lines += [f"t_min_ps = {t_min}"] + [f"{name} = {figures[name]:.6g}"
                                            for name in ("rule_pulse_ratio", "step_min_ratio", "step_max_ratio")]
    return "\n".join(lines) + "\n"


def test_die_result_known_answer():
    result = die_result(deck_log([0, 0, 1] + [-1] * 13, 3, 0))
    assert (result["trim_code"], result["trim_flag"]) == (3, 0)
    assert result["figures"]["wl_rise_ps"] == pytest.approx(89.7)


def test_die_result_disagreeing_code_fails():
    with pytest.raises(MeasureError, match="rule gives code 3"):
        die_result(deck_log([0, 0, 1] + [-1] * 13, 4, 0))


def test_die_result_missing_line_fails():
    text = deck_log([0, 0, 1] + [-1] * 13, 3, 0).replace("trim_flag = 0\n", "")
    with pytest.raises(MeasureError, match="trim_flag"):
        die_result(text)


def test_die_result_garbled_line_fails():
    with pytest.raises(MeasureError):
        die_result(deck_log([0, 0, 1] + [-1] * 13, 3, 0).replace("tried5 = -1", "tried5 = 2"))
    with pytest.raises(MeasureError, match="not a number"):
        die_result(deck_log([0, 0, 1] + [-1] * 13, 3, 0).replace("t_off_ps = 100", "t_off_ps = fast"))


def test_die_result_checks_the_ratios():
    assert die_result(deck_log([0, 0, 1] + [-1] * 13, 3, 0, t_min=180.0))["trim_code"] == 3
    with pytest.raises(MeasureError, match="rule_pulse_ratio"):
        die_result(deck_log([0, 0, 1] + [-1] * 13, 3, 0, t_min=180.0, ratio=2.0))


def test_die_result_missing_ratio_fails():
    text = deck_log([0, 0, 1] + [-1] * 13, 3, 0, t_min=180.0)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("step_max_ratio"))
    with pytest.raises(MeasureError, match="step_max_ratio"):
        die_result(text)


def test_read_figures_takes_the_last_value():
    assert read_figures("a = 1\nb = 2\na = 3\n", ["a", "b"]) == {"a": 3.0, "b": 2.0}
