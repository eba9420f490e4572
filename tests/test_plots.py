# ----------------------------------------------------------------------------
# test_plots.py : tests of the datasheet plot inputs and files
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from moiret import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

VDD = 1.8


# ----------------------------------------------------------------------------
# Trim pulses
# ----------------------------------------------------------------------------

def trim_run(out, name, pulses, extra="", log="command.log"):
    folder = out / "spec" / "trim" / name
    folder.mkdir(parents=True)
    lines = [f"pulse{code}_ps = {value}" for code, value in enumerate(pulses)]
    (folder / log).write_text("Note: start\n" + "\n".join(lines) + "\ntrim_code = 2\n" + extra)
    return folder


def test_trim_pulses_known_answer(tmp_path):
    first = [150.0 + 130.0 * code for code in range(16)]
    second = [250.0 + 190.0 * code for code in range(16)]
    trim_run(tmp_path, "tt_sample_1", first)
    trim_run(tmp_path, "ss_hot_sample_2", second)
    pulses = plots.trim_pulses(tmp_path)
    assert pulses[("tt", 1)] == first
    assert pulses[("ss_hot", 2)][15] == pytest.approx(3100.0)


def test_trim_pulses_nominal_run(tmp_path):
    trim_run(tmp_path, "ff_cold", [100.0 + code for code in range(16)], log="run.log")
    assert list(plots.trim_pulses(tmp_path)) == [("ff_cold", 0)]


def test_trim_pulses_no_log(tmp_path):
    (tmp_path / "spec" / "trim" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(MeasureError, match="holds none"):
        plots.trim_pulses(tmp_path)


def test_trim_pulses_missing_code(tmp_path):
    trim_run(tmp_path, "tt_sample_1", [150.0 + code for code in range(15)])
    with pytest.raises(MeasureError, match="pulse15_ps"):
        plots.trim_pulses(tmp_path)


def test_trim_pulses_repeated_or_garbled(tmp_path):
    trim_run(tmp_path, "tt_sample_1", [150.0 + code for code in range(16)], extra="pulse3_ps = 1\n")
    with pytest.raises(MeasureError, match="pulse3_ps"):
        plots.trim_pulses(tmp_path)
    other = tmp_path / "other"
    trim_run(other, "tt", [0.0] + [150.0] * 15)
    with pytest.raises(MeasureError, match="not positive"):
        plots.trim_pulses(other)


def test_trim_pulses_no_run(tmp_path):
    with pytest.raises(MeasureError, match="no trim runs"):
        plots.trim_pulses(tmp_path)


# ----------------------------------------------------------------------------
# Access time
# ----------------------------------------------------------------------------

VALUES = """row,where,value,unit,netlist
read_access,tt,1.89,ns,layout
read_energy,tt,8.74,pJ,layout
read_access,ss_cold,3.09,ns,layout
trim_ratio,tt sample 1,1.48,x,schematic
"""


def test_access_times_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert plots.access_times(path) == {("tt", 0): 1.89, ("ss_cold", 0): 3.09}
    assert plots.access_times(path, "trim_ratio") == {("tt", 1): 1.48}


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ntrim_ratio,tt,1.4\n", "no read_access"),
    ("row,where,value\nread_access,tt,fast\n", "not a number"),
    ("row,where,value\nread_access,tt,nan\n", "nan"),
    ("row,where,value\nread_access,tt,1.9\nread_access,tt,2.0\n", "twice"),
    ("name,corner\nread_access,tt\n", "not a values.csv"),
    ("", "not a values.csv"),
])
def test_access_times_garbled(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        plots.access_times(path)


def test_access_times_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.access_times(tmp_path / "values.csv")


def test_access_limit_of_project():
    assert plots.access_limit() == pytest.approx(3.5)


# ----------------------------------------------------------------------------
# Butterflies
# ----------------------------------------------------------------------------

def transfer(sweep, trip):
    """A steep inverter curve that switches at trip, so the read SNM is min(trip, VDD - trip)."""
    return VDD * np.clip(0.5 - (sweep - trip) / 0.002, 0.0, 1.0)


def rsnm_run(folder, trips):
    folder.mkdir(parents=True)
    sweep = np.linspace(0.0, VDD, 1801)
    for cell in range(16):
        trip = trips.get(cell, VDD / 2)
        for name, forced, read in (("qsweep", "q", "qb"), ("qbsweep", "qb", "q")):
            rows = [f" v-sweep v(xc{cell}.{forced}) v(xc{cell}.{read})"]
            rows += [f" {value:.6e} {value:.6e} {out:.6e}" for value, out in zip(sweep, transfer(sweep, trip))]
            (folder / f"cell{cell}_{name}.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_butterflies_known_answer(tmp_path):
    entries = plots.butterflies(rsnm_run(tmp_path / "run", {5: 0.6}))
    assert entries[0][0] == 5
    assert entries[0][1] == pytest.approx(0.6, abs=0.003)
    assert entries[-1][1] == pytest.approx(0.9, abs=0.003)


def test_butterflies_missing_cell(tmp_path):
    folder = rsnm_run(tmp_path / "run", {})
    (folder / "cell9_qbsweep.txt").unlink()
    with pytest.raises(MeasureError, match="cell9_qbsweep"):
        plots.butterflies(folder)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_smallest_run_both_orders(order):
    snm = {"a": 0.20, "b": 0.25}
    found = {key: [(0, snm[key], None, None)] for key in order}
    key, entries = plots.smallest_run(found)
    assert key == "a" and entries[0][1] == 0.20


def test_smallest_run_empty():
    with pytest.raises(MeasureError):
        plots.smallest_run({})


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def png_bytes(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return data


def test_plots_are_small_and_name_the_run(tmp_path):
    plots.plot_pulses({("tt", 1): [150.0 + 130.0 * code for code in range(16)],
                       ("ss_hot", 1): [250.0 + 190.0 * code for code in range(16)]},
                      "label-xyz", tmp_path / "pulse.png", ["tt", "ss_hot"])
    plots.plot_access({("tt", 0): 1.89, ("ss_cold", 0): 3.09}, "label-xyz", tmp_path / "access.png",
                      ["tt", "ss_cold"], 3.5)
    entries = plots.butterflies(rsnm_run(tmp_path / "run", {5: 0.6}))
    plots.plot_butterfly(entries, "label-xyz", tmp_path / "butterfly.png", "tt")
    for name in ("pulse.png", "access.png", "butterfly.png"):
        data = png_bytes(tmp_path / name)
        assert len(data) < plots.MAX_BYTES
        assert b"from run label-xyz" in data


# ----------------------------------------------------------------------------
# Read bitlines
# ----------------------------------------------------------------------------

READ_SIGNALS = ("v(xmacro.xcol0.bl)", "v(xmacro.xcol0.blb)", "v(xmacro.sae)", "v(xmacro.wl0)")


def read_waves(path, signals=READ_SIGNALS, start=30e-9, stop=140e-9):
    time = np.arange(start, stop, 50e-12)
    rows = [" time " + " ".join(signals)]
    for value in time:
        level = VDD if value < 130.5e-9 else 0.0
        rows.append(f" {value:.6e} " + " ".join(f"{level:.6e}" for _ in signals))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_plot_is_written(tmp_path):
    time, traces, index = plots.read_traces(read_waves(tmp_path / "pattern.txt"))
    assert index == 16 and list(traces) == ["BL0", "BLB0", "SAE", "WL0"]
    assert time[0] == pytest.approx(0.0) and time[-1] == pytest.approx(3.0)
    assert traces["BL0"][0] == pytest.approx(VDD) and traces["BL0"][-1] == pytest.approx(0.0)

    plots.main(["--label", "label-xyz", "--waves", str(tmp_path / "pattern.txt"), "--out", str(tmp_path)])
    data = png_bytes(tmp_path / "read_bitlines.png")
    assert len(data) < plots.MAX_BYTES
    assert b"from run label-xyz" in data


def test_read_plot_missing_signal(tmp_path):
    path = read_waves(tmp_path / "pattern.txt", READ_SIGNALS[:2] + READ_SIGNALS[3:])
    with pytest.raises(MeasureError, match="xmacro.sae"):
        plots.read_traces(path)
    with pytest.raises(SystemExit, match="xmacro.sae"):
        plots.main(["--label", "x", "--waves", str(path), "--out", str(tmp_path)])
    assert not (tmp_path / "read_bitlines.png").exists()


def test_read_plot_short_or_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not over the read of cycle 16"):
        plots.read_traces(read_waves(tmp_path / "pattern.txt", stop=132e-9))
    with pytest.raises(SystemExit, match="cannot read"):
        plots.main(["--label", "x", "--waves", str(tmp_path / "none.txt"), "--out", str(tmp_path)])
