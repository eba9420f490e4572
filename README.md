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

The table below is from the sign-off run `signoff run signoff/moiret.toml` of 2026-12-22 on
these sources (signoff 1.6c, schematic netlists with estimated junction areas and wire loads; no
layout is drawn yet). Until the trim search exists, the read bench runs the whole macro at the reset
code 15, the longest pulse, and not at a trimmed code. Rows marked pending are listed with their
reasons in `signoff/pending`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt, pattern bit errors at code 15 | 0 | 0 bits | tt | met |
| pattern_errors at code 15 | 0 | 0 bits | every corner | met at code 15 only |
| read_snm, smallest of 30 samples | at least 90 mV | 203.5 mV | sf_cold | met |
| sense_offset, largest of 30 samples | at most 100 mV | 29.3 mV | ss_cold | met |
| read_access at code 15 | at most 3.5 ns | 2.01 to 4.40 ns | ff_cold to ss_hot | pending |
| read_energy at code 15 | at most 6 pJ | 7.67 pJ | tt | pending |
| trim_ratio | 1.2 to 2.5 | not measured | every corner | pending |
| model_agreement | at most 10% | not measured | every corner | pending |
| read_access_stretch at code 15 | at most 2.5 ns | 4.40 ns | ss_hot | missed (stretch) |
| array_leakage | at most 1 uA | 0.084 uA | ff, 1.98 V, 125 C | met (stretch) |
| word_line_isolation (project) | at most 0.2 V | 0.011 V | tt | met |
| delay_line_reset (project) | 1 | 1 | every corner | met |

The access time at code 15 by corner is given below (read bench, same run).

| Corner | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Access time at code 15 (ns) | 2.92 | 4.40 | 4.34 | 2.01 | 3.58 |
| Read energy at code 15 (pJ) | 7.67 | 6.55 | 5.67 | 9.28 | 5.53 |

The trim bench finds the shortest word-line pulse that reads all 32 cases of a die (16 cells,
both values) on transistors. Over the 8 samples of each corner it lies between 106 and 139 ps at
ff_cold, 160 and 186 ps at tt, 230 and 270 ps at ss_hot and 251 and 318 ps at ss_cold. Codes 0 and
1 give no word-line pulse that reaches half the supply, so the smallest step is zero
(doc/failures.rst).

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
