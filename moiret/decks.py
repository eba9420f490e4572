# ----------------------------------------------------------------------------
# decks.py : bench decks run from command benches
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from moiret import MeasureError
from moiret.characterise import die_parameters
from moiret.trim import die_result, read_figures

ROOT = Path(__file__).resolve().parent.parent
BITS = 16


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
        raise MeasureError("the netlist holds no moiret_column; list it in the bench's cells")
    text, count = re.subn(r"(?m)^\.include\s+\S*/spice/moiret_column\.spice\s*$", "", text)
    if count != 1:
        raise MeasureError("the deck has no single include of spice/moiret_column.spice")
    return re.sub(r"\b(xcol\d*\.x\w+?)\.(\w+)", r"\1_\2", text)


def simulate(folder, name, text):
    """Run one deck in folder with ngspice and return its log."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                             stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode} on {name}.sp, see {folder / (name + '.log')}")
    return (folder / f"{name}.log").read_text(errors="replace")


def die_deck(header, netlist, search_only):
    """The trim die deck on the drawn column."""
    flag = 1 if search_only else 0
    text, count = re.subn(r"(?m)^\.csparam\s+search_only\s*=\s*0\s*$", f".csparam search_only = {flag}",
                          drawn(body("trim.sp"), netlist))
    if count != 1:
        raise MeasureError("benches/trim.sp has no single search_only line")
    return f"* moiret trim die\n.include {header}\n.include {netlist}\n{text}"


def path_figures(folder, header, netlist):
    """Clock to START and clock fall to output-latch close, from the path deck."""
    text = f"* moiret read path delays\n.include {header}\n.include {netlist}\n{body('path.sp')}"
    try:
        return read_figures(simulate(folder, "path", text), ["clk_to_start_ps", "close_ps"])
    except MeasureError as error:
        raise MeasureError(f"path deck: {error}") from None


def with_margins(values, level):
    """A copy of a parameter set whose every latch has the given margin, mV."""
    result = dict(values)
    for bit in range(BITS):
        for value in (0, 1):
            result[f"margin_mv_{bit}_{value}"] = level
    return result


def characterised_die(folder, die_header, path_header, netlist, vdd, search_only):
    """Trim die by the search's rule on its transistors, and its model
    parameters, with the path deck's fixed delays."""
    delays = path_figures(folder, path_header, netlist)
    text = simulate(folder, "die", die_deck(die_header, netlist, search_only))
    return die_result(text), die_parameters(text, vdd, delays)
