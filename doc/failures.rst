.. ----------------------------------------------------------------------------
.. failures.rst : design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

======================
Moiret design failures
======================

Each failure below was seen in a simulation of this project, except where
it says otherwise. The run that showed it is named, and a failure whose fix
is not done yet says so. Failures 7 to 11 were seen in runs of the trim die
made outside the repository, without the ngspice settings that signoff
applies, so their figures differ somewhat from the trim bench's. The figures
of the design as it stands are those of the README.

1. Delay-line load nodes drifted
================================

A first delay line switched its trim capacitors onto the ramp node through
NMOS switches alone. Each load node then sat a threshold below VDD at a level
that drifted with idle time, so at ss_hot almost no charge was left to
switch and the step depended on the history of the line (delay-line bench,
ss_hot). A minimum PMOS gated by START now returns every load node to VDD
while START is low.

2. Sense offset with a 1.0/0.15 input pair
==========================================

With a 1.0/0.15 NMOS input pair the worst offset over 30 samples at ss_cold
was 52 mV, against an aim of 50 mV (sense bench). A 1.0/0.30 pair gave 26 mV
but resolved in 208 ps at ss_hot. The pair is 2.0/0.15, which gives 29 mV
and resolves in 114 ps at ss_hot.

3. Read energy above 6 pJ
=========================

The pattern bench at tt and code 15 drew 7.67 pJ for each read against the
limit of 6 pJ, and a run of the same deck at code 3, a likely trimmed code at
tt, still drew 6.93 pJ (runs of commit 4f141d7). A run at code 3 of a copy
of the macro with each block on its own supply, made outside the
repository, gave for each read: columns 2.79 pJ, registers 1.66 pJ, control 1.64 pJ,
decoder 0.43 pJ, delay line 0.32 pJ and word-line drivers 0.12 pJ. The 16
data registers are two thirds of the registers, so about 1.1 pJ went into
clocking them, although a read never uses their data. The data registers now take a clock
gated by the WE pin, latched while the clock is low, and the read at code 15
draws 6.51 pJ at tt (CI run of commit 5dadd44). The figure at the trimmed
code is known only once the trim search exists, so the read_energy row
stays pending.

4. No word-line pulse at codes 0 and 1
======================================

The trim bench times the pulse as the time that the selected word line
spends above half the supply. On most dies codes 0 and 1 give no pulse at
all, and code 2 gives 200 to 255 ps at tt, because the WLEN pulse that the
control makes from SET and DLY is shorter than the rise time of the loaded
word line. Measured from SET to DLY the same codes differ by 57 to 71 ps
each at tt. So the first steps of the trim are lost, and the largest step
reaches 1.30 (sf_cold) to 2.13 (ff_cold) times the shortest passing pulse
(CI run of commit 5dadd44, 8 samples at each corner), against a budget of
0.30 to 0.60. Open: the word line must
give a complete pulse at code 0 that still fails every die, which needs a
faster word-line edge or a designed offset t_off, and the step budget is
then to be checked over the mismatch run.

5. Set delay longer than the budget
===================================

The set chain takes about 0.55 ns from START at ss_hot (delay-line bench),
mostly in the 15 off-switch junctions on its ramp node, which match the
reset chain at code 0. The pulse(15) budget had left about 0.3 ns for it.
Open: the access time at code 15 is recorded at every corner, and a smaller
unit load is the first lever.

6. Clock-gate latch opened before the clock fell
================================================

The first write clock gate opened its WE latch on CKN, one inverter before
CLKI falls. In that window the latch and the NAND2 that makes the gated
clock were both open, so a WE pin changing just after the falling clock
edge could put a glitch on the data register clock. This was found by
reading the netlist, not in a simulation, because the pattern changes WE
2 ns before the rising edge. The latch now takes both of its phases from
CLKI (CLKI and its own inverse), so it opens only as CLKI falls.

7. Code-0 enable pulse swallowed by the enable gates
====================================================

With the set path at six inverters, code 0 put SET and the trailing edge of
DLY about 35 ps apart at tt. The NAND4 of the word-line enable and the NAND2
of each word-line driver were too weak for so short a pulse, and the word
line peaked at 0.54 V, so codes 0 and 1 again gave no pulse at tt, ss_hot and
ff_cold (trim die, nominal, schematic column). The NAND4 is now 4.0/2.52, the
enable inverter 3.0/6.0 and the word-line gate NAND2 1.68/1.26, so a short
enable pulse reaches the word line whole.

8. A complete code-0 pulse read every die
=========================================

With the word lines falling as isolation closed, any complete word-line
pulse (about 150 ps above half the supply at tt) gave the sense amplifier
enough signal. On four mismatch dies at tt with the extracted column, one die
read every case at code 0 (t_min 186 ps against a code-0 pulse of 178 ps) and
the others needed 300 to 316 ps. The word lines now fall two gates after
isolation closes. Code 0 then gives a complete pulse of 165 to 171 ps at tt,
and t_min is 349 to 399 ps on the same kind of dies (trim runs outside the
repository, 10 dies over the five corners, first drawn column). The word lines stay high for
about 0.3 ns after isolation at tt, which costs read energy (see the
read_energy row).

9. Offset of code 0 grew at the cold corners
============================================

With a PMOS-starved ramp and a set path of four equal inverters, the code-0
pulse was 0.90 of t_min at ss_cold and 0.96 at sf_cold, against 0.83 at tt,
because the ramp slows with the PMOS at -40 C and the inverters less. The
second set inverter now has a 0.35 um PMOS, and the code-0 pulse is 0.47 to
0.72 of t_min at every corner (the same 10 dies).

10. Step did not follow t_min at ss_hot
=======================================

A ramp charged through PMOS alone gave steps of 0.25 t_min at ss_hot and
0.23 at ff_cold, while sf_cold sat at 0.47. t_min follows a mix of the PMOS
of the word-line rise and the NMOS of the cell. An NMOS charge path in
parallel with the PMOS path fixed the split. The smallest step over the same
10 dies is 0.28 of t_min (tt) and the largest 0.57 (ff_cold).

11. Code 15 past the high phase
===============================

A unit load that gave 135 ps steps at tt gave about 225 ps at ss_cold, and
the code-15 word line of one die did not fall within 5 ns of the start of the
trim die's run. The unit load is smaller, and with the N and P mix code 15
is 2.6 to 2.8 ns wide at the slow corners.

12. First drawn column five times too large
============================================

The first drawn column placed every device of the kit's generators with its
own guard ring. It was 13.86 um wide and 139.44 um tall, with bitlines of
about 32 fF of wire and coupling each against the 6 fF that the schematic
estimated. With it, a read at code 3 and tt drew about 10.2 pJ in a
five-cycle run of the whole macro (run outside the repository), against
5.3 pJ with the schematic column. The column was redrawn with the guard
rings left out, the pull-ups in one shared well strip and shared taps. It is
7.52 um by 79.85 um, with 10.6 fF on each bitline (signoff extraction of
``signoff/column.toml``). The macro's word-line and control wire capacitors
now count only the wire outside the columns, because the drawn column
carries its own share.

13. Read energy above 6 pJ with the drawn column
================================================

The specification's read energy at tt is 6 pJ. Three attempts have been
made, and the row stays open with its best figure.

The first landing drew 7.67 pJ for a read at code 15 on the schematic, and
the clock gate of the data registers (failure 3) brought that to 6.51 pJ. At
the searched code the schematic column drew 5.59 pJ at tt (read bench, code
3). The first drawn column raised a five-cycle read at code 3 to 10.2 pJ
(failure 12), and the compact redraw brought the read bench to 8.74 pJ at tt
and code 2 (read bench on the extracted column, CI run of d107e59). The
compact column still carries 161 fF of wiring, and PRE_B, SAE, ISO, SO, SOB,
Q and one bitline of every column switch on each read, which accounts for
most of the 3 pJ over the schematic. The word lines also stay high for about
0.3 ns after isolation closes (failure 8), which discharges the bitlines
further. A hand-drawn cell with shared contacts and a word-line driver fast
enough to keep a short code-0 pulse whole with a shorter tail were named as
the next steps. Failure 22 records a fourth attempt, on the output latch,
and shows that the tail is not the lever it was taken to be.

14. Code 15 ends after the falling clock edge at the slow corners
=================================================================

With steps of at least a quarter of the slowest die's t_min, code 15 is
about 3.2 ns wide at ss_hot, and the read at code 15 settles 5.07 ns
(ss_hot) and 5.09 ns (ss_cold) after the rising clock edge, after the
falling edge at 4 ns (``make crossings``). It reads every bit, because the
output latch closes only when START falls, about a gate path after the
falling clock edge. The plan's budget that pulse(15) ends within the high
phase is missed, and the case stays open (``code15_high_phase``). A step
that follows t_min more closely at the slow corners, or a 3-bit trim with a
larger offset, would bring code 15 inside the high phase.

15. CI over its time budget
===========================

The CI run of d107e59 took about 130 run-minutes in the README's CPU table,
against the 120 that the table may hold. The reads and the trim dies at
ff_cold and sf_cold took about twice as long as those at tt. Single runs,
timed with ngspice's rusage, showed two causes.

At ff and sf and -40 C, an NMOS of length 0.15 um that conducts with almost
no drain voltage keeps ngspice's Newton iteration from converging, so every
operating point at those corners goes through gmin stepping. One such
device with its drain pulled up through 1 GOhm takes 130 iterations at -40
C and 12 at -20 C, and 7 at a length of 0.5 um. The whole macro's operating
point takes about 450 iterations there, and the trim die's about 410 on each
trial, and each time point of the transient needs about 1.5 times the
Newton iterations that it needs at tt. This comes from the kit's models and
stays.

In each iteration of an operating point, ngspice clears the matrix row of
every node that has an initial condition by searching every node of the
circuit. With 544 held nodes in the macro that took about 0.27 s an
iteration, so the operating point at ff_cold took 123 s.

Each bit cell, output latch and write-enable latch now holds one node, and
its own inverters set the other, which halves that cost. Each trim trial
stops once its word line is down and its sense nodes have resolved, and each
sense bisection trial once SO, SOB and Q have settled, since the latch holds
its decision until the next precharge. On single dies and samples at tt,
ss_hot, ss_cold, ff_cold and sf_cold, and on the read at ff_cold, every
figure came out the same as in the CI run of d107e59.

The first CI run with these stops (148cb67) lost four of the 40 trim dies.
A stop that is met on the last point of a transient leaves a pause pending
in ngspice, and the next transient ends on its first point. Such a trial now
runs again, in the trim and sense benches. The CI run of 4fc5750 took about
100 run-minutes, with the read at ff_cold the longest at 13.5 minutes, and
gave every figure of the run of d107e59 but word_line_isolation, which moved
by 1.3 uV. The CI run of 8f3ef05 gave the same figures in about 106
run-minutes, with the read at ff_cold at 14.8 minutes.

16. Model boundary late by the sense nodes' lag
===============================================

The model first took isolation as closed at ISO's 50% rise, less the time by
which the sense nodes trail the bitlines through the open isolation devices
(44 ps at tt, from the code-15 read of the die). Its shortest passing pulse
then came out 367 ps on trim die 1 at tt against 320 ps on the transistors,
0.15 t_min late (trim bench run outside CI with the schematic column). The
isolation PMOS conducts until ISO is about a threshold below VDD, well past
its 50% point, and the latch keeps taking the sense nodes' charge until
then, so neither edge is the end of the window.

The end of the window is now measured on the latch itself. The trim deck
ramps one bitline with a bench current from a start that it bisects against
the latch, and the window ends where the latest ramp that the latch still
reads reaches the latch's offset. The model's boundary on the same two dies
then came out 311 and 321 ps against 320 and 317 ps.

17. Model access short by the falling output
============================================

The model's first access time at tt was 1.84 ns against 2.02 ns on the
transistors, 9.2% short (read bench run outside CI at tt, code 3). The trim
die timed the sense delay only on reads of a 1, because its output latch
starts low, and in the macro's read at tt Q settles about 135 ps later
after SAE when it falls than when it rises. The offset trials now start with Q
high, and the model adds the extra delay of a falling Q, taken from the
offset trial that resolves low with the largest overdrive.

18. Path deck window too short at ss_cold
=========================================

The first CI run of the model (1a3a715) stopped the read and trim benches at
ss_cold, because the path deck ended at 14.5 ns and SAE fell after that, 1.5
ns after the clock. The path deck now runs to 17 ns.

19. Model boundary beyond 0.1 t_min on one sf_cold die
======================================================

The plan asks the model's shortest passing pulse within 0.1 t_min of the
transistors' on every die (row model_boundary). Three forms of the window's
end were tried, each on the trim dies of a run outside CI (8 dies at ss_hot,
sf_cold and ff_cold, and 2 at tt):

- ISO's 50% rise less the sense nodes' lag behind the bitlines (note 16):
  0.15 t_min late on die 1 at tt.
- A bench ramp of 60 uA bisected against the latch: up to 0.135 t_min early
  at ss_hot and 0.11 at sf_cold (CI run of 1a3a715), because the ramp slewed
  the bitlines at 2.5 mV/ps against the cells' 1.2 mV/ps at ss_hot, and the
  latch sees a faster ramp for longer after ISO's 50% point.
- The same ramp scaled to the slew of the die's first read: every die within
  0.09 t_min but sf_cold die 2 at 0.109 t_min late (model 407 ps against
  367 ps). With the ramp's start bisected up to 400 ps after ISO, which two
  ss_cold dies of near-zero offset needed (note 20), the CI run of 34f983b
  gave 0.112 on that die and at most 0.094 on the other 39.

Two more variants were worked on the stored records of the third run and
made no difference: taking isolation-off from the reads at the codes near the
boundary only (0.106), and giving each cell its own turn-on (0.150). On sf_cold
die 2 the first failing code is 0, so t_min is found by stretching code 0 with
13.8 fF of bench load on the delay line's ramp node, and it reads at a pulse
whose ISO 50% point comes 3 ps before the word line's 50% rise, on charge
that reaches the latch after ISO's 50% point, later than the unloaded ramps
show.

The bench load, taken then as the likely cause, is not the cause. Runs of
sf_cold dies 1 and 2 on commit cceeed6 (``signoff sim``, trim bench) gave
0.039 and 0.112 again, and die 2 reads every case at code 1 with no bench
load, at pulses of 383 to 402 ps, below the model's boundary of 408 ps. A
deck made from that run's die deck, outside the repository, read case 16 at
the boundary and ran bench ramps at the same load. The read resolved right
with 2.7 mV between SO and SOB at SAE's 50% rise, while a ramp that left 3.0
mV there resolved wrong. ISO takes from 1359 to 1517 ps to rise from 10% to
90% and SAE fires at 1489 ps, so the sense nodes still follow the bitlines
while the latch regenerates. At the boundary the word line crosses half the
supply with ISO, and as it rises on to 95% the cell's bitline slew grows
from 2.2 to about 6 mV/ps. The bench ramp keeps the first slew of 2.2 mV/ps
and so underrates the charge that the read brings in late.

Two more forms of the ramp were run on the same two dies, each as a change
to the trim deck that was not kept:

- The ramps at code 1 in place of code 0, for ISO's edge under a loaded
  ramp node: 0.039 and 0.112, no change.
- The ramp scaled to the first read's slew from 80 to 200 mV, about 1.7
  times faster: 0.136 and 0.069, both early.

Between those two slews the end of the window that the latch sees moves by
about 0.1 t_min, and no one slew fits both dies. A model with one slew for
each cell and one isolation-off time cannot follow a cell current that grows
through the window. That needs a bitline differential that follows the word
line's rise in the model and its characterisation, which has not been built.
The row stays open on the pending list with its best figure, 0.112 on sf_cold
die 2.

20. Bench ramps read up to 100 ps after ISO
===========================================

In the CI run of fe79177 two ss_cold dies stopped the trim bench, because
every bench ramp was read, even one starting 100 ps after ISO's 50% rise,
the end of the bisection's range. Their latches have offsets of 0.6 and
2.5 mV, so with almost no differential at SAE they regenerate slowly and
still take the bitlines' later charge. The ramp's start is now bisected up
to 400 ps after ISO, and both dies came within 0.1 t_min (CI run of
34f983b).

21. CI over its time budget with the model
==========================================

The CI run of fe79177, with signoff's default of eight runs at a time, came to
about 174 run-minutes in the README's CPU table, with the read at ff_cold the
longest at 22.3 minutes. The read bench now runs the path deck, a longer trim
die and two Icarus runs before the macro, and each trim die runs the path
deck, nine offset trials, eight bench ramps and two more resets. Every run
also took about 1.5 times as long as in the CI run of 8f3ef05, the unchanged
pattern bench 800 s against 525 s. The cause of that was not found. With
signoff at four runs at a time (CI run of 34f983b) the table came to about
149 minutes and the longest run to 17.9 minutes, with the pattern bench still
at 742 s, so the budget of 120 minutes is still missed. Running the path deck once per
corner rather than once per trim die, and fewer offset trials, are the next
steps; neither has been tried.

The CI of cceeed6, whose benches differ from those of 34f983b only by the
shared trim-die characterisation, was then run on two cores of this machine
(``taskset -c 0,1`` in a clean clone with an empty HOME). It took 4960 s, or
165 run-minutes two at a time, which is 1.11 times the 149 of the 8-core
table of 34f983b. The 2-core estimate is therefore taken as the
table's run-minutes times 1.11 over 2, within 100 minutes, with the longest
run within 25 minutes in the table. That replaces the budget of 120
run-minutes in the table. The CI run of 97350a7 came to about 156
run-minutes in the README's table, an estimate of about 87 minutes, with the
read at ff_cold the longest run at 19.7 minutes.

22. Output latch without a fight, and the bitline floor
========================================================

The read at the searched code drew 8.83 pJ at tt (CI run of 34f983b). Runs of
the read bench's pattern deck at tt and code 3 over its first 24 cycles (its
first 8 reads) were made outside the repository on a copy of the read folder
of the CI run of 97350a7, with a zero-volt source on the supply of each block
and of each device class in the columns, and without KLU where the columns
carried sources. The unchanged macro drew 8.79 pJ a read in them, split as
below.

=========================================  =========
Part                                       pJ a read
=========================================  =========
Output latches and Q buffers               2.43
Precharge and equalize                     1.39
Sense latches (loads and reset)            0.97
Control                                    2.43
Address, CE, WE and replica registers      0.58
Delay line, decoder and word-line drivers  0.86
Data registers                             0.13
=========================================  =========

Inside the control, the PRE_B driver drew 0.62 pJ, SAE 0.47, ISO 0.27 and
the WLEN buffer 0.20 pJ (with a lighter output latch on SAE).

Output latches that take the sense nodes without the ratioed write were
tried in the same runs. Each kept the polarity of X, XB and Q, so the
benches' initial states held. The drawn forms passed Magic's DRC and netgen
in the column configuration and ran with their extraction.

.. list-table::
   :header-rows: 1
   :widths: 45 12 43

   * - Output latch
     - pJ a read
     - Result
   * - NOR gates enabled by a local SAEB into a NOR latch, 0.84 um PMOS
     - 7.44
     - schematic latch with estimated wire
   * - The same at 0.42 um with a 0.65/1.30 Q buffer
     - 7.13
     - schematic latch with estimated wire
   * - NAND latch set by SO and SOB directly, isolation closed outside
       reads, SAE driver 3.0/6.0
     - 6.71
     - schematic latch with estimated wire, rejected (see below)
   * - NAND latch with an SAEB-enabled set path of 0.42 um, SAE driver
       3.0/6.0
     - 7.72
     - drawn; trim die 2 at tt read code 0
   * - The same with a 0.84 um set path
     - 7.90
     - drawn; SAE to the last Q 0.69 ns at tt, against 0.50 ns in CI
   * - The same with the SAE driver at 5.0/10.0
     - 7.94
     - drawn; trim die 2 at tt missed its ramps, sf_cold model boundary
       0.138
   * - The same with SAEB, X and XB drawn on both sides
     - not run
     - drawn; trim die 4 at tt and two sf_cold dies failed. On sf_cold die
       5, XB rose 0.8 ns after SO fell, after the offset trials end
   * - The same with a 2.0 um set path
     - 8.42
     - drawn; trim rows met on the 8 tt dies (sf_cold and ss_cold stopped
       unfinished), SAE to the last Q 0.59 ns at tt

The NAND latch on the sense nodes is the cheapest, but it is not safe. With
the clock stopped high after a write, SAE is low, precharge is off and
isolation is closed, so the sense latch floats with its tail off. By
analysis, which was not simulated, the tail's leakage then lowers both sense
nodes until the cross-coupled pair resolves to one side, and the output
latch would take that as a read. Closing isolation outside reads also left
the bitline pair 20.9 mV apart at ss_cold in the column bench, against
5 mV. The first form put the sense-node NMOS at the output end of its
stack, so that its gate load followed the latch state, and the worst sense
offset of 30 samples at ss_cold rose from 28.7 to 43.4 mV. The enabled
latch below, with its sense-node NMOS next to VSS, gave 28.7 mV again.

The enabled latch is safe, but in the row-based layout its nodes carry 8 to
10 fF of wire and SAEB 9.2 fF, and SAEB with its 2.0 um gates switches in
every column on every read. Its best form saved 0.36 pJ and added 0.09 ns
from SAE to Q at tt, so the ratioed latch was kept. In its first drawing
SAEB ran on the SO side only and coupled 0.54 fF into SO against 0.23 fF
into SOB. As SAE rises that is a differential kick of tens of millivolts,
which is what moved die 2 at tt.

The word-line tail after isolation was taken to be the lever on the bitline
swing (Architecture, Section 5). At the searched code it is not. The tail
lasts about 0.3 ns at every code, because code 0 must close isolation before
the cell turns on (trim die 1 at tt, code 0, CI run of 97350a7: ISO at
1.149 ns, the word line through half supply at 1.259 ns rising and 1.432 ns
falling). At code 3 the word line has then been up for about 0.4 ns, the
cell current is full, and the selected bitline reaches ground about 0.15 ns
before the word line falls. A tail short enough to save bitline charge would
lose the code-0 pulse.

With the bitlines and sense nodes at full swing and Q moving on every read
of the checkerboard, the parts that no output latch changes come to about
6.0 pJ: bitlines 1.39, sense nodes 0.97, Q into 12 fF 0.31, PRE_B 0.62, SAE,
ISO, WLEN and the clock about 1.1, registers 0.58, delay line, decoder and
word-line drivers 0.86, and data registers 0.13. The cheapest latch tried
adds about 0.45 pJ of its own nodes. The limit of 6 pJ needs a smaller
bitline or sense-node swing at the searched code, which the code-0 rows and
the search's margin of 100 mV against each bit do not allow in this
architecture, or lighter PRE_B, SAE and register clocks. The read_energy row
stays open at 8.83 pJ.

23. Output latch set by the sense nodes, and the energy that remains
====================================================================

The output latch is now a NAND latch set directly by SO and SOB, with no
enable and no ratioed write. Both sense nodes must then be high whenever the
column is not sensing, which note 22 found the old sequencing could not
promise: after a write with the clock stopped high the sense latch floated
with its tail off. The reset devices of the sense amplifier moved from PRE_B
to a new column line SRB, which follows the registered read flag. It holds
the pair high through writes, idle cycles and a stopped clock, and does not
switch within a run of reads, where the precharge restores the pair through
isolation. Isolation stays closed outside read cycles, so that a written
bitline never reaches a sense node. The bitline pair was 0.3 to 1.5 mV apart
after a write and 3.5 ns of precharge (column bench, tt, ss_cold and
ff_cold), against the 20.9 mV of note 22's form, which kept the reset on
PRE_B and left the pair to float during writes.

The runs below are the read bench's pattern deck at tt and code 3 over its
first 8 reads, outside the repository, as in note 22, with the drawn column
extracted and a supply for each block.

===========================================================  =========
Form                                                          pJ a read
===========================================================  =========
Macro of note 22, for reference                              8.79
Schematic latch, 2 fF estimated on X and XB, SAE 3.0/6.0     6.72
As above with SO, PRE_B and SAE wire cut by hand to 35-40%   6.18
First drawing, X and XB on verticals at the column edge      6.62
Final drawing, SAE driver 2.0/4.0                            6.46
===========================================================  =========

Three failures were met on the way.

- With the SAE driver at 2.0/4.0 for its lighter load, FIREB fell about
  20 ps sooner, and on 2 of the 8 tt trim dies the code-0 word line no
  longer reached half supply (trim bench at tt: ``pulse_ps_0 must be
  positive``). The driver is kept at 5.0/10.0, so FIREB carries its former
  load. The code-0 pulse is 121 to 174 ps on the tt dies.
- With the Q buffer in the latch rows, its gate track ran over the SO side,
  and the extraction gave SO 10.40 fF against SOB 9.97 fF. The buffer now
  has a row of its own below the mirrored latch rows, and SO and SOB
  extract at 9.61 and 9.62 fF.
- The first drawing put X and XB on verticals at the column edge, so each
  crossed both latch rows on long tracks (X 5.95 fF, XB 7.20 fF of wire).
  Verticals beside the VDD rail give 4.36 and 6.39 fF.

The change saves about 2.3 pJ, nearly all of it in the output latch, but
the limit of 6 pJ is still missed. In the final dev run the columns' bitline
and sense-node restore took 1.97 pJ, the output latches 1.06, the sense
latches 0.23, the control 1.64, the registers 0.58, the delay line,
decoder and word-line drivers 0.86 and the data registers 0.13 pJ. The
bitlines and sense nodes still swing fully at the searched code (note 22),
and the control's four large drivers are set by the columns' gates. The
levers left move the trim curve: a smaller sense pair or isolation device,
or a word line that falls sooner after isolation at every code but code 0.
Each changes t_min, and the trim rows have little margin at ss_cold
(trim_ratio 1.208 against 1.2, step 0.251 against 0.25, trim bench, 8
dies). They were not tried.

The mismatch draws of a deck follow the order of its devices, and the new
extraction orders them differently, so the 8 trim dies are new samples.
Their offsets spread from -33.8 to 37.6 mV at tt, against -17.7 to 17.9 mV
before, while the schematic sense bench, whose draws did not move, gives
29.3 mV worst of 30 at ss_cold as before. The cause of the wider spread
was not isolated. On these dies model_boundary is at most 0.096, at
ss_cold, so note 19's die no longer exists; its cause, the model's one
slew for each cell, is unchanged.

24. Read energy still above 6 pJ with the new output latch
==========================================================

After note 23 the read bench drew 6.53 pJ at tt and code 3 (CI run of
010335b), against the specification's 6 pJ. The block split of note 23
showed no one large item left, so each device that switches on every read
was checked against the load it drives, and the devices sized for loads or
times they no longer meet were made smaller. The runs below are the pattern
deck at tt and code 3 over its first 8 reads, outside the repository, as in
notes 22 and 23.

==============================================================  =========
Form                                                            pJ a read
==============================================================  =========
Macro of note 23                                                6.52
Precharge 0.50 and equalizer 0.42, PRE_B driver 1.2/2.4,        6.04
output latch NMOS 0.42, Q buffer 0.6/1.2, decoder NAND4
0.84/0.42
As above, and the data-register clock held high outside         5.91
writes
As above, and the sense amplifier's tail at 1.4 um, not kept    5.85
==============================================================  =========

- The precharge devices had been sized to restore 35 fF within 0.5 ns at
  ss, and PRE_B drives them in every column on every read. At 0.50 um with
  a 0.42 um equalizer, ``make timing`` then needed a low phase of 4.03 ns
  at ss_cold, against 3.23 ns before and the 4 ns of the bench clock.
  Precharge had waited for isolation to open, a rule left from the time
  when the sense reset hung on PRE_B. It now starts as the clock falls, so
  the bitlines are restored while the latch still holds, and only the
  sense node's return through isolation is left to the end of the phase.
  Runs of the phases deck at ss_cold outside the repository then gave
  3.66 ns at 0.50 and 0.42 um, 3.43 ns at 0.60 and 0.60 um, and 3.39 ns
  at 0.42 and 0.84 um, since the pair within 5 mV is what the last part
  of the phase waits for. The precharge devices are 0.42 um and the
  equalizer keeps 0.84 um.
- The NAND output latch flips without a ratioed fight, so its NMOS stacks
  need no more than the smallest width. The sense-node NMOS had loaded
  each sense node with a 0.84 um gate.
- The address lines move on most reads of the pattern, bit 0 on every
  one, and eight NAND4 inputs load each. The replica row carries the same
  NAND4 load, so START still follows the decode.
- The masters of the 16 data registers were open whenever CLKW was low,
  which is the whole of every read, so D pins that change during reads
  switched them. The pattern changes D in every cycle, and this cost 0.13
  pJ a read. CLKW is now held high outside writes. As the WE latch opens
  after a write, CLKW can dip low once and the registers take D, which no
  read uses.
- The smaller tail saved 0.06 pJ more but slows the sense latch, which
  the model and the trim rows follow. It was not kept, so the sense
  amplifier is as before.

Taking the hold gate off FIREB made FIREB lighter, and with the new
mismatch draws the code-0 word line of one sf_cold trim die no longer
reached half supply (trim bench: ``pulse_ps_0 must be positive``) and that
of another lasted 24 ps. Three changes were run on the same draws with
``signoff sim`` at sf_cold. A weaker FIREB pull-down (NAND2 NMOS at 3.0
and 2.4 um) delays isolation along with the word line's fall; at 2.4 um
every die kept its code-0 pulse, but the model boundary of the fastest die
rose to 0.119. FD1 at 1.0/2.0 lost two code-0 pulses. FD0 at 0.60/1.20
lengthens the word line's tail after isolation, and every die kept a
code-0 pulse of at least 119 ps, with model_boundary at most 0.090 and the
smallest step 0.259 t_min. FD0 is 0.60/1.20.

On the final form, with precharge from the clock's fall, 0.42 um
precharge devices, the 0.84 um equalizer and FD0 at 0.60/1.20, the read
bench at tt and code 3 drew 5.95 pJ a read (CI run of 5894dc7), and ``make
timing`` on the same commit needed a low phase of 3.38 ns at ss_cold.

On the final form the trim bench met every trim row at all five corners
(``signoff sim`` outside CI, 8 dies a corner). At ss_cold, where note 23
left the trim rows least margin, trim_ratio was 1.40 to 1.57, the smallest
step 0.267 t_min and model_boundary at most 0.099. Each redrawn column
orders its extracted devices differently, so the 8 dies are new mismatch
draws again (offsets -14.7 to 18.1 mV at ss_cold), and their figures do
not compare die by die with note 23's. The model boundary of 0.099 on one
die is close to its limit of 0.1. Its cause was not examined on that die.
Note 19 describes the model's known limit.

25. CI over its time budget again
=================================

The CI run of be62024, alone on the machine in a fresh clone, came to about
191 run-minutes in the README's CPU table, a 2-core estimate of about 106
minutes against 100, with the read at ff_cold the longest run at 25.9
minutes against 25. The CI run of 010335b, whose benches are the same, had
come to 143 minutes and 18.1 minutes. Every bench took longer, including
the schematic sense bench (9 s a sample against 6 s) and the read-SNM bench
(8 s against 6 s), whose circuits did not change, and the pattern bench
(715 s against 580 s). The CI runs of 5894dc7 and 78fe431, which shared the
machine with other runs, came to 199 and 185 run-minutes. The cause of the
slower runs was not isolated, as in note 21. The budget is missed and
stands on the pending list as ci_time. Fewer trim dies or a shorter
characterisation in the read bench are the levers named in note 21, and
neither has been tried.

The estimate itself was the fault. The run-minutes of an 8-core table move
by a third between runs of the same benches, and the factor taken from one
2-core run does not carry over. The design review of 070e973 ran ``.ci/run``
on two cores and measured 5053 s, and the last ``.ci/run`` of 9a7e436 on
cores 0 and 1 of this machine took 4919 s from the test command's start,
1 h 22 min in all, with 161 run-minutes in its own table and the read at
ff_cold the longest run at 20.6 minutes. CI's time is now that measured run,
within the budget of 100 minutes, and ci_time is off the pending list.


26. A write lost at the published WE setup
==========================================

The timing deck judged WE in a write by WEN and CLKW reaching 90% of the
supply. CLKW idles high, so that held at any WE time, and the datasheet
gave a WE setup of -82 ps at tt. A write that follows a read or an idle
cycle needs WE at the clock gate early enough for CLKW to fall and for the
data registers' masters to take D before the edge. Otherwise the registers
keep the last write's data and the write stores it. The pattern bench did
not show this, because its inputs changed 2 ns before the edge and each of
its writes after a read or an idle cycle carried the data that the
registers already held.

The timing deck now writes a word and reads it back, and judges every setup
and hold by Q. Run at tt on the clock gate of 9a7e436, with the other pins
2 ns early, it needed WE 175 ps before the edge in a write after a read or
an idle cycle. The pattern bench, with every input at the published tt
setup times of 9a7e436 and writes that carry new data, read that circuit's
closing word wrong in all 16 bits.

The first run of the deck on the gate of note 27 gave a WE setup of 230 ps
at tt, with D early. With every input at its tt setup the pattern bench then
lost 8 bits of the first write after a read and all 16 of the closing
write. WE at its setup opens the masters only just before the edge, and
CLKW rises with the clock before a D that arrives 190 ps after the edge has
passed the master. WE and CE both open the masters through the gate, so
their write setup tests now hold D at its own setup time, found by the D
setup test before them, and the datasheet gives the larger setup that
results. The pattern bench drives every input 15 ps earlier than its
published tt setup, with writes after a read and after idle cycles that
carry new data in every bit, so a setup that grows fails CI.

27. Write clock runt after a write
==================================

The gate latched WE while the clock was low and gave CLKW = CLKI or not
WEL. After a write followed by a read or an idle cycle, CLKW fell with CLKI
and rose again when the latch passed the new WE, while the write's WEN was
still high. The review of 070e973 measured the runt down to 1.38 V at tt and
1.27 V at fs_cold, 0.15 to 0.22 ns after CLKI fell, with WEN high for
another 0.5 to 0.9 ns. A deeper runt would have clocked the data registers
and changed the data of the write in progress. The project's review row G7
had rated the runt low because no read uses the data registers, and the
pattern bench did not show it, because its inputs changed 2 ns before the
edge.

WENB now holds CLKW high while a write is in progress, so the latch can take
the next cycle's pins as the clock falls and the gate's output cannot move
until the write has ended. The gate takes CE as well as WE, so idle cycles
with WE high no longer clock the data registers. The read bench drives its
inputs 0.5 ns after the rising edge and prints write_clock_dip_mv.

The gate's eight new devices move the mismatch draws of every deck that
places the control before the column, so the trim dies are new samples
again, as in notes 23 and 24.

28. The code-0 word-line tail by a designed delay, and the SAE driver at its load
=================================================================================

The word lines used to end through FIREB, which also drives the SAE
driver, the isolation gate and the hold chain. The code-0 pulse then
rested on the fall of FIREB, which the input of the 5.0/10.0 SAE driver
set (notes 23 and 24), so that driver could not be sized for its own load.
The word-line end now has a NAND2 of its own on DLY and RD (XFIRW,
0.84/0.84). FD0 (0.42/0.84) charges a 0.42/0.30 PMOS capacitor and the
gate of FD1, which with the word-line enable gate ends the word lines as
before. No gate on FIREB is in that path. The SAE driver is 1.0/7.0 for 16
latch tails and their wire, about 65 fF, sized so that SAE passes half
supply ahead of ISO. FIREB's NAND2 was made 1.8/0.9 at 0.25 um (its PMOS
is now 2.0 um, as given at the end of this note). It loads DLY and RD about
as the former 4.0/2.0 gate did, and it closes isolation later, for the
reason given below.

The forms below were tried on the way. Except where the trim bench is
named, each was run as single reads of the trim deck at codes 0 and 1 on
trim dies 1 to 4 (dies 1 and 2 where marked), by hand outside signoff on
commit 8d727be with the control changed as listed. The tail is the time
from ISO rising to the word line falling through half supply, at code 1.
On the same dies the former control gave a tail of 402 to 410 ps at
sf_cold and a code-0 pulse of 157 to 187 ps at tt, and at code 0 its word
line fell 523 to 535 ps after DLY at sf_cold (dies 1 and 2).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Form
     - Result
   * - SAE driver 2.0/4.0, nothing else changed
     - SAE passed half supply 27 ps after ISO at tt, with a 201 ps rise,
       and the code-0 pulse at tt fell to 112 to 163 ps
   * - FD0 0.42/0.84 at 0.30 um on FIREB, SAE driver 1.0/6.0
     - tail 580 to 595 ps at sf_cold
   * - FD0 0.42/0.84 on FIREB, SAE driver 1.0/7.0
     - tail 429 to 438 ps at sf_cold, and the word line still followed
       FIREB
   * - Own NAND2, FD0 0.42/0.84 at 0.20 um, no capacitor (dies 1 and 2)
     - word line fell 597 to 607 ps after DLY at code 0, sf_cold
   * - The same at 0.15 um (dies 1 and 2)
     - word line fell 503 to 522 ps after DLY at code 0, sf_cold, about
       20 ps early at sf_cold and tt
   * - 0.15 um with a 1.0/0.50 capacitor (dies 1 and 2)
     - tail 438 to 447 ps at sf_cold
   * - 0.15 um with a 0.42/0.50 capacitor (dies 1 and 2)
     - tail 414 to 425 ps at sf_cold and 468 to 481 ps at ss_cold,
       against 452 to 460 ps before
   * - 0.42/0.30 capacitor, FIREB's NAND2 2.8/1.4 (trim bench at sf_cold,
       8 dies)
     - trim_step_min 0.233 on die 5 and 0.239 on die 3
   * - FIREB's NAND2 1.0/0.5 (dies 1 and 2)
     - code-0 word line peaked at 1.12 to 1.20 V at sf_cold, against
       1.29 to 1.35 V with the final gate

The tail that gives code 0 its pulse is also part of every die's shortest
passing pulse t_min, which is the read time before isolation closes plus
the tail, while the steps between codes are the delay line's alone. The
new devices in the control move the mismatch draws of the column, so the
8 trim dies are new samples. On the trim bench run at sf_cold with the
2.8/1.4 gate their sense offsets spread from -39.4 to 28.7 mV, and t_min
reached 557 ps. Shortening the word line's end would have lowered the
code-0 pulse at the corner where it peaks lowest. Isolation now closes
later instead. The long-channel 1.8/0.9 gate delays FIREB, and with it ISO
and SAE, by about 55 ps at sf_cold and tt, so the tail is about 60 ps
shorter while the word line still falls at the same time after DLY. The
smaller FIREB gate at 0.15 um took load off DLY, and then DLY followed SET
sooner at code 0, which is the failure in the last row. The 0.25 um
channel keeps DLY's load.

The code-0 pulse no longer follows the SAE driver. With the driver put
back at 5.0/10.0 in commit 9a50611 (single reads of the trim deck by hand,
dies 1 and 2), the code-0 pulse moved by at most 1 ps at sf_cold, tt and
ff_cold (183 to 202, 162 to 165 and 119 to 122 ps), while ISO closed 24
to 36 ps later. At the end of a read the 1.0 um NMOS lowers SAE 294 ps
after FIREB rises at tt, against 79 ps before (die 1, the same way). SAE
was then at 0.16 V as ISO began to fall, so the latch tail is off before
isolation opens.

On commit 9a50611 the trim bench met every trim row at the five corners
(``signoff sim`` outside CI, 8 dies a corner), with code 0 failing a case
on every die. Its figures over the 8 dies of each corner are given below,
with the smallest step, the largest step and the largest model error.

=========  ============  ========  ========  ============  ========  ==========
Corner     Code-0 pulse  Step min  Step max  Pulse over    Model     t_min (ps)
           (ps)                              t_min         boundary
=========  ============  ========  ========  ============  ========  ==========
tt         149 to 188    0.345     0.567     1.46 to 1.76  0.055     302 to 368
ss_hot     235 to 297    0.338     0.520     1.35 to 1.72  0.080     435 to 527
ss_cold    262 to 312    0.277     0.449     1.36 to 1.61  0.068     484 to 585
ff_cold    117 to 134    0.300     0.567     1.34 to 1.68  0.073     225 to 266
sf_cold    185 to 222    0.264     0.484     1.35 to 1.61  0.037     412 to 498
=========  ============  ========  ========  ============  ========  ==========

The dies' sense offsets spread from -40.0 to 28.8 mV over the corners,
against -14.7 to 18.1 mV at ss_cold on the former dies.

Isolation and SAE now come later after DLY, so the read is slower. The
read bench at tt on commit 9a50611 gave 2.106 ns of access, with DLY to
SAE 0.18 ns, against 2.05 and 0.12 ns in the CI run of 0314786, and the
model's access was 4.5% short of the transistors', against 1.5 to 2.3%
over the corners in that run. It
drew 5.86 pJ a read, against 5.94 pJ, with the bitline droop at 1864 mV
and no bit error. The smaller SAE driver and FIREB gate save about 0.08
pJ, so the 5.4 pJ aim of the design review (finding H4) is not reached
by this change.

ISO also falls later at the end of a read (592 ps after FIREB rises at
tt, against 533 ps, die 1 as above), because FIREB now rises through the
0.9/0.25 PMOS. The phases deck of ``make timing``, run alone at ss_cold
and ss_hot on commit f8a9f6f, needed a low phase of 3.80 and 3.40 ns,
against 3.39 and 3.08 ns on the circuits of 0314786, and a high phase of
3.29 and 3.54 ns, against 3.71 and 3.73 ns. Both still fit the 4 ns
phases of the bench clock, but the low phase at ss_cold has 0.2 ns left.
The slow rise of FIREB is the cause. With the NAND2's PMOS at 2.0/0.25
the low phase at ss_cold was 3.45 ns, and with the SAE driver's NMOS at
3.0 um instead it was 3.85 ns (phases deck, ss_cold, on f8a9f6f with that
device changed). The PMOS is now 2.0/0.25. It adds about a third to the
gate load on DLY, which moves the code-0 pulse and every trim row, so the
trim bench was run again at the five corners with the column of note 29
(commit d7cbff1), and the CI run of that commit gives the final figures
(README, Results). The phases deck at ss_cold and ss_hot on d7cbff1
needed a low phase of 3.28 ns at ss_cold and a high phase of 3.58 ns at
ss_hot. The whole ``make timing`` run on the same circuits (commit
7dcf7ad) gave those figures again, and its low and high phases at tt,
ff_cold and sf_cold were 2.15 and 2.49, 1.59 and 1.62, and 3.15 and 2.83
ns, each at or below its figure on 0314786 (datasheet, Section 3.2).

29. Long sense nodes in the drawn column
========================================

The extraction of the column of 8d727be put 9.60 fF of wire on SO and
9.61 fF on SOB, against about 3 fF in the plan (Architecture, Sections 3
and 5). Each figure is the sum of every capacitor on the node in the
netlist of ``signoff run signoff/column.toml``. SO and SOB climbed on
metal3 through five periphery rows, from the output latch NMOS to
isolation, and crossed each sense row between two VDD shield tracks. One
of the pair swings fully in every column on every read.

The periphery is now drawn as follows. The output latch's sense-node NMOS
sit at the ends of the sense pair's row, and the latch's cross-coupled NMOS
have a row of their own below the latch PMOS, joined to the sense row by NA
and NB verticals at the column edge. SO and SOB then start at the top track
of the latch PMOS row and end at the lowest track of the isolation row, so
they cross only the two sense rows. The shields are gone. SAE runs between
SO and SOB in the sense pair's row, and its pin moved to metal2 like ISO
and SRB. Every metal2 track is drawn at the minimum width and widened only
at its vias, and a source or drain carries metal1 only over its lowest
contact, where the stub lands. The devices and the column width are
unchanged, and the column is 71.94 um tall against 74.44 um (557 to
538 um2 in the LVS figure). DRC and LVS pass, and bitline_equalize is
2.67 to 3.13 mV at tt, ss_cold and ff_cold against 1.43 to 1.66 mV
before, within its 5 mV. The cause of that rise is given further below.

The table below gives the wire on the nets that move in a read, from the
column netlists of 8d727be and of this change.

==============  =========  ========
Net             Before fF  After fF
==============  =========  ========
SO              9.60       7.39
SOB             9.61       7.34
SAE             1.15       0.50
TAIL            2.45       1.69
BL              10.50      9.90
BLB             10.36      9.81
X               4.14       3.89
XB              6.09       5.38
ISO             1.65       1.45
PRE_B           1.81       1.70
==============  =========  ========

SAE couples 0.102 fF into SO and 0.100 fF into SOB, ISO 0.021 fF into
each, and PRE_B 7 and 6 aF. NA and NB rose from 0.69 to 1.68 fF, but they
sit at ground through a read unless the latch changes state.

Several forms failed on the way. Each was a ``signoff extract`` or
``signoff run signoff/column.toml`` of the working tree on 8d727be.

- With SOB on the sense pair's top track and the load row's VDD track
  below it, SOB carried 0.39 fF more to VDD than SO, and the pair
  extracted at 8.15 and 8.33 fF (2.1% apart). The load row now puts VDD
  next to its devices, and the pair is within 0.7%.
- SRB on the load row's lowest gate track, below SOB and SO, gave 8.11
  and 8.61 fF. The reset devices moved to the middle of the load row gave
  8.25 and 8.53 fF, because SO's gate track then reached the far load.
- Metal2 tracks of 0.14 um without pads failed DRC (met2.4 and met2.5 on
  every via1, met2.2 between close vias). Each via now has a pad of the
  old track height, and the gap between two pads closer than 0.3 um is
  filled.
- Metal1 stubs of 0.14 um left notches at the device contacts (met1.2)
  and saved 0.14 fF, and metal3 verticals of 0.30 um left notches at the
  via2 pads (met3.2) and saved 0.08 fF. Neither was kept.
- With SAE's metal3 pin verticals kept at 0.7 um either side, SOB's gate
  stub passed the left one, and SAE coupled 0.268 fF into SOB against
  0.247 fF into SO. The pin moved to metal2 at the tail's gate.

The plan's 3 fF is not reached. About 12 um of metal2 track and 10 um of
metal3 remain on each sense node, because the pair is cross-coupled in
two rows and every row routes its gates upward and its sources and drains
downward. The rest is the devices' own poly, li1 and contact metal. A
sense latch drawn outside the row scheme would be needed for a smaller
figure.

The read bench at tt on the redrawn column (``signoff sim``, commit
245e6c8) drew 5.74 pJ a read against 5.94 pJ in the CI run of 0314786,
with read_access 2.02 ns, bitline_droop 1863 mV and sense_differential
575 mV. The 5.4 pJ of the design review is not met.

The lighter sense nodes move the trim curve, so the trim bench was run at
ss_cold and tt on the same commit (``signoff sim``, 8 dies a corner). It
met every trim row at both, as the table below shows.

==============================  ================  ================
Row                             ss_cold           tt
==============================  ================  ================
trim_ratio                      1.35 to 1.52      1.35 to 1.61
trim_offset (ps)                244 to 302        151 to 192
trim_code0_fails                1 on every die    1 on every die
trim_step_min, smallest         0.257             0.313
trim_step_max, largest          0.386             0.466
model_boundary, largest         0.054             0.047
==============================  ================  ================

The smallest step at ss_cold, 0.257 t_min on die 2, is close to its limit
of 0.25. The extraction orders the column's devices differently, so the 8
dies are new mismatch samples again (offsets -26.4 to 23.7 mV at ss_cold
and -28.4 to 22.5 mV at tt), and their figures do not compare die by die
with note 24's. The trim bench was not run at ss_hot, ff_cold or sf_cold,
and the read bench only at tt.

The rise of bitline_equalize comes from the load row's top track. Without
the shields, SO holds that track from its vertical at -2.1 um to the right
load's gate at 1.2 um, and SRB lies open below the rest of BLB's track in
the isolation row above. In the column netlist of 245e6c8, SO couples
0.462 fF into BL and 0.062 fF into BLB, SOB 0.378 fF into BLB, and SRB
0.020 fF into BLB against 3 aF into BL. The column bench opens isolation
and releases the sense reset within the same 0.1 ns, 0.2 ns before the
word line rises, so SRB's rise and the charge shared with SO and SOB reach
the two bitlines unequally. A copy of the bench's tt deck that saved BL,
BLB, SO and SOB, run outside the repository, showed the pair move 2.8 mV
apart in that 0.1 ns on 245e6c8, against 1.1 mV on 8d727be.

Two redraws mended this, and the second, 928b6f2, also shortened the
sense nodes a little. It is the drawing kept, on its figures. The trim
bench failed on the mismatch samples of both redraws, as described below,
for a cause that lies in the sense latch and the model rather than in the
drawing.

- In 5359a81 each restoring load sits on the side of its own gate's
  vertical, XMP1 on the left and XMP0 on the right, so SO and SOB have
  short gate tracks on one level and SRB holds the top track across the
  whole load row. BL and BLB then couple 0.383 and 0.380 fF into SO and
  SOB, 0.084 fF each into SRB, and 3 aF into the other sense node.
- In 928b6f2 the load row has no sense-node tracks of its own. Its drains
  come down onto the SO and SOB gate tracks of the sense row, which lie
  above SAE, and the load row's VDD track stands 0.25 um further off the
  upper one. The column is 71.19 um tall (532.82 um2 in the LVS figure).
  DRC and LVS pass, the sense gate swap fault, regenerated for the moved
  lines, is still caught by LVS, and bitline_equalize is 1.76, 1.56 and
  1.67 mV at tt, ss_cold and ff_cold, within 0.13 mV of its figures on
  8d727be.

The forms on the way are listed below. Each was a ``signoff run
signoff/column.toml`` of the working tree, on d63d906 for forms 1 to 6
and on 5359a81 for forms 7 to 10. Drain tracks are named from the
devices down and gate tracks from the devices up. The SRB column gives
its coupling into SO and into SOB, and the last column the lowest and
highest bitline_equalize of the three corners.

==  ==================================================  =====  ======  ==========  ============
#   Form                                                SO fF  SOB fF  SRB fF      Bitlines mV
==  ==================================================  =====  ======  ==========  ============
1   245e6c8 as committed                                7.39   7.34    0.54, 0.54  2.67 to 3.13
2   245e6c8 with SRB on the load row's top gate track   7.47   7.35    0.61, 0.34  11.3 to 12.6
3   Loads beside their gates, drains on VDD, SOB, SO    7.43   7.68    0.35, 0.35  1.60 to 1.87
4   As 3, drains on SO, VDD, SOB                        7.09   7.34    0.40, 0.35  1.67 to 1.83
5   As 3, drains on SOB, VDD, SO                        7.49   7.39    0.35, 0.40  3.83 to 4.26
6   As 4, sense gates on SOB, SAE, SO (5359a81)         7.39   7.49    0.40, 0.35  1.78 to 1.91
7   Shared channel, tracks on SAE, SO, SOB              6.89   7.06    0.35, 0.36  1.69 to 1.96
8   Shared channel, tracks on SAE, SOB, SO              7.06   6.89    0.36, 0.35  1.57 to 1.76
9   As 8, with 0.5 um above the sense row               7.20   7.16    0.35, 0.35  1.55 to 1.76
10  As 8, with 0.25 um above the sense row (928b6f2)    7.11   7.02    0.35, 0.35  1.56 to 1.76
==  ==================================================  =====  ======  ==========  ============

Form 2 failed the row's limit of 5 mV, and form 5 came close to it. The
bench follows how SRB divides between SO and SOB, by roughly 40 mV for
each fF of difference, because SRB rises while isolation is already open.
Where the pair crosses, SO and SOB need tracks on two levels, and those
levels never have the same neighbours. Forms 3, 4, 7 and 8 were 2.4 to
3.5% apart. In form 10 the extra 0.25 um keeps the VDD track off the upper
sense track, and the pair is 1.2% apart. A VDD track above the load row's
top track of 245e6c8 (run on bbbcdf6) gave 1.03 to 1.19 mV, but SO and
SOB rose to 7.64 and 7.46 fF, 2.4% apart, the column grew by 0.5 um, and
the extraction reordered the devices as well, so it was not taken further.

Even form 10 is far from the aim of 5 fF. The node areas of its flat
extraction put the following on SO: 3.16 um2 of metal3 (the 9.3 um
vertical), 1.98 um2 of metal2 (about 10 um of track with its via pads),
3.76 um2 of metal1 with 34 um of edge in the stubs and pads of nine
device terminals, 1.05 um2 of li1 and 1.31 um2 of field poly. SOB carries
the same but for 0.09 um2 more metal1. The stubs are as long as the
channels above and below each row are deep, so a figure below 5 fF needs
a sense latch drawn as one block, with its cross-coupling in poly and li1
and no tracks between its devices, which the row scheme can't give. The
read bench at tt on 928b6f2 (``signoff sim``) drew 5.71 pJ a read, with
read_access 2.02 ns and sense_differential 559 mV, against 5.74 pJ on
245e6c8.

Both redraws reorder the extracted devices, so the trim bench draws new
mismatch samples for them, and on those samples it failed (``signoff
sim``, 8 dies a corner). The table below gives the rows, with the range
of die offsets.

==============================  =============  ==============  =============
Row                             928b6f2        928b6f2         5359a81
                                ss_cold        tt              ss_cold
==============================  =============  ==============  =============
trim_ratio                      1.32 to 1.53   1.37 to 2.07    1.25 to 1.55
trim_offset (ps)                244 to 302     151 to 192      244 to 302
trim_code0_fails                1 on each die  1 on each die   1 on each die
trim_step_min, smallest         0.263          0.320           0.248, fails
trim_step_max, largest          0.429          1.108, fails    0.403
model_boundary, largest         0.132, fails   0.560, fails    0.109, fails
Die offsets (mV)                -15.5 to 39.8  -15.6 to 40.4   -33.4 to 20.5
==============================  =============  ==============  =============

Each model_boundary failure is on a die whose offset is close to zero,
0.90 mV on 928b6f2 at ss_cold and -0.49 mV on 5359a81 at ss_cold, where
the model's shortest passing pulse falls short of the transistors' (439
against 506 ps, and 484 against 542 ps). At tt on 928b6f2 the die of
-2.03 mV read every case from code 1 up, with a shortest passing pulse of
158 ps against the model's 69 ps, which also broke trim_step_max. The
smallest step, 0.248 t_min on 5359a81, is on its die of -33.4 mV. The
samples of 245e6c8 lie between 4.4 and 28.4 mV from zero at both corners,
and there its smallest step at ss_cold was 0.257. The failures sit at
both ends of the offset range of the new samples, which points to the
samples rather than the wire on the sense nodes. The trim bench on the
circuits of 8d727be, with 24 dies drawn under another seed, showed the
same on a die of 1.33 mV (design review, finding N1), so the drawing is
not the cause. The fix, a window that ends where isolation is off
whatever the offset, is not done. The trim bench was not run on 5359a81 at tt,
nor at ss_hot, ff_cold or sf_cold on either redraw, and the read bench was
not run on 5359a81.

30. Model boundary early on a die of near-zero offset
=====================================================

Among 24 trim dies drawn with seed 7 at ss_cold on commit 832c6d3 (``signoff
sim signoff/moiret.toml trim --corner ss_cold --samples 24 --seed 7``), die
10, with a sense offset of -0.08 mV, had model_boundary 0.1005 against 0.1:
a shortest passing pulse of 493 ps and a model boundary of 444 ps. The model's
boundary was the shorter on 23 of the 24 dies, by 0.050 t_min on average, and
on 3 dies the model's search chose one code below the rule's (design review,
finding N1).

A copy of the trim deck outside the repository, run on die 10, printed for
each trial the bitline and sense-pair differentials at the 50% rise of ISO
and of SAE, and the times at which the bitline differential passes 1, 2, 5
and 10 mV. It showed two terms in the model's characterisation, both the
same sign:

- The model gives every cell one turn-on lead, and it was the median over
  the 32 cells. On die 10 the cells' lines cross zero differential 14.5 to
  48.0 ps after the word line's 50% rise, with a median of 28.9 ps, and the
  cell that starts last, row 1 storing 1, is the one that failed at the last
  failing pulse of the bench's bisection of t_min. The cells' slews, 1.67
  to 1.83 mV/ps, spread the window at 20 mV by only about 1 ps, so the
  largest margin over slew did not pick that cell out, and with an offset
  near zero the margin adds nothing at all. The median lead made the window
  19.1 ps too long.
- The isolation and SAE lags after the word line's fall were medians over
  every read with a whole pulse, and the search reads every row at code 0,
  where the word line falls 390 ps after ISO's 50% rise against 410.5 ps in
  the pulse sweep, whose pulses the model uses. That put the window's end
  3.9 ps late.

The model's lead is now that of the cell that starts last, and both lags are
medians over the pulse sweep's reads. On the same 24 dies (``signoff sim``,
the same command, commit 7bf7659) model_boundary is at most 0.054, on die
10, with signed errors from -0.054 to +0.021 and a mean of -0.013; the model's
code equals the rule's on every die, and trim_ratio is 1.33 to 1.67. The
circuits did not change, so the other trim rows are as before. In the CI run
of c6dc087 the 40 dies of the five corners gave model_boundary 0.043 at most,
with the model's pulse the longer on 19 of them, against 0.064 and 1 die in
the CI run of 0ad6a92.

On die 10 the model now puts the boundary at 467 ps, against a last failing
pulse of 469 ps and a first passing one of 493 ps in the bench's bisection,
so it lies 3 to 27 ps early. The bench ramps that set the window's end were
read up to a start whose line crosses zero 5 to 11 ps before ISO's 50% rise,
and the slowest cell's reads bracket its threshold between 13.6 and 35.7 ps;
that part is left, and the ramps are unchanged. On the circuits of note 19 a
turn-on for each cell had made no difference on sf_cold die 2, whose boundary
was late for another cause. The draw of 24 dies at tt was not run again with
this change; CI runs 8 dies at each of the five corners.
