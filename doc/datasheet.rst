.. ----------------------------------------------------------------------------
.. datasheet.rst : Moiret 16 x 16 SRAM macro datasheet
.. ----------------------------------------------------------------------------

==============================================
Moiret 16-word by 16-bit SRAM macro, SKY130
==============================================

Moiret is a single-port 16-word by 16-bit SRAM hard macro for SKY130 at 1.8 V,
built from the PDK's nfet_01v8 and pfet_01v8 alone. A read holds the word line
high for a pulse set by a current-starved delay line with a 4-bit trim code.
The trailing edge of the pulse closes the isolation devices and fires a latch
sense amplifier. The code is found once for each die at production test by the trim
search moiret_trim and then fused.

Every figure below names the run that made it and says whether it comes from
the real-number model, the schematic, or the extracted drawn column inside the
schematic rest of the macro. Runs named CI are ``.ci/run`` in a fresh clone
with an empty HOME. Every figure marked CI comes from the CI run of commit
c6dc087 on 2026-12-25, which ended SIGNOFF PASS, and the plots of Sections 3
to 6 are drawn from the same run. That run and the CI run of 0ad6a92 simulate
the same circuits, and only the model's figures differ between them. The CI
runs of commits 4abe90d, 2f5d263 and 7e2d368, the last, gave every figure of
c6dc087 again, with model_params_diff_pct 0% against the files made from
c6dc087.

1. Ports
========

The macro subcircuit moiret_macro and its model moiret_model have the ports
below. Inputs are captured on the rising edge of CLK.

=====  =========  =====  ============================================================================================
Port   Direction  Width  Function
=====  =========  =====  ============================================================================================
CLK    input      1      clock, an access starts on the rising edge
CE     input      1      access enable, high to read or write
WE     input      1      high to write D, low to read
A      input      4      word address
D      input      16     write data
TRIM   input      4      read pulse code, 0 shortest, 15 longest
Q      output     16     read data, held until the next read; the timing and energy figures are for 12 fF on each Q
VDD    supply            1.62 to 1.98 V
VSS    supply            ground
=====  =========  =====  ============================================================================================

The trim search moiret_trim (sky130_fd_sc_hd) sits between the user and the
macro and has the ports below.

====================================  =========  ===============  ==============================================
Port                                  Direction  Width            Function
====================================  =========  ===============  ==============================================
clk, rst_n                            input      1                clock, asynchronous reset to code 15
test, start                           input      1                test mode, and a pulse that starts the search
code_load, load                       input      4, 1             fused code, loaded on load
user_ce, user_we, user_a, user_d      input      1, 1, 4, 16      normal-mode access
mem_ce, mem_we, mem_a, mem_d, trim    output     1, 1, 4, 16, 4   to the macro
mem_q                                 input      16               from the macro
code, done, fail                      output     4, 1, 1          found code and status
====================================  =========  ===============  ==============================================

2. Operation
============

The clock's high phase holds the access and its low phase restores. On the
rising edge the input registers capture A, D, WE and CE, precharge turns off,
and a replica of the slowest decode path raises START once the row decode has
settled. In a read, isolation opens as the access type is decoded, and the
sense reset is released. START opens the word-line enable through a plain
buffer and starts the trimmed delay line. When the delay line's output DLY
rises, isolation closes, SAE rises and the latch resolves. The word-line
enable falls through a gate and a delay stage of its own, so the word line
falls after isolation has closed and code 0 still gives a whole pulse. The resolved sense node sets the output latch, so Q changes on a
read alone. When CLK falls, precharge turns on once the word lines are low,
while the sense latch still holds. START falls through the replica, SAE
falls and isolation opens, and the sense nodes return to the rail through
the bitlines. In writes and idle cycles
isolation stays closed and the sense reset holds the sense nodes high, so the
output latch keeps Q. A write holds its word line until CLK falls. The data
registers are clocked only in a write. Their clock gate takes WE and CE
while CLK is low and holds the registers' clock high outside writes and
until a write's enable has fallen, so D may change in any other cycle
without switching them and the clock cannot move while a write is in
progress.

3. Timing
=========

3.1 Setup and hold
------------------

The setup and hold times below are at the pins, at half supply, the worst
of both data directions and of every test of the pin. Each test is judged on
the word: a write by the word read back in a later cycle, after a read and
after an idle cycle, and a read by Q. A negative setup time means that the
input may change after the clock edge. They come from ``make timing`` (a
deck of the control, registers, decoder, delay line and row drivers with
one extracted column and the other 15 lumped), run on the circuits and
decks of commit 7dcf7ad, and are kept in doc/timing.csv. They are the same
as on the circuits of 0314786, because the later changes lie after the
input registers and the clock gate.

=====  ===============  ===============  ===============  ===============  ===============
Input  tt               ss_hot           ss_cold          ff_cold          sf_cold
=====  ===============  ===============  ===============  ===============  ===============
A      -80 / 116 ps     -111 / 169 ps    -111 / 169 ps    -56 / 88 ps      -96 / 151 ps
D      -205 / 250 ps    -307 / 358 ps    -307 / 376 ps    -151 / 187 ps    -276 / 331 ps
WE     261 / 100 ps     449 / 135 ps     426 / 144 ps     191 / 73 ps      386 / 118 ps
CE     269 / 90 ps      457 / 126 ps     426 / 117 ps     191 / 64 ps      464 / 108 ps
=====  ===============  ===============  ===============  ===============  ===============

Each entry is setup / hold. WE and CE need a positive setup, because the
data registers' clock gate takes them while CLK is low and the registers'
masters must open before the edge. Their setup is measured with D arriving
at its own setup time, the latest case. Their setup in a read is negative
(-82 and -90 ps at tt), but the write figure above holds for both. D is
held longer than the other inputs because the data registers take the gated
clock. A controller clocked on the same edge as the macro, such as the trim
search in test mode, meets every figure when its inputs change later than the largest
hold time (376 ps, D at ss_cold) after the rising edge and more than the
largest setup time (464 ps, CE at sf_cold) before the next one. The read
bench drives every input 0.5 ns after the edge, and the pattern bench
drives each input 15 ps earlier than its tt setup.

3.2 Clock phases
----------------

The shortest high phase is the one at which Q is resolved at code 15, the
longest pulse, when SAE falls and the sense latch lets go. The shortest low
phase is the one after a code-15 read at which the bitline pair is equal within 5 mV when the
next word line starts and the next read of the opposite data is right. Both
come from the same ``make timing`` run, on a deck that holds the control, the
delay line, one extracted column and its row periphery, with the other 15
columns lumped.

========================================  =======  =======  =======  =======  =======
Figure                                    tt       ss_hot   ss_cold  ff_cold  sf_cold
========================================  =======  =======  =======  =======  =======
Shortest high phase at code 15 (ns)       2.49     3.58     3.55     1.62     2.83
Shortest low phase (ns)                   2.15     3.00     3.28     1.59     3.15
CLK fall to precharge on (ns)             0.34     0.49     0.45     0.26     0.40
========================================  =======  =======  =======  =======  =======

The clock of every bench is 8 ns with a 50% duty cycle, so the 4 ns phases
keep 0.42 ns of margin at the slowest corner in the high phase and 0.72 ns in
the low phase. Precharge starts as the clock falls, while the sense latch
still holds, and the low phase is set by the pair coming within 5 mV after
each sense node has returned to the rail through isolation. At code 15 and
the slow corners Q settles about 1 ns after the falling edge. This is
allowed, because SAE falls later still.

3.3 Read access
---------------

Access is measured from CLK at 50% to every Q bit within 10% of its final
level, over the 33 reads of the checkerboard pattern, on the whole macro with
the extracted column and 12 fF on each Q, 10 fF of wire and one flip-flop D
pin (CI, read bench). The code is the one that the trim search finds on a
model die whose sense amplifiers carry the specification's largest offset,
100 mV against each bit. The specification's limit is 3.5 ns,
and the stretch goal is 2.5 ns. Figure read_access.png shows the same figures.

The table below gives the code, the access time and the segments of the
slowest read, in ns. The word-line pulse runs past DLY, SAE and the closing of
isolation, so the segments overlap and do not add up to the access time. The
code of the search's rule on trim die 1 is given for comparison.

===========================================  =======  =======  =======  =======  =======
Figure                                       tt       ss_hot   ss_cold  ff_cold  sf_cold
===========================================  =======  =======  =======  =======  =======
Code (model search, 100 mV die)              3        3        3        3        3
Code (rule on trim die 1)                    2        2        3        2        3
CLK to START                                 0.70     1.06     1.10     0.49     0.90
START to WLEN                                0.38     0.55     0.58     0.25     0.50
WLEN to word line at 50%                     0.12     0.19     0.19     0.09     0.17
Word-line pulse                              0.61     0.86     0.84     0.43     0.70
DLY to SAE                                   0.17     0.26     0.24     0.12     0.21
SAE to the last Q bit                        0.58     0.86     0.92     0.41     0.84
Access, CLK to every Q bit within 10%        2.09     3.08     3.20     1.44     2.71
===========================================  =======  =======  =======  =======  =======

Every bit of the pattern read right at every corner (pattern_errors, 0 bits).
The worst access, 3.20 ns at ss_cold, meets 3.5 ns and misses the 2.5 ns
stretch goal. SAE to the last Q bit is about 0.1 to 0.2 ns longer than with
the former 1.0/2.0 Q buffer and 0.84 um latch stacks, which were made smaller
for read energy. DLY to SAE includes FIREB's long-channel gate and the SAE
driver sized to its load (failure note 'The code-0 word-line tail by a
designed delay, and the SAE driver at its load').

.. image:: read_access.png

4. Energy and leakage
=====================

Energy is taken from the supply over a whole clock cycle, averaged over the
reads and over the writes of the pattern, with 12 fF on each Q, at the read
bench's code (CI, read bench, whole macro with the extracted column). The
specification's limit on read energy at typical is 6 pJ, and it is met with
5.64 pJ. The selected
bitlines and the sense nodes still swing fully at the searched code, because
the word line stays up for 0.21 to 0.41 ns after isolation closes (0.27 ns
at tt, trim die 1 of the CI run) so that code 0
still gives a whole pulse (failure note 'Output latch without a fight, and
the bitline floor'). The energy was brought under the limit by the output
latch set by the sense nodes and by sizing each device that switches on
every read to its load (failure note 'Read energy still above 6 pJ with the
new output latch'), and lowered further by the shorter sense nodes of the
redrawn column and the SAE driver sized to its load. The design review's aim
of 5.4 pJ is not reached (Section 9).

The table below gives the supply energy per access.

===========================  =======  =======  =======  =======  =======
Figure                       tt       ss_hot   ss_cold  ff_cold  sf_cold
===========================  =======  =======  =======  =======  =======
Read energy (pJ)             5.64     4.64     4.41     6.73     4.31
Write energy (pJ)            5.48     4.56     4.19     6.60     4.07
===========================  =======  =======  =======  =======  =======

Write energy has no limit in the specification.

The table below gives the read energy of each block at tt and code 3,
against the plan's budget (``make energy`` on the read run of the CI run of
c6dc087, doc/energy.rst).

=========================================  ========  ========
Block                                      pJ        Budget
=========================================  ========  ========
Columns                                    2.91      2.6
Control and control wires                  1.42      1.65
Address, CE, WE and replica registers      0.52      0.5
Delay line, decoder, word-line drivers     0.78      0.7
Data registers                             0.01      0.13
Total                                      5.64      5.6
=========================================  ========  ========

The columns are 0.31 pJ over their budget, because the bitline still swings
fully and the sense nodes carry about 7.1 fF of wire each. The control and
the data registers are under theirs.

The selected bitline swings fully in every read at the searched code. The
table below gives the largest fall of a bitline of columns 0, 7 and 15 below
its level as the word line rises, over the pattern's reads, and the trim
die's sense-pair differential toward the stored value as isolation closes at
the same code (CI, read bench). The sense nodes carry 7.11 and 7.02 fF of
extracted wire, and the bitlines 9.90 and 9.81 fF (extraction of the drawn
column in that run). Figure
read_bitlines.png shows column 0, SAE and the word line through the first
read at tt.

=====================================  =======  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold  sf_cold
=====================================  =======  =======  =======  =======  =======
Bitline droop (mV)                     1865     1628     1668     2060     1678
Sense pair at isolation close (mV)     672      581      464      745      425
=====================================  =======  =======  =======  =======  =======

.. image:: read_bitlines.png

Whole-array leakage with every word line low is 0.084 uA for 256 nominal
cells without mismatch at ff, 1.98 V and 125 C (CI, leakage bench,
schematic), against the stretch goal of 1 uA.

5. Trim
=======

The word-line pulse is pulse(k) = t_off + k LSB, where code 0 gives a complete
pulse that reads no die. The trim bench finds each die's shortest passing pulse
t_min (all 32 cases of the extracted column) and the code that the search
picks on the die's model. Figure trim_pulse.png shows the pulse of every code
at every corner. The figures over the 8 dies of each corner are given below
(CI, trim bench, extracted column).

======================================  ============  ============  ============  ============  ============
Figure                                  tt            ss_hot        ss_cold       ff_cold       sf_cold
======================================  ============  ============  ============  ============  ============
t_min (ps)                              290 to 329    406 to 473    479 to 550    214 to 248    400 to 456
Code-0 pulse (ps)                       171 to 202    256 to 313    282 to 328    126 to 151    207 to 242
Code-15 pulse (ps)                      2143 to 2289  3095 to 3287  2825 to 3021  1418 to 1519  2327 to 2523
Smallest step over t_min                0.39          0.39          0.30          0.32          0.29
Largest step over t_min                 0.56          0.56          0.43          0.54          0.50
Code chosen on the die's model          2 (8)         2 (8)         2 (5), 3 (3)  2 (8)         2 (1), 3 (7)
Code of the rule on the die             2 (8)         2 (8)         2 (5), 3 (3)  2 (8)         2 (4), 3 (4)
Pulse over t_min at that code           1.45 to 1.66  1.42 to 1.67  1.33 to 1.56  1.37 to 1.63  1.39 to 1.74
======================================  ============  ============  ============  ============  ============

Every die fails at code 0, and no die raises the search's fail flag. The specification's window of 1.2 to 2.5 times t_min holds
on every die.

.. image:: trim_pulse.png

The production procedure is given in the trim procedure document. It runs the
search at 1.8 V and 27 C and fuses the code it finds with no guard code, and
the fused-code run backs that on every process.

6. Sense amplifier and cell margins
===================================

The figures below come from 30 fixed-seed mismatch samples (CI, schematic).
Figure read_butterfly.png shows the read butterfly of the smallest-margin
sample.

============================================================  ========  ==========  ===================
Figure                                                        Value     Limit       Where
============================================================  ========  ==========  ===================
Sense offset, largest of 30 samples, 2 ns to resolve          29.3 mV   100 mV max  ss_cold
SO and SOB apart 1.5 ns after precharge starts                0.22 mV   50 mV max   ss_cold
Cell read static noise margin, smallest of 30 samples         203.5 mV  90 mV min   sf_cold
============================================================  ========  ==========  ===================

.. image:: read_butterfly.png

7. Area
=======

One column, with 16 bit cells, precharge, write driver, sense amplifier and
output latch, is drawn in Magic and is clean in DRC and LVS. Its bounding box is
7.485 um by 71.185 um, 532.82 um2 (CI, column configuration). The output
latch's sense-node NMOS sit at the ends of the sense pair's row and its
cross-coupled NMOS have a row of their own, so SO and SOB cross only the two
sense rows (failure note 'Long sense nodes in the drawn column'). The row
periphery, control and delay line are not drawn, so no area is given for the
whole macro.

.. image:: moiret_column.png

8. Model
========

model/moiret_model.sv is a real-number model of moiret_macro with the same
ports. It reads a parameter file written for each corner by the read bench's
block simulations of that corner: the path deck (clock to START, and clock
fall to output-latch close) and trim die 1. The files of the five corners are
committed as model/moiret_<corner>.params, copied by ``make model-params``
from the read runs of CI c6dc087, so that the model runs without a sign-off
run. The read bench prints the largest difference of one parameter between
its fresh file and the committed one (model_params_diff_pct). In the CI run
of c6dc087 it was 30 to 99%, in on_lead_ps at every corner, because the files
then committed were those of the CI run of 0ad6a92, whose characterisation
gave every cell the median turn-on lead. A read of row R at code K, bit B
storing V, follows the equations below.

=============  ===============================================================
Quantity       Equation
=============  ===============================================================
t_wl_rise      clk_to_start + start_to_wl
window         on_lead + pulse(K) + off_lag
diff           slew(R, V) window
overdrive      diff - margin(B, V)
t_sae          t_wl_rise + pulse(K) + sae_lag
t_q            t_sae + sense(overdrive), plus fall_extra where Q falls
t_close        max(t_clk_fall, t_sae) + close
=============  ===============================================================

A bit reads wrongly when the overdrive is not positive, or when t_q falls after
t_close, in which case Q keeps its old value. The cell slews come from each
cell's bitline differential on the trim die, and the word-line turn-on is that
of the cell whose differential starts last, which sets the shortest passing
pulse. The isolation-off and SAE lags are medians over the pulse sweep's
reads, whose pulses the model uses. The end of
the window is measured on the latch itself, with a bench current that ramps a
bitline at the cells' slew from a start bisected against the latch. The sense
delay is timed on the die's reads of a 1 and on its bench ramps, and the extra
delay of a falling Q on its offset trials.

The model's access time and its shortest passing pulse against the
transistors' are given below (CI, read and trim benches). The specification
asks the access time within 10% at every corner.

==========================================  =======  =======  =======  =======  =======
Figure                                      tt       ss_hot   ss_cold  ff_cold  sf_cold
==========================================  =======  =======  =======  =======  =======
Access, transistors (ns)                    2.09     3.08     3.20     1.44     2.71
Access, model (ns)                          2.06     3.03     3.18     1.44     2.70
Model error (%)                             1.6      1.6      0.4      0.3      0.3
Largest boundary error over t_min, 8 dies   0.030    0.037    0.043    0.033    0.036
==========================================  =======  =======  =======  =======  =======

The model's shortest passing pulse lies within 0.1 t_min of the transistors'
on all 40 dies. The largest error is 0.043, on die 1 at ss_cold, and on 19
of the 40 dies the model's pulse is the longer of the two. With the median
turn-on lead of the cells, the CI run of 0ad6a92 gave 0.064, with the model's
pulse the shorter on 39 dies, and outside CI, among 24 dies drawn with seed 7
at ss_cold, a die whose sense offset is -0.08 mV reached 0.1005 (design
review, finding N1). The same 24 dies give 0.054 at most with the lead of the
cell that starts last (failure note 'Model boundary early on a die of
near-zero offset'). Where a die's boundary falls while the word line is still rising
as isolation closes, the cell's bitline slew grows through the window, which
the model's one slew for each cell does not follow (failure note 'Model
boundary beyond 0.1 t_min on one sf_cold die').

9. Open items
=============

Every row of the specification and of the project is met in CI. CI ends
within its 100-minute budget on two cores (3575 s, CI run of 7e2d368). The
stretch row on access time, 2.5 ns, is missed at ss_hot, ss_cold and sf_cold
(3.20 ns at ss_cold), and gates nothing.

The following is known and not yet fixed. It stands on the pending list.

- Read energy is 5.64 pJ at tt, against the design review's aim of 5.4 pJ,
  which leaves room for drawing the row periphery and the control. The
  columns still draw 2.91 pJ against their budget of 2.6 pJ.
