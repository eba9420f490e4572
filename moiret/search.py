# ----------------------------------------------------------------------------
# search.py : trim search logic run on the model
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from moiret import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TRIM_LOGIC = ROOT / "rtl" / "moiret_trim.sv"
MODEL = ROOT / "model" / "moiret_model.sv"
SEARCH_BENCH = ROOT / "tb" / "moiret_search_tb.sv"

COMPILE_TIMEOUT_S = 60
RUN_TIMEOUT_S = 120
RESULT_LINES = {name: re.compile(rf"(?m)^{name} = ([0-9]+)$") for name in ("code", "fail", "cycles")}


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def run_tool(command, folder, log_name, timeout):
    """Run one tool in folder, keep its output as log_name, and return it."""
    folder = Path(folder)
    log = folder / log_name
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} did not finish within {timeout} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise MeasureError(f"{command[0]} exited with status {done.returncode} (log {log}):\n{tail}")
    return output


def compile_bench(sources, folder, name):
    """Compile sources into folder/name.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise MeasureError(f"missing source: {', '.join(missing)}")
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-o", image, *sources], folder, f"{name}_iverilog.log",
             COMPILE_TIMEOUT_S)
    return image


def simulate(image, folder, plusargs, log_name, timeout=RUN_TIMEOUT_S):
    return run_tool(["vvp", "-n", Path(image).resolve(), *plusargs], folder, log_name, timeout)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def parse_search(output):
    """Code, fail flag and cycle count from the search testbench's output."""
    found = {}
    for name, pattern in RESULT_LINES.items():
        matches = pattern.findall(output)
        if len(matches) != 1:
            raise MeasureError(f"expected one '{name} = ' line, found {len(matches)}")
        found[name] = int(matches[0])
    if found["code"] > 15 or found["fail"] > 1:
        raise MeasureError(f"code {found['code']} and fail {found['fail']} are not a search result")
    return found


def run_search(params_path, folder):
    """One search of the trim logic on the model with the given parameter file."""
    params = Path(params_path).resolve()
    if not params.is_file():
        raise MeasureError(f"no parameter file {params_path}")
    image = compile_bench([TRIM_LOGIC, MODEL, SEARCH_BENCH], folder, "moiret_search")
    output = simulate(image, folder, [f"+moiret_params={params}"], "search.log")
    return parse_search(output)
