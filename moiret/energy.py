# ----------------------------------------------------------------------------
# energy.py : read energy of each block of the macro
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from moiret import MeasureError, pattern
from moiret.git import git
from moiret.rst import paragraph, table
from moiret.waves import load

ROOT = Path(__file__).resolve().parent.parent
OUT = "build/energy"
DOC = "doc/energy.rst"
MAKE_COMMAND = "make energy"
MACRO = "moiret_macro"
SUPPLY = "vdd"
SUPPLY_VECTOR = "i(vdd)"
LIMIT_PJ = 6.0

# The blocks' sources are ideal, so their sum differs from the supply's only
# by the solver's tolerance.
SUM_TOLERANCE = 0.001

# The deck is the read bench's own at the same code, so a larger gap from the
# bench's figure means that a circuit included from spice/ changed after the run.
BENCH_TOLERANCE = 0.01


@dataclass(frozen=True)
class Block:
    name: str
    instances: str
    count: int = 0


BLOCKS = (
    Block("columns",       r"xcol\d+",               pattern.BITS),
    Block("control",       r"xctrl"),
    Block("registers",     r"xreg(?:ce|we|a\d+|rep)"),
    Block("delayline",     r"xdelay"),
    Block("decoder",       r"xdec"),
    Block("wldrivers",     r"xwldrv\d+",             pattern.WORDS),
    Block("dataregisters", r"xregd\d+",              pattern.BITS),
)

# budget at tt in pJ, from Architecture, Section 5, and this record of the
# read run of commit BEFORE_COMMIT, split as in the plan review (E2)
RECORD = (
    ("Columns",                                   ("columns",),                           2.6,  3.09),
    ("Control and control wires",                 ("control",),                           1.65, 1.55),
    ("Address, CE, WE and replica registers",     ("registers",),                         0.5,  0.504),
    ("Delay line",                                ("delayline",),                         None, 0.333),
    ("Decoder",                                   ("decoder",),                           None, 0.242),
    ("Word-line drivers",                         ("wldrivers",),                         None, 0.200),
    ("Delay line, decoder and word-line drivers", ("delayline", "decoder", "wldrivers"),  0.7,  0.775),
    ("Data registers",                            ("dataregisters",),                     0.13, 0.0291),
)
TOTAL_BUDGET_PJ = 5.6
TOTAL_BEFORE_PJ = 5.95
BEFORE_COMMIT = "070e973"


# ----------------------------------------------------------------------------
# Netlist statements
# ----------------------------------------------------------------------------

def statements(lines):
    """Groups of line numbers, one for each element or control line with its continuations."""
    groups = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.startswith(";"):
            continue
        if not stripped.startswith("+"):
            groups.append([number])
        elif groups:
            groups[-1].append(number)
    return groups


def words(lines, group):
    text = " ".join(lines[number].strip().lstrip("+") for number in group)
    return text.split(";", 1)[0].split()


def _nodes(tokens):
    """Nodes of an element line, without its name, model or subcircuit and parameters."""
    plain = [token for token in tokens[1:] if "=" not in token]
    return plain[:-1] if tokens[0][0].lower() == "x" else plain


# ----------------------------------------------------------------------------
# Macro with a supply for each block
# ----------------------------------------------------------------------------

def source_name(block):
    return f"v{block.name}"


def node(block):
    return f"{SUPPLY}_{block.name}".upper()


def block_macro(text, origin="the macro netlist"):
    """The macro with each block on its own supply node, fed from the macro's
    supply through a zero-volt source."""
    lines = text.split("\n")
    groups = statements(lines)
    heads = [words(lines, group) for group in groups]

    opening = [index for index, tokens in enumerate(heads)
               if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == MACRO]
    if len(opening) != 1:
        raise MeasureError(f"{origin} holds {len(opening)} definitions of {MACRO}, not one")
    first = opening[0]
    closing = [index for index in range(first + 1, len(heads)) if heads[index][0].lower() == ".ends"]
    if not closing:
        raise MeasureError(f"{origin}: {MACRO} has no .ends")
    last = closing[0]
    if SUPPLY not in [token.lower() for token in heads[first][2:]]:
        raise MeasureError(f"{origin}: {MACRO} has no port {SUPPLY.upper()}")

    # each element on the supply moves to its block's node
    found = {block.name: [] for block in BLOCKS}
    for index in range(first + 1, last):
        tokens = heads[index]
        if tokens[0].startswith(".") or SUPPLY not in [item.lower() for item in _nodes(tokens)]:
            continue
        name = tokens[0]
        owners = [block for block in BLOCKS if re.fullmatch(block.instances, name, re.I)]
        if name[0].lower() != "x" or not owners:
            raise MeasureError(f"{origin}: {name} is on {SUPPLY.upper()} and belongs to no block")
        block = owners[0]
        found[block.name].append(name)
        for number in groups[index]:
            lines[number] = re.sub(rf"(?i)(?<!\S){SUPPLY}(?!\S)", node(block), lines[number])

    for block in BLOCKS:
        if not found[block.name]:
            raise MeasureError(f"{origin}: no instance of block {block.name} ({block.instances}) "
                               f"is on {SUPPLY.upper()}")
        if block.count and len(found[block.name]) != block.count:
            raise MeasureError(f"{origin}: block {block.name} has {len(found[block.name])} instances "
                               f"on {SUPPLY.upper()}, not {block.count}")

    # A source's positive node is the block, so it delivers a negative
    # current as the bench's own supply does.
    names = max(len(source_name(block)) for block in BLOCKS)
    nodes = max(len(node(block)) for block in BLOCKS)
    sources = ["", "* block supplies"]
    for block in BLOCKS:
        sources.append(f"{source_name(block).upper():<{names}}  {node(block):<{nodes}}  {SUPPLY.upper()}  0")
    sources.append("")
    end = groups[last][0]
    generated = [f"* Generated by moiret/energy.py from {origin}, with a zero-volt source on the supply "
                 "of each block; not a product netlist."]
    return "\n".join(generated + lines[:end] + sources + lines[end:]), found


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

INCLUDE = re.compile(rf"(?mi)^\.include\s+[\"']?(\S*?{MACRO}\.spice)[\"']?\s*$")
OPTIONS = re.compile(r"(?mi)^(\.options?)[ \t]+([^\n]*?)[ \t]*$")


def macro_include(deck):
    """Path of the deck's one include of the macro netlist."""
    found = INCLUDE.findall(deck)
    if len(found) != 1:
        raise MeasureError(f"the read deck has {len(found)} includes of {MACRO}.spice, not one")
    return Path(found[0])


def macro_instance(deck):
    lines = deck.split("\n")
    found = []
    for group in statements(lines):
        tokens = [token for token in words(lines, group) if "=" not in token]
        if tokens and tokens[0][0].lower() == "x" and tokens[-1].lower() == MACRO:
            found.append(tokens[0].lower())
    if len(found) != 1:
        raise MeasureError(f"the read deck has {len(found)} instances of {MACRO}, not one")
    return found[0]


def block_vectors(instance):
    return {block.name: f"i(v.{instance}.{source_name(block)})" for block in BLOCKS}


def trim_code(deck):
    found = re.findall(r"(?mi)^\.param\s+trim0=(\d)\s+trim1=(\d)\s+trim2=(\d)\s+trim3=(\d)\s*$", deck)
    if len(found) != 1:
        raise MeasureError(f"the read deck has {len(found)} lines setting the four trim bits, not one")
    return sum(int(bit) << index for index, bit in enumerate(found[0]))


def without_klu(text):
    """The deck's option lines without KLU, and without a line left empty."""
    def option(match):
        kept = [item for item in match.group(2).split() if item.lower() != "klu"]
        return f"{match.group(1)} {' '.join(kept)}" if kept else ""
    return OPTIONS.sub(option, text)


def energy_deck(deck, macro, vectors, cycles=None, waves="energy.txt"):
    """The read deck on the macro copy, saving the supply and every block's
    source, and stopping after the given number of cycles."""
    text, count = INCLUDE.subn(lambda match: f".include {macro}", deck)
    if count != 1:
        raise MeasureError(f"the read deck has {count} includes of {MACRO}.spice, not one")

    # Under KLU the operating point of the macro with its block sources fails
    # (gmin and source stepping both), so the deck runs on the default solver.
    text = without_klu(text)
    if not re.search(rf"(?mi)^{SUPPLY}\s+{SUPPLY}\s+0\s", text):
        raise MeasureError(f"the read deck has no source {SUPPLY.upper()} from node {SUPPLY} to ground")

    control = re.findall(r"(?msi)^\.control\s*$.*?^\.endc\s*$", text)
    if len(control) != 1:
        raise MeasureError(f"the read deck has {len(control)} control sections, not one")
    lines = control[0].split("\n")
    dropped = set()
    tran = []
    for group in statements(lines):
        command = words(lines, group)[0].lower()
        if command in ("save", "wrdata"):
            dropped.update(group)
        elif command == "tran":
            tran.append(group)
    if len(tran) != 1 or len(tran[0]) != 1:
        raise MeasureError("the read deck's control section has no single one-line tran")

    line = lines[tran[0][0]]
    if cycles is not None:
        tail = pattern.stop_time() - pattern.edge_time(len(pattern.cycles()))
        stop = pattern.edge_time(cycles) + tail
        parts = line.split()
        if len(parts) < 3:
            raise MeasureError(f"the read deck's tran line has no stop time: {line.strip()}")
        parts[2] = f"{stop:.4e}"
        line = " ".join(parts)
    names = " ".join([SUPPLY_VECTOR, *vectors.values()])
    rewritten = []
    for number, original in enumerate(lines):
        if number == tran[0][0]:
            rewritten += [f"save {names}", line, f"wrdata {waves} {names}"]
        elif number not in dropped:
            rewritten.append(original)
    return text.replace(control[0], "\n".join(rewritten))


# ----------------------------------------------------------------------------
# Read run folder
# ----------------------------------------------------------------------------

@dataclass
class Run:
    folder: Path
    deck: str
    corner: str
    vdd: float
    code: int
    bench_pj: float
    spiceinit: Path


def _file(folder, name):
    path = folder / name
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def _printed(log, name, path):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"{path} has {len(found)} lines '{name} = ...', not one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number: {found[0]!r}") from None


def spiceinit(folder):
    """The run's ngspice start-up file: in the folder, or in the spice folder
    of the signoff run that holds it."""
    if (folder / ".spiceinit").is_file():
        return folder / ".spiceinit"
    for parent in folder.parents:
        if (parent / ".signoff").exists() and (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice" / ".spiceinit"
    raise MeasureError(f"{folder} has no .spiceinit, nor has the signoff run around it")


def read_run(folder):
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    deck = _file(folder, "read.sp")
    header = _file(folder, "header.spice")
    _file(folder, "cells.spice")
    log = _file(folder, "command.log")

    code = _printed(log, "trim_code", folder / "command.log")
    if code != int(code) or not 0 <= code <= 15:
        raise MeasureError(f"{folder / 'command.log'}: trim_code {code:g} is not a code from 0 to 15")
    if trim_code(deck) != code:
        raise MeasureError(f"{folder / 'read.sp'} sets code {trim_code(deck)}, "
                           f"command.log says {code:g}")

    corner = header.split("\n", 1)[0].lstrip("*").strip()
    if corner != "tt":
        raise MeasureError(f"{folder / 'header.spice'} is for corner {corner!r}, not tt")
    vdd = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", header)
    if len(vdd) != 1:
        raise MeasureError(f"{folder / 'header.spice'} has {len(vdd)} lines setting vdd, not one")

    try:
        supply = float(vdd[0])
    except ValueError:
        raise MeasureError(f"{folder / 'header.spice'}: vdd is not a number: {vdd[0]!r}") from None
    return Run(folder, deck, corner, supply, int(code),
               _printed(log, "energy_pj", folder / "command.log"), spiceinit(folder))


def checkout(run):
    """The project folder whose spice/ the run's deck includes."""
    return macro_include(run.deck).resolve().parent.parent


def sources(root):
    """Commit of the checkout, and its uncommitted changes to the circuits and benches."""
    commit = git(root, "rev-parse", "--short", "HEAD").strip()
    status = git(root, "status", "--porcelain", "--", "spice", "benches", "layout")
    changed = sorted(line[3:].strip() for line in status.splitlines())
    return commit, changed


# ----------------------------------------------------------------------------
# Simulation and figures
# ----------------------------------------------------------------------------

LOG_ERRORS = re.compile(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"no compatibility mode selected|unable to open")


def simulate(folder, deck, spiceinit_path, name="energy"):
    """Run the deck in folder with the run's start-up file, one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit_path, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=environment)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or LOG_ERRORS.search(text):
        line = LOG_ERRORS.search(text)
        raise MeasureError(f"ngspice failed on {folder / (name + '.sp')} "
                           f"({line.group(0).strip() if line else f'exit code {done.returncode}'}); "
                           f"see {folder / (name + '.log')}")
    return text


def read_cycles(count=None):
    chosen = pattern.cycles()[:count]
    reads = [index for index, cycle in enumerate(chosen) if cycle.read]
    if not reads:
        raise MeasureError(f"the first {len(chosen)} cycles of the pattern hold no read")
    return reads


def block_energies(waves, vdd, vectors, count=None):
    """Mean energy per read, in joules, of the supply and of each block, over
    the reads in the first count cycles (every cycle by default)."""
    read_cycles(count)
    return {name: float(np.mean(pattern.read_energies(waves, vdd, vector, count)))
            for name, vector in {"supply": SUPPLY_VECTOR, **vectors}.items()}


def check_sum(energies, tolerance=SUM_TOLERANCE):
    """Blocks against the whole supply, which must draw a positive energy."""
    supply = energies["supply"]
    blocks = sum(value for name, value in energies.items() if name != "supply")
    if not supply > 0:
        raise MeasureError(f"the supply delivers {supply * 1e12:.4g} pJ a read, not a positive energy")
    if abs(blocks - supply) > tolerance * supply:
        raise MeasureError(f"the blocks add up to {blocks * 1e12:.4g} pJ a read, the supply "
                           f"delivers {supply * 1e12:.4g} pJ (more than {tolerance:.1%} apart)")
    return blocks


def check_bench(energies, bench_pj, tolerance=BENCH_TOLERANCE):
    supply_pj = energies["supply"] * 1e12
    if abs(supply_pj - bench_pj) > tolerance * bench_pj:
        raise MeasureError(f"the supply delivers {supply_pj:.4g} pJ a read, the read bench of the run "
                           f"printed {bench_pj:.4g} pJ, so a circuit in spice/ may have changed since the run")


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def significant(value):
    return f"{value:#.3g}".rstrip(".")


def _shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def render(run, energies, commit, changed):
    pj = {name: value * 1e12 for name, value in energies.items()}
    total = sum(value for name, value in pj.items() if name != "supply")
    reads = len(read_cycles())
    rows = []
    for title, names, budget, before in RECORD:
        now = sum(pj[name] for name in names)
        rows.append([title, significant(now), "" if budget is None else f"{budget:g}", f"{before:g}"])
    rows.append(["Total", significant(total), f"{TOTAL_BUDGET_PJ:g}", f"{TOTAL_BEFORE_PJ:g}"])

    source = f"commit {commit}"
    if changed:
        source += f" with uncommitted changes to {', '.join(changed)}"
    verdict = "within" if total <= LIMIT_PJ else "above"
    parts = [
        f".. Generated by ``{MAKE_COMMAND}`` (moiret/energy.py) from the read run of "
        f"{source}, corner {run.corner}, code {run.code}.",
        ".. " + "-" * 76,
        ".. energy.rst : read energy of the macro by block",
        ".. " + "-" * 76,
        "",
        "===========================",
        "Moiret read energy by block",
        "===========================",
        "",
        paragraph(
            f"This record is generated by ``{MAKE_COMMAND}`` and must not be edited by hand. The read "
            f"bench's whole-macro deck of its run at {source} was run again at the same code, "
            f"{run.code}, at corner {run.corner} and {run.vdd:g} V, on a copy of "
            f"{MACRO} in which every block draws from its own supply node through a zero-volt source. "
            "The product's netlists carry no such source. Each block's energy is the mean over the "
            f"{reads} read cycles of the pattern, each from one rising clock edge to the next. The "
            "columns are the run's extracted drawn column."),
        "",
        "1. Read energy",
        "==============",
        "",
        paragraph(
            "The table below gives the energy that each block draws from the supply in a read. It is "
            "compared with the budget by block of the plan (Architecture, Section 5) and with this "
            f"record of the read run of commit {BEFORE_COMMIT} at tt and code 3, made by the same "
            "command before the write interface and the margin on read energy were built. The delay line, decoder and word-line drivers are split as in the plan review "
            "(finding E2), and those three blocks share one budget. The control row holds "
            "moiret_control, which also charges the macro's control wires. The deck runs without "
            "KLU, under which its operating point fails."),
        "",
        table(["Block", "Read energy (pJ)", "Budget (pJ)", f"Before, {BEFORE_COMMIT} (pJ)"], rows),
        "",
        paragraph(
            f"The total of {significant(total)} pJ is {verdict} the specification's limit of "
            f"{LIMIT_PJ:g} pJ at tt. The whole supply of the same deck delivers "
            f"{significant(pj['supply'])} pJ a read, and the read bench of the run printed "
            f"{significant(run.bench_pj)} pJ."),
        "",
    ]
    return "\n".join(parts)


def printed(energies):
    pj = {name: value * 1e12 for name, value in energies.items()}
    width = max(len(name) for name in pj)
    lines = [f"{name:<{width}}  {pj[name]:8.4f} pJ" for name in pj if name != "supply"]
    lines.append(f"{'blocks':<{width}}  {sum(pj[name] for name in pj if name != 'supply'):8.4f} pJ")
    lines.append(f"{'supply':<{width}}  {pj['supply']:8.4f} pJ")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def record(folder, cycles=None, out=ROOT / OUT, doc=ROOT / DOC):
    run = read_run(folder)
    if cycles is not None:
        if not 0 < cycles <= len(pattern.cycles()):
            raise MeasureError(f"--cycles must lie from 1 to {len(pattern.cycles())}")
        read_cycles(cycles)
    commit, changed = sources(checkout(run)) if cycles is None else (None, [])

    # a quick run keeps its own folder, so that it leaves a full one alone
    out = Path(out) / ("read" if cycles is None else f"cycles{cycles}")
    out.mkdir(parents=True, exist_ok=True)
    source = macro_include(run.deck)
    try:
        macro_text = source.read_text()
    except OSError as error:
        raise MeasureError(f"{source}: cannot read ({error.strerror})") from None
    macro, _ = block_macro(macro_text, str(source))
    (out / f"{MACRO}.spice").write_text(macro)
    vectors = block_vectors(macro_instance(run.deck))
    deck = energy_deck(run.deck, (out / f"{MACRO}.spice").resolve(), vectors, cycles)

    print(f"running the read deck of {run.folder} at code {run.code} in {out}", flush=True)
    simulate(out, deck, run.spiceinit)
    energies = block_energies(load(out / "energy.txt"), run.vdd, vectors, cycles)
    check_sum(energies)
    print(printed(energies))
    if cycles is not None:
        print(f"reads in the first {cycles} cycles; {DOC} not written")
        return energies

    print(f"{'read bench':<13}  {run.bench_pj:8.4f} pJ")
    check_bench(energies, run.bench_pj)
    Path(doc).write_text(render(run, energies, commit, changed))
    print(f"written to {_shown(doc)}")
    return energies


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moiret.energy")
    parser.add_argument("folder", help="folder of a read bench run at tt")
    parser.add_argument("--cycles", type=int,
                        help="stop after this many cycles and print the blocks without writing the record")
    arguments = parser.parse_args(argv)
    try:
        record(arguments.folder, arguments.cycles)
    except MeasureError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
