# Moiret

Moiret is a 16-word by 16-bit SRAM hard macro for SKY130 at 1.8 V, written as hand-made SPICE with
the kit's nfet_01v8 and pfet_01v8. It holds the sequencer table and telemetry buffer of a
power-management chip. A read holds the word line high for a pulse set by a current-starved delay
line with a 4-bit trim. The trailing edge of that pulse lowers the word line and fires a
cross-coupled latch sense amplifier whose inputs are isolated from the bitlines, so the latch
finishes resolving after the word line has fallen. The trim code is found once for each die at
production test.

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
   | 16 columns: 16 bit cells, precharge and equalize, write driver, isolated latch sense       |
   | amplifier, output latch                                                                    |
   +---------------------------------------------------------------------------------------------+
                                          |
                                       Q[15:0]
```

## Results

The tables below are from the CI run of 2026-12-23 on the sources of commit 5dadd44, `.ci/run` in a
fresh clone with an empty HOME (signoff 1.6c, schematic netlists with estimated junction areas and
wire loads; no layout is drawn yet). The run ended `SIGNOFF OPEN` in 1628 s on 8 cores. Until the
trim search exists, the read bench runs the whole macro at the reset code 15, the longest pulse,
and not at a trimmed code. Rows marked pending are listed with their reasons in `signoff/pending`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt, pattern bit errors at code 15 | 0 | 0 bits | tt | met |
| pattern_errors at code 15 | 0 | 0 bits | every corner | met at code 15 only |
| read_snm, smallest of 30 samples | at least 90 mV | 203.5 mV | sf_cold | met |
| sense_offset, largest of 30 samples | at most 100 mV | 29.3 mV | ss_cold | met |
| read_access at code 15 | at most 3.5 ns | 1.96 to 4.35 ns | ff_cold to ss_hot | pending |
| read_energy at code 15 | at most 6 pJ | 6.51 pJ | tt | pending |
| trim_ratio | 1.2 to 2.5 | not measured | every corner | pending |
| model_agreement | at most 10% | not measured | every corner | pending |
| read_access_stretch at code 15 | at most 2.5 ns | 4.35 ns | ss_hot | missed (stretch) |
| array_leakage | at most 1 uA | 0.084 uA | ff, 1.98 V, 125 C | met (stretch) |
| word_line_isolation (project) | at most 0.2 V | 0.013 V | tt | met |
| delay_line_reset (project) | 1 | 1 | every corner | met |

The read bench gives the following at code 15 for each corner.

| Corner | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Access time (ns) | 2.86 | 4.35 | 4.24 | 1.96 | 3.49 |
| Energy per read (pJ) | 6.51 | 5.59 | 4.83 | 7.84 | 4.65 |
| Bit errors | 0 | 0 | 0 | 0 | 0 |

The trim bench finds, for each die, the shortest word-line pulse (time above half the supply)
that reads all 32 cases of a column (16 cells, both values) on transistors. Its figures over the
8 samples of each corner are given below.

| Corner | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Shortest passing pulse (ps) | 124 to 192 | 172 to 283 | 245 to 317 | 88 to 136 | 230 to 290 |
| Word-line pulse at code 15 (ps) | 1009 to 1114 | 1593 to 1807 | 1391 to 1560 | 692 to 750 | 1112 to 1218 |
| Largest step over the shortest pulse | 1.62 | 1.48 | 1.32 | 2.13 | 1.30 |

On most dies codes 0 and 1 give no word-line pulse that reaches half the supply, so the smallest
step is zero at every corner and the largest is the jump to the first complete pulse
(doc/failures.rst). Measured from SET to DLY (delay-line bench) the steps are even: 57 to 71 ps
at tt, 86 to 112 ps at ss_hot, 83 to 90 ps at ss_cold, 38 to 47 ps at ff_cold and 64 to 72 ps at
sf_cold, with t_off within 1 ps of zero.

The CPU time of each bench in that run, taken from its run folder, is given below. The runs
shared 8 cores, so the times include some contention.

| Bench | Runs | Mean (s) | Longest (s) | Total (min) |
|---|---|---|---|---|
| pattern | 1 | 513 | 513 | 8.5 |
| read | 5 | 647 | 1147 | 53.9 |
| trim | 40 | 174 | 795 | 116.2 |
| sense | 30 | 8.1 | 10.3 | 4.1 |
| rsnm | 30 | 5.8 | 8.5 | 2.9 |
| delayline | 5 | 20 | 21 | 1.6 |
| leakage | 1 | 7.0 | 7.0 | 0.1 |

The total is about 187 CPU minutes, so a machine with 2 cores should need about 95 minutes for
the sign-off, within the 120 minutes that CI allows but with little margin. That has not been run
on 2 cores, and the trim bench is the first place to save time.

## Use

The main job, the whole sign-off with its figures, is

    make signoff

and the test command, which CI runs, is

    make test

`make test` runs the measurement tests with pytest and then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`. A single bench at one corner runs with, for example,
`make pattern CORNER=ss_hot`.

## Tools

The project needs the `signoff` command, which judges every figure against the specification, and
ngspice 45, Python 3 with numpy and pytest, and the sky130A PDK under `PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list. The specification names scipy for the measurements. The measurements use numpy alone,
so scipy is not installed.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| benches/ | ngspice decks and the command benches |
| moiret/ | measurement package and the test pattern |
| tests/ | pytest cases, with inputs written here in tests/cases |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design failures |
