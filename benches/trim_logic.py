# ----------------------------------------------------------------------------
# trim_logic.py : trim search cases on the model
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moiret import MeasureError
from moiret.search import MODEL, TRIM_LOGIC, compile_bench, simulate

BENCH = ROOT / "tb" / "moiret_trim_tb.sv"
CASES = ROOT / "tests" / "cases"
EXPECTED = CASES / "trim_expected.txt"

# The reset case resets the logic this many cycles into its first search,
# during the pass at code 11.
RESET_CYCLES = {"trim_reset_midway": 300}

# These cases read a word in normal mode before the search, so that Q is
# known when the search's first read comes too late to change it.
HELD_WORDS = {"trim_code15_late_held": "5555"}

FAILURES = re.compile(r"(?m)^failures = ([0-9]+)$")


def expectations():
    """Expected code and fail flag of each case, checked against the parameter files."""
    cases = {}
    for number, line in enumerate(EXPECTED.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3 or not all(field.isdigit() for field in fields[1:]):
            raise MeasureError(f"{EXPECTED.name} line {number} is not 'case code fail'")
        name, code, fail = fields[0], int(fields[1]), int(fields[2])
        if name in cases or code > 15 or fail > 1:
            raise MeasureError(f"{EXPECTED.name} line {number}: repeated case or no search result")
        cases[name] = (code, fail)
    files = {path.stem for path in CASES.glob("trim_*.params")}
    if files != set(cases):
        raise MeasureError(f"cases without a parameter file or expectation: "
                           f"{', '.join(sorted(files ^ set(cases)))}")
    unknown = (set(RESET_CYCLES) | set(HELD_WORDS)) - set(cases)
    if unknown:
        raise MeasureError(f"stimulus for an unknown case: {', '.join(sorted(unknown))}")
    return cases


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not target:
        sys.exit("trim_logic: give a folder or set SIGNOFF_DIR")
    folder = Path(target).resolve()

    try:
        cases = expectations()
        image = compile_bench([TRIM_LOGIC, MODEL, BENCH], folder, "moiret_trim_tb")
    except MeasureError as error:
        sys.exit(f"trim_logic: {error}")

    failures, broken = 0, []
    for name, (code, fail) in cases.items():
        plusargs = [f"+moiret_params={CASES / (name + '.params')}", f"+case={name}",
                    f"+expect_code={code}", f"+expect_fail={fail}",
                    f"+reset_cycle={RESET_CYCLES.get(name, 0)}"]
        if name in HELD_WORDS:
            plusargs.append(f"+held_word={HELD_WORDS[name]}")
        try:
            output = simulate(image, folder, plusargs, f"{name}.log")
            counted = FAILURES.findall(output)
            if len(counted) != 1:
                raise MeasureError(f"printed {len(counted)} 'failures = ' lines, see {folder / (name + '.log')}")
        except MeasureError as error:
            broken.append(name)
            print(f"{name}: did not run to its end: {error}")
            continue
        failures += int(counted[0])
        for line in output.splitlines():
            if line.startswith(("FAIL ", f"{name}: ")):
                print(line)

    print(f"cases = {len(cases)}")
    print(f"failures = {failures + len(broken)}")
    if broken:
        sys.exit(f"trim_logic: {len(broken)} case(s) did not run to the end: {', '.join(broken)}")


if __name__ == "__main__":
    main()
