# ----------------------------------------------------------------------------
# read.py : whole-macro read at the searched trim code
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moiret import MeasureError
from moiret.pattern import load_match_pct, read_path, wave_figures, word_line_edge
from moiret.trim import die_result
from moiret.waves import load


def body(name):
    """A bench deck without its title line, with $ROOT made absolute."""
    text = (ROOT / "benches" / name).read_text()
    text = re.sub(r"\$ROOT\b", str(ROOT), text)
    return text.split("\n", 1)[1]


def drawn(text, netlist):
    """The deck with the drawn column of the netlist in place of its schematic.

    The extraction is flat, so xcol.xcell0.q becomes xcol.xcell0_q, as signoff
    renames the nodes of a plain deck.
    """
    if not re.search(r"(?mi)^\.subckt\s+moiret_column\b", Path(netlist).read_text()):
        sys.exit("read: the netlist holds no moiret_column; list it in the bench's cells")
    text, count = re.subn(r"(?m)^\.include\s+\S*/spice/moiret_column\.spice\s*$", "", text)
    if count != 1:
        sys.exit("read: the deck has no single include of spice/moiret_column.spice")
    return re.sub(r"\b(xcol\d*\.x\w+?)\.(\w+)", r"\1_\2", text)


def die_deck(header, netlist):
    text, count = re.subn(r"(?m)^\.csparam\s+search_only\s*=\s*0\s*$", ".csparam search_only = 1",
                          drawn(body("trim.sp"), netlist))
    if count != 1:
        sys.exit("read: benches/trim.sp has no single search_only line")
    return (f"* moiret trim die 1, code search only\n"
            f".include {header}\n.include {netlist}\n{text}")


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
    bits = " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in range(4))
    text, count = re.subn(r"(?m)^\.param trim0=.*$", f".param {bits}", drawn(body("pattern.sp"), netlist))
    if count != 1:
        sys.exit("read: benches/pattern.sp has no single .param line for the trim bits")
    return (f"* moiret read at code {code}\n"
            f".include {header}\n.include {netlist}\n{text}")


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                             stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        sys.exit(f"read: ngspice exited with {run.returncode} on {name}.sp, see {folder / (name + '.log')}")
    return (folder / f"{name}.log").read_text(errors="replace")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # search's rule on the die at this corner
    try:
        die = die_result(simulate(folder, "die", die_deck(die_header(folder, header), netlist)))
    except MeasureError as error:
        sys.exit(f"read: trim die: {error}")
    code = die["trim_code"]
    print(f"trim_code = {code}")
    print(f"trim_flag = {die['trim_flag']}")

    # whole macro at that code
    simulate(folder, "read", macro_deck(header, netlist, code))
    try:
        waves = load(folder / "pattern.txt")
        result = wave_figures(waves, vdd)
        path = read_path(waves, vdd)
        edge = word_line_edge(waves, vdd)
        match = load_match_pct(edge, die["figures"])
    except MeasureError as error:
        sys.exit(f"read: {error}")

    for name in ("t_access_ns", "bit_errors", "energy_pj"):
        print(f"{name} = {result[name]:.6g}")
    print(f"slowest_read_cycle = {path['read_cycle']}")
    for name in ("clk_to_start_ns", "start_to_wlen_ns", "wlen_to_wl_ns", "wl_pulse_ns",
                 "dly_to_sae_ns", "sae_to_q_ns", "read_path_ns"):
        print(f"{name} = {path[name]:.6g}")
    for name in ("wl_delay_ps", "wl_rise_ps"):
        print(f"macro_{name} = {edge[name]:.6g}")
        print(f"die_{name} = {die['figures'][name]:.6g}")
    print(f"wl_match_pct = {match:.6g}")


if __name__ == "__main__":
    main()
