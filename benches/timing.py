#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# timing.py : interface timing decks at every corner
# ----------------------------------------------------------------------------

import argparse
import csv
import fcntl
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moiret import MeasureError  # noqa: E402
from moiret.crossings import load_config, parse_figures  # noqa: E402
from moiret.pattern import TIMING_COLUMNS, timing_rows  # noqa: E402

CONFIG = "signoff/moiret.toml"
OUT = "build/timing"
CSV_PATH = "doc/timing.csv"
MAKE_COMMAND = "make timing"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
MAX_JOBS = 2

# A short bench that places the drawn column, run once at each corner for
# signoff's model header, its .spiceinit and the extracted column.
PREPARE_BENCH = "stopped"
PREPARE_MINUTES = 5
COLUMN = "moiret_column"
CELLS_LINE = ".include cells.spice"

DECKS = {
    "timing": "benches/timing.sp",
    "phases": "benches/phases.sp",
}
MINUTES = {"timing": 120, "phases": 40}

# tests of the timing deck, by access and pin, each run with both data values
TESTS = {
    "write": {"a": ("setup", "hold"), "d": ("setup", "hold"),
              "we": ("setup_after_read", "setup_after_idle", "hold"), "ce": ("setup", "hold")},
    "read": {"a": ("setup", "hold"), "we": ("setup", "hold"), "ce": ("setup", "hold")},
}
TEST_FIGURES = [f"{access}_{pin}_{test}_d{data}_ps"
                for access, pins in TESTS.items() for pin, tests in pins.items()
                for test in tests for data in (0, 1)]

# figures that every run must print
FIGURES = {
    "timing": TEST_FIGURES,
    "phases": ["low_phase_ps", "high_phase_ps"],
}

# figures of the datasheet, each the worst of its tests
PIN_FIGURES = [f"{pin}_{kind}_ps" for pin in ("a", "d", "we", "ce") for kind in ("setup", "hold")]

INCLUDE_LINE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_corners(config=CONFIG, root=ROOT):
    """Corner names of the configuration and the files it includes, in order."""
    corners, _ = load_config(config, Path(root))
    if not corners:
        raise MeasureError(f"{config} names no corner")
    return list(corners)


def leaf_cells(config=CONFIG, root=ROOT):
    """Leaf cells that signoff supplies to a deck, by name, with their schematic file."""
    try:
        data = tomllib.loads((Path(root) / config).read_text())
        library = data["library"]
        pattern = library["schematic"]
        cells = {name: pattern.format(cell=name) for name in library["cells"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"cannot read the leaf cells of {config}: {error}") from None
    for entry in data.get("cell", []):
        cells[entry["name"]] = entry.get("schematic", f"spice/{entry['name']}.spice")
    return cells


# ----------------------------------------------------------------------------
# Run decks
# ----------------------------------------------------------------------------

def header_lines(run_text):
    """Model header of a signoff run.sp, the lines before its cells include."""
    lines = run_text.splitlines()
    try:
        end = next(index for index, line in enumerate(lines) if line.strip() == CELLS_LINE)
    except StopIteration:
        raise MeasureError(f"run.sp has no line '{CELLS_LINE}'") from None
    header = lines[:end]
    for needed in (".temp", ".param vdd", ".include"):
        if not any(line.lower().startswith(needed) for line in header):
            raise MeasureError(f"the run.sp header has no '{needed}' line")
    return header


def logical_lines(text):
    """Lines of a netlist with each continuation line joined to the one before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def column_instances(deck_text, column=COLUMN):
    """Names of the instances of the drawn column in a deck, in lower case."""
    names = []
    for line in logical_lines(deck_text):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower().startswith("x") and fields[-1].lower() == column:
            names.append(fields[0].lower())
    return names


def flatten_paths(text, instances):
    """Node paths below each column instance in the extracted form (xcol.xcell3.q to xcol.xcell3_q)."""
    for name in instances:
        text = re.sub(rf"\b({re.escape(name)})\.(\w+)\.(\w+)", r"\1.\2_\3", text, flags=re.IGNORECASE)
    return text


def compose(deck_text, header, leaves, root=ROOT):
    """run.sp of a deck: its title, the model header, the cells include and its body.

    Includes of leaf cells are dropped, because cells.spice carries them, and
    the other $ROOT includes are given their full path.
    """
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise MeasureError("the deck does not begin with a title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE_LINE.match(line)
        if match:
            relative = match.group(1)
            if Path(relative).stem in leaves and relative.startswith("spice/"):
                continue
            path = Path(root) / relative
            if not path.is_file():
                raise MeasureError(f"the deck includes {relative}, which does not exist")
            line = f".include {path}"
        body.append(line)
    text = "\n".join([lines[0], *header, CELLS_LINE, *body]) + "\n"
    return flatten_paths(text, column_instances(deck_text))


def cells_text(leaves, column_netlist, root=ROOT):
    """cells.spice: the schematic of every leaf cell, and the drawn column as extracted."""
    parts = []
    for name, relative in sorted(leaves.items()):
        if name == COLUMN:
            continue
        path = Path(root) / relative
        try:
            parts.append(path.read_text())
        except OSError as error:
            raise MeasureError(f"cannot read the cell {name}: {error.strerror}") from None
    try:
        column = Path(column_netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the extracted column {column_netlist}: {error.strerror}") from None
    if f".subckt {COLUMN}" not in column.lower():
        raise MeasureError(f"{column_netlist} does not define {COLUMN}")
    parts.append(column)
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def deck_figures(text, names):
    """The named figures of one run's output, each printed exactly once."""
    found = parse_figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} printed")
    repeated = [name for name in names if len(found[name]) != 1]
    if repeated:
        raise MeasureError(f"{', '.join(repeated)} printed more than once")
    return {name: found[name][0] for name in found if len(found[name]) == 1}


def log_problems(text):
    """ngspice errors, and initial conditions that named no node, in a run's output."""
    problems = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("Error") or "non-existent node" in stripped:
            problems.append(stripped)
    return problems


def pin_figures(figures):
    """Setup and hold of each pin, the largest over its tests, with the test that set it.

    Returns {figure: (value, test)} for every name of PIN_FIGURES; a pin
    whose tests are missing from figures is an error.
    """
    result = {}
    for name in PIN_FIGURES:
        pin, kind, _ = name.split("_")
        tests = [test for test in TEST_FIGURES if test.split("_")[1:3] == [pin, kind]]
        missing = [test for test in tests if test not in figures]
        if missing:
            raise MeasureError(f"{name}: no {', '.join(missing)}")
        test = max(tests, key=lambda key: figures[key])
        result[name] = (figures[test], test)
    return result


def worst(values):
    """Largest of one figure over corners, as (value, corner); values maps corner to value.

    Every figure of FIGURES asks more of the user as it grows.
    """
    if not values:
        raise MeasureError("no values to compare")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{corner} value {value!r} is not a number")
    corner = max(values, key=lambda name: values[name])
    return values[corner], corner


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

@dataclass
class Run:
    corner: str
    deck: str
    status: str = "not run"
    figures: dict = field(default_factory=dict)
    message: str = ""
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0


def timed(command, cwd, log_path, minutes):
    """Run a command with its output in log_path; returns (exit status, CPU s, wall s).

    A time-out kills the process group and gives status None.
    """
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        while True:
            pid, wait_status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(wait_status)
                return (process.returncode, usage.ru_utime + usage.ru_stime,
                        time.monotonic() - started)
            if time.monotonic() - started > minutes * 60:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                return None, 0.0, time.monotonic() - started
            time.sleep(0.5)


def prepare(corner, out, root=ROOT):
    """Header lines, .spiceinit text and extracted column of one corner, from a signoff run."""
    folder = Path(out).resolve() / f"prepare_{corner}"
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = [SIGNOFF, "sim", CONFIG, PREPARE_BENCH, "--corner", corner, "-j", "1", "--out", str(folder)]
    status, cpu, wall = timed(command, root, Path(out).resolve() / f"prepare_{corner}.log", PREPARE_MINUTES)
    if status is None:
        raise MeasureError(f"signoff sim {PREPARE_BENCH} at {corner} did not finish within {PREPARE_MINUTES} minutes")
    run_sp = folder / "spec" / PREPARE_BENCH / corner / "run.sp"
    spiceinit = folder / "spice" / ".spiceinit"
    column = folder / "netlists" / f"{COLUMN}.spice"
    for path in (run_sp, spiceinit, column):
        if not path.is_file():
            raise MeasureError(f"signoff sim {PREPARE_BENCH} at {corner} exited {status} and left no {path}")
    return header_lines(run_sp.read_text()), spiceinit.read_text(), column, cpu, wall


def run_deck(run, header, spiceinit, column, out, root=ROOT):
    folder = Path(out).resolve() / f"{run.deck}_{run.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        leaves = leaf_cells(root=root)
        deck_text = (Path(root) / DECKS[run.deck]).read_text()
        (folder / "run.sp").write_text(compose(deck_text, header, leaves, root))
        (folder / "cells.spice").write_text(cells_text(leaves, column, root))
        (folder / ".spiceinit").write_text(spiceinit)
    except (OSError, MeasureError) as error:
        run.status, run.message = "failed", str(error)
        return run

    status, run.cpu_seconds, run.wall_seconds = timed(["ngspice", "-b", "run.sp"], folder, folder / "run.log",
                                                      MINUTES[run.deck])
    text = (folder / "run.log").read_text(errors="replace")
    if status is None:
        run.status, run.message = "failed", f"did not finish within {MINUTES[run.deck]} minutes"
        return run
    if status != 0:
        said = [line for line in text.splitlines() if line.startswith(f"{run.deck}:")]
        run.status = "failed"
        run.message = f"ngspice exited {status}" + (f": {said[-1]}" if said else "")
        return run
    problems = log_problems(text)
    if problems:
        run.status, run.message = "failed", problems[0]
        return run
    try:
        run.figures = deck_figures(text, FIGURES[run.deck])
        if run.deck == "timing":
            run.figures.update({name: value for name, (value, _) in pin_figures(run.figures).items()})
    except MeasureError as error:
        run.status, run.message = "failed", str(error)
        return run
    run.status = "done"
    return run


def run_all(corners, decks, out=OUT, root=ROOT, workers=MAX_JOBS):
    """Each corner's decks, with at most workers simulations at a time.

    Corners are prepared one after another before any deck starts, because
    each preparation is a signoff run of its own.
    """
    prepared, preparations = {}, []
    for corner in corners:
        try:
            prepared[corner] = prepare(corner, out, root)
        except (OSError, MeasureError) as error:
            prepared[corner] = error
            continue
        preparations.append(Run(corner, "prepare", "done", cpu_seconds=prepared[corner][3],
                                wall_seconds=prepared[corner][4]))

    def one(job):
        corner, deck = job
        run = Run(corner, deck)
        if isinstance(prepared[corner], Exception):
            run.status, run.message = "failed", f"preparation: {prepared[corner]}"
            return run
        header, spiceinit, column, _, _ = prepared[corner]
        return run_deck(run, header, spiceinit, column, out, root)

    jobs = [(corner, deck) for corner in corners for deck in decks]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(one, jobs))
    return runs, preparations


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def unit(name):
    for suffix, text in (("_ps", "ps"), ("_ns", "ns"), ("_mv", "mV"), ("_v", "V")):
        if name.endswith(suffix):
            return text
    return ""


def csv_rows(runs):
    """Rows of doc/timing.csv: corner, deck, figure, value, unit, then a status row per run."""
    rows = []
    for run in runs:
        for name in sorted(run.figures):
            rows.append([run.corner, run.deck, name, f"{run.figures[name]:.6g}", unit(name)])
        rows.append([run.corner, run.deck, "cpu_s", f"{run.cpu_seconds:.1f}", "s"])
        rows.append([run.corner, run.deck, "status", run.status, run.message])
    return rows


def kept_rows(text, path, runs):
    """Rows of a table's text whose corner and deck are not among runs (a set of pairs)."""
    return [row for row in timing_rows(text, path) if (row[0], row[1]) not in runs]


def write_csv(path, runs, keep_others=False):
    """The table of runs. With keep_others, the rows of each corner and deck not run stay.

    The table is locked while it is read and written, so that runs of
    single corners may end at the same time.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a+", newline="") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        handle.seek(0)
        kept = kept_rows(handle.read(), path, {(run.corner, run.deck) for run in runs}) if keep_others else []
        handle.seek(0)
        handle.truncate()
        handle.write(f"# Generated by {MAKE_COMMAND} (python3 benches/timing.py); do not edit.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TIMING_COLUMNS)
        writer.writerows(kept + csv_rows(runs))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Setup, hold and clock phases at every corner.")
    parser.add_argument("--corner", action="append",
                        help="one corner (repeat for more), whose rows of the decks run replace "
                             "those in the table; default every corner, and a new table")
    parser.add_argument("--deck", action="append", choices=sorted(DECKS), help="one deck; default both")
    parser.add_argument("--out", default=OUT, help=f"folder for run folders (default {OUT})")
    parser.add_argument("--csv", default=CSV_PATH, help=f"table to write (default {CSV_PATH})")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS,
                        help=f"simulations at a time, one thread each (default {MAX_JOBS})")
    arguments = parser.parse_args(argv)

    try:
        corners = arguments.corner or load_corners()
    except MeasureError as error:
        sys.exit(f"timing: {error}")
    decks = arguments.deck or list(DECKS)
    if arguments.jobs < 1:
        sys.exit("timing: --jobs must be at least 1")
    runs, preparations = run_all(corners, decks, arguments.out, workers=arguments.jobs)
    runs = sorted(preparations + runs, key=lambda run: (corners.index(run.corner), run.deck))
    table = Path(arguments.csv) if Path(arguments.csv).is_absolute() else ROOT / arguments.csv
    try:
        write_csv(table, runs, keep_others=bool(arguments.corner))
    except MeasureError as error:
        sys.exit(f"timing: {error}")

    for run in runs:
        message = f"; {run.message}" if run.message else ""
        print(f"{run.corner} {run.deck}: {run.status}, CPU {run.cpu_seconds:.0f} s{message}")
    for deck in decks:
        for name in PIN_FIGURES if deck == "timing" else FIGURES[deck]:
            values = {run.corner: run.figures[name] for run in runs if run.deck == deck and name in run.figures}
            if values:
                value, corner = worst(values)
                print(f"largest {name} = {value:.4g} {unit(name)} at {corner} of {len(values)} corners")
    if any(run.status != "done" for run in runs):
        sys.exit("timing: a run failed, see the status rows of the table")


if __name__ == "__main__":
    main()
