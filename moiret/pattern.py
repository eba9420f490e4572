# ----------------------------------------------------------------------------
# pattern.py : checkerboard test pattern, stimulus and checks
# ----------------------------------------------------------------------------

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from moiret import MeasureError, measure
from moiret.waves import load

WORDS = 16
BITS = 16
PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 100e-12
SOURCE_OHMS = 1000
Q_LOAD = "12f"
SAMPLE_BEFORE_EDGE = 0.2e-9
CLOSING_WORD = 6

# The pattern bench drives each input at the datasheet's typical setup time
# less MARGIN, so that a setup that grows fails it. The read bench
# drives every input LAUNCH after the rising edge, as a controller clocked
# on the same edge would, which must lie beyond every published hold time.
TIMING_TABLE = Path(__file__).resolve().parent.parent / "doc" / "timing.csv"
TIMING_COLUMNS = ("corner", "deck", "figure", "value", "unit")
SETUP_CORNER = "tt"
MARGIN = 15e-12
LAUNCH = 0.5e-9
PINS = ("a", "d", "we", "ce")

# saved bitline pairs: nearest the control, middle and farthest
DROOP_COLUMNS = (0, 7, 15)

# The first read gets transient breakpoints every GRID_STEP from GRID_START
# to GRID_STOP after its edge, so that its word-line edge is resolved.
GRID_CYCLE = 16
GRID_START = 0.6e-9
GRID_STOP = 2.6e-9
GRID_STEP = 20e-12


@dataclass(frozen=True)
class Cycle:
    enable: int
    write: int
    address: int
    data: tuple

    @property
    def read(self):
        return self.enable and not self.write


def checkerboard(address, inverse=False):
    return tuple(((address + bit) % 2) ^ int(inverse) for bit in range(BITS))


def cycles():
    """Checkerboard written and read upwards, then its inverse read downwards,
    then idle cycles around a write and a read of one word.

    Each word of the checkerboard is the inverse of its neighbours, so every
    read of both passes moves every Q bit. The inverse is written downwards,
    so its first write, which follows a read, differs in every bit from the
    data registers. The closing write follows idle cycles and stores the
    inverse of the Q then held, so its read moves every bit too and its data
    differ from the last write's. Idle cycles change the address, data and
    WE with CE low.
    """
    sequence = []
    for address in range(WORDS):
        sequence.append(Cycle(1, 1, address, checkerboard(address)))
    for address in range(WORDS):
        sequence.append(Cycle(1, 0, address, checkerboard(address)))
    for address in reversed(range(WORDS)):
        sequence.append(Cycle(1, 1, address, checkerboard(address, inverse=True)))
    for address in reversed(range(WORDS)):
        sequence.append(Cycle(1, 0, address, checkerboard(address, inverse=True)))

    held = sequence[-1].data
    flipped = tuple(1 - bit for bit in held)
    sequence.append(Cycle(0, 1, CLOSING_WORD ^ 0b1111, flipped))
    sequence.append(Cycle(0, 0, CLOSING_WORD, held))
    sequence.append(Cycle(1, 1, CLOSING_WORD, flipped))
    sequence.append(Cycle(1, 0, CLOSING_WORD, flipped))
    sequence.append(Cycle(0, 1, CLOSING_WORD ^ 0b1111, held))
    return sequence


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def stop_time():
    return edge_time(len(cycles())) + 0.5e-9


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def _pwl(levels, vdd_text, change_time):
    """PWL points for one input whose value for cycle k starts its edge at change_time(k)."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        change = change_time(index)
        points.append((change, levels[index - 1]))
        points.append((change + EDGE, levels[index]))
    body = " ".join(f"{time * 1e9:.4f}n {{{vdd_text}*{level}}}" for time, level in points)
    return f"PWL({body})"


def timing_rows(text, path):
    """Rows of the timing table's text below its header line, each of five fields."""
    rows = list(csv.reader(line for line in text.splitlines() if line and not line.startswith("#")))
    if not rows:
        return []
    if rows[0] != list(TIMING_COLUMNS):
        raise MeasureError(f"{path} has no header line {','.join(TIMING_COLUMNS)}")
    for row in rows[1:]:
        if len(row) != len(TIMING_COLUMNS):
            raise MeasureError(f"{path}: the line {','.join(row)!r} has {len(row)} fields")
    return rows[1:]


def read_timing_table(path=TIMING_TABLE):
    """Published setup and hold figures, {corner: {figure: seconds}}, from doc/timing.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the timing table {path}: {error.strerror}") from None
    rows = timing_rows(text, path)
    wanted = {f"{pin}_{kind}_ps" for pin in PINS for kind in ("setup", "hold")}
    table = {}
    for corner, deck, figure, value, _ in rows:
        if deck != "timing" or figure not in wanted:
            continue
        try:
            seconds = float(value) * 1e-12
        except ValueError:
            raise MeasureError(f"{path}: {corner} {figure} is {value!r}, not a number") from None
        if not np.isfinite(seconds):
            raise MeasureError(f"{path}: {corner} {figure} is {value}")
        table.setdefault(corner, {})[figure] = seconds
    if not table:
        raise MeasureError(f"{path} holds no setup or hold figure")
    for corner, figures in table.items():
        missing = sorted(wanted - set(figures))
        if missing:
            raise MeasureError(f"{path}: {corner} has no {', '.join(missing)}")
    return table


def _pin(name):
    """Timing pin of a macro input: a0 to a3 are A, d0 to d15 are D."""
    return name.rstrip("0123456789")


def setup_change_times(table, corner=SETUP_CORNER):
    """change_time for each pin: its edge starts its setup time, less the margin, before the clock's."""
    if corner not in table:
        raise MeasureError(f"the timing table has no corner {corner}")
    setups = {pin: table[corner][f"{pin}_setup_ps"] for pin in PINS}
    return {pin: (lambda index, lead=setups[pin] + MARGIN: edge_time(index) - lead) for pin in PINS}


def controller_change_times(table, launch=LAUNCH):
    """change_time for each pin: every edge starts launch after the rising edge before it."""
    hold, name = max((figures[f"{pin}_hold_ps"], f"{corner} {pin}_hold_ps")
                     for corner, figures in table.items() for pin in PINS)
    if launch <= hold + MARGIN:
        raise MeasureError(f"the launch of {launch * 1e12:.0f} ps after the edge is not beyond "
                           f"the largest hold time, {hold * 1e12:.0f} ps ({name}), with margin")
    return {pin: (lambda index: edge_time(index - 1) + launch) for pin in PINS}


def _clock(count, vdd_text):
    points = [(0.0, 0)]
    for index in range(count):
        rise = edge_time(index)
        fall = rise + PERIOD / 2
        points += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    body = " ".join(f"{time * 1e9:.4f}n {{{vdd_text}*{level}}}" for time, level in points)
    return f"PWL({body})"


def _grid():
    """A PWL at 0 V whose corners force time points, driving only its resistor."""
    count = int(round((GRID_STOP - GRID_START) / GRID_STEP))
    start = edge_time(GRID_CYCLE) + GRID_START
    body = " ".join(f"{(start + step * GRID_STEP) * 1e9:.4f}n 0" for step in range(count + 1))
    return f"PWL(0 0 {body})"


def stimulus(change_times, vdd_text="vdd"):
    """Bench sources for every macro input, each through 1 kOhm, with the
    edges of each pin placed by change_times[pin]."""
    sequence = cycles()
    inputs = {"clk": None, "ce": [c.enable for c in sequence], "we": [c.write for c in sequence]}
    for bit in range(4):
        inputs[f"a{bit}"] = [(c.address >> bit) & 1 for c in sequence]
    for bit in range(BITS):
        inputs[f"d{bit}"] = [c.data[bit] for c in sequence]

    lines = []
    for name, levels in inputs.items():
        if levels is None:
            wave = _clock(len(sequence), vdd_text)
        else:
            wave = _pwl(levels, vdd_text, change_times[_pin(name)])
        lines.append(f"V{name.upper()} {name}_src 0 {wave}")
        lines.append(f"R{name.upper()} {name}_src {name} {SOURCE_OHMS}")
    lines.append("")
    lines.append(f"VGRID grid 0 {_grid()}")
    lines.append(f"RGRID grid 0 {SOURCE_OHMS}")
    lines.append("")
    for bit in range(BITS):
        lines.append(f"CQ{bit} q{bit} 0 {Q_LOAD}")
    lines.append("")
    lines.append(f".csparam pattern_stop = {stop_time():.4e}")
    lines.append("")
    return "\n".join(lines)


def initial_conditions(prefix="xmacro"):
    """Cells start as the inverse of the checkerboard, so every write flips them.

    The macro benches simulate the drawn column, whose extraction is flat, so a
    node inside a column is named xcell0_q and not xcell0.q.
    """
    level = {0: "0", 1: "{vdd}"}
    lines = []
    for column in range(BITS):
        for row in range(WORDS):
            bit = 1 - checkerboard(row)[column]
            cell = f"{prefix}.xcol{column}.xcell{row}"
            lines.append(f".ic v({cell}_q)={level[bit]}")
        latch = f"{prefix}.xcol{column}.xout"
        lines.append(f".ic v({latch}_x)=0")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def q_matrix(waves):
    return np.vstack([waves[f"v(q{bit})"] for bit in range(BITS)])


def expected_q():
    """Q held at the end of each cycle, from the first read on (None before it)."""
    held, expected = None, []
    for cycle in cycles():
        if cycle.read:
            held = cycle.data
        expected.append(held)
    return expected


def bit_errors(waves, vdd):
    """Wrong Q bits at the end of every cycle after the first read."""
    t = waves["time"]
    times, words = [], []
    for index, word in enumerate(expected_q()):
        if word is None:
            continue
        times.append(edge_time(index + 1) - SAMPLE_BEFORE_EDGE)
        words.append(list(word))
    return measure.bit_errors(t, q_matrix(waves), vdd, times, words)


def access_times(waves, vdd):
    """Clock edge to every Q bit settled, for each read."""
    t = waves["time"]
    clock = waves["v(clk)"]
    bits = q_matrix(waves)
    result = []
    for index, cycle in enumerate(cycles()):
        if not cycle.read:
            continue
        start = edge_time(index) - EDGE
        result.append(measure.access_time(t, clock, bits, vdd, start, list(cycle.data),
                                          edge_time(index + 1) - SAMPLE_BEFORE_EDGE))
    return result


def read_energies(waves, vdd, supply="i(vdd)", count=None):
    """Supply energy of each read cycle, from one rising edge to the next,
    over the first count cycles of the pattern (every cycle by default)."""
    return _energies(waves, vdd, supply, lambda cycle: cycle.read, count)


def write_energies(waves, vdd, supply="i(vdd)"):
    """Supply energy of each write cycle, from one rising edge to the next."""
    return _energies(waves, vdd, supply, lambda cycle: cycle.enable and cycle.write)


def _energies(waves, vdd, supply, chosen, count=None):
    t = waves["time"]
    current = waves[supply]
    energies = []
    for index, cycle in enumerate(cycles()[:count]):
        if chosen(cycle):
            energies.append(measure.energy(t, current, vdd, edge_time(index), edge_time(index + 1)))
    return energies


def write_clock_dip(waves, vdd):
    """Deepest fall of CLKW below the supply in a cycle that does not write, in mV.

    The window of each such cycle runs from the clock's fall before its
    rising edge to the clock's fall after it, so that it holds the low phase
    in which a write's CLKW would fall and the runt that a write ending in
    it could leave. Returns the dip and the cycle that set it.
    """
    t = waves["time"]
    clock = waves["v(xmacro.clkw)"]
    if not np.all(np.isfinite(clock)):
        raise MeasureError("v(xmacro.clkw) holds a value that is not a number")
    deepest, where = None, None
    for index, cycle in enumerate(cycles()):
        if index == 0 or (cycle.enable and cycle.write):
            continue
        start = edge_time(index - 1) + PERIOD / 2
        stop = edge_time(index) + PERIOD / 2
        keep = (t >= start) & (t <= stop)
        if not np.any(keep):
            raise MeasureError(f"the waves hold no point in the window of cycle {index}")
        dip = vdd - float(np.min(clock[keep]))
        if deepest is None or dip > deepest:
            deepest, where = dip, index
    if deepest is None:
        raise MeasureError("the pattern has no cycle that does not write")
    return {"write_clock_dip_mv": deepest * 1e3, "cycle": where}


def unselected_word_line_peak(waves):
    """Highest level reached by any word line during a cycle that did not select it."""
    t = waves["time"]
    peak = 0.0
    for index, cycle in enumerate(cycles()):
        keep = (t >= edge_time(index)) & (t < edge_time(index + 1))
        for row in range(WORDS):
            if row == cycle.address and cycle.enable:
                continue
            line = waves[f"v(xmacro.wl{row})"]
            if np.any(keep):
                peak = max(peak, float(np.max(line[keep])))
    return peak


def read_path(waves, vdd):
    """Segments of the slowest read, in ns, from the clock edge to Q settled.

    The word-line pulse is the time the selected word line spends above half
    the supply, and the last segment runs from SAE to the last Q bit settled.
    """
    t = waves["time"]
    access = access_times(waves, vdd)
    reads = [index for index, cycle in enumerate(cycles()) if cycle.read]
    slowest = reads[int(np.argmax(access))]
    cycle = cycles()[slowest]
    start = edge_time(slowest) - EDGE
    half = 0.5 * vdd

    clock = measure.crossing(t, waves["v(clk)"], half, "rise", after=start)
    begin = measure.crossing(t, waves["v(xmacro.start)"], half, "rise", after=clock)
    enable = measure.crossing(t, waves["v(xmacro.wlen)"], half, "rise", after=begin)
    line = waves[f"v(xmacro.wl{cycle.address})"]
    line_up = measure.crossing(t, line, half, "rise", after=enable)
    line_down = measure.crossing(t, line, half, "fall", after=line_up)
    delayed = measure.crossing(t, waves["v(xmacro.dly)"], half, "rise", after=begin)
    sense = measure.crossing(t, waves["v(xmacro.sae)"], half, "rise", after=delayed)
    settled = clock + max(access)
    if settled < sense:
        raise MeasureError(f"Q settled at {settled:g} s, before SAE rose at {sense:g} s")
    ns = 1e9
    return {
        "read_cycle": slowest,
        "clk_to_start_ns": (begin - clock) * ns,
        "start_to_wlen_ns": (enable - begin) * ns,
        "wlen_to_wl_ns": (line_up - enable) * ns,
        "wl_pulse_ns": (line_down - line_up) * ns,
        "dly_to_sae_ns": (sense - delayed) * ns,
        "sae_to_q_ns": (settled - sense) * ns,
        "read_path_ns": (settled - clock) * ns,
    }


def word_line_edge(waves, vdd, index=GRID_CYCLE, finest=25e-12):
    """WLEN at 50% to the word line at 50%, and the word line's 10 to 90%
    rise, in ps, for the read of cycle index."""
    t = waves["time"]
    cycle = cycles()[index]
    if not cycle.read:
        raise MeasureError(f"cycle {index} is not a read")
    half = 0.5 * vdd
    line = waves[f"v(xmacro.wl{cycle.address})"]
    enable = measure.crossing(t, waves["v(xmacro.wlen)"], half, "rise", after=edge_time(index) - EDGE)
    low = measure.crossing(t, line, 0.1 * vdd, "rise", after=enable - 0.5e-9)
    line_up = measure.crossing(t, line, half, "rise", after=low)
    high = measure.crossing(t, line, 0.9 * vdd, "rise", after=line_up)
    inside = t[(t >= low) & (t <= high)]
    steps = np.diff(np.concatenate(([low], inside, [high])))
    if steps.max() > finest:
        raise MeasureError(f"the word-line edge of cycle {index} has a time step of "
                           f"{steps.max() * 1e12:.0f} ps, more than {finest * 1e12:.0f} ps")
    return {"wl_delay_ps": (line_up - enable) * 1e12, "wl_rise_ps": (high - low) * 1e12}


def bitline_vectors(columns=DROOP_COLUMNS):
    """Names of the saved bitline pairs in the pattern's output."""
    return [f"v(xmacro.xcol{column}.{line})" for column in columns for line in ("bl", "blb")]


def bitline_droop(waves, vdd, columns=DROOP_COLUMNS):
    """Largest droop of a saved bitline below its precharge level over the reads.

    The precharge level is the bitline's own level where the selected word
    line passes 10% of the supply on its rise, and the droop is followed up
    to the next clock edge. Returns the droop in mV, with the read cycle and
    the column where it is largest.
    """
    t = waves["time"]
    found = []
    for index, cycle in enumerate(cycles()):
        if not cycle.read:
            continue
        line = waves[f"v(xmacro.wl{cycle.address})"]
        stop = edge_time(index + 1)
        rise = measure.crossing(t, line, 0.1 * vdd, "rise", after=edge_time(index) - EDGE)
        if rise >= stop:
            raise MeasureError(f"the word line of read cycle {index} does not rise before the next edge")
        for column in columns:
            for name in bitline_vectors([column]):
                found.append((measure.bitline_droop(t, waves[name], rise, stop), index, column))
    if not found:
        raise MeasureError("no read cycle and bitline to measure droop on")
    largest = measure.worst([droop for droop, _, _ in found], "max")
    _, index, column = next(entry for entry in found if entry[0] == largest)
    return {"bitline_droop_mv": largest * 1e3, "read_cycle": index, "column": column}


def load_match_pct(macro, die):
    """Larger relative difference, in %, of word-line delay and rise between
    the macro and the trim die, taken against the macro."""
    worst = 0.0
    for name in ("wl_delay_ps", "wl_rise_ps"):
        reference = _positive(macro[name], f"macro {name}")
        other = _positive(die[name], f"die {name}")
        worst = max(worst, abs(other - reference) / reference * 100)
    return worst


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not number > 0 or number == float("inf"):
        raise MeasureError(f"{name} must be a positive number, is {number}")
    return number


def figures(path, vdd):
    """The pattern's figures from one wrdata file."""
    return wave_figures(load(path), vdd)


def wave_figures(waves, vdd):
    """The pattern's figures from waveforms already loaded."""
    access = access_times(waves, vdd)
    energy = read_energies(waves, vdd)
    return {
        "bit_errors": bit_errors(waves, vdd),
        "t_access_ns": measure.worst(access, "max") * 1e9,
        "energy_pj": float(np.mean(energy)) * 1e12,
        "write_energy_pj": float(np.mean(write_energies(waves, vdd))) * 1e12,
        "unselected_wl_v": unselected_word_line_peak(waves),
    }


if __name__ == "__main__":
    import sys

    try:
        if sys.argv[1:] == ["stimulus"]:
            times = setup_change_times(read_timing_table())
            print("* Generated by moiret/pattern.py (python3 -m moiret.pattern stimulus) from "
                  "doc/timing.csv; do not edit.")
            print(f"* Each input crosses half supply {MARGIN * 1e12:.0f} ps earlier than its "
                  f"{SETUP_CORNER} setup time allows.\n")
            print(stimulus(times), end="")
        elif sys.argv[1:] == ["controller"]:
            times = controller_change_times(read_timing_table())
            print("* Generated by moiret/pattern.py (python3 -m moiret.pattern controller) from "
                  "doc/timing.csv; do not edit.")
            print(f"* Every input changes {LAUNCH * 1e9:.1f} ns after the rising edge.\n")
            print(stimulus(times), end="")
        elif sys.argv[1:] == ["ic"]:
            print("* Generated by moiret/pattern.py (python3 -m moiret.pattern ic); do not edit.")
            print(initial_conditions(), end="")
        else:
            sys.exit("usage: python3 -m moiret.pattern stimulus|controller|ic")
    except MeasureError as error:
        sys.exit(f"pattern: {error}")
