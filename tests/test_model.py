# ----------------------------------------------------------------------------
# test_model.py : tests of the macro model and its parameter files
# ----------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import pytest

from moiret import MeasureError, model

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "model_known.params"
PS = 1e-3


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_access(tmp_path_factory.mktemp("model"))


def access(image, params, code, tmp_path):
    return model.simulate_access(image, params, code, tmp_path)


def known():
    return model.read_parameters(KNOWN)


def variant(tmp_path, header, **changes):
    values = known()
    values.update(changes)
    return model.write_parameters(tmp_path / "variant.params", values, header=header)


def smallest_overdrive(values, code):
    window = values["on_lead_ps"] + values[f"pulse_ps_{code}"] + values["off_lag_ps"]
    return min(values[f"slew_{row}_{value}"] * window - values[f"margin_mv_{column}_{value}"]
               for row in range(16) for column in range(16) for value in (0, 1))


# ----------------------------------------------------------------------------
# Compilation
# ----------------------------------------------------------------------------

def test_compiles_without_warnings(tmp_path):
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "lint.vvp"),
                           str(model.MODEL), str(model.ACCESS_BENCH)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    assert done.stdout + done.stderr == ""


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_access_time(tmp_path):
    # code 2, slowest cell row 9 storing 1:
    #   t_wl_rise = 700 + 500 = 1200 ps, t_sae = 1200 + 410 + 180 = 1790 ps
    #   window = 20 + 410 + 30 = 460 ps, diff = 0.3 * 460 = 138 mV, overdrive = 38 mV
    #   t_sense = 900 + (500 - 900) * ln(38 / 10) / ln(100 / 10) = 668.087 ps
    #   t_access = 1790 + 668.087 = 2458.087 ps
    result = model.run_access(KNOWN, 2, tmp_path)
    assert result["bit_errors"] == 0
    assert result["t_access_ns"] == pytest.approx(2.458087, abs=PS)


def test_falling_q_takes_the_extra_delay(image, tmp_path):
    # code 2, cells storing 0: overdrive 0.5 * 460 - 100 = 130 mV
    #   t_sense = 500 + (300 - 500) * ln(130 / 100) / ln(10) = 477.211 ps
    #   falling Q at 1790 + 477.211 + 1000 = 3267.211 ps, after every rising one
    params = variant(tmp_path, "falling Q 1000 ps slower", fall_extra_ps=1000)
    result = access(image, params, 2, tmp_path)
    assert result["bit_errors"] == 0
    assert result["t_access_ns"] == pytest.approx(3.267211, abs=PS)


def test_known_access_time_second_segment(image, tmp_path):
    # code 15: window 2150 ps, row 9 storing 1 overdrive 0.3 * 2150 - 100 = 545 mV
    #   t_sense = 500 + (300 - 500) * ln(545 / 100) / ln(10) = 352.728 ps
    #   t_access = 700 + 500 + 2100 + 180 + 352.728 = 3832.728 ps
    result = access(image, KNOWN, 15, tmp_path)
    assert result["bit_errors"] == 0
    assert result["t_access_ns"] == pytest.approx(3.832728, abs=PS)


def test_known_access_time_held_above_last_point(image, tmp_path):
    # With the last point at 500 mV every cell at code 15 (545 mV and more) is
    # held at 300 ps, so t_access = 3480 + 300 = 3780 ps.
    params = variant(tmp_path, "last sense point at 500 mV", sense_mv_2=500)
    result = access(image, params, 15, tmp_path)
    assert result["bit_errors"] == 0
    assert result["t_access_ns"] == pytest.approx(3.780, abs=PS)


# ----------------------------------------------------------------------------
# Rule R3, too little differential
# ----------------------------------------------------------------------------

def test_r3_code0_fails_and_higher_code_reads(image, tmp_path):
    values = known()
    assert smallest_overdrive(values, 0) < 0
    assert values["pulse_ps_0"] < model.boundary_pulse_ps(values) < values["pulse_ps_2"]

    # Every cell is short at code 0, so every bit resolves to the inverse at
    # t_sae + sense_ps_0 = 700 + 500 + 150 + 180 + 900 = 2430 ps.
    failing = access(image, KNOWN, 0, tmp_path)
    assert failing["bit_errors"] == 16 * 32
    assert failing["t_access_ns"] == pytest.approx(2.430, abs=PS)

    assert access(image, KNOWN, 2, tmp_path)["bit_errors"] == 0


def test_r3_boundary_pulse():
    # row 9 storing 1: 100 / 0.3 - 20 - 30
    assert model.boundary_pulse_ps(known()) == pytest.approx(283.3333, abs=1e-3)


@pytest.mark.parametrize("offset_ps", [1.0, 0.1])
def test_r3_model_boundary(image, tmp_path, offset_ps):
    # Code 0 sits just below the boundary and code 1 just above it. Only row 9
    # storing 1 is short, which the checkerboard reads in 8 columns a pass.
    boundary = model.boundary_pulse_ps(known())
    params = variant(tmp_path, "R3 boundary", pulse_ps_0=boundary - offset_ps,
                     pulse_ps_1=boundary + offset_ps)
    assert access(image, params, 0, tmp_path)["bit_errors"] == 16
    assert access(image, params, 1, tmp_path)["bit_errors"] == 0


# ----------------------------------------------------------------------------
# Rule S2, output latch closed first
# ----------------------------------------------------------------------------

def test_s2_long_pulse(image, tmp_path):
    # t_sae = 700 + 500 + 3000 + 180 = 4380 ps, after CLK falls at 4000 ps, so
    # the latch closes at 4580 ps and even the held 300 ps sense delay is late.
    params = variant(tmp_path, "S2 long code-15 pulse", pulse_ps_15=3000)
    assert smallest_overdrive(model.read_parameters(params), 15) > 500
    result = access(image, params, 15, tmp_path)
    assert result["bit_errors"] == 16 * 32
    assert result["t_access_ns"] == math.inf

    # latch closing at 4780 ps instead, after the last bit at
    # 4380 + 500 - 200 * log10(815 / 100) = 4697.775 ps
    params = variant(tmp_path, "S2 long code-15 pulse, later close", pulse_ps_15=3000,
                     close_ps=400)
    result = access(image, params, 15, tmp_path)
    assert result["bit_errors"] == 0
    assert result["t_access_ns"] == pytest.approx(4.697775, abs=PS)


def test_s2_long_sense_delay(image, tmp_path):
    # code 2: t_sae = 1790 ps, latch closed at 4000 + 200 ps, so a sense delay
    # of 2700 ps or more is late for every bit
    slow = {"sense_ps_0": 4000, "sense_ps_1": 3000, "sense_ps_2": 2700}
    params = variant(tmp_path, "S2 long sense delay", **slow)
    assert smallest_overdrive(model.read_parameters(params), 2) > 30
    result = access(image, params, 2, tmp_path)
    assert result["bit_errors"] == 16 * 32
    assert result["t_access_ns"] == math.inf

    # latch closed at 6000 ps, slowest bit 1790 + 4000 - 1000 * log10(3.8) = 5210.2 ps
    params = variant(tmp_path, "S2 long sense delay, later close", close_ps=2000, **slow)
    result = access(image, params, 2, tmp_path)
    assert result["bit_errors"] == 0
    assert result["t_access_ns"] == pytest.approx(5.210211, abs=PS)


# ----------------------------------------------------------------------------
# Margins for 1 and 0
# ----------------------------------------------------------------------------

def test_margin_against_one(image, tmp_path):
    # Column 5 storing 1 has 184 mV (138 mV in row 9) against 200 mV and fails
    # in 16 of the 32 reads, storing 0 it has 230 - 20 mV. The first read (row 0,
    # column 5 holds 1) moves Q5 from x to 0 at t_sae + sense_ps_0 = 2690 ps.
    params = variant(tmp_path, "margin against 1", margin_mv_5_1=200, margin_mv_5_0=20)
    result = access(image, params, 2, tmp_path)
    assert result["bit_errors"] == 16
    assert result["t_access_ns"] == pytest.approx(2.690, abs=PS)


def test_margin_against_zero(image, tmp_path):
    # Column 5 storing 0 has 230 mV against 200 mV, an overdrive of 30 mV, so
    # t_sense = 900 - 400 * log10(3) = 709.151 ps and t_access = 2499.151 ps.
    params = variant(tmp_path, "margin against 0", margin_mv_5_1=20, margin_mv_5_0=200)
    result = access(image, params, 2, tmp_path)
    assert result["bit_errors"] == 0
    assert result["t_access_ns"] == pytest.approx(2.499151, abs=PS)


def test_boundary_margins_both_orders():
    values = known()
    values.update(margin_mv_5_1=200, margin_mv_5_0=20)
    assert model.boundary_pulse_ps(values) == pytest.approx(200 / 0.3 - 50)
    values.update(margin_mv_5_1=20, margin_mv_5_0=200)
    assert model.boundary_pulse_ps(values) == pytest.approx(200 / 0.5 - 50)


def test_boundary_offset_margins():
    # latch offset of 40 mV: margin 40 against 1 and -40 against 0
    values = known()
    for column in range(16):
        values[f"margin_mv_{column}_1"] = 40
        values[f"margin_mv_{column}_0"] = -40
    assert model.boundary_pulse_ps(values) == pytest.approx(40 / 0.3 - 50)


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_names():
    names = model.NAMES(3)
    assert len(names) == len(set(names)) == 3 + 16 + 4 + 32 + 32 + 1 + 6 + 1
    assert names[:4] == ["vdd_v", "clk_to_start_ps", "start_to_wl_ps", "pulse_ps_0"]
    assert names[-8:] == ["sense_points", "sense_mv_0", "sense_ps_0", "sense_mv_1",
                          "sense_ps_1", "sense_mv_2", "sense_ps_2", "close_ps"]
    assert set(model.NAMES(3)) == set(known())
    with pytest.raises(MeasureError):
        model.NAMES(1)
    with pytest.raises(MeasureError):
        model.NAMES(33)


def test_write_read_round_trip(tmp_path):
    values = known()
    values["on_lead_ps"] = -12.375
    values["slew_3_1"] = 1 / 3
    path = model.write_parameters(tmp_path / "trip.params", values, header="round trip")
    assert path.read_text().startswith("# round trip\n")
    assert model.read_parameters(path) == values


def test_write_checks_names(tmp_path):
    values = known()
    del values["close_ps"]
    with pytest.raises(MeasureError, match="close_ps"):
        model.write_parameters(tmp_path / "bad.params", values)
    values = known()
    values["pulse_ps_16"] = 100
    with pytest.raises(MeasureError, match="pulse_ps_16"):
        model.write_parameters(tmp_path / "bad.params", values)
    values = known()
    values["sae_lag_ps"] = float("nan")
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "bad.params", values)


def edit(text, name, replacement):
    """The file with the line of name replaced (None deletes it)."""
    lines = []
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            if replacement is not None:
                lines.append(replacement)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


BAD_FILES = {
    "missing name": (lambda text: edit(text, "close_ps", None), "close_ps is missing"),
    "repeated name": (lambda text: text + "pulse_ps_3 540\n", "pulse_ps_3 is repeated"),
    "unknown name": (lambda text: text + "pulse_ps_16 2230\n", "unknown name pulse_ps_16"),
    "sense point beyond the count": (lambda text: text + "sense_mv_3 4000\n",
                                     "unknown name sense_mv_3"),
    "garbled value": (lambda text: edit(text, "on_lead_ps", "on_lead_ps 20x"),
                      "on_lead_ps is not a number"),
    "value out of range": (lambda text: edit(text, "on_lead_ps", "on_lead_ps 1e999"),
                           "on_lead_ps is out of range"),
    "no value": (lambda text: edit(text, "sae_lag_ps", "sae_lag_ps"), "line 10 is not 'name value'"),
    "two values": (lambda text: edit(text, "sae_lag_ps", "sae_lag_ps 180 190"),
                   "line 10 is not 'name value'"),
    "not a whole count": (lambda text: edit(text, "sense_points", "sense_points 2.5"),
                          "sense_points must be a whole number"),
    "descending sense": (lambda text: edit(text, "sense_mv_2", "sense_mv_2 90"),
                         "sense_mv_2 must be positive and above"),
    "negative close": (lambda text: edit(text, "close_ps", "close_ps -1"),
                       "close_ps must not be negative"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_file(image, tmp_path, case):
    change, message = BAD_FILES[case]
    path = tmp_path / "bad.params"
    path.write_text(change(KNOWN.read_text()))
    with pytest.raises(MeasureError, match=message):
        model.read_parameters(path)
    with pytest.raises(MeasureError, match=f"vvp exited.*\n.*{message}"):
        access(image, path, 2, tmp_path)


def test_missing_file(image, tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model.read_parameters(tmp_path / "absent.params")
    with pytest.raises(MeasureError, match="cannot open parameter file"):
        access(image, tmp_path / "absent.params", 2, tmp_path)


@pytest.mark.parametrize("arguments, message", [
    (["+code=2"], "no \\+moiret_params"),
    ([f"+moiret_params={KNOWN}"], "no \\+code"),
    ([f"+moiret_params={KNOWN}", "+code=16"], "not a trim code"),
    ([f"+moiret_params={KNOWN}", "+code=x"], "not a trim code"),
])
def test_missing_plusarg(image, tmp_path, arguments, message):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert message.replace("\\", "") in done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Testbench output and run guards
# ----------------------------------------------------------------------------

def test_parse_access():
    assert model.parse_access("t_access_ns = 2.458\nbit_errors = 0\n") == {
        "t_access_ns": 2.458, "bit_errors": 0}
    assert model.parse_access("bit_errors = 512\nt_access_ns = inf\n")["t_access_ns"] == math.inf


@pytest.mark.parametrize("output", [
    "",
    "t_access_ns = 2.458\n",
    "bit_errors = 0\n",
    "t_access_ns = 2.458\nbit_errors = 0\nbit_errors = 0\n",
    "t_access_ns = nan\nbit_errors = 0\n",
    "t_access_ns = 2.4x\nbit_errors = 0\n",
    "t_access_ns = 2.458\nbit_errors = -1\n",
    "t_access_ns = 2.458\nbit_errors = 3.0\n",
])
def test_parse_access_garbled(output):
    with pytest.raises(MeasureError):
        model.parse_access(output)


def test_bad_code(image, tmp_path):
    for code in (-1, 16, 2.0, True, "2"):
        with pytest.raises(MeasureError, match="trim code"):
            access(image, KNOWN, code, tmp_path)


def test_time_out(image, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "RUN_TIMEOUT_S", 1e-4)
    with pytest.raises(MeasureError, match="did not finish"):
        access(image, KNOWN, 2, tmp_path)


def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="not on PATH"):
        model.run_access(KNOWN, 2, tmp_path)


# ----------------------------------------------------------------------------
# Committed parameter files
# ----------------------------------------------------------------------------

def test_difference_known():
    values = known()
    changed = dict(values, pulse_ps_3=600.0)
    assert model.largest_difference_pct(changed, values) == (pytest.approx(10.0), "pulse_ps_3")
    assert model.largest_difference_pct(values, values) == (0.0, None)


@pytest.mark.parametrize("first, second", [((600.0, 22.0), "pulse_ps_3"), ((560.0, 30.0), "on_lead_ps")])
def test_difference_takes_the_largest_in_both_orders(first, second):
    values = known()
    changed = dict(values, pulse_ps_3=first[0], on_lead_ps=first[1])
    largest, name = model.largest_difference_pct(changed, values)
    assert name == second
    assert model.largest_difference_pct(values, changed) == (pytest.approx(largest), name)


def test_difference_sign_and_zero():
    values = dict(known(), on_lead_ps=-20.0)
    assert model.largest_difference_pct(values, known()) == (pytest.approx(200.0), "on_lead_ps")
    zero = dict(known(), margin_mv_0_0=0.0)
    both = dict(zero, pulse_ps_3=594.0)
    assert model.largest_difference_pct(both, zero) == (pytest.approx(100 * 54 / 594), "pulse_ps_3")


def test_difference_counts_a_missing_sense_point_in_full():
    values = known()
    longer = dict(values, sense_points=4, sense_mv_3=values["sense_mv_2"] * 2,
                  sense_ps_3=values["sense_ps_2"])
    assert model.largest_difference_pct(longer, values) == (pytest.approx(100.0), "sense_mv_3")
    assert model.largest_difference_pct(values, longer) == (pytest.approx(100.0), "sense_mv_3")


def test_difference_garbled_fails():
    values = known()
    with pytest.raises(MeasureError, match="close_ps"):
        model.largest_difference_pct({k: v for k, v in values.items() if k != "close_ps"}, values)
    with pytest.raises(MeasureError, match="on_lead_ps"):
        model.largest_difference_pct(values, dict(values, on_lead_ps="x"))


def run_folder(tmp_path, corners):
    run = tmp_path / "read"
    for corner in corners:
        (run / corner).mkdir(parents=True)
        (run / corner / "access.params").write_text(KNOWN.read_text())
    return run


def test_publish_names_generator_run_and_commit(tmp_path):
    run = run_folder(tmp_path, ["tt", "ss_hot"])
    folder = tmp_path / "model"
    folder.mkdir()
    written = model.publish(run, ["tt", "ss_hot"], "97350a7", folder)
    assert written == [folder / "moiret_tt.params", folder / "moiret_ss_hot.params"]
    first = written[1].read_text().splitlines()[0]
    assert first == "# Generated by make model-params from the read run of commit 97350a7 at ss_hot; do not edit."
    assert model.read_parameters(written[0]) == known()
    assert model.published_path("tt", folder) == written[0]


def test_publish_missing_corner_writes_nothing(tmp_path):
    run = run_folder(tmp_path, ["tt"])
    folder = tmp_path / "model"
    folder.mkdir()
    with pytest.raises(MeasureError, match="ss_hot"):
        model.publish(run, ["tt", "ss_hot"], "97350a7", folder)
    assert list(folder.iterdir()) == []


def test_publish_garbled_file_fails(tmp_path):
    run = run_folder(tmp_path, ["tt"])
    (run / "tt" / "access.params").write_text(edit(KNOWN.read_text(), "close_ps", None))
    with pytest.raises(MeasureError, match="close_ps"):
        model.publish(run, ["tt"], "97350a7", tmp_path)
    with pytest.raises(MeasureError, match="commit"):
        model.publish(run_folder(tmp_path / "other", ["tt"]), ["tt"], "", tmp_path)
    with pytest.raises(MeasureError, match="no corner"):
        model.publish(run, [], "97350a7", tmp_path)
