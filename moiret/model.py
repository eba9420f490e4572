# ----------------------------------------------------------------------------
# model.py : model parameter files and the access testbench
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from moiret import MeasureError
from moiret.search import run_tool

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "moiret_model.sv"
PUBLISHED = ROOT / "model"
ACCESS_BENCH = ROOT / "tb" / "moiret_access_tb.sv"

WORDS = 16
BITS = 16
CODES = 16
MAX_POINTS = 32
COMPILE_TIMEOUT_S = 60
RUN_TIMEOUT_S = 60

NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
RESULT_LINES = {
    "t_access_ns": re.compile(r"(?m)^t_access_ns = (\S+)$"),
    "bit_errors": re.compile(r"(?m)^bit_errors = (\S+)$"),
}


# ----------------------------------------------------------------------------
# Names and limits
# ----------------------------------------------------------------------------

def NAMES(sense_points):
    """Every name of a parameter file with this many sense points, in file order."""
    points = _sense_points(sense_points)
    names = ["vdd_v", "clk_to_start_ps", "start_to_wl_ps"]
    names += [f"pulse_ps_{code}" for code in range(CODES)]
    names += ["on_lead_ps", "off_lag_ps", "sae_lag_ps", "fall_extra_ps"]
    names += [f"slew_{row}_{value}" for row in range(WORDS) for value in (0, 1)]
    names += [f"margin_mv_{column}_{value}" for column in range(BITS) for value in (0, 1)]
    names += ["sense_points"]
    for point in range(points):
        names += [f"sense_mv_{point}", f"sense_ps_{point}"]
    names += ["close_ps"]
    return names


def _sense_points(value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"sense_points is not a number: {value!r}") from None
    if not (number == math.floor(number) and 2 <= number <= MAX_POINTS):
        raise MeasureError(f"sense_points must be a whole number from 2 to {MAX_POINTS}, is {value!r}")
    return int(number)


def _checked(values):
    """The values as floats (sense_points as int) after the model's own checks."""
    if "sense_points" not in values:
        raise MeasureError("sense_points is missing")
    names = NAMES(values["sense_points"])
    for name in names:
        if name not in values:
            raise MeasureError(f"{name} is missing")
    for name in values:
        if name not in names:
            raise MeasureError(f"unknown name {name}")

    checked = {}
    for name in names:
        value = values[name]
        if isinstance(value, bool):
            raise MeasureError(f"{name} is not a number: {value!r}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} is out of range: {value!r}")
        checked[name] = number
    points = _sense_points(checked["sense_points"])
    checked["sense_points"] = points

    # limits
    for code in range(CODES):
        if checked[f"pulse_ps_{code}"] <= 0:
            raise MeasureError(f"pulse_ps_{code} must be positive")
    for row in range(WORDS):
        for value in (0, 1):
            if checked[f"slew_{row}_{value}"] <= 0:
                raise MeasureError(f"slew_{row}_{value} must be positive")
    previous = 0.0
    for point in range(points):
        level = checked[f"sense_mv_{point}"]
        if level <= previous:
            raise MeasureError(f"sense_mv_{point} must be positive and above the point before")
        previous = level
    if checked["close_ps"] < 0:
        raise MeasureError("close_ps must not be negative")
    return checked


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def write_parameters(path, values, header="Moiret model parameters"):
    """Write a parameter file after checking every name and value."""
    checked = _checked(values)
    width = max(len(name) for name in checked)
    lines = [f"# {line}".rstrip() for line in header.splitlines()]
    lines.append("")
    for name in NAMES(checked["sense_points"]):
        value = checked[name]
        text = str(int(value)) if float(value).is_integer() and abs(value) < 1e15 else repr(value)
        lines.append(f"{name:<{width}}  {text}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path):
    """Values of a parameter file, with the checks the model makes."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    values, lines = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number} is not 'name value'")
        name, value = fields
        if not NUMBER.fullmatch(value):
            raise MeasureError(f"{path} line {number}: {name} is not a number: {value}")
        if name in values:
            raise MeasureError(f"{name} is repeated in {path} (lines {lines[name]} and {number})")
        values[name] = float(value)
        lines[name] = number
    return _checked(values)


def published_path(corner, folder=PUBLISHED):
    """The committed parameter file of the macro at one corner."""
    return Path(folder) / f"moiret_{corner}.params"


def publish(run, corners, commit, folder=PUBLISHED):
    """Copy access.params of every corner of a read run into folder, under a
    first line that names the generator, the run's commit and the corner.

    Every corner's file is read and checked before any is written, so that a
    missing corner leaves the committed set as it was.
    """
    if not corners:
        raise MeasureError("no corner to copy")
    if not re.fullmatch(r"[0-9a-f]{4,40}", str(commit)):
        raise MeasureError(f"commit {commit!r} is not an abbreviated hash")
    sources = {}
    for corner in corners:
        source = Path(run) / corner / "access.params"
        if not source.parent.is_dir():
            raise MeasureError(f"the run has no folder {source.parent}")
        read_parameters(source)
        sources[corner] = source

    written = []
    for corner, source in sources.items():
        target = published_path(corner, folder)
        title = (f"# Generated by make model-params from the read run of commit {commit} "
                 f"at {corner}; do not edit.")
        target.write_text(title + "\n" + source.read_text())
        written.append(target)
    return written


def largest_difference_pct(values, reference):
    """Largest difference of one parameter between two parameter sets, in %
    of the larger magnitude of its two values, and that parameter's name
    (None where the sets are equal).

    A parameter held by one set alone counts as 100%, and one that is zero in
    both as 0%. Where two parameters differ equally, the first in file order
    is named.
    """
    values, reference = _checked(values), _checked(reference)
    names = NAMES(values["sense_points"])
    names += [name for name in NAMES(reference["sense_points"]) if name not in names]
    largest, which = 0.0, None
    for name in names:
        if name not in values or name not in reference:
            difference = 100.0
        else:
            scale = max(abs(values[name]), abs(reference[name]))
            difference = abs(values[name] - reference[name]) / scale * 100 if scale > 0 else 0.0
        if difference > largest:
            largest, which = difference, name
    return largest, which


def boundary_pulse_ps(values):
    """The shortest word-line pulse, in ps, at which every cell of every column reads."""
    checked = _checked(values)
    window = max(checked[f"margin_mv_{column}_{value}"] / checked[f"slew_{row}_{value}"]
                 for row in range(WORDS) for column in range(BITS) for value in (0, 1))
    return window - checked["on_lead_ps"] - checked["off_lag_ps"]


# ----------------------------------------------------------------------------
# Access testbench
# ----------------------------------------------------------------------------

def compile_access(folder):
    """Compile the model and the access testbench into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "moiret_access.vvp"
    run_tool(["iverilog", "-g2012", "-o", image, MODEL, ACCESS_BENCH], folder, "iverilog.log",
             COMPILE_TIMEOUT_S)
    return image


def simulate_access(image, params_path, code, folder):
    """Run a compiled access testbench at one trim code."""
    if isinstance(code, bool) or code not in range(CODES):
        raise MeasureError(f"code {code!r} is not a trim code")
    params = Path(params_path).resolve()
    output = run_tool(["vvp", "-n", Path(image).resolve(), f"+moiret_params={params}", f"+code={code}"],
                      folder, f"access_code{code}.log", RUN_TIMEOUT_S)
    return parse_access(output)


def parse_access(output):
    """Access time and bit errors from the testbench's output.

    The access time is inf when no read moved Q, as when every bit was
    lost to a closed output latch.
    """
    found = {}
    for name, pattern in RESULT_LINES.items():
        matches = pattern.findall(output)
        if len(matches) != 1:
            raise MeasureError(f"expected one '{name} = ' line, found {len(matches)}")
        found[name] = matches[0]

    access = found["t_access_ns"]
    if access != "inf" and not NUMBER.fullmatch(access):
        raise MeasureError(f"t_access_ns is not a number: {access}")
    errors = found["bit_errors"]
    if not re.fullmatch(r"[0-9]+", errors):
        raise MeasureError(f"bit_errors is not a count: {errors}")
    return {"t_access_ns": float(access), "bit_errors": int(errors)}


def run_access(params_path, code, folder):
    """Checkerboard write and read of the model at one trim code."""
    image = compile_access(folder)
    return simulate_access(image, params_path, code, folder)


if __name__ == "__main__":
    import sys

    from moiret.crossings import load_config
    from moiret.git import git

    if len(sys.argv) != 3 or sys.argv[1] != "publish":
        sys.exit("usage: python3 -m moiret.model publish RUN_FOLDER")
    try:
        corners, _ = load_config("signoff/moiret.toml")
        commit = git(ROOT, "rev-parse", "--short", "HEAD").strip()
        for path in publish(sys.argv[2], list(corners), commit):
            print(f"wrote {path.relative_to(ROOT)}")
    except MeasureError as error:
        sys.exit(f"model-params: {error}")
