# ----------------------------------------------------------------------------
# trim.py : trim search rule and pulse ratios
# ----------------------------------------------------------------------------

import math
import re

from moiret import MeasureError
from moiret.measure import _scalar

CODES = 16
HIGHEST = CODES - 1
TRIED_FAIL = 0
TRIED_PASS = 1


# ----------------------------------------------------------------------------
# Search rule
# ----------------------------------------------------------------------------

def first_failing_code(tried):
    """Highest failing code f of a die, or -1 when no code fails.

    tried holds one entry for each code 0 to 15: True where every case
    read correctly, False where a case failed, None where the code was not
    run. Passing and failing must be monotonic over the codes that were
    run, and the code above f must have been run in full unless f is 15.
    """
    entries = _tried_list(tried)
    failing = [code for code, entry in enumerate(entries) if entry is False]
    passing = [code for code, entry in enumerate(entries) if entry is True]
    if failing and passing and min(passing) < max(failing):
        raise MeasureError(f"code {min(passing)} reads every case but code {max(failing)} fails: "
                           "pass and fail are not monotonic in the code")
    if not failing:
        if entries[0] is not True:
            raise MeasureError("no code fails, but code 0 was not read in full")
        return -1
    first = max(failing)
    if first < HIGHEST and entries[first + 1] is not True:
        raise MeasureError(f"code {first} fails, but code {first + 1} was not read in full")
    return first


def choose_code(tried):
    """The search's code and flag: f + 2, code 15 flagged when f is 14 or 15,
    and code 1 flagged when no code fails."""
    first = first_failing_code(tried)
    if first < 0:
        return 1, 1
    if first >= HIGHEST - 1:
        return HIGHEST, 1
    return first + 2, 0


def _tried_list(tried):
    entries = list(tried)
    if len(entries) != CODES:
        raise MeasureError(f"{len(entries)} code results, there are {CODES} codes")
    for code, entry in enumerate(entries):
        if not (entry is True or entry is False or entry is None):
            raise MeasureError(f"code {code} result must be True, False or None, not {entry!r}")
    return entries


# ----------------------------------------------------------------------------
# Pulse figures
# ----------------------------------------------------------------------------

def pulse_figures(pulses, t_min, code):
    """Ratios of the pulse curve to the shortest passing pulse of one die."""
    pulses = [_scalar(value, f"pulse of code {index}") for index, value in enumerate(pulses)]
    if len(pulses) != CODES:
        raise MeasureError(f"{len(pulses)} pulses, there are {CODES} codes")
    t_min = _scalar(t_min, "t_min")
    if t_min <= 0:
        raise MeasureError(f"t_min must be positive, is {t_min:g}")
    if code not in range(CODES):
        raise MeasureError(f"code {code!r} is not a trim code")
    steps = [later - earlier for earlier, later in zip(pulses, pulses[1:])]
    return {
        "rule_pulse_ratio": pulses[code] / t_min,
        "t_off_ps": pulses[0],
        "step_min_ratio": min(steps) / t_min,
        "step_max_ratio": max(steps) / t_min,
    }


# ----------------------------------------------------------------------------
# Trim deck output
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Last value printed as 'name = number' for each of names."""
    wanted = set(names)
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        figures[name] = _number_text(value, name)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"the trim deck printed no {', '.join(missing)}")
    return figures


def _number_text(value, name):
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"figure {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"figure {name} is {number}")
    return number


DIE_FIGURES = ("trim_code", "trim_flag", "code0_fails", "t_off_ps", "wl_delay_ps", "wl_rise_ps")
RATIOS = ("rule_pulse_ratio", "t_off_ps", "step_min_ratio", "step_max_ratio")


def die_result(text):
    """The trim deck's code and flag, checked against the rule applied here,
    and its ratios against the pulses that it printed."""
    tried_names = [f"tried{code}" for code in range(CODES)]
    pulse_names = [f"pulse{code}_ps" for code in range(CODES)]
    figures = read_figures(text, tried_names + pulse_names + list(DIE_FIGURES))
    if re.search(r"(?m)^\s*t_min_ps\s*=", text):
        figures.update(read_figures(text, ["t_min_ps", "rule_pulse_ratio", "step_min_ratio", "step_max_ratio"]))
    states = {1.0: True, 0.0: False, -1.0: None}
    tried = []
    for name in tried_names:
        if figures[name] not in states:
            raise MeasureError(f"{name} must be 1, 0 or -1, is {figures[name]:g}")
        tried.append(states[figures[name]])
    code, flag = choose_code(tried)
    if (code, flag) != (figures["trim_code"], figures["trim_flag"]):
        raise MeasureError(f"the trim deck chose code {figures['trim_code']:g} flag "
                           f"{figures['trim_flag']:g}, the rule gives code {code} flag {flag}")
    if "t_min_ps" in figures:
        ratios = pulse_figures([figures[name] for name in pulse_names], figures["t_min_ps"], code)
        for name in RATIOS:
            if not math.isclose(ratios[name], figures[name], rel_tol=1e-3, abs_tol=1e-3):
                raise MeasureError(f"the trim deck printed {name} = {figures[name]:g}, "
                                   f"its pulses give {ratios[name]:g}")
    return {"trim_code": code, "trim_flag": flag, "figures": figures}
