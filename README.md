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

The table below is from the sign-off run of this revision, `signoff run signoff/moiret.toml`
(schematic netlists with estimated junction areas and wire loads; no layout is drawn yet). Rows
marked pending are listed with their reasons in `signoff/pending`.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| function_tt, pattern bit errors at code 15 | 0 | RESULT_FUNCTION | tt | met |
| read_snm, smallest of 30 samples | at least 90 mV | RESULT_RSNM | sf_cold | met |
| sense_offset, largest of 30 samples | at most 100 mV | RESULT_SENSE | ss_cold | met |
| read_access at code 15 | at most 3.5 ns | RESULT_ACCESS | every corner | pending |
| pattern_errors at code 15 | 0 | RESULT_ERRORS | every corner | pending |
| read_energy at code 15 | at most 6 pJ | RESULT_ENERGY | tt | pending |
| trim_ratio | 1.2 to 2.5 | not measured | every corner | pending |
| model_agreement | within 10% | not measured | every corner | pending |
| array_leakage (stretch) | at most 1 uA | RESULT_LEAKAGE | ff, 1.98 V, 125 C | printed |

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
