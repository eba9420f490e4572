# ----------------------------------------------------------------------------
# read.py : whole-macro read access, errors and energy
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moiret import MeasureError
from moiret.pattern import figures

# The trim search is not built yet, so the read runs at the reset code.
CODE = 15


def deck(header, netlist, code):
    text = (ROOT / "benches" / "pattern.sp").read_text()
    text = re.sub(r"\$ROOT\b", str(ROOT), text)
    bits = " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in range(4))
    text, count = re.subn(r"(?m)^\.param trim0=.*$", f".param {bits}", text)
    if count != 1:
        sys.exit("read: benches/pattern.sp has no single .param line for the trim bits")
    body = text.split("\n", 1)[1]
    return (f"* moiret read at code {code}\n"
            f".include {header}\n.include {netlist}\n{body}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "read.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], CODE))

    with open(folder / "read.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "read.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        sys.exit(f"read: ngspice exited with {run.returncode}, see {folder / 'read.log'}")

    try:
        result = figures(folder / "pattern.txt", vdd)
    except MeasureError as error:
        sys.exit(f"read: {error}")
    print(f"trim code {CODE}")
    for name in ("t_access_ns", "bit_errors", "energy_pj"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
