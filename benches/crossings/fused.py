# ----------------------------------------------------------------------------
# fused.py : trim die read at its fused code
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from moiret import MeasureError
from moiret.decks import drawn
DECK = ROOT / "benches" / "trim.sp"
CODES = ROOT / "build" / "crossings" / "fused_codes.json"
WORDS = 16

# The die is the netlist of the trim deck, unchanged and in its own order and
# with the drawn column, so each device keeps the mismatch draw that it has
# in the trim run. Only the control section is new: every one of the 32
# cases is read at one code.
CONTROL = """
.control
set num_threads=1
let vdd      = supply
let half     = vdd/2
let code     = {code}
let margin   = 1.2e-9
let stop     = 8e-9
let errors   = 0
let cases    = 0
let pattern  = 0
let row      = 0
let selected = 0
let level    = 0
let last     = 0
let sense    = 0
let value    = 0
let ok       = 0
let pulse_ps = -1
let wl_peak  = 0
let dly_peak = 0

while pattern < 2
  alterparam pattern = $&pattern
  reset
  save v(dly) v(xcol.so) v(xcol.sob)
  + v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
  + v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

  * code, set after each reset because a reset undoes every alter
  let level = vdd*(code - 2*floor(code/2))
  alter vt0 dc = $&level
  let level = vdd*(floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&level
  let level = vdd*(floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&level
  let level = vdd*floor(code/8)
  alter vt3 dc = $&level
  let selected = 0

  let row = 0
  while row < 16
    alter vsel$&selected dc = 0
    alter vsel$&row dc = $&vdd
    let selected = row
    tran 20p $&stop
    let last = length(time) - 1

    * The first read sets the window of the others, as in the trim search,
    * and the second, of the stored 1 in row 1, gives the pulse, on the word
    * line that the trim search's pulse sweep reads.
    let dly_peak = vecmax(v(dly))
    if dly_peak < half
      echo "fused: DLY did not rise at code $&code"
      quit 1
    end
    if cases = 0
      meas tran m_dly when v(dly)=half rise=1
      let stop = m_dly + margin
    end
    if cases = 1
      let wl_peak = vecmax(v(wl$&row))
      if wl_peak > half
        meas tran m_rise when v(wl$&row)=half rise=1
        meas tran m_fall when v(wl$&row)=half fall=1
        let pulse_ps = (m_fall - m_rise)*1e12
      else
        let pulse_ps = 0
      end
    end

    let sense = v(xcol.so)[last] - v(xcol.sob)[last]
    let value = pattern + row - 2*floor((pattern + row)/2)
    let ok = 0
    if value = 1 and sense > 0.8*vdd
      let ok = 1
    end
    if value = 0 and sense < -0.8*vdd
      let ok = 1
    end
    if ok = 0
      let errors = errors + 1
      echo "fused: pattern $&pattern row $&row reads wrongly at code $&code"
    end
    let cases = cases + 1
    destroy all
    let row = row + 1
  end
  let pattern = pattern + 1
end

echo "fused_code = $&code"
echo "fused_pulse_ps = $&pulse_ps"
echo "fused_cases = $&cases"
echo "fused_bit_errors = $&errors"
.endc

.end
"""


def netlist(text):
    """The trim deck's circuit, without its title and control section."""
    body = text.split("\n", 1)[1]
    cut = re.search(r"(?m)^\.control\b", body)
    if not cut:
        sys.exit("fused: benches/trim.sp has no .control section")
    body = body[:cut.start()]
    for name in ["VT0", "VT1", "VT2", "VT3", "XCOL", *(f"VSEL{row}" for row in range(WORDS))]:
        if not re.search(rf"(?mi)^{name}\s", body):
            sys.exit(f"fused: benches/trim.sp has no {name}, which the fused read sets")
    if not re.search(r"(?m)^\.csparam\s+supply\b", body):
        sys.exit("fused: benches/trim.sp has no .csparam supply")
    return re.sub(r"\$ROOT\b", str(ROOT), body)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = os.environ["SIGNOFF_SEED"]
    process = os.environ["SIGNOFF_PROCESS"]
    try:
        code = int(json.loads(CODES.read_text())[process][seed])
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"fused: no fused code for sample {seed} on process {process} in {CODES}: {error}")
    if not 0 <= code <= 15:
        sys.exit(f"fused: fused code {code} of sample {seed} is not a trim code")

    try:
        body = drawn(netlist(DECK.read_text()), os.environ["SIGNOFF_NETLIST"])
    except MeasureError as error:
        sys.exit(f"fused: {error}")
    deck = (f"* moiret trim die read at fused code {code}\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            + body + CONTROL.format(code=code))
    (folder / "fused.sp").write_text(deck)
    with open(folder / "fused.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "fused.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "fused.log").read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("fused"):
            print(line)
    if run.returncode != 0:
        sys.exit(f"fused: ngspice exited with {run.returncode}, see {folder / 'fused.log'}")


if __name__ == "__main__":
    main()
