# ----------------------------------------------------------------------------
# pattern_post.py : figures of the whole-macro pattern run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moiret import MeasureError
from moiret.pattern import figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        result = figures(folder / "pattern.txt", vdd)
    except MeasureError as error:
        sys.exit(f"pattern: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
