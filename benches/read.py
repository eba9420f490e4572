# ----------------------------------------------------------------------------
# read.py : whole-macro read at the searched trim code
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moiret import MeasureError
from moiret.characterise import isolation_differential_mv
from moiret.decks import body, characterised_die, drawn, simulate, with_margins
from moiret.model import largest_difference_pct, published_path, read_parameters, run_access, write_parameters
from moiret.pattern import (bitline_droop, load_match_pct, read_path, wave_figures, word_line_edge,
                            write_clock_dip)
from moiret.search import run_search
from moiret.waves import load

# the specification's largest sense offset, against each bit
SEARCH_MARGIN_MV = 100.0


def die_header(folder, header):
    """The corner's models with mismatch on, so that the die is sample 1 of the trim bench.

    A die with no mismatch reads even a code-0 pulse from the word line's own
    coupling into the bitlines, so the search would find no failing code.
    """
    text, count = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1",
                          Path(header).read_text())
    if count != 1 or not re.search(r"(?m)^\.option seed=1\s*$", text):
        sys.exit(f"read: {header} has no single MC_MM_SWITCH=0 line and seed 1")
    path = folder / "die_header.spice"
    path.write_text(text)
    return path


def macro_deck(header, netlist, code):
    """The pattern deck at the trim code, driven as a controller clocked on the same edge."""
    bits = " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in range(4))
    text, count = re.subn(r"(?m)^\.param trim0=.*$", f".param {bits}", drawn(body("pattern.sp"), netlist))
    if count != 1:
        sys.exit("read: benches/pattern.sp has no single .param line for the trim bits")
    text, count = re.subn(r"(?m)^(\.include \S*/benches/)pattern_stimulus\.sp$", r"\1read_stimulus.sp", text)
    if count != 1:
        sys.exit("read: benches/pattern.sp has no single include of pattern_stimulus.sp")
    return (f"* moiret read at code {code}\n"
            f".include {header}\n.include {netlist}\n{text}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # fixed delays outside the column, and trim die 1 by the search's rule
    try:
        die, characterised = characterised_die(folder, die_header(folder, header), header, netlist, vdd,
                                               search_only=True)
    except MeasureError as error:
        sys.exit(f"read: trim die: {error}")
    print(f"rule_trim_code = {die['trim_code']}")
    print(f"rule_trim_flag = {die['trim_flag']}")
    print(f"die_offset_mv = {characterised['offset_mv']:.6g}")

    # search on the model die whose latches carry the largest offset
    search_values = with_margins(characterised["values"], SEARCH_MARGIN_MV)
    try:
        search = run_search(write_parameters(folder / "search.params", search_values), folder / "search")
    except MeasureError as error:
        sys.exit(f"read: model search: {error}")
    code = search["code"]
    print(f"trim_code = {code}")
    print(f"trim_flag = {search['fail']}")

    # whole macro at that code
    try:
        simulate(folder, "read", macro_deck(header, netlist, code))
        waves = load(folder / "pattern.txt")
        result = wave_figures(waves, vdd)
        path = read_path(waves, vdd)
        edge = word_line_edge(waves, vdd)
        match = load_match_pct(edge, die["figures"])
        droop = bitline_droop(waves, vdd)
        dip = write_clock_dip(waves, vdd)
        sense_mv = isolation_differential_mv(characterised["trials"], code)
    except MeasureError as error:
        sys.exit(f"read: {error}")

    for name in ("t_access_ns", "bit_errors", "energy_pj", "write_energy_pj"):
        print(f"{name} = {result[name]:.6g}")
    print(f"slowest_read_cycle = {path['read_cycle']}")
    for name in ("clk_to_start_ns", "start_to_wlen_ns", "wlen_to_wl_ns", "wl_pulse_ns",
                 "dly_to_sae_ns", "sae_to_q_ns", "read_path_ns"):
        print(f"{name} = {path[name]:.6g}")
    for name in ("wl_delay_ps", "wl_rise_ps"):
        print(f"macro_{name} = {edge[name]:.6g}")
        print(f"die_{name} = {die['figures'][name]:.6g}")
    print(f"wl_match_pct = {match:.6g}")

    # the data-register clock outside writes
    print(f"write_clock_dip_mv = {dip['write_clock_dip_mv']:.6g}")
    print(f"write_clock_dip_cycle = {dip['cycle']}")

    # bitline droop, and the trim die's sense pair at this code
    print(f"bitline_droop_mv = {droop['bitline_droop_mv']:.6g}")
    print(f"bitline_droop_read_cycle = {droop['read_cycle']}")
    print(f"bitline_droop_column = {droop['column']}")
    print(f"read: sense_diff_mv is SO - SOB toward the stored value as ISO rises through half "
          f"the supply, smallest over trim die 1's reads at code {code}")
    print(f"sense_diff_mv = {sense_mv:.6g}")

    # the model of this macro, whose latches have no mismatch, at the same code
    access_values = with_margins(characterised["values"], 0.0)
    try:
        model = run_access(write_parameters(folder / "access.params", access_values), code,
                           folder / "access")
    except MeasureError as error:
        sys.exit(f"read: model access: {error}")
    error_pct = abs(model["t_access_ns"] - result["t_access_ns"]) / result["t_access_ns"] * 100
    print(f"model_t_access_ns = {model['t_access_ns']:.6g}")
    print(f"model_bit_errors = {model['bit_errors']}")
    print(f"model_error_pct = {error_pct:.6g}")

    # Where the corner has no committed parameter file yet, no figure is
    # printed rather than a zero; its row is a stretch row and gates nothing.
    committed = published_path(corner)
    if not committed.exists():
        print(f"read: no committed model parameters {committed.relative_to(ROOT)}, "
              "so model_params_diff_pct is not measured")
        return
    try:
        drift, name = largest_difference_pct(read_parameters(folder / "access.params"),
                                             read_parameters(committed))
    except MeasureError as error:
        sys.exit(f"read: committed model parameters: {error}")
    if name is None:
        print(f"read: the model parameters equal those of {committed.relative_to(ROOT)}")
    else:
        print(f"read: the largest model parameter difference from {committed.relative_to(ROOT)} is in {name}")
    print(f"model_params_diff_pct = {drift:.6g}")


if __name__ == "__main__":
    main()
