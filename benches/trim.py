# ----------------------------------------------------------------------------
# trim.py : one die's pulse codes and shortest passing pulse
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

WORDS = 16
CASES = 2 * WORDS
BRACKET_STEPS = 5
BISECTION_STEPS = 3
FIRST_LOAD_FF = 4.0
START_DELAY_NS = 0.5
SWEEP_STOP_NS = 5.0
SEARCH_STOP_NS = 3.5

# The die is one column with its row drivers at full word-line load, the
# control and the delay line. Each read starts from initial conditions.
# A pulse is the time that the selected word line spends above half the
# supply, zero where it never gets there. A bench capacitor on the reset
# ramp of the delay line stretches the pulse between codes, so the
# shortest passing pulse is bisected on the transistors of this die.

DECK = """* ------------------------------------------------------------------
* trim.sp : one die, pulse codes and shortest passing pulse
* ------------------------------------------------------------------

.include {header}
.include {netlist}
.include {root}/spice/moiret_wldriver.spice
.include {root}/spice/moiret_control.spice
.include {root}/spice/moiret_column.spice

* trial
.param pattern=0

* supply and bench sources
VDD vdd 0 {{vdd}}
VCLK clk_src 0 PWL(0 0 0.2n 0 0.3n {{vdd}})
RCLK clk_src clk 1k
VSTART start_src 0 PWL(0 {{vdd}} {start_ns}n {{vdd}} {start_edge_ns}n 0)
RSTART start_src start_in 1k
XSTART start_in start vdd 0 moiret_inv wn=0.84 wp=1.68
VCE ce_src 0 {{vdd}}
RCE ce_src ce 1k
VWE we_src 0 0
RWE we_src we 1k
VD d_src 0 0
RD d_src d 1k
VT0 t0_src 0 0
VT1 t1_src 0 0
VT2 t2_src 0 0
VT3 t3_src 0 0
RT0 t0_src t0 1k
RT1 t1_src t1 1k
RT2 t2_src t2 1k
RT3 t3_src t3 1k

* control and delay line
XCTRL clk we ce we set dly clki ckn clkw pre_b wlen sae iso wen vdd 0 moiret_control
XDELAY start t0 t1 t2 t3 set dly vdd 0 moiret_delayline
CTRIM xdelay.reset_ramp 0 1e-18

* register clock loads: 8 clock pins and wire, 16 gated pins and wire
CCLKI clki 0 25f
CCLKW clkw 0 40f
CPRE_B pre_b 0 7f
CWLEN wlen 0 7f
CSAE sae 0 7f
CISO iso 0 7f
CWEN wen 0 7f

* rows
{rows}

* column
XCOL {word_lines}
+ pre_b wen d sae iso q vdd 0 moiret_column
CQ q 0 12f

* start of each read
{initial}

.options klu
.control
set num_threads=1
{control}
.endc

.end
"""

ROW = """VSEL{r} sel{r}_src 0 0
RSEL{r} sel{r}_src sel{r} 1k
XWLD{r} sel{r} wlen wl{r} vdd 0 moiret_wldriver
CWL{r} wl{r} 0 8f
* the other 15 columns: 30 pass-gate gates, half with a low cell node
XPGL{r} 0 wl{r} 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH{r} vdd wl{r} vdd 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18"""

# ngspice control language. A reset reloads the whole netlist, which costs
# twice a read, so it is done only to change the stored pattern. Code,
# row and bench load change through alter, which a reset would undo, so
# the settings are applied again after every reset. A trial reads the
# cell of the present row and leaves ok = 1 where the sense nodes resolved
# to the stored value, with the measured pulse in ps.
APPLY = """  let level = vdd*(code - 2*floor(code/2))
  alter vt0 dc = $&level
  let level = vdd*(floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&level
  let level = vdd*(floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&level
  let level = vdd*floor(code/8)
  alter vt3 dc = $&level
  let farads = cextra*1e-15 + 1e-18
  alter ctrim = $&farads
  alter vsel$&selected dc = 0
  alter vsel$&row dc = $&vdd
  let selected = row"""

TRIAL = """  if pattern <> loaded
    alterparam pattern = $&pattern
    reset
    let loaded = pattern
{apply}
  end
{apply}
  tran 20p $&stop
  let set_rise = -1
  let dly_rise = -1
  meas tran set_rise when v(set)=half rise=1
  meas tran dly_rise when v(dly)=half rise=1
  if set_rise < 0 or dly_rise < 0
    echo "trim: SET or DLY did not rise, code $&code, load $&cextra fF"
    quit 1
  end
  let wl_rise = -1
  let wl_fall = -1
  meas tran wl_rise when v(wl$&row)=half rise=1
  meas tran wl_fall when v(wl$&row)=half fall=1
  if wl_rise > 0 and wl_fall < wl_rise
    echo "trim: the word line did not fall before the end, code $&code, load $&cextra fF"
    quit 1
  end
  let pulse = 0
  if wl_rise > 0
    let pulse = (wl_fall - wl_rise)*1e12
  end
  let last = length(v(xcol.so)) - 1
  let sense = v(xcol.so)[last] - v(xcol.sob)[last]
  let value = pattern + row - 2*floor((pattern + row)/2)
  let ok = 0
  if value = 1 and sense > 0.8*vdd
    let ok = 1
  end
  if value = 0 and sense < -0.8*vdd
    let ok = 1
  end
  let trials = trials + 1
  destroy all"""

# Every case passes: cases are tried from the one that failed last, in
# pattern-major order so that the stored pattern changes at most twice.
ALL_CASES = """  let passed = 1
  let tried = 0
  while tried < {cases}
    let which = first + tried
    if which >= {cases}
      let which = which - {cases}
    end
    let pattern = floor(which/{words})
    let row = which - {words}*pattern
{trial}
    if ok = 0
      let passed = 0
      let first = which
      let tried = {cases}
    end
    let tried = tried + 1
  end"""

CONTROL = """* Every vector is made here, before the first transient, so that it
* lives in the const plot and outlasts the plot of each trial.
let vdd = {vdd}
let half = vdd/2
let stop = 0
let level = 0
let farads = 0
let trials = 0
let first = 0
let pulses = vector(16)
let steps = vector(15)
let wl_rise = -1
let wl_fall = -1
let code = 0
let cextra = 0
let row = 0
let selected = 0
let pattern = 0
let loaded = 0
let value = 1
let passed = 1
let tried = 0
let which = 0
let low = 0
let high = 0
let found = 0
let step = 0
let t_min = 0
let at_floor = 0
let pulse = 0
let last = 0
let sense = 0
let ok = 0
let shown = 0
let t_min_ps = 0
let t_off_ps = 0
let pulse15_ps = 0
let step_min_ratio = 0
let step_max_ratio = 0

* pulse of every code
let stop = {sweep_stop}e-9
while code < 16
{trial}
  let pulses[code] = pulse
  let code = code + 1
end

* shortest passing pulse, on code 0 stretched by the bench load
let stop = {search_stop}e-9
let code = 0
let cextra = 0
{all_cases}
let t_min = pulses[0]
let at_floor = passed
if passed = 0
  let low = 0
  let high = {first_load}
  let found = 0
  let step = 0
  while step < {bracket} and found = 0
    let cextra = high
{all_cases}
    if passed = 1
      let found = 1
      let t_min = pulse
    else
      let low = high
      let high = 2*high
    end
    let step = step + 1
  end
  if found = 0
    echo "trim: no pulse up to a load of $&low fF reads every cell"
    quit 1
  end
  let step = 0
  while step < {bisection}
    let cextra = (low + high)/2
{all_cases}
    if passed = 1
      let high = cextra
      let t_min = pulse
    else
      let low = cextra
    end
    let step = step + 1
  end
end

* results
let code = 0
while code < 16
  let shown = pulses[code]
  echo "code $&code pulse $&shown ps"
  let code = code + 1
end
let steps = pulses[1,15] - pulses[0,14]
let step_min_ratio = vecmin(steps)/t_min
let step_max_ratio = vecmax(steps)/t_min
let t_off_ps = pulses[0]
let pulse15_ps = pulses[15]
let t_min_ps = t_min
echo "trials $&trials, shortest pulse at the code-0 floor: $&at_floor"
echo "t_min_ps = $&t_min_ps"
echo "t_off_ps = $&t_off_ps"
echo "pulse15_ps = $&pulse15_ps"
echo "step_min_ratio = $&step_min_ratio"
echo "step_max_ratio = $&step_max_ratio"
"""


def initial_conditions():
    """Pattern 0 stores row % 2 in each row, pattern 1 its inverse."""
    lines = []
    for row in range(WORDS):
        cell = f"xcol.xcell{row}"
        stored = f"(pattern + {row % 2} - 2*floor((pattern + {row % 2})/2))"
        lines.append(f".ic v({cell}.q)={{vdd*{stored}}} v({cell}.qb)={{vdd*(1-{stored})}}")
    return "\n".join(lines)


def deck(header, netlist, vdd):
    trial = TRIAL.format(apply=APPLY)
    nested = "\n".join("  " + line for line in trial.split("\n"))
    all_cases = ALL_CASES.format(cases=CASES, words=WORDS, trial=nested)
    control = CONTROL.format(vdd=vdd, sweep_stop=SWEEP_STOP_NS, search_stop=SEARCH_STOP_NS,
                             trial=trial, all_cases=all_cases, first_load=FIRST_LOAD_FF,
                             bracket=BRACKET_STEPS, bisection=BISECTION_STEPS)
    return DECK.format(
        header=header, netlist=netlist, root=ROOT,
        start_ns=START_DELAY_NS + 0.2, start_edge_ns=START_DELAY_NS + 0.3,
        rows="\n".join(ROW.format(r=r) for r in range(WORDS)),
        word_lines=" ".join(f"wl{r}" for r in range(WORDS)),
        initial=initial_conditions(), control=control)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "trim.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                          float(os.environ["SIGNOFF_VDD"])))
    with open(folder / "trim.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "trim.log").read_text(errors="replace")
    if run.returncode != 0 or "t_min_ps = " not in text:
        sys.exit(f"trim: ngspice failed (exit {run.returncode}), see {folder / 'trim.log'}")
    for line in text.splitlines():
        if re.match(r"(code \d+ pulse|trials |\w+ = )", line):
            print(line)


if __name__ == "__main__":
    main()
