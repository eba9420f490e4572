# Moiret

Moiret is a 16-word by 16-bit SRAM hard macro for SKY130 at 1.8 V, written as hand-made SPICE with
the kit's nfet_01v8 and pfet_01v8. It holds the sequencer table and telemetry buffer of a
power-management chip. A read holds the word line high for a pulse set by a current-starved delay
line with a 4-bit trim. The trailing edge of that pulse closes the isolation devices and fires a
cross-coupled latch sense amplifier, and the word lines fall two gates later, so the latch
finishes resolving on the charge that the bitlines held when isolation closed. The trim code is
found once for each die at production test.

The delay line starts its ramp on START, the output of the decode replica. SET follows START through
four plain inverters and opens the word-line enable. DLY follows START through one starved stage
whose ramp is charged by a PMOS path and an NMOS path in parallel and carries the binary-weighted
load that TRIM switches in, so each step follows both device types as the shortest passing pulse
does. Code 0 gives a complete word-line pulse that reads no die. The column is drawn in Magic from
the kit's device generators, and every bench that places the column simulates its extraction.

## Block diagram

```
            A[3:0] D[15:0] WE CE                         TRIM[3:0]
                 |                                           |
   CLK --> [ input registers ] --> [ row decoder ] --ROW--> [ word-line drivers ] --WL[15:0]--+
   |               |                     |                         ^                         |
   |               |               [ decode replica ] --START--> [ delay line ] --SET,DLY--+  |
   |               |                                                                        |  |
   +--------> [ control ] <-----------------------------------------------------------------+  |
                 |  PRE_B  WEN  SAE  ISO  WLEN                                                 |
                 v                                                                             v
   +---------------------------------------------------------------------------------------------+
   | 16 drawn columns: 16 bit cells, precharge and equalize, write driver, isolated latch sense  |
   | amplifier with reset, output latch                                                         |
   +---------------------------------------------------------------------------------------------+
                                          |
                                       Q[15:0]
```

## Results

The tables below are from the CI run of 2026-12-23 on commit 8f3ef05, `.ci/run` in a fresh clone
with an empty HOME (signoff 1.6c). The macro benches simulate the extracted drawn column inside the
schematic rest of the macro, with estimated wire loads outside the columns. The sense, read-SNM,
leakage and delay-line benches are schematic. The run ended `SIGNOFF OPEN` in 930 s on 8 cores.
Its circuits are those of the CI run on commit d107e59, and its benches differ only in how long
each trial runs and how many nodes start held, so every figure came out the same as in that run
but word_line_isolation, which moved by 1.3 uV. The CI run on commit 4fc5750 gave the same figures
as this one. Rows marked pending are listed with their reasons in `signoff/pending`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt, pattern bit errors at code 15 | 0 | 0 bits | tt | met |
| pattern_errors at the searched code | 0 | 0 bits | every corner | met |
| read_access at the searched code | at most 3.5 ns | 1.32 to 3.09 ns | ff_cold to ss_cold | met |
| read_snm, smallest of 30 samples | at least 90 mV | 203.5 mV | sf_cold | met |
| sense_offset, largest of 30 samples | at most 100 mV | 28.7 mV | ss_cold | met |
| trim_ratio, 8 dies a corner | 1.2 to 2.5 | 1.33 to 1.98 | every corner | met |
| read_energy at the searched code | at most 6 pJ | 8.74 pJ | tt | pending |
| model_agreement | at most 10% | not measured | every corner | pending |
| read_access_stretch | at most 2.5 ns | 2.93 and 3.09 ns | ss_hot, ss_cold | missed (stretch) |
| array_leakage | at most 1 uA | 0.084 uA | ff, 1.98 V, 125 C | met (stretch) |
| column_area | none | 600 um2 | drawn column | measured (stretch) |
| trim_offset (project), code-0 pulse | at least 1 ps | 104 to 267 ps | every corner | met |
| trim_code0_fails (project) | 1 | 1 on every die | every corner | met |
| trim_step_min (project), smallest step over t_min | at least 0.25 | 0.307 | ss_cold | met |
| trim_step_max (project), largest step over t_min | at most 0.75 | 0.741 | tt | met |
| word_line_load_match (project) | at most 5% | 0.76 and 1.13% | ss_hot, ss_cold | met |
| sense_reset (project), SO and SOB apart | at most 50 mV | 0.09 mV | ss_cold, 30 samples | met |
| stopped_clock (project) | 1 | 1 | tt, ff_cold | met |
| word_line_isolation (project) | at most 0.2 V | 0.016 V | tt | met |
| delay_line_reset (project) | 1 | 1 | every corner | met |
| bitline_equalize (column, extracted) | at most 5 mV | 0.70 to 0.86 mV | tt, ss_cold, ff_cold | met |

The read bench picks its code on trim die 1 at its corner by the search's rule (from code 15
down, the first code f with a wrong bit, then f + 2) and runs the whole 69-cycle pattern at that
code. The read path of its slowest read is given below, in ns.

| Corner | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Code | 2 | 3 | 3 | 2 | 2 |
| CLK to START | 0.72 | 1.06 | 1.15 | 0.50 | 0.93 |
| START to WLEN | 0.39 | 0.55 | 0.58 | 0.26 | 0.48 |
| WLEN to word line at 50% | 0.14 | 0.18 | 0.19 | 0.08 | 0.18 |
| Word-line pulse | 0.42 | 0.82 | 0.81 | 0.32 | 0.54 |
| DLY to SAE | 0.18 | 0.24 | 0.25 | 0.13 | 0.24 |
| SAE to the last Q bit | 0.51 | 0.73 | 0.76 | 0.37 | 0.67 |
| Access (CLK to every Q bit within 10%) | 1.89 | 2.93 | 3.09 | 1.32 | 2.46 |
| Energy per read (pJ) | 8.74 | 7.35 | 6.92 | 10.46 | 6.69 |

The word-line pulse runs on past DLY, SAE and the closing of isolation, so the segments overlap
and do not add up to the access time. The trim bench finds each die's shortest passing word-line
pulse t_min (time above half the supply, all 32 cases of the column) and the code that the rule
picks. Its figures over the 8 dies of each corner are given below.

| Corner | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| t_min (ps) | 233 to 358 | 391 to 524 | 363 to 518 | 181 to 256 | 288 to 434 |
| Code-0 pulse (ps) | 144 to 167 | 224 to 266 | 239 to 267 | 104 to 119 | 143 to 183 |
| Code-15 pulse (ps) | 2095 to 2245 | 3081 to 3237 | 2820 to 2998 | 1369 to 1482 | 2269 to 2487 |
| Chosen code | 2 (6 dies), 3 (2) | 2 (4), 3 (4) | 2 (5), 3 (3) | 2 (6), 3 (2) | 2 (6), 3 (2) |
| Pulse over t_min | 1.46 to 1.98 | 1.43 to 1.78 | 1.33 to 1.77 | 1.44 to 1.88 | 1.41 to 1.81 |

Outside CI, `make crossings` ran the blocks' shortest benches at eleven crossings of the supply and
temperature ranges, the write flip at fs, 1.62 V, -40 C over 30 samples, the pattern at code 15
at ss_hot and ss_cold, the stopped clock, and the tt dies at their fused code over supply and
temperature. Its 81 runs, on this landing's circuits and on the benches before the trial stops of
commit 148cb67, all met their limits: the write flip took at most 366 ps against 1 ns, and each tt
die kept its pulse at 1.37 to 1.98 times its t_min with no bit error at 1.62 and 1.98 V, -40 and
125 C. The pattern at code 15 read every bit at both slow corners, but its Q settled 5.07 and
5.09 ns after the rising edge, after the falling edge (`code15_high_phase` on the pending list).
The record is `doc/crossings.rst`.

## CI time

The time of each bench in that run, taken from its run folders (first to last file written), is
given below. The runs shared the 8 cores with each other only. The 2-core estimate takes each run
at 1.75 times its figure here, as measured at the review of the first landing.

| Bench | Runs | Mean (s) | Longest (s) | Total (min) |
|---|---|---|---|---|
| column (column.toml) | 3 | 4 | 5 | 0.2 |
| delayline | 5 | 11 | 11 | 0.9 |
| leakage | 1 | 7 | 7 | 0.1 |
| pattern | 1 | 525 | 525 | 8.8 |
| read | 5 | 610 | 886 | 50.8 |
| rsnm | 30 | 5 | 5 | 2.3 |
| sense | 30 | 6 | 7 | 3.1 |
| stopped | 2 | 10 | 12 | 0.3 |
| trim | 40 | 55 | 96 | 36.3 |
| fault sense_pair_unequal (sense at ss_cold) | 30 | 6 | 7 | 3.2 |
| fault sense_gate_swap (LVS) | 1 | 2 | 2 | 0.0 |

The total is about 106 minutes, and the longest run (read at ff_cold) took 14.8 minutes. On 2
cores that comes to about 93 minutes for the whole of CI and 26 minutes for the longest run. The
CI run of 4fc5750, whose benches differ only by a retry that the sense bench no longer needs, took
100 minutes in the same table, and the CI run of d107e59 took 130. Two causes were found and the
second was removed (failure note 'CI over its time budget'). At ff and sf and -40 C, the kit's
NMOS of length 0.15 um keeps Newton's iteration from converging where it conducts with almost no
drain voltage, so every operating point there goes through gmin stepping and each transient time
point takes about 1.5 times the iterations that it takes at tt. ngspice also clears the row of
every node with an initial condition by searching all nodes in each iteration of an operating
point. Each bit cell and latch now holds one node, and each trim trial and sense bisection trial
ends once its read has resolved.

## Use

The main job, the whole sign-off with its figures, is

    make signoff

and the test command, which CI runs, is

    make test

`make test` runs the measurement tests with pytest, draws the column (`make layout`), then runs
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. A single bench at
one corner runs with, for example, `make read CORNER=ss_hot`. Outside CI, `make crossings` runs
for about an hour on 8 cores and writes `doc/crossings.rst`, `make fused` reads the dies of the
slow, fast and skewed processes at their fused code and writes `doc/fused_code.rst`, `make timing`
measures setup, hold and the clock phases into `doc/timing.csv`, and `make plots RUN=...` draws
the datasheet's plots from the last `make signoff`.

## Tools

The project needs the `signoff` command, which judges every figure against the specification, and
ngspice 45, Magic and Netgen, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, Python 3 with numpy, pytest and matplotlib, and the sky130A PDK under `PDK_ROOT`.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is on the pending list. The specification names scipy for the measurements. The measurements
use numpy alone, so scipy is not installed.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/ | the trim search, synthesisable SystemVerilog |
| tb/ | Icarus testbenches of the model and the trim search |
| flow/ | the trim search's OpenROAD flow settings and constraints |
| layout/ | the Magic script of the drawn column and its plot script |
| benches/ | ngspice decks, the command benches of the read, trim die, trim logic and flow, and the crossings configuration |
| moiret/ | measurement package, the test pattern, the search's rule, the model's characterisation and the crossings runner |
| tests/ | pytest cases, and the planted faults in tests/faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | datasheet, trim procedure, design review, design failures, the crossings, fused-code and timing records, and the plots with their script |
