# ----------------------------------------------------------------------------
# crossings.py : block benches at the range crossings
# ----------------------------------------------------------------------------

import argparse
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from moiret import MeasureError
from moiret.git import git
from moiret.rst import paragraph, table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/crossings.toml"
OUT = "build/crossings"
SNAPSHOT = "build/crossings/source"
DOC = "doc/crossings.rst"
MAKE_COMMAND = "make crossings"
MAX_JOBS = 2
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+?)(?:_(?:temp|vdd)_[-+\d.]+)*(?:_sample_(?P<sample>\d+))?$")
LOGS = ("run.log", "post.log", "command.log")
ERROR_LINE = re.compile(r"^\s*(Error\b.*|.*\bFAILED\b.*)$")
BENCH_LINE = re.compile(r"^(?!Note|Warning|Error)[a-z]\w*: \S.*$")

# ----------------------------------------------------------------------------
# Benches and crossings
# ----------------------------------------------------------------------------

# Figures shown for each bench, the ones a row judges first. Every one must
# be printed by every run.
FIGURES = {
    "sense":     ["min_diff_mv", "reset_diff_mv", "sense_delay_ps"],
    "rsnm":      ["rsnm_mv"],
    "delayline": ["reset_ok", "t_off_ps", "step_min_ps", "step_max_ps", "pulse15_ps"],
    "leakage":   ["array_leakage_ua"],
    "writeflip": ["write_flip_ps", "write_flip_1_ps", "write_flip_0_ps"],
    "stopped":   ["q_held"],
    "pattern":   ["bit_errors", "unselected_wl_v", "t_access_ns"],
    "trim":      ["rule_trim_code", "trim_code", "t_min_ps", "pulse_ratio"],
    "fused":     ["fused_bit_errors", "fused_code", "fused_pulse_ps"],
}

# ss at both ends is ss_cold and ss_hot of the locked corners, sf at -40 C is
# sf_cold. The others are added by the crossings configuration.
CROSSINGS = [
    "ss_cold", "ss_hot", "ff_hot_low",
    "sf_cold", "sf_hot", "fs_cold", "fs_hot",
    "sf_cold_high", "sf_hot_high", "fs_cold_high", "fs_hot_high",
]
BLOCK_BENCHES = ["sense", "rsnm", "delayline", "leakage", "writeflip", "stopped"]
PINNED_TEMPERATURE = ["leakage"]

# The code fused at the test condition, 1.8 V and 27 C, is read at the ends
# of the supply and temperature ranges on the same process and die. The
# typical process carries the 8 dies of the trim bench, the others two each.
FUSED_PROCESSES = {
    "tt": ("tt", ["tt_cold_low", "tt_hot_low", "tt_cold_high", "tt_hot_high"], 8),
    "ss": ("ss_test", ["ss_cold", "ss_hot", "ss_cold_high", "ss_hot_high"], 2),
    "ff": ("ff_test", ["ff_cold_low", "ff_hot_low", "ff_cold", "ff_hot_high"], 2),
    "sf": ("sf_test", ["sf_cold", "sf_hot", "sf_cold_high", "sf_hot_high"], 2),
    "fs": ("fs_test", ["fs_cold", "fs_hot", "fs_cold_high", "fs_hot_high"], 2),
}
FUSED_RATIO = 1.1
PULSE_MATCH_PS = 2.0


@dataclass
class Job:
    group: str
    bench: str
    corner: str
    samples: int = 0
    minutes: float = 10.0
    own_temperature: bool = False

    @property
    def key(self):
        suffix = f"_{self.samples}x" if self.samples else ""
        return f"{self.bench}_{self.corner}{suffix}"


def jobs():
    """Every run of make crossings, longest first so that two slots stay busy."""
    listed = [
        Job("pattern", "pattern", "ss_hot", minutes=40),
        Job("pattern", "pattern", "ss_cold", minutes=40),
        *(Job("fused", "trim", corner, samples=dies, minutes=30)
          for test, reads, dies in FUSED_PROCESSES.values() for corner in [test, *reads]),
        Job("mismatch", "writeflip", "fs_cold", samples=30, minutes=2),
        Job("stopped", "stopped", "tt"),
        Job("stopped", "stopped", "ff_cold"),
    ]
    # The leakage row moves every corner to 125 C, so each crossing pins its own.
    for corner in CROSSINGS:
        for bench in BLOCK_BENCHES:
            listed.append(Job("block", bench, corner, own_temperature=bench in PINNED_TEMPERATURE))
    for test, reads, dies in FUSED_PROCESSES.values():
        for corner in [test, *reads]:
            listed.append(Job("fused", "fused", corner, samples=dies, minutes=20))
    return listed


# ----------------------------------------------------------------------------
# Fused code
# ----------------------------------------------------------------------------

def sample_number(name):
    match = SAMPLE_FOLDER.match(name)
    if not match.group("sample"):
        raise MeasureError(f"run {name} is not a mismatch sample")
    return int(match.group("sample"))


def _single(figures, name, where):
    values = figures.get(name)
    if not values:
        raise MeasureError(f"{where} printed no {name}")
    return values[-1]


def fused_codes(test_runs):
    """Code chosen by the search's rule on the transistors of each die at the
    test condition, as the search finds it on silicon, by sample."""
    codes = {}
    for run in test_runs:
        code = _single(run.figures, "rule_trim_code", run.name)
        if code != int(code) or not 0 <= code <= 15:
            raise MeasureError(f"{run.name} rule_trim_code {code} is not a trim code")
        codes[sample_number(run.name)] = int(code)
    return codes


def fused_reads(test_runs, trim_runs, read_runs):
    """Each die's fused code read at every condition, against that condition's shortest pulse.

    test_runs holds the trim runs at the test condition, trim_runs and
    read_runs the trim runs and the fused reads at each condition by corner
    name. The pulse comes from the fused read, and must equal the pulse of
    the same code in the trim run of that condition within PULSE_MATCH_PS,
    which shows that both runs simulated the same die. Returns one row per
    die: sample, code and, for each condition, (pulse over t_min, bit errors)
    or the message of what failed.
    """
    rows = []
    for test in sorted(test_runs, key=lambda run: sample_number(run.name)):
        sample = sample_number(test.name)
        row = {"sample": sample, "code": None, "reads": {}, "message": ""}
        try:
            code = fused_codes([test])[sample]
        except MeasureError as error:
            row["message"] = str(error)
            rows.append(row)
            continue
        row["code"] = code
        for corner in read_runs:
            trims = [run for run in trim_runs.get(corner, []) if sample_number(run.name) == sample]
            reads = [run for run in read_runs[corner] if sample_number(run.name) == sample]
            if not trims or not reads:
                row["reads"][corner] = f"no {'trim run' if not trims else 'fused read'} of sample {sample}"
                continue
            trim, read = trims[0], reads[0]
            try:
                t_min = _single(trim.figures, "t_min_ps", trim.name)
                searched = _single(trim.figures, f"pulse{code}_ps", trim.name)
                if _single(read.figures, "fused_code", read.name) != code:
                    raise MeasureError(f"{read.name} read another code than {code}")
                pulse = _single(read.figures, "fused_pulse_ps", read.name)
                errors = _single(read.figures, "fused_bit_errors", read.name)
                cases = _single(read.figures, "fused_cases", read.name)
                if t_min <= 0:
                    raise MeasureError(f"{trim.name} t_min_ps is {t_min}")
                if cases != 2 * 16:
                    raise MeasureError(f"{read.name} read {cases:g} cases, not 32")
                if abs(pulse - searched) > PULSE_MATCH_PS:
                    raise MeasureError(f"{read.name} pulse {pulse:.1f} ps against {searched:.1f} ps in "
                                       f"{trim.name}, so the die differs")
            except MeasureError as error:
                row["reads"][corner] = str(error)
                continue
            row["reads"][corner] = (pulse / t_min, int(errors))
        rows.append(row)
    return rows


def fused_status(row, reads, ratio=FUSED_RATIO):
    if row["message"]:
        return "failed"
    results = [row["reads"].get(corner, "not run") for corner in reads]
    if any(isinstance(result, str) for result in results):
        return "failed"
    if all(result[1] == 0 and result[0] >= ratio for result in results):
        return "met"
    return "missed"


def _stored_runs(bench, corner, dies, out_root, root):
    folder = Path(root) / out_root / Job("fused", bench, corner, dies).key
    try:
        return read_runs(folder, bench, corner)
    except MeasureError:
        return []


def write_fused_codes(out_root=OUT, root=ROOT, source=None, processes=None):
    """Store the code of each die at the test condition of each process,
    where the fused reads of source look. A process whose test run is
    missing or garbled is left out and named in the returned messages."""
    path = Path(source or root) / OUT / "fused_codes.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    codes, messages = {}, []
    for process, (test, _, dies) in (processes or FUSED_PROCESSES).items():
        try:
            runs = read_runs(Path(root) / out_root / Job("fused", "trim", test, dies).key, "trim", test)
            codes[process] = fused_codes(runs)
        except MeasureError as error:
            messages.append(f"{process}: {error}")
    path.write_text(json.dumps({process: {str(sample): code for sample, code in sorted(found.items())}
                                for process, found in codes.items()}) + "\n")
    return codes, messages


def fusedtable(out_root=OUT, root=ROOT, processes=None):
    """For each process: its conditions, the rows of its fused-code table
    from the stored runs, and the reason there are none."""
    tables = []
    for process, (test, reads, dies) in (processes or FUSED_PROCESSES).items():
        conditions = [test, *reads]
        try:
            runs = read_runs(Path(root) / out_root / Job("fused", "trim", test, dies).key, "trim", test)
        except MeasureError as error:
            tables.append((process, conditions, [], str(error)))
            continue
        trims = {corner: _stored_runs("trim", corner, dies, out_root, root) for corner in conditions}
        reads_by_corner = {corner: _stored_runs("fused", corner, dies, out_root, root) for corner in conditions}
        tables.append((process, conditions, fused_reads(runs, trims, reads_by_corner), ""))
    return tables


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_config(path, root=ROOT):
    """Corners and rows of a configuration and everything it includes."""
    corners, rows, seen = {}, [], set()

    def read(relative):
        full = (root / relative).resolve()
        if full in seen:
            return
        seen.add(full)
        try:
            data = tomllib.loads(full.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"cannot read {relative}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(name)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        rows.extend(data.get("spec", []))

    read(path)
    return corners, rows


def limits(rows):
    """Bounds for each figure, BENCH.NAME, from the rows that judge it."""
    bounds = {}
    for row in rows:
        figure = row.get("figure", "")
        if "." not in figure or ("min" not in row and "max" not in row):
            continue
        entry = bounds.setdefault(figure, [])
        entry.append(Bound(row["name"], row.get("min"), row.get("max"), bool(row.get("stretch", False))))
    return bounds


@dataclass
class Bound:
    row: str
    low: float = None
    high: float = None
    stretch: bool = False

    def holds(self, value):
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True

    def worst(self, values):
        """The value that comes nearest to failing, or fails furthest."""
        if self.high is not None and self.low is None:
            return max(values)
        if self.low is not None and self.high is None:
            return min(values)
        return max(values, key=lambda value: max(value - self.high, self.low - value))

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return f"at least {self.low:g}"


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def parse_figures(text):
    """Figures printed as 'name = number', each name with every value printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)} is {value}")
            found.setdefault(match.group(1), []).append(value)
    return found


def error_lines(text):
    return [match.group(1).strip() for line in text.splitlines() if (match := ERROR_LINE.match(line))]


@dataclass
class Run:
    name: str
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def read_runs(folder, bench, corner):
    """Each run of bench at corner under a signoff output folder, nominal or one per sample."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"no run folder {base}")
    runs = []
    for run_folder in sorted(base.iterdir()):
        match = SAMPLE_FOLDER.match(run_folder.name)
        if not run_folder.is_dir() or match.group("corner") != corner:
            continue
        logs = [run_folder / name for name in LOGS if (run_folder / name).exists()]
        if not logs:
            raise MeasureError(f"{run_folder} holds no run.log or command.log")
        text = "\n".join(log.read_text(errors="replace") for log in logs)
        notes = [line.strip() for line in text.splitlines() if BENCH_LINE.match(line)]
        runs.append(Run(run_folder.name, parse_figures(text), error_lines(text), notes))
    if not runs:
        raise MeasureError(f"no run of {bench} at {corner} under {base}")
    return runs


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

@dataclass
class Result:
    job: Job
    status: str
    figures: list = field(default_factory=list)
    message: str = ""
    seconds: float = 0.0
    cpu_seconds: float = 0.0
    sources: str = ""
    finished: str = ""

    @property
    def failing(self):
        return self.status in ("failed", "missed", "not run")

    def save(self, path):
        record = {"key": self.job.key, "status": self.status, "figures": self.figures,
                  "message": self.message, "seconds": self.seconds, "cpu_seconds": self.cpu_seconds,
                  "sources": self.sources, "finished": self.finished}
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def load(cls, job, path):
        """A stored result of job, or a 'not run' one where none is stored or it is unreadable."""
        try:
            record = json.loads(Path(path).read_text())
            if record["key"] != job.key:
                raise KeyError("key")
            return cls(job, record["status"], list(record["figures"]), record["message"],
                       float(record["seconds"]), float(record["cpu_seconds"]),
                       record["sources"], record["finished"])
        except FileNotFoundError:
            return cls(job, "not run", message="no result stored")
        except (OSError, ValueError, KeyError, TypeError) as error:
            return cls(job, "not run", message=f"stored result unreadable: {error}")


def judge(job, runs, bounds):
    """Status, figure texts and message of one job from its runs."""
    names = FIGURES[job.bench]
    expected = max(job.samples, 1)
    problems = []
    if len(runs) != expected:
        problems.append(f"{len(runs)} runs of {expected}")
    for run in runs:
        if run.errors:
            problems.append(f"{run.name}: {run.errors[0]}")
        missing = [name for name in names if name not in run.figures]
        if missing:
            said = f" ({run.notes[-1]})" if run.notes else ""
            problems.append(f"{run.name} printed no {', '.join(missing)}{said}")
    if problems:
        return "failed", [], "; ".join(problems)

    texts, misses, stretch_misses = [], [], []
    for name in names:
        values = [value for run in runs for value in run.figures[name]]
        rules = bounds.get(f"{job.bench}.{name}", [])
        rule = next((bound for bound in rules if not bound.stretch), rules[0] if rules else None)
        if rule is None:
            low, high = min(values), max(values)
            shown = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
            texts.append(f"{name} {shown}")
            continue
        worst = rule.worst(values)
        texts.append(f"{name} {worst:.4g} ({rule.text()})")
        if not rule.holds(worst):
            (stretch_misses if rule.stretch else misses).append(f"{name} {worst:.4g} against {rule.row} {rule.text()}")
    if misses:
        return "missed", texts, "; ".join(misses + stretch_misses)
    if stretch_misses:
        return "met, stretch missed", texts, "; ".join(stretch_misses)
    return "met", texts, ""


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def command(job, config, out, corners=None):
    line = [SIGNOFF, "sim", config, job.bench, "--corner", job.corner,
            "--samples", str(job.samples), "-j", "1", "--out", str(out)]
    if job.own_temperature:
        if not corners or job.corner not in corners:
            raise MeasureError(f"no temperature known for corner {job.corner}")
        line += ["--at", f"temp={corners[job.corner]['temp']}"]
    return line


def run_job(job, config=CONFIG, out_root=OUT, root=ROOT, bounds=None, stamp="", corners=None, source=None):
    """Run one job in its own folder, judge it and store the result beside the folder.

    The simulation runs in source, a copy of the project, or in root itself.
    """
    result = _run(job, config, out_root, root, bounds, corners, Path(source or root))
    result.sources = stamp
    result.finished = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    result.save(Path(root) / out_root / f"{job.key}.json")
    return result


def _run(job, config, out_root, root, bounds, corners, source):
    out = Path(root).resolve() / out_root / job.key
    log_path = Path(root) / out_root / f"{job.key}.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    timeout = job.minutes * 60 * max(job.samples, 1)
    cpu = 0.0
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command(job, config, out, corners), cwd=source, stdout=log,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except (OSError, MeasureError) as error:
            return Result(job, "failed", message=f"cannot start signoff: {error}")
        status = None
        while status is None:
            pid, wait_status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                status = os.waitstatus_to_exitcode(wait_status)
                cpu = usage.ru_utime + usage.ru_stime
                process.returncode = status
            elif time.monotonic() - started > timeout:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                return Result(job, "failed", message=f"did not finish within {timeout / 60:.0f} minutes",
                              seconds=time.monotonic() - started)
            else:
                time.sleep(1)
    seconds = time.monotonic() - started

    try:
        runs = read_runs(out, job.bench, job.corner)
    except MeasureError as error:
        tail = log_path.read_text(errors="replace").strip().splitlines()[-1:] or ["no output"]
        return Result(job, "failed", message=f"{error}; signoff exited {status}: {tail[0]}",
                      seconds=seconds, cpu_seconds=cpu)
    verdict, texts, message = judge(job, runs, bounds or {})
    return Result(job, verdict, texts, message, seconds, cpu)


def run_all(selected, config=CONFIG, out_root=OUT, root=ROOT, workers=MAX_JOBS, stamp="", source=None):
    corners, rows = load_config(config, source or root)
    bounds = limits(rows)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, config, out_root, root, bounds, stamp, corners, source)
                   for job in selected]
        results = []
        for job, future in zip(selected, futures):
            result = future.result()
            print(f"{job.key}: {result.status} {'; '.join(result.figures)} {result.message}".rstrip(), flush=True)
            results.append(result)
    return results


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

SOURCE_FOLDERS = ("spice", "benches", "moiret", "signoff", "tests", "rtl", "model", "tb")


def sources(root=ROOT):
    """Commit, uncommitted source files and a digest of the source folders, in words."""
    commit = git(root, "rev-parse", "--short", "HEAD").strip()
    changed = sorted(line[3:].strip() for line in git(root, "status", "--porcelain").splitlines()
                     if line[3:].strip().split("/")[0] in SOURCE_FOLDERS[:4])
    words = f"commit {commit}"
    if changed:
        words += f" with uncommitted changes to {', '.join(changed)}"
    return f"{words} (source digest {digest(root)})"


def digest(root):
    """Short hash of every file in the source folders, so that two runs can be told apart."""
    hasher = hashlib.sha1()
    for folder in SOURCE_FOLDERS:
        for path in sorted((Path(root) / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                hasher.update(str(path.relative_to(root)).encode())
                hasher.update(path.read_bytes())
    return hasher.hexdigest()[:10]


def snapshot(root=ROOT, destination=SNAPSHOT):
    """Copy the source folders, the Makefile and the git state aside, so that one run sees one tree.

    The tree is shared while the run lasts, and the fused reads must see the
    same die as the trim runs before them.
    """
    target = Path(root) / destination
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for folder in SOURCE_FOLDERS:
        if (Path(root) / folder).is_dir():
            shutil.copytree(Path(root) / folder, target / folder,
                            ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    shutil.copy2(Path(root) / "Makefile", target / "Makefile")

    # The pattern runs at the slow corners, whose setup times are not the
    # typical ones of the pattern bench, so they take the read bench's inputs.
    controller = target / "benches" / "read_stimulus.sp"
    if not controller.is_file():
        raise MeasureError(f"{controller.relative_to(target)} is missing; run make stimulus first")
    shutil.copy2(controller, target / "benches" / "pattern_stimulus.sp")

    # the benches that place the column simulate its drawn layout
    layout = Path(root) / "build" / "layout"
    if not (layout / "moiret_column.gds").is_file():
        raise MeasureError(f"{layout / 'moiret_column.gds'} is missing; run make layout first")
    shutil.copytree(layout, target / "build" / "layout")
    return target


def _corner_text(corner):
    return f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C"



def _section(number, title, underline="="):
    heading = f"{number}. {title}"
    return f"{heading}\n{underline * len(heading)}\n"


def _result_rows(results, corners, labels):
    rows = []
    for result in results:
        job = result.job
        corner = corners.get(job.corner)
        where = f"{job.corner} ({_corner_text(corner)})" if corner else job.corner
        figures = "; ".join(result.figures) if result.figures else "none"
        run = f"{labels[result.sources]}, {result.finished}" if result.sources else "none"
        rows.append([job.bench, where, job.samples or "nominal", figures, result.status,
                     f"{result.seconds:.0f}", f"{result.cpu_seconds:.0f}", run])
    return rows


GROUPS = [
    ("block", "Block benches", "Each block's shortest bench ran once on the nominal die at every crossing. "
     "A figure judged by a row is the worst of the run against that row's limit, wherever the row's own "
     "corners are. The leakage bench runs at the crossing's own temperature rather than at the 125 C "
     "that its row sets."),
    ("mismatch", "Write flip with mismatch", "The write flip ran over the mismatch samples below. The "
     "figure is the slowest sample against the write budget of 1 ns."),
    ("pattern", "Whole-macro pattern at code 15", "The checkerboard and its inverse ran on the whole "
     "macro at the reset code 15 at both slow corners, with every input changing 0.5 ns after the "
     "rising edge as in the read bench."),
    ("stopped", "Stopped clock", "Q was held with the clock stopped high after a read and after a write, "
     "with the bitlines leaking from 0 V and half supply."),
    ("fused", "Fused code", "Each die of the trim runs at 1.8 V and 27 C was read at the code chosen "
     "there, at the ends of the supply and temperature ranges on its own process."),
]


def render(results, corners, fused=None):
    """doc/crossings.rst from the stored result of every job and the fused-code rows."""
    stamps = []
    for result in results:
        if result.sources and result.sources not in stamps:
            stamps.append(result.sources)
    labels = {stamp: chr(ord("A") + index) for index, stamp in enumerate(stamps)}

    parts = [
        ".. " + "-" * 76,
        ".. crossings.rst : block benches at the range crossings",
        ".. " + "-" * 76,
        "",
        "================",
        "Moiret crossings",
        "================",
        "",
        paragraph(f"This file is generated by ``{MAKE_COMMAND}`` (``python3 -m moiret.crossings``) and must "
                   "not be edited by hand. It holds the figures of the blocks' shortest benches at the "
                   "crossings of the specification's supply and temperature ranges, outside CI, failures "
                   "included. The benches that place the column (pattern, trim, fused, writeflip and "
                   "stopped) simulate its extracted layout inside the schematic rest, and the others are "
                   "schematic. Each figure comes from the sources that its run names below, with the time it "
                   "finished."),
        "",
    ]
    for stamp in stamps:
        parts.append(textwrap.fill(f"- Sources {labels[stamp]}: {stamp}.", width=100, subsequent_indent="  ",
                                   break_on_hyphens=False, break_long_words=False))
    if stamps:
        parts.append("")

    used = []
    for result in results:
        if result.job.corner not in used:
            used.append(result.job.corner)
    parts += [_section(1, "Crossings"),
              paragraph("The corners used are listed below. Those not among the locked corners come from "
                         f"``{CONFIG}``."), ""]
    parts.append(table(["Corner", "Process", "Supply (V)", "Temperature (C)"],
                        [[name, corners[name]["process"], f"{corners[name]['vdd']:.2f}", corners[name]["temp"]]
                         for name in used if name in corners]))
    parts.append("")

    number = 2
    for group, title, sentence in GROUPS:
        chosen = [result for result in results if result.job.group == group]
        if not chosen:
            continue
        parts += [_section(number, title), paragraph(sentence + " Wall times depend on how many runs shared the machine (``--jobs``), and CPU times include signoff's own."), ""]
        parts.append(table(["Bench", "Corner", "Samples", "Figures", "Status", "Wall (s)", "CPU (s)", "Run"],
                            _result_rows(chosen, corners, labels)))
        parts.append("")
        number += 1

    if fused is not None:
        parts += [_section(number, "Fused code on each die"),
                  paragraph("Each die of the trim run at 1.8 V and 27 C on each process keeps the code that "
                             "the search's rule chose there on its transistors and has all 32 cases read at "
                             "that code at each condition below. Each entry is the pulse of the code over the "
                             "shortest passing pulse of the same die at that condition, then the number of "
                             "cases read wrongly. A die meets the design's fused-code budget with "
                             f"{FUSED_RATIO} or more everywhere and no bit error."), ""]
        for process, conditions, rows, message in fused:
            parts += [f"Process {process}:", ""]
            if rows:
                die_rows = []
                for row in rows:
                    entries = []
                    for corner in conditions:
                        result = row["reads"].get(corner, "not run")
                        if isinstance(result, str):
                            entries.append(result)
                        else:
                            ratio, errors = result
                            entries.append(f"{ratio:.2f}, {errors} errors" if errors != 1 else f"{ratio:.2f}, 1 error")
                    code = row["code"] if row["code"] is not None else row["message"]
                    die_rows.append([row["sample"], code, *entries, fused_status(row, conditions)])
                parts.append(table(["Die", "Code", *conditions, "Status"], die_rows))
            else:
                parts.append(paragraph(f"No fused-code table, because {message}."))
            parts.append("")
        number += 1

    failing = [result for result in results if result.failing or result.message]
    parts.append(_section(number, "Failures and misses"))
    if failing:
        parts += [paragraph("Every run that failed, missed a limit or a stretch limit, or was not run is "
                             "listed below with its message."), ""]
        parts.append(table(["Run", "Status", "Message"],
                            [[result.job.key, result.status, result.message] for result in failing]))
    else:
        parts.append("Every run finished and met its limits.")
    parts.append("")
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moiret.crossings")
    parser.add_argument("--only", action="append", help="run only the jobs whose key contains this text")
    parser.add_argument("--list", action="store_true", help="list the jobs and stop")
    parser.add_argument("--render", action="store_true", help="write the record from stored results only")
    parser.add_argument("--doc", default=DOC, help="record to write; with --only it holds the chosen jobs alone")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, 5),
                        help="runs at once; whole-macro runs hold about 2.6 GB each")
    arguments = parser.parse_args(argv)

    every = jobs()
    selected = [job for job in every if not arguments.only or any(text in job.key for text in arguments.only)]
    if arguments.list or not selected:
        for job in selected:
            print(job.key)
        return 0 if selected else 1

    corners, _ = load_config(CONFIG)
    if not arguments.render:
        stamp = sources()
        source = snapshot()
        print(f"running on {stamp}, copied to {SNAPSHOT}", flush=True)
        first = [job for job in selected if job.bench != "fused"]
        second = [job for job in selected if job.bench == "fused"]
        run_all(first, stamp=stamp, source=source, workers=arguments.jobs)

        # The fused reads need the code of each die from the trim run at the test condition.
        if second:
            _, messages = write_fused_codes(source=source)
            for message in messages:
                print(f"fused codes: {message}")
            run_all(second, stamp=stamp, source=source, workers=arguments.jobs)

    # The record holds every job, each from its own stored result.
    recorded = selected if arguments.only else every
    results = [Result.load(job, ROOT / OUT / f"{job.key}.json") for job in recorded]
    fused = fusedtable()
    if arguments.only:
        fused = [entry for entry in fused if any(job.corner in entry[1] for job in recorded)]
    (ROOT / arguments.doc).write_text(render(results, corners, fused))
    failing = [result for result in results if result.failing]
    dies = [row for _, conditions, rows, _ in fused for row in rows if fused_status(row, conditions) != "met"]
    empty = [process for process, _, rows, _ in fused if not rows]
    print(f"{len(results)} runs recorded, {len(failing)} failing or not run, "
          f"{len(dies)} dies off the fused-code budget; written to {arguments.doc}")
    return 1 if failing or dies or empty else 0


if __name__ == "__main__":
    sys.exit(main())
