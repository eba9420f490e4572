# ----------------------------------------------------------------------------
# trim.py : one trim die on transistors and on its model
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moiret import MeasureError
from moiret.decks import characterised_die
from moiret.model import boundary_pulse_ps, write_parameters
from moiret.search import run_search
from moiret.trim import CODES

DECK_FIGURES = ("t_off_ps", "code0_fails", "wl_delay_ps", "wl_rise_ps")
RATIO_FIGURES = ("t_min_ps", "rule_pulse_ratio", "step_min_ratio", "step_max_ratio")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # transistors: pulse curve, the rule's code and the shortest passing pulse
    try:
        die, characterised = characterised_die(folder, header, header, netlist, vdd, search_only=False)
    except MeasureError as error:
        sys.exit(f"trim: {error}")
    figures = die["figures"]
    for name in DECK_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    for code in range(CODES):
        print(f"pulse{code}_ps = {figures[f'pulse{code}_ps']:.6g}")
    print(f"rule_trim_code = {die['trim_code']}")
    print(f"rule_trim_flag = {die['trim_flag']}")
    print(f"die_offset_mv = {characterised['offset_mv']:.6g}")

    # model of this die, with its own latch offset
    values = characterised["values"]
    try:
        search = run_search(write_parameters(folder / "die.params", values), folder / "search")
        boundary = boundary_pulse_ps(values)
    except MeasureError as error:
        sys.exit(f"trim: model search: {error}")
    code = search["code"]
    print(f"trim_code = {code}")
    print(f"trim_flag = {search['fail']}")
    print(f"model_t_min_ps = {boundary:.6g}")

    # The code-0 die has no measured shortest pulse, so its ratios are not printed.
    if "t_min_ps" not in figures:
        print("trim: code 0 reads every case, so the shortest passing pulse is not measured")
        return
    t_min = figures["t_min_ps"]
    for name in RATIO_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"pulse_ratio = {figures[f'pulse{code}_ps'] / t_min:.6g}")
    print(f"model_boundary_error = {abs(boundary - t_min) / t_min:.6g}")


if __name__ == "__main__":
    main()
