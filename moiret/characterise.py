# ----------------------------------------------------------------------------
# characterise.py : model parameters from trim die trials
# ----------------------------------------------------------------------------

import math

import numpy as np

from moiret import MeasureError
from moiret.trim import CODES, read_figures

WORDS = 16
BITS = 16
CASES = 2 * WORDS
SENSE_POINTS_MAX = 32
SENSE_MERGE = 0.02

TRIAL_FIELDS = ("phase", "code", "case", "load", "inject", "amps_na", "ok", "high", "d_iso_mv",
                "pulse_ps", "start_ps", "wl_rise_ps", "wl_fall_ps", "iso_ps", "sae_ps", "q_ps",
                "bl_low_ps", "bl_high_ps", "ramp_ps")


# ----------------------------------------------------------------------------
# Trial records
# ----------------------------------------------------------------------------

def parse_trials(text):
    """Every 'trial' line of a trim deck log, as dictionaries of numbers."""
    trials = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("trial "):
            continue
        words = line.split()[1:]
        if len(words) != 2 * len(TRIAL_FIELDS):
            raise MeasureError(f"line {number}: a trial record has {len(words)} words, "
                               f"not {2 * len(TRIAL_FIELDS)}")
        keys, values = words[0::2], words[1::2]
        if tuple(keys) != TRIAL_FIELDS:
            raise MeasureError(f"line {number}: trial fields {keys} are not {list(TRIAL_FIELDS)}")
        record = {}
        for key, value in zip(keys, values):
            try:
                record[key] = float(value)
            except ValueError:
                raise MeasureError(f"line {number}: {key} is not a number: {value!r}") from None
            if not math.isfinite(record[key]):
                raise MeasureError(f"line {number}: {key} is {value}")
        trials.append(record)
    if not trials:
        raise MeasureError("the trim deck printed no trial records")
    return trials


def case_value(case):
    """Stored value read by a case: pattern 0 holds row % 2, pattern 1 its inverse."""
    pattern, row = divmod(int(case), WORDS)
    return (pattern + row) % 2


def _reads(trials):
    return [t for t in trials if t["inject"] == 0]


def _whole(trial):
    return trial["wl_rise_ps"] >= 0 and trial["wl_fall_ps"] > trial["wl_rise_ps"]


# ----------------------------------------------------------------------------
# Word line and isolation
# ----------------------------------------------------------------------------

def _ramp_zero(trial, levels):
    low, high = levels
    if trial["bl_low_ps"] < 0 or trial["bl_high_ps"] <= trial["bl_low_ps"]:
        raise MeasureError(f"a bench ramp starting at {trial['ramp_ps']:g} ps did not take the "
                           f"bitlines through {low:g} and then {high:g} mV")
    slope = (high - low) / (trial["bl_high_ps"] - trial["bl_low_ps"])
    return trial["bl_low_ps"] - low / slope, slope


def isolation_end_ps(trials, offset_mv, levels):
    """End of the sensing window after ISO's 50% rise, in ps.

    The bench ramps the bitline differential against the latch's offset,
    from a start that is bisected against the latch; the first ramp only
    sets the current and is left out. The latest ramp that the latch still
    reads and the earliest that it misses bound the start, and the window
    ends where a ramp from there passes the latch's offset.
    """
    ramps = [t for t in trials if t["inject"] == 2][1:]
    if not ramps:
        raise MeasureError("the trim deck ran no bench ramp after the first")
    toward_one = ramps[0]["amps_na"] > 0
    if any((t["amps_na"] > 0) != toward_one for t in ramps):
        raise MeasureError("the bench ramps do not all push the same way")
    read = [t for t in ramps if (t["high"] == 1) == toward_one]
    missed = [t for t in ramps if (t["high"] == 1) != toward_one]
    if not read or not missed:
        raise MeasureError("the bench ramps were not both read and missed by the latch")
    latest, latest_slope = max((_ramp_zero(t, levels) for t in read), key=lambda item: item[0])
    earliest, earliest_slope = min((_ramp_zero(t, levels) for t in missed), key=lambda item: item[0])
    if latest >= earliest:
        raise MeasureError(f"a ramp from {latest:g} ps was read and one from {earliest:g} ps missed")
    start = 0.5 * (latest + earliest)
    slope = 0.5 * (latest_slope + earliest_slope)
    against = offset_mv if toward_one else -offset_mv
    iso = float(np.median([t["iso_ps"] for t in ramps]))
    return start + against / slope - iso


def lags_ps(trials, end_after_iso):
    """Isolation-off and SAE lags after the word line's 50% fall, medians
    over the pulse sweep's reads with a whole pulse.

    The sweep reads one row at every code, and the model's pulse of each
    code is that row's, so the lags are taken on the same reads. The search
    reads every row at code 0, where the word line falls about 20 ps sooner
    after ISO's rise than at the longer codes (390 against 411 ps on a
    ss_cold die); over every read, those moved the median 4 ps toward ISO
    on that die and put the window's end late at every longer code.
    """
    whole = [t for t in _reads(trials) if _whole(t) and t["phase"] == 1]
    if not whole:
        raise MeasureError("no read of the pulse sweep has a whole word-line pulse")
    off = float(np.median([t["iso_ps"] - t["wl_fall_ps"] for t in whole])) + end_after_iso
    sae = float(np.median([t["sae_ps"] - t["wl_fall_ps"] for t in whole]))
    return off, sae


# ----------------------------------------------------------------------------
# Cells, latch offset and sense delay
# ----------------------------------------------------------------------------

def slew_code(first_fail):
    """Code at which every case was read with no bench load: the one above
    the first failing code, or code 0 where no code fails."""
    first = int(first_fail)
    if first < 0:
        return 0
    if first >= CODES - 1:
        raise MeasureError("code 15 fails, so no code reads every case and no cell slew is known")
    return first + 1


def cell_slews(trials, code, levels):
    """Bitline slew, mV/ps, and effective word-line turn-on ahead of the
    word line's 50% rise, ps, of each (row, value).

    Each comes from the last read of its case at code with no bench load:
    the bitline differential through the two levels of the deck, and the
    line through both extended back to zero differential.
    """
    low, high = levels
    slews, leads = {}, {}
    for case in range(CASES):
        runs = [t for t in _reads(trials)
                if t["code"] == code and t["case"] == case and t["load"] == 0]
        if not runs:
            raise MeasureError(f"case {case} was not read at code {code}")
        run = runs[-1]
        if not _whole(run):
            raise MeasureError(f"case {case} at code {code} has no whole word-line pulse")
        if run["bl_low_ps"] < 0 or run["bl_high_ps"] <= run["bl_low_ps"]:
            raise MeasureError(f"case {case} at code {code}: the bitline differential did not "
                               f"pass {low:g} and then {high:g} mV")
        slew = (high - low) / (run["bl_high_ps"] - run["bl_low_ps"])
        zero = run["bl_low_ps"] - low / slew
        key = (case % WORDS, case_value(case))
        slews[key] = slew
        leads[key] = run["wl_rise_ps"] - zero
    return slews, leads


def turn_on_lead_ps(leads):
    """The model's word-line turn-on lead: that of the cell whose bitline
    differential starts last.

    The model gives every cell one lead, and the shortest passing pulse is
    set by the cell that starts last. On a ss_cold die the cells' leads
    spread by about 30 ps, while their slews spread the window at 20 mV by
    about 1 ps, so a median lead put the boundary early on nearly every die.
    """
    values = [float(value) for value in leads.values()]
    if not values:
        raise MeasureError("no cell lead was measured")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a cell lead is not a finite number")
    return min(values)


def latch_offset_mv(trials):
    """Signed offset of the latch (it reads 1 above it), between the nearest
    offset trials that resolved high and low."""
    injected = [t for t in trials if t["inject"] == 1]
    high = [t for t in injected if t["high"] == 1]
    low = [t for t in injected if t["high"] == 0]
    if not high or not low:
        raise MeasureError("the offset trials did not resolve both ways")
    nearest_high = min(high, key=lambda t: t["amps_na"])
    nearest_low = max(low, key=lambda t: t["amps_na"])
    if nearest_low["amps_na"] >= nearest_high["amps_na"]:
        raise MeasureError("the offset trials resolved low above a current that resolved high")
    if nearest_low["d_iso_mv"] >= nearest_high["d_iso_mv"]:
        raise MeasureError("the offset trials' differential does not follow their current")
    return 0.5 * (nearest_low["d_iso_mv"] + nearest_high["d_iso_mv"])


def _table(points):
    """Points sorted by overdrive, those within SENSE_MERGE of each other
    averaged, thinned to SENSE_POINTS_MAX."""
    merged = []
    for overdrive, delay in sorted(points):
        if merged and overdrive <= merged[-1][0][-1] * (1 + SENSE_MERGE):
            merged[-1][0].append(overdrive)
            merged[-1][1].append(delay)
        else:
            merged.append(([overdrive], [delay]))
    table = [(float(np.mean(o)), float(np.mean(d))) for o, d in merged]
    if len(table) > SENSE_POINTS_MAX:
        keep = np.unique(np.round(np.linspace(0, len(table) - 1, SENSE_POINTS_MAX)).astype(int))
        table = [table[index] for index in keep]
    return table


def sense_points(trials, offset_mv):
    """SAE to a rising Q settled against overdrive, from every read of a 1
    and every bench ramp that the latch read, with Q starting low."""
    points = []
    for t in trials:
        if t["q_ps"] < 0 or t["high"] != 1 or t["inject"] == 1:
            continue
        if t["inject"] == 0 and not (t["ok"] == 1 and case_value(t["case"]) == 1):
            continue
        overdrive = t["d_iso_mv"] - offset_mv
        if overdrive > 0:
            points.append((overdrive, t["q_ps"] - t["sae_ps"]))
    table = _table(points)
    if len(table) < 2:
        raise MeasureError(f"{len(table)} sense-delay points, at least 2 are needed")
    return table


def sense_delay_ps(table, overdrive):
    """The model's sense delay: linear in ln(overdrive) between points, the
    first segment extended below the first point, held above the last."""
    levels = [point[0] for point in table]
    delays = [point[1] for point in table]
    if overdrive >= levels[-1]:
        return delays[-1]
    segment = 0
    while segment < len(table) - 2 and overdrive >= levels[segment + 1]:
        segment += 1
    slope = (delays[segment + 1] - delays[segment]) / (math.log(levels[segment + 1]) - math.log(levels[segment]))
    return delays[segment] + slope * (math.log(overdrive) - math.log(levels[segment]))


def fall_extra_ps(trials, offset_mv, table):
    """Extra delay of a falling Q over the rising table, from the offset
    trial that starts with Q high and resolves low with the largest
    overdrive, as in a read."""
    falling = [t for t in trials if t["inject"] == 1 and t["high"] == 0 and t["q_ps"] >= 0
               and offset_mv - t["d_iso_mv"] > 0]
    if not falling:
        raise MeasureError("no offset trial timed a falling Q")
    strongest = max(falling, key=lambda t: offset_mv - t["d_iso_mv"])
    overdrive = offset_mv - strongest["d_iso_mv"]
    return strongest["q_ps"] - strongest["sae_ps"] - sense_delay_ps(table, overdrive)


# ----------------------------------------------------------------------------
# Differential at isolation close
# ----------------------------------------------------------------------------

def isolation_differential_mv(trials, code):
    """Smallest differential of the sense pair toward the stored value as
    isolation closes (ISO at 50%), in mV, over the die's reads at code with
    no bench load.

    The pulse sweep reads one case at every code, and the search reads more
    cases at the codes that it tries, so every code has at least one read.
    """
    reads = [t for t in _reads(trials) if t["code"] == code and t["load"] == 0]
    if not reads:
        raise MeasureError(f"the die has no read at code {code} without bench load")
    return min(t["d_iso_mv"] if case_value(t["case"]) == 1 else -t["d_iso_mv"] for t in reads)


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

def die_parameters(text, vdd, path, margins=None):
    """Model parameters of one trim die.

    path holds the figures of the path deck (clk_to_start_ps and close_ps).
    margins maps (bit, value) to mV; by default every column carries the
    die's own latch offset.
    """
    names = [f"pulse{code}_ps" for code in range(CODES)] + ["first_fail", "slew_low_mv", "slew_high_mv"]
    figures = read_figures(text, names)
    trials = parse_trials(text)
    first = trials[0]
    if not (first["phase"] == 1 and first["code"] == CODES - 1 and _whole(first)):
        raise MeasureError("the first trial is not a whole read at code 15")

    levels = (figures["slew_low_mv"], figures["slew_high_mv"])
    if not 0 < levels[0] < levels[1]:
        raise MeasureError(f"slew levels {levels} are not two rising positive levels")
    code = slew_code(figures["first_fail"])
    slews, leads = cell_slews(trials, code, levels)
    on_lead = turn_on_lead_ps(leads)
    offset = latch_offset_mv(trials)
    off_lag, sae_lag = lags_ps(trials, isolation_end_ps(trials, offset, levels))
    if margins is None:
        margins = {(bit, value): (offset if value == 1 else -offset)
                   for bit in range(BITS) for value in (0, 1)}
    table = sense_points(trials, offset)
    fall_extra = fall_extra_ps(trials, offset, table)

    values = {
        "vdd_v": vdd,
        "clk_to_start_ps": path["clk_to_start_ps"],
        "start_to_wl_ps": first["wl_rise_ps"] - first["start_ps"],
        "on_lead_ps": on_lead,
        "off_lag_ps": off_lag,
        "sae_lag_ps": sae_lag,
        "fall_extra_ps": fall_extra,
        "close_ps": path["close_ps"],
        "sense_points": len(table),
    }
    for index in range(CODES):
        values[f"pulse_ps_{index}"] = figures[f"pulse{index}_ps"]
    for (row, value), slew in slews.items():
        values[f"slew_{row}_{value}"] = slew
    for (bit, value), margin in margins.items():
        values[f"margin_mv_{bit}_{value}"] = margin
    for index, (overdrive, delay) in enumerate(table):
        values[f"sense_mv_{index}"] = overdrive
        values[f"sense_ps_{index}"] = delay
    return {"values": values, "offset_mv": offset, "slew_code": code, "trials": trials}
