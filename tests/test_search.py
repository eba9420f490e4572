# ----------------------------------------------------------------------------
# test_search.py : tests of the trim search run on the model
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from moiret import MeasureError
from moiret.model import boundary_pulse_ps, read_parameters
from moiret.search import parse_search, run_search
from moiret.trim import choose_code

CASES = Path(__file__).resolve().parent / "cases"
RUNNER = Path(__file__).resolve().parent.parent / "benches" / "trim_logic.py"

# Their code 15 reads but settles after the output latch closes.
LATE_CASES = {"trim_code15_late", "trim_code15_late_held"}


def runner():
    spec = importlib.util.spec_from_file_location("trim_logic", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_typical_die_stops_after_code_0(tmp_path):
    # 16 passes of 67 cycles, code 0 failing
    assert run_search(CASES / "trim_typical.params", tmp_path) == {"code": 2, "fail": 0, "cycles": 1072}


def test_small_carry_step_gives_first_failing_code_plus_2(tmp_path):
    assert run_search(CASES / "trim_carry_small.params", tmp_path) == {"code": 8, "fail": 0, "cycles": 670}


def test_late_code_15_keeps_15_with_flag(tmp_path):
    assert run_search(CASES / "trim_code15_late.params", tmp_path) == {"code": 15, "fail": 1, "cycles": 67}


def test_expected_results_follow_the_rule_from_the_boundary():
    expected = runner().expectations()
    assert len(expected) == 10
    for name, result in expected.items():
        if name in LATE_CASES:
            continue
        values = read_parameters(CASES / f"{name}.params")
        boundary = boundary_pulse_ps(values)
        reads = [values[f"pulse_ps_{code}"] > boundary for code in range(16)]
        assert choose_code(reads) == result, name


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no parameter file"):
        run_search(tmp_path / "absent.params", tmp_path)


def test_garbled_parameter_file_fails(tmp_path):
    text = (CASES / "trim_typical.params").read_text()
    garbled = tmp_path / "garbled.params"
    garbled.write_text(text.replace("pulse_ps_3        565", "pulse_ps_3        5x5"))
    assert garbled.read_text() != text
    with pytest.raises(MeasureError, match="vvp exited"):
        run_search(garbled, tmp_path)


def test_truncated_parameter_file_fails(tmp_path):
    text = (CASES / "trim_typical.params").read_text()
    truncated = tmp_path / "truncated.params"
    truncated.write_text(text[: text.index("close_ps")])
    with pytest.raises(MeasureError, match="vvp exited"):
        run_search(truncated, tmp_path)


# ----------------------------------------------------------------------------
# Output lines
# ----------------------------------------------------------------------------

def test_parse_search_reads_each_figure():
    assert parse_search("code = 8\nfail = 0\ncycles = 670\n") == {"code": 8, "fail": 0, "cycles": 670}


def test_parse_search_missing_or_repeated_line_fails():
    with pytest.raises(MeasureError, match="cycles"):
        parse_search("code = 8\nfail = 0\n")
    with pytest.raises(MeasureError, match="code"):
        parse_search("code = 8\ncode = 9\nfail = 0\ncycles = 670\n")


def test_parse_search_out_of_range_fails():
    with pytest.raises(MeasureError, match="not a search result"):
        parse_search("code = 16\nfail = 0\ncycles = 67\n")
