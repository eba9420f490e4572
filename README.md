# Moiret

Moiret is a 16-word by 16-bit SRAM hard macro for SKY130 at 1.8 V, written as hand-made SPICE with
the kit's nfet_01v8 and pfet_01v8. It holds the sequencer table and telemetry buffer of a
power-management chip. A read holds the word line high for a pulse set by a current-starved delay
line with a 4-bit trim. The trailing edge of that pulse closes the isolation devices and fires a
cross-coupled latch sense amplifier. The word lines end through a gate of their own and a delay
stage loaded by a MOS capacitor, sized so that code 0 still gives a whole pulse, and fall after
isolation has closed, so the latch finishes resolving on the charge that the bitlines held when
isolation closed. The trim code is
found once for each die at production test.

The delay line starts its ramp on START, the output of the decode replica. SET follows START through
four plain inverters and opens the word-line enable. DLY follows START through one starved stage
whose ramp is charged by a PMOS path and an NMOS path in parallel and carries the binary-weighted
load that TRIM switches in, so each step follows both device types as the shortest passing pulse
does. Code 0 gives a complete word-line pulse that reads no die. The column is drawn in Magic from
the kit's device generators, and every bench that places the column simulates its extraction.

The resolved sense nodes set the output latch directly, a NAND latch with no enable, so both nodes
must be high whenever the column is not sensing. The sense reset (SRB) follows the registered read
flag and holds them high through writes, idle cycles and a stopped clock, and isolation stays closed
outside read cycles so that a written bitline never reaches them. Within reads SRB does not
switch. Precharge starts as the clock falls, and each sense node returns through isolation and its
bitline once SAE has fallen.

## Block diagram

```
            A[3:0] D[15:0] WE CE                         TRIM[3:0]
                 |                                           |
   CLK --> [ input registers ] --> [ row decoder ] --ROW--> [ word-line drivers ] --WL[15:0]--+
   |               |                     |                         ^                         |
   |               |               [ decode replica ] --START--> [ delay line ] --SET,DLY--+  |
   |               |                                                                        |  |
   +--------> [ control ] <-----------------------------------------------------------------+  |
                 |  PRE_B  WEN  SAE  ISO  SRB  WLEN                                            |
                 v                                                                             v
   +---------------------------------------------------------------------------------------------+
   | 16 drawn columns: 16 bit cells, precharge and equalize, write driver, isolated latch sense  |
   | amplifier with reset, output latch set by the sense nodes                                  |
   +---------------------------------------------------------------------------------------------+
                                          |
                                       Q[15:0]
```

## Results

The tables below are from the CI run of 2026-12-26 on commit 7e2d368, `.ci/run` in a fresh clone
with an empty HOME on two cores (Section 'CI time'). It ended `SIGNOFF PASS` for both
configurations. Its pending list holds one row of the project's own, which gates nothing in CI and
is described below the tables. Every figure equals that of the CI runs of 2f5d263 and 4abe90d, and
that of the CI run of c6dc087, from which the model parameter files, the plots and the energy record
were made, except model_parameter_drift, which compares with those files. Since the CI run of
0ad6a92 only the model's characterisation changed (failure note 'Model boundary early on a die of
near-zero offset'), so every figure of the transistors is as in that run, and the rows of the model
moved. The macro benches (pattern, read, trim, stopped) simulate the extracted drawn column inside
the schematic rest of the macro, with estimated wire loads outside the columns and 12 fF on each Q.
The sense, read-SNM, leakage and delay-line benches are schematic. The datasheet (doc/datasheet.rst)
gives the same figures by corner with the interface timing and the model. Since the CI run of
0314786 the word lines end through a gate and a delay of their own, the SAE driver is sized to its
load and FIREB's gate was resized (failure note 'The code-0 word-line tail by a designed delay, and
the SAE driver at its load'), and the column was redrawn so that its sense nodes carry 7.1 fF
against 9.6 fF (failure note 'Long sense nodes in the drawn column'). Both move the mismatch draws,
so the trim dies and the read bench's trim die 1 are new samples.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt, pattern bit errors at code 15 | 0 | 0 bits | tt | met |
| pattern_errors at the searched code | 0 | 0 bits | every corner | met |
| read_access at the searched code | at most 3.5 ns | 1.44 to 3.20 ns | ff_cold to ss_cold | met |
| read_snm, smallest of 30 samples | at least 90 mV | 203.5 mV | sf_cold | met |
| sense_offset, largest of 30 samples | at most 100 mV | 29.3 mV | ss_cold | met |
| trim_ratio, 8 dies a corner, at the model's code | 1.2 to 2.5 | 1.33 to 1.74 | every corner | met |
| read_energy at the searched code | at most 6 pJ | 5.64 pJ | tt | met |
| model_agreement, model access against transistors | at most 10% | 0.28 to 1.65% | every corner | met |
| trim_bench, failed checks of the search's bench | 0 | 0 | Icarus | met |
| trim_reset, unknown outputs after reset | 0 | 0 | Icarus | met |
| trim_setup_slack, slow and fast Liberty, 5% derate | at least 0 | 0.343 ns | routed trim logic | met |
| trim_hold_slack, slow and fast Liberty, 5% derate | at least 0 | 0.158 ns | routed trim logic | met |
| trim_route, detailed-route violations | 0 | 0 | routed trim logic | met |
| read_access_stretch | at most 2.5 ns | 3.08, 3.20 and 2.71 ns | ss_hot, ss_cold, sf_cold | missed (stretch) |
| array_leakage | at most 1 uA | 0.084 uA (nominal cells, no mismatch) | ff, 1.98 V, 125 C | met (stretch) |
| column_area | none | 532.82 um2 | drawn column | measured (stretch) |
| bitline_droop (project), largest fall of a bitline of columns 0, 7 and 15 | none | 1628 to 2060 mV | ss_hot to ff_cold | measured |
| sense_differential (project), sense pair toward the stored value as ISO closes, trim die 1 | none | 425 to 745 mV | sf_cold to ff_cold | measured |
| write_clock_dip (project), fall of CLKW below the supply in a cycle that does not write | none | 0.55 to 0.65 mV | sf_cold to tt | measured |
| model_parameter_drift (project), fresh model parameters against the committed file | none | 0% | every corner, against the files of the CI run of c6dc087 | measured |
| model_boundary (project), model t_min against transistors | at most 0.1 | 0.043 | ss_cold die 1 | met |
| delay_line_step (project) | at least 1 ps | 79 ps | ff_cold | met |
| trim_offset (project), code-0 pulse | at least 1 ps | 126 to 328 ps | every corner | met |
| trim_code0_fails (project) | 1 | 1 on every die | every corner | met |
| trim_step_min (project), smallest step over t_min | at least 0.25 | 0.292 | sf_cold | met |
| trim_step_max (project), largest step over t_min | at most 0.75 | 0.558 | tt | met |
| word_line_load_match (project) | at most 5% | 0.53 and 2.07% | ss_hot, ss_cold | met |
| sense_reset (project), SO and SOB apart | at most 50 mV | 0.22 mV | ss_cold, 30 samples | met |
| stopped_clock (project) | 1 | 1 | tt, ff_cold | met |
| word_line_isolation (project) | at most 0.2 V | 0.015 V | tt | met |
| delay_line_reset (project) | 1 | 1 | every corner | met |
| bitline_equalize (column, extracted) | at most 5 mV | 1.56 to 1.76 mV | tt, ss_cold, ff_cold | met |

The committed model parameter files were copied from the read runs of the CI run of c6dc087 (`make
model-params`), and the runs of 4abe90d, 2f5d263 and 7e2d368 reproduced them exactly. In the run of
c6dc087 the drift against the files of the run of 0ad6a92, whose characterisation gave every cell
the median turn-on lead, was 30 to 99%, each in that lead, on_lead_ps.

The four planted faults were each caught: a sense input device at half width (sense_offset), the
gates of trim bits 2 and 3 swapped in the delay line (delay_line_step), the search setting f + 1
(trim_bench), and a sense gate wired to the wrong net in the layout (LVS).

The read bench characterises the path outside the column and trim die 1 at its corner, writes the
model's parameter file, runs the trim search on a model die whose sense amplifiers carry 100 mV
against each bit, and runs the whole 69-cycle pattern at the code it finds, with every input
changing 0.5 ns after the rising edge as from a controller clocked on the same edge. The pattern
bench drives each input 15 ps earlier than its published tt setup time instead, so a setup that
grows fails CI. The read bench also prints `write_clock_dip_mv`, the deepest fall of the data
registers' clock below the supply in a cycle that does not write. The read path of its
slowest read is given below, in ns, with the code of the search's rule on the die's transistors
for comparison. The bench also prints `bitline_droop_mv`, the largest fall of a bitline of columns
0, 7 and 15 below its level as the word line rises, over the pattern's reads, and `sense_diff_mv`,
the sense pair's differential toward the stored value as isolation closes on trim die 1 at the same
code. Their rows have no limit and gate nothing. The droop exceeds the supply because the
bitlines sit up to about 65 mV above it as precharge turns off and the read line ends slightly
below ground, so every read at the searched code swings its bitline fully (failure note 'Output
latch without a fight, and the bitline floor').

| Corner | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Code (model search) | 3 | 3 | 3 | 3 | 3 |
| Code (rule on trim die 1) | 2 | 2 | 3 | 2 | 3 |
| CLK to START | 0.70 | 1.06 | 1.10 | 0.49 | 0.90 |
| START to WLEN | 0.38 | 0.55 | 0.58 | 0.25 | 0.50 |
| WLEN to word line at 50% | 0.12 | 0.19 | 0.19 | 0.09 | 0.17 |
| Word-line pulse | 0.61 | 0.86 | 0.84 | 0.43 | 0.70 |
| DLY to SAE | 0.17 | 0.26 | 0.24 | 0.12 | 0.21 |
| SAE to the last Q bit | 0.58 | 0.86 | 0.92 | 0.41 | 0.84 |
| Access (CLK to every Q bit within 10%) | 2.09 | 3.08 | 3.20 | 1.44 | 2.71 |
| Model access | 2.06 | 3.03 | 3.18 | 1.44 | 2.70 |
| Energy per read (pJ) | 5.64 | 4.64 | 4.41 | 6.73 | 4.31 |
| Bitline droop (mV) | 1865 | 1628 | 1668 | 2060 | 1678 |
| Sense pair at isolation close, trim die 1 (mV) | 672 | 581 | 464 | 745 | 425 |
| CLKW below the supply outside writes (mV) | 0.65 | 0.64 | 0.62 | 0.58 | 0.55 |
| Energy per write (pJ) | 5.48 | 4.56 | 4.19 | 6.60 | 4.07 |

DLY to SAE is 0.03 to 0.10 ns longer than in the CI run of 0314786, because FIREB's gate now has a
long channel and the SAE driver is sized to its load, and access is 0.03 to 0.06 ns longer at
every corner.

The trim bench finds each die's shortest passing word-line pulse t_min (time above half the
supply, all 32 cases of the column), characterises the die for the model, and runs the search on
the die's model. Its figures over the 8 dies of each corner are given below.

| Corner | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| t_min (ps) | 290 to 329 | 406 to 473 | 479 to 550 | 214 to 248 | 400 to 456 |
| Model t_min (ps) | 291 to 323 | 415 to 461 | 482 to 526 | 217 to 240 | 406 to 453 |
| Largest model error over t_min | 0.030 | 0.037 | 0.043 | 0.033 | 0.036 |
| Dies whose model t_min is the longer | 4 | 4 | 2 | 4 | 5 |
| Code-0 pulse (ps) | 171 to 202 | 256 to 313 | 282 to 328 | 126 to 151 | 207 to 242 |
| Code on the die's model | 2 (8 dies) | 2 (8) | 2 (5), 3 (3) | 2 (8) | 2 (1), 3 (7) |
| Code of the rule on the die | 2 (8 dies) | 2 (8) | 2 (5), 3 (3) | 2 (8) | 2 (4), 3 (4) |
| Pulse over t_min | 1.45 to 1.66 | 1.42 to 1.67 | 1.33 to 1.56 | 1.37 to 1.63 | 1.39 to 1.74 |

Before the change of the model's lead and lags, the CI run of 0ad6a92 put the model's t_min the
shorter on 39 of these 40 dies, with a largest error of 0.064. Now 19 of the 40 lie on the long
side. On three sf_cold dies (2, 7 and 8) the search on the die's model takes code 3 where the rule
on its transistors takes 2, which gives those dies more pulse, not less; on dies 2 and 8 the model's
t_min is the longer, by 0.026 and 0.036 of t_min, and on die 7 the shorter, by 0.007.

Read energy meets the specification's 6 pJ with 5.64 pJ at tt, but misses the aim of 5.4 pJ of
the design review (finding H4), which would leave 10% for drawing the row periphery and the
control. Three changes were tried, each with its failure note: two column drawings that shortened
the sense nodes from 9.6 to about 7.1 fF (5.74 and 5.71 pJ by themselves), and the word-line tail
by a designed delay with the SAE driver at its load (5.86 pJ by itself). Together they give 5.64 pJ,
against 5.94 pJ in the CI run of 0314786. The columns still draw 2.91 pJ against a budget of 2.6 pJ
(`make energy`, doc/energy.rst), because the selected bitline swings fully while the word line
stays up after isolation closes, which code 0 needs for a whole pulse, and because the sense nodes
keep about 7 fF of wire in the column's row scheme. The aim stays on the pending list as
`read_energy_aim` with that figure.

The design review's finding N1, a model boundary early by up to about 50 ps at ss_cold and most of
all on a die of near-zero sense offset (0.1005 on one of 24 dies drawn with seed 7 on commit
832c6d3), came from the model's characterisation: it gave every cell the median turn-on lead, not
that of the cell whose differential starts last, and it took the isolation lag over the search's
code-0 reads as well as the pulse sweep's. With both changed (commit 7bf7659), the same 24 ss_cold
dies gave model_boundary 0.054 at most (`signoff sim signoff/moiret.toml trim --corner ss_cold
--samples 24 --seed 7`), and the model's code equals the rule's on each of them. That draw was not
run again at tt (failure note 'Model boundary early on a die of near-zero offset'). In the CI run
of c6dc087 the 40 dies gave 0.043 at most.

Outside CI, `make crossings` ran the blocks' shortest benches at eleven crossings of the supply and
temperature ranges, the write flip at fs, 1.62 V, -40 C over 30 samples, the pattern at code 15
at ss_hot and ss_cold, the stopped clock, and the dies of every process at their fused code over
supply and temperature, on commit 7dcf7ad, whose circuits are those of this CI run, three runs at a
time (doc/crossings.rst, with the slow, fast and skewed dies also in doc/fused_code.rst). All 121
runs met their rows, and every die kept at least 1.23 times its t_min with no bit error, so the
trim procedure adds no guard code. `make timing` measured setup and hold on the written and read
word, and the shortest clock phases, on the circuits of 7dcf7ad (doc/timing.csv and the datasheet,
Section 3). WE and CE need 191 to 464 ps of setup in a write, the high phase needs 3.58 ns at
ss_hot and the low phase 3.28 ns at ss_cold, so Q is resolved at code 15 within the 4 ns high phase
and the pair is restored within the low phase.

## CI time

The last `.ci/run`, of commit 7e2d368 on 2026-12-26, ran on cores 0 and 1 of this 8-core machine
(`taskset -c 0,1 bash .ci/run`, a fresh clone beside ../shared, an empty HOME), with no other
simulation on the machine. Its test command took 3575 s (60 minutes), and the whole `.ci/run` 59 min
36 s, within the budget of 100 minutes. Its largest process held 2.58 GB (maximum resident set
size, `/usr/bin/time -v`). The time of each bench in that run, taken from its run folders (first to
last file written, two runs sharing the two cores), is given below. Each fault is one rerun folder.

| Bench | Runs | Mean (s) | Longest (s) | Total (min) |
|---|---|---|---|---|
| column (column.toml) | 3 | 4 | 6 | 0.2 |
| delayline | 5 | 9 | 13 | 0.8 |
| leakage | 1 | 7 | 7 | 0.1 |
| pattern | 1 | 597 | 597 | 9.9 |
| read | 5 | 645 | 954 | 53.7 |
| rsnm | 30 | 4 | 5 | 2.0 |
| sense | 30 | 5 | 6 | 2.3 |
| stopped | 2 | 9 | 11 | 0.3 |
| trim | 40 | 62 | 101 | 41.4 |
| trim_flow | 1 | 129 | 129 | 2.2 |
| trim_logic, trim_reset | 2 | 1 | 1 | 0.0 |
| fault sense_pair_unequal (sense at ss_cold, 30 samples) | 1 | 152 | 152 | 2.5 |
| fault trim_bits_swapped (delay line) | 1 | 46 | 46 | 0.8 |
| fault search_f_plus_one, sense_gate_swap | 2 | 2 | 2 | 0.0 |

The total is about 116 run-minutes, two at a time, and the longest run, the read at ff_cold, took
15.9 minutes. With the same circuits and decks, the `.ci/run` of 2f5d263 took 3799 s (124
run-minutes), that of 4abe90d 3710 s (121 run-minutes), that of c6dc087 3523 s (114 run-minutes)
and that of 0ad6a92 4450 s (145 run-minutes), with nearly every bench slower, so the same run
varies by about a quarter on this machine from one time to another. The budget leaves 40 minutes
against this run and 26 against the slowest of the five.
The `.ci/run` of 9a7e436 came to 4919 s on the same two cores while up to five single-threaded
simulations shared cores 2 to 7, so other work on the machine slows a 2-core run markedly. CI's time
is therefore measured on two cores of an otherwise idle machine at each landing.

## Use

The main job, the whole sign-off with its figures, is

    make signoff

and the test command, which CI runs, is

    make test

`make test` runs the measurement tests with pytest, draws the column (`make layout`), then runs
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. A single bench at
one corner runs with, for example, `make read CORNER=ss_hot`. Outside CI, `make crossings` runs
for about 85 minutes with three runs at a time and writes `doc/crossings.rst`, `make fused` reads the dies of the
slow, fast and skewed processes at their fused code and writes `doc/fused_code.rst`, `make timing`
measures setup and hold on the word written and read back, and the clock phases, into
`doc/timing.csv` (about 90 minutes, or 35 with `TIMING_JOBS=5`), and `make plots RUN=...` draws
the datasheet's plots from the last `make signoff`. `make energy` runs the read bench at tt and
then its whole-macro deck again with a zero-volt source on each block's supply, and writes the read
energy of each block against the plan's budget into `doc/energy.rst` (about 35 minutes;
`ENERGY_RUN=<read run folder>` reuses a run). `make model-params` copies the model's
parameter file of every corner from the read runs of the last `make signoff` to
`model/moiret_<corner>.params`, and fails if a corner is missing. The read bench then prints
`model_params_diff_pct`, the largest difference of one parameter between its own file and the
committed one, in % of the larger of the two values, and no figure where no file is committed.

## Tools

The project needs the `signoff` command, which judges every figure against the specification, and
ngspice 45, Magic and Netgen, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, Python 3 with numpy, scipy, pytest and matplotlib (`requirements.txt`), and the sky130A
PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the pending list.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| model/ | the real-number SystemVerilog model of the macro, and its parameter file of each corner from the CI run of c6dc087 (`make model-params`) |
| rtl/ | the trim search, synthesisable SystemVerilog |
| tb/ | Icarus testbenches of the model and the trim search |
| flow/ | the trim search's OpenROAD flow settings and constraints |
| layout/ | the Magic script of the drawn column and its plot script |
| benches/ | ngspice decks, the command benches of the read, trim die, trim logic and flow, and the crossings configuration |
| moiret/ | measurement package, the test pattern, the search's rule, the model's characterisation and the crossings runner |
| tests/ | pytest cases, and the planted faults in tests/faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | datasheet, trim procedure, design review, design failures, the crossings, fused-code and timing records, and the plots with their script |
