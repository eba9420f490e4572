# ----------------------------------------------------------------------------
# trim_reset.py : unknown trim outputs after reset
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moiret import MeasureError
from moiret.search import TRIM_LOGIC, compile_bench, simulate

BENCH = ROOT / "tb" / "moiret_trim_reset_tb.sv"
UNKNOWN = re.compile(r"(?m)^unknown_outputs = ([0-9]+)$")


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not target:
        sys.exit("trim_reset: give a folder or set SIGNOFF_DIR")
    folder = Path(target).resolve()

    try:
        image = compile_bench([TRIM_LOGIC, BENCH], folder, "moiret_trim_reset_tb")
        output = simulate(image, folder, [], "trim_reset.log")
    except MeasureError as error:
        sys.exit(f"trim_reset: {error}")
    counted = UNKNOWN.findall(output)
    if len(counted) != 1:
        sys.exit(f"trim_reset: printed {len(counted)} 'unknown_outputs = ' lines, see {folder / 'trim_reset.log'}")

    for line in output.splitlines():
        if line.startswith(("unknown output", "search on unknown Q")):
            print(line)
    print(f"unknown_outputs = {counted[0]}")


if __name__ == "__main__":
    main()
