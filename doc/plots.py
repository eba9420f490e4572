#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py : datasheet plots from signoff runs
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moiret import MeasureError, measure, pattern, waves  # noqa: E402
from moiret.crossings import parse_figures  # noqa: E402

LIMITS = "signoff/moiret.limits.toml"
CODES = 16
CELLS = 16
ACCESS_ROW = "read_access"
LOGS = ("run.log", "post.log", "command.log")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]\w*?)(?:_sample_(?P<sample>\d+))?$")
WHERE = re.compile(r"^(?P<corner>\S+)(?: sample (?P<sample>\d+))?$")
READ_WINDOW = 3e-9
SIZE_INCHES = (4.0, 2.8)
DPI = 100
MAX_BYTES = 60_000


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def corner_order(limits=LIMITS, root=ROOT):
    """Corner names in the order of the locked limits file."""
    try:
        data = tomllib.loads((Path(root) / limits).read_text())
        return [corner["name"] for corner in data["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"cannot read the corners of {limits}: {error}") from None


def access_limit(limits=LIMITS, root=ROOT):
    """Upper limit of the read_access row, in ns."""
    try:
        data = tomllib.loads((Path(root) / limits).read_text())
        return float(next(row["max"] for row in data["spec"] if row["name"] == ACCESS_ROW))
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration) as error:
        raise MeasureError(f"cannot read the {ACCESS_ROW} limit of {limits}: {error}") from None


def run_folders(out, bench):
    """Run folders of one bench under a signoff output folder, as {(corner, sample): folder}."""
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"no {bench} runs under {out} (no folder {base})")
    found = {}
    for folder in sorted(base.iterdir()):
        match = RUN_FOLDER.match(folder.name)
        if folder.is_dir() and match:
            found[(match.group("corner"), int(match.group("sample") or 0))] = folder
    if not found:
        raise MeasureError(f"{base} holds no run folder")
    return found


def trim_pulses(out):
    """Word-line pulse of every code, in ps, as {(corner, sample): [16 values]}.

    The pulses are read from each run's own output (run.log of a deck,
    command.log of a command bench), because signoff's values.csv holds
    only the figures that a row judges.
    """
    pulses = {}
    for key, folder in run_folders(out, "trim").items():
        logs = [folder / name for name in LOGS if (folder / name).is_file()]
        if not logs:
            raise MeasureError(f"{folder} holds none of {', '.join(LOGS)}")
        figures = parse_figures("\n".join(log.read_text(errors="replace") for log in logs))
        values = []
        for code in range(CODES):
            printed = figures.get(f"pulse{code}_ps")
            if not printed or len(printed) != 1:
                raise MeasureError(f"{folder} prints pulse{code}_ps {len(printed or [])} times, not once")
            values.append(printed[0])
        if any(value <= 0 for value in values):
            raise MeasureError(f"{folder} has a pulse that is not positive: {values}")
        pulses[key] = values
    return pulses


def access_times(values_csv, row=ACCESS_ROW):
    """Figure of one row of a signoff values.csv, as {(corner, sample): value}."""
    path = Path(values_csv)
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise MeasureError(f"{path} is not a values.csv with row, where and value columns")

    found = {}
    for number, record in enumerate(records, 2):
        if record["row"] != row:
            continue
        match = WHERE.match(record["where"] or "")
        if not match:
            raise MeasureError(f"{path} line {number}: cannot read where {record['where']!r}")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path} line {number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: value is {value}")
        key = (match.group("corner"), int(match.group("sample") or 0))
        if key in found:
            raise MeasureError(f"{path} has {row} twice at {record['where']}")
        found[key] = value
    if not found:
        raise MeasureError(f"{path} has no {row} row")
    return found


def butterflies(folder):
    """Both curves and the read SNM of each cell of one rsnm run, smallest SNM first.

    Each entry is (cell, snm, (q, qb) of the Q sweep, (q, qb) of the QB sweep), in V.
    """
    entries = []
    for cell in range(CELLS):
        q_sweep = waves.load(Path(folder) / f"cell{cell}_qsweep.txt")
        qb_sweep = waves.load(Path(folder) / f"cell{cell}_qbsweep.txt")
        q_a, qb_a = q_sweep[f"v(xc{cell}.q)"], q_sweep[f"v(xc{cell}.qb)"]
        qb_b, q_b = qb_sweep[f"v(xc{cell}.qb)"], qb_sweep[f"v(xc{cell}.q)"]
        snm, _, _ = measure.read_snm(q_a, qb_a, qb_b, q_b)
        entries.append((cell, snm, (q_a, qb_a), (q_b, qb_b)))
    return sorted(entries, key=lambda entry: entry[1])


def smallest_run(found):
    """The run whose weakest cell has the smallest read SNM, as (key, entries)."""
    if not found:
        raise MeasureError("no rsnm run to compare")
    key = min(found, key=lambda name: found[name][0][1])
    return key, found[key]


def first_read():
    return next(index for index, cycle in enumerate(pattern.cycles()) if cycle.read)


def read_traces(path, index=None, window=READ_WINDOW):
    """Column-0 bitlines, SAE and the selected word line through one read of the pattern.

    The first read is taken unless index is given. Returns (time, {legend: trace},
    index), with time in ns from the cycle's rising clock edge and traces in V.
    """
    index = first_read() if index is None else index
    cycle = pattern.cycles()[index]
    if not cycle.read:
        raise MeasureError(f"cycle {index} of the pattern is not a read")
    found = waves.load(path)
    signals = {
        "BL0": "v(xmacro.xcol0.bl)",
        "BLB0": "v(xmacro.xcol0.blb)",
        "SAE": "v(xmacro.sae)",
        f"WL{cycle.address}": f"v(xmacro.wl{cycle.address})",
    }
    traces = {legend: found[name] for legend, name in signals.items()}

    time = found["time"]
    start = pattern.edge_time(index)
    stop = start + window
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"{path}: runs from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                           f"not over the read of cycle {index} ({start * 1e9:.3f} to {stop * 1e9:.3f} ns)")
    inside = time[(time > start) & (time < stop)]
    if inside.size < 2:
        raise MeasureError(f"{path}: fewer than two time points in the read of cycle {index}")

    grid = np.concatenate(([start], inside, [stop]))
    traces = {legend: np.interp(grid, time, trace) for legend, trace in traces.items()}
    return (grid - start) * 1e9, traces, index


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise MeasureError("matplotlib is not installed") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _corner_sort(keys, order):
    rank = {name: index for index, name in enumerate(order)}
    return sorted(keys, key=lambda key: (rank.get(key[0], len(rank)), key[0], key[1]))


def _title(axes, subject, label, where=""):
    lines = [subject, *textwrap.wrap(f"run: {label}", width=50)]
    if where:
        lines.append(where)
    axes.set_title("\n".join(lines), fontsize=8)


def _save(figure, path, label):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Generated by doc/plots.py from run {label}"})
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise MeasureError(f"{path} is {size} bytes, over {MAX_BYTES}")


def plot_pulses(pulses, label, path, order=()):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    codes = list(range(CODES))
    colours = {}
    for key in _corner_sort(pulses, order):
        corner = key[0]
        line, = axes.plot(codes, [value / 1000 for value in pulses[key]], marker=".", markersize=3,
                          linewidth=0.8, color=colours.get(corner),
                          label=corner if corner not in colours else None)
        colours.setdefault(corner, line.get_color())
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Word-line pulse (ns)")
    axes.set_xticks(range(0, CODES, 3))
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, frameon=False)
    _title(axes, "Word-line pulse against trim code", label)
    _save(figure, path, label)
    pyplot.close(figure)


def plot_access(times, label, path, order=(), limit=None):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    keys = _corner_sort(times, order)
    names = [corner if not sample else f"{corner} {sample}" for corner, sample in keys]
    values = [times[key] for key in keys]
    axes.bar(range(len(keys)), values, width=0.6, color="#4c72b0")
    for index, value in enumerate(values):
        axes.text(index, value, f"{value:.2f}", ha="center", va="bottom", fontsize=7)
    if limit is not None:
        axes.axhline(limit, color="#c44e52", linewidth=0.8, linestyle="--")
        axes.text(-0.7, limit, f"limit {limit:g} ns", ha="left", va="bottom", fontsize=7, color="#c44e52")
    axes.set_xticks(range(len(keys)), names, fontsize=8)
    axes.set_ylabel("Access time (ns)")
    top = max(values + ([limit] if limit is not None else []))
    axes.set_ylim(0, top * 1.15)
    axes.set_xlim(-0.75, max(len(keys), 3) - 0.25)
    _title(axes, "Read access time", label)
    _save(figure, path, label)
    pyplot.close(figure)


def plot_butterfly(entries, label, path, where=""):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(3.2, 3.2))
    for cell, snm, (q_a, qb_a), (q_b, qb_b) in reversed(entries[1:]):
        axes.plot(q_a, qb_a, color="#bbbbbb", linewidth=0.5)
        axes.plot(q_b, qb_b, color="#bbbbbb", linewidth=0.5)
    cell, snm, (q_a, qb_a), (q_b, qb_b) = entries[0]
    axes.plot(q_a, qb_a, color="#4c72b0", linewidth=1.0, label=f"cell {cell}, {snm * 1000:.0f} mV")
    axes.plot(q_b, qb_b, color="#4c72b0", linewidth=1.0)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, frameon=False, loc="upper right")
    _title(axes, "Read butterfly", label, where)
    _save(figure, path, label)
    pyplot.close(figure)


def plot_read(time, traces, label, path, where=""):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    for legend, trace in traces.items():
        axes.plot(time, trace, linewidth=0.9, label=legend)
    axes.set_xlabel("Time from clock edge (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.set_xlim(time[0], time[-1])
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, frameon=False, loc="center right")
    _title(axes, "Read bitlines of column 0", label, where)
    _save(figure, path, label)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG plots for the datasheet from signoff runs.")
    parser.add_argument("--label", required=True, help="name of the run, printed in each title")
    parser.add_argument("--trim", help="signoff output folder of a trim run")
    parser.add_argument("--read", help="values.csv of a signoff run that holds read_access")
    parser.add_argument("--rsnm", help="signoff output folder of an rsnm run")
    parser.add_argument("--waves", help="pattern.txt of a read bench run at tt")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default doc)")
    arguments = parser.parse_args(argv)
    if not (arguments.trim or arguments.read or arguments.rsnm or arguments.waves):
        parser.error("give at least one of --trim, --read, --rsnm and --waves")

    out = Path(arguments.out)
    written = []
    try:
        order = corner_order()
        if arguments.trim:
            path = out / "trim_pulse.png"
            plot_pulses(trim_pulses(arguments.trim), arguments.label, path, order)
            written.append(path)
        if arguments.read:
            path = out / "read_access.png"
            plot_access(access_times(arguments.read), arguments.label, path, order, access_limit())
            written.append(path)
        if arguments.rsnm:
            folders = run_folders(arguments.rsnm, "rsnm")
            found = {key: butterflies(folder) for key, folder in folders.items()}
            (corner, sample), entries = smallest_run(found)
            path = out / "read_butterfly.png"
            where = f"{corner}, sample {sample}" if sample else corner
            plot_butterfly(entries, arguments.label, path, f"smallest of {len(found)} runs: {where}")
            written.append(path)
        if arguments.waves:
            time, traces, index = read_traces(arguments.waves)
            path = out / "read_bitlines.png"
            address = pattern.cycles()[index].address
            plot_read(time, traces, arguments.label, path, f"tt, first read (cycle {index}, word {address})")
            written.append(path)
    except MeasureError as error:
        sys.exit(f"plots: {error}")
    for path in written:
        print(f"plots: wrote {path} ({path.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
