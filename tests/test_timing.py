# ----------------------------------------------------------------------------
# test_timing.py : tests of the interface timing runner
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

from moiret import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("timing_runner", ROOT / "benches" / "timing.py")
timing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(timing)

HEADER = """* run at ss_cold, 1.62 V, -40 C
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=1
.temp -40
.param vdd=1.62
.include cells.spice
.subckt moiret_inv A Y VDD VSS
.ends moiret_inv
"""


# ----------------------------------------------------------------------------
# Run decks
# ----------------------------------------------------------------------------

def test_header_stops_at_cells_include():
    header = timing.header_lines(HEADER)
    assert header[0] == "* run at ss_cold, 1.62 V, -40 C"
    assert header[-1] == ".param vdd=1.62"
    assert len(header) == 6


@pytest.mark.parametrize("drop", [".include cells.spice", ".temp -40", ".param vdd=1.62"])
def test_header_missing_line(drop):
    with pytest.raises(MeasureError):
        timing.header_lines(HEADER.replace(drop + "\n", ""))


def test_column_instances_across_continuation():
    deck = "title\nXCOL wl0 wl1\n+ pre_b q vdd 0 moiret_column\nXINV a y vdd 0 moiret_inv\n"
    assert timing.column_instances(deck) == ["xcol"]


def test_flatten_paths_below_column_only():
    text = ".ic v(xcol.xcell3.q)=1\n.ic v(xcol.xout.x)=0\nsave v(xcol.bl) v(xctrl.wel) v(xregd.x1.q)\n"
    flat = timing.flatten_paths(text, ["xcol"])
    assert ".ic v(xcol.xcell3_q)=1" in flat
    assert ".ic v(xcol.xout_x)=0" in flat
    assert "v(xcol.bl)" in flat
    assert "v(xregd.x1.q)" in flat


@pytest.fixture
def project(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "moiret_control.spice").write_text(".subckt moiret_control A\n.ends\n")
    (tmp_path / "spice" / "moiret_inv.spice").write_text(".subckt moiret_inv A Y VDD VSS\n.ends\n")
    return tmp_path


def test_compose_known_deck(project):
    deck = ("Bench title\n"
            ".include $ROOT/spice/moiret_inv.spice\n"
            ".include $ROOT/spice/moiret_control.spice\n"
            "XCOL a b\n+ c moiret_column\n"
            ".ic v(xcol.xcell3.q)=1\n")
    header = timing.header_lines(HEADER)
    text = timing.compose(deck, header, {"moiret_inv": "spice/moiret_inv.spice"}, project)
    lines = text.splitlines()
    assert lines[0] == "Bench title"
    assert lines[1:7] == header
    assert lines[7] == ".include cells.spice"
    assert f".include {project / 'spice' / 'moiret_control.spice'}" in lines
    assert not any("moiret_inv.spice" in line for line in lines)
    assert ".ic v(xcol.xcell3_q)=1" in lines


def test_compose_needs_title(project):
    with pytest.raises(MeasureError, match="title"):
        timing.compose("* comment first\nR1 a 0 1k\n", [], {}, project)


def test_compose_missing_include(project):
    with pytest.raises(MeasureError, match="does not exist"):
        timing.compose("Title\n.include $ROOT/benches/absent.sp\n", [], {}, project)


def test_cells_text_takes_extracted_column(project, tmp_path):
    column = tmp_path / "column.spice"
    column.write_text("* extracted\n.subckt moiret_column WL0 Q\n.ends\n")
    leaves = {"moiret_inv": "spice/moiret_inv.spice", "moiret_column": "spice/moiret_column.spice"}
    text = timing.cells_text(leaves, column, project)
    assert ".subckt moiret_inv" in text
    assert "* extracted" in text


def test_cells_text_missing_column(project, tmp_path):
    with pytest.raises(MeasureError, match="extracted column"):
        timing.cells_text({}, tmp_path / "absent.spice", project)
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt other A\n.ends\n")
    with pytest.raises(MeasureError, match="does not define"):
        timing.cells_text({}, wrong, project)


def test_leaf_cells_of_project():
    leaves = timing.leaf_cells()
    assert leaves["moiret_dff"] == "spice/moiret_dff.spice"
    assert "moiret_column" in leaves
    assert "moiret_control" not in leaves


def test_corners_of_project():
    corners = timing.load_corners()
    assert corners[0] == "tt"
    assert {"ss_hot", "ss_cold", "ff_cold", "sf_cold"} <= set(corners)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_deck_figures_known_answer():
    text = "timing: a note\na_setup_ps = -83.47\nNote: x\na_hold_ps = 120.4\n"
    assert timing.deck_figures(text, ["a_setup_ps", "a_hold_ps"]) == {"a_setup_ps": -83.47, "a_hold_ps": 120.4}


def test_deck_figures_missing_or_repeated():
    with pytest.raises(MeasureError, match="a_hold_ps"):
        timing.deck_figures("a_setup_ps = 1\n", ["a_setup_ps", "a_hold_ps"])
    with pytest.raises(MeasureError, match="more than once"):
        timing.deck_figures("a_setup_ps = 1\na_setup_ps = 2\n", ["a_setup_ps"])
    with pytest.raises(MeasureError):
        timing.deck_figures("a_setup_ps = x1\n", ["a_setup_ps"])


def test_log_problems():
    text = ("Note: fine\nWarning : IC on non-existent node - xcol.xcell0.q, ignored\n"
            "Error: measure m1 failed\nlow_phase_ps = 1\n")
    problems = timing.log_problems(text)
    assert len(problems) == 2
    assert problems[1].startswith("Error")
    assert timing.log_problems("low_phase_ps = 1\n") == []


@pytest.mark.parametrize("values", [{"tt": 120.0, "ss_cold": 250.0}, {"ss_cold": 250.0, "tt": 120.0}])
def test_worst_both_orders(values):
    assert timing.worst(values) == (250.0, "ss_cold")


def test_worst_garbled():
    with pytest.raises(MeasureError):
        timing.worst({})
    with pytest.raises(MeasureError):
        timing.worst({"tt": math.nan})
    with pytest.raises(MeasureError):
        timing.worst({"tt": "12"})


# ----------------------------------------------------------------------------
# Running and record
# ----------------------------------------------------------------------------

def test_timed_counts_and_times_out(tmp_path):
    status, cpu, wall = timing.timed(["true"], tmp_path, tmp_path / "log", minutes=1)
    assert status == 0 and cpu >= 0
    status, _, wall = timing.timed(["sleep", "5"], tmp_path, tmp_path / "log", minutes=0.005)
    assert status is None and wall < 4


def test_csv_first_line_and_rows(tmp_path):
    run = timing.Run("ss_cold", "phases", "done", {"low_phase_ps": 2250.5}, cpu_seconds=123.44)
    failed = timing.Run("tt", "timing", "failed", message="ngspice exited 1")
    path = tmp_path / "timing.csv"
    timing.write_csv(path, [run, failed])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by make timing")
    assert lines[1] == "corner,deck,figure,value,unit"
    assert "ss_cold,phases,low_phase_ps,2250.5,ps" in lines
    assert "ss_cold,phases,cpu_s,123.4,s" in lines
    assert "tt,timing,status,failed,ngspice exited 1" in lines


# ----------------------------------------------------------------------------
# Pin figures
# ----------------------------------------------------------------------------

def test_timing_tests_cover_every_pin_in_both_data_directions():
    assert len(timing.TEST_FIGURES) == 30
    assert "write_we_setup_after_idle_d1_ps" in timing.TEST_FIGURES
    assert "read_ce_hold_d0_ps" in timing.TEST_FIGURES
    assert not any(name.startswith("read_d_") for name in timing.TEST_FIGURES)


@pytest.mark.parametrize("after_read, after_idle", [(210.0, 180.0), (180.0, 210.0)])
def test_pin_figure_is_the_worst_test(after_read, after_idle):
    figures = {name: -50.0 for name in timing.TEST_FIGURES}
    figures["write_we_setup_after_read_d0_ps"] = after_read
    figures["write_we_setup_after_idle_d1_ps"] = after_idle
    figures["read_we_setup_d0_ps"] = -120.0
    result = timing.pin_figures(figures)
    assert result["we_setup_ps"][0] == 210.0
    expected = "write_we_setup_after_read_d0_ps" if after_read > after_idle else "write_we_setup_after_idle_d1_ps"
    assert result["we_setup_ps"][1] == expected
    assert result["a_hold_ps"][0] == -50.0


def test_pin_figure_takes_the_read_case_when_it_is_worse():
    figures = {name: 10.0 for name in timing.TEST_FIGURES}
    figures["read_ce_hold_d1_ps"] = 140.0
    assert timing.pin_figures(figures)["ce_hold_ps"] == (140.0, "read_ce_hold_d1_ps")


def test_pin_figure_with_a_test_missing_fails():
    figures = {name: 10.0 for name in timing.TEST_FIGURES}
    del figures["write_d_hold_d0_ps"]
    with pytest.raises(MeasureError, match="d_hold_ps: no write_d_hold_d0_ps"):
        timing.pin_figures(figures)


def test_corner_run_replaces_only_its_rows(tmp_path):
    path = tmp_path / "timing.csv"
    first = [timing.Run("tt", "timing", "done", {"we_setup_ps": 190.0}),
             timing.Run("tt", "phases", "done", {"low_phase_ps": 2200.0}),
             timing.Run("ss_cold", "timing", "done", {"we_setup_ps": 260.0})]
    timing.write_csv(path, first)
    timing.write_csv(path, [timing.Run("tt", "timing", "done", {"we_setup_ps": 201.0})], keep_others=True)
    lines = path.read_text().splitlines()
    assert "ss_cold,timing,we_setup_ps,260,ps" in lines
    assert "tt,phases,low_phase_ps,2200,ps" in lines
    assert "tt,timing,we_setup_ps,201,ps" in lines
    assert "tt,timing,we_setup_ps,190,ps" not in lines
    assert sum(line.startswith("corner,") for line in lines) == 1


def test_corner_run_into_a_garbled_table_fails(tmp_path):
    path = tmp_path / "timing.csv"
    path.write_text("corner,deck,figure\ntt,timing,a\n")
    with pytest.raises(MeasureError, match="header"):
        timing.write_csv(path, [timing.Run("tt", "timing", "done", {})], keep_others=True)
    path.write_text("corner,deck,figure,value,unit\ntt,timing\n")
    with pytest.raises(MeasureError, match="fields"):
        timing.write_csv(path, [timing.Run("ss_cold", "timing", "done", {})], keep_others=True)
