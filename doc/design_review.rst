.. ----------------------------------------------------------------------------
.. design_review.rst : plan review findings and their tests
.. ----------------------------------------------------------------------------

====================
Moiret design review
====================

1. Scope
========

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported
only faults that they could show with a failing case. A second reading of the
plan and the specification added cases S1 and S2, which were not simulated
when they were raised. Every finding was taken into the plan.

2. Findings
===========

The table below gives each finding with its failing case, its severity, the
fix and the test or run that covers it. A test named as "not built yet" is in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_hot the address register, address line, NAND4 and inverter take
       about 1.3 ns against WLEN at 0.35 ns, so writing word 8 after word 7
       writes the inverse into row 7.
     - high
     - START follows a replica of the slowest decode path (a register whose
       QB rises on every edge, an address-line load, the NAND4 input next to
       ground and a row load) plus four gates of margin.
     - Row ``word_line_isolation`` of the pattern bench: no unselected word
       line passes 0.2 V in any cycle, including the reads from word 7 to 8
       and back, where all four address bits change.
   * - R2
     - The shortest passing pulse is about 100 ps at ff_cold and 270 ps at
       ss_hot, three times shorter than first assumed, so one plain inverter
       used up the code-0 budget.
     - high
     - The pulse is the difference of matched set and reset chains,
       pulse(k) = t_off + k LSB.
     - The trim bench prints t_min and the pulse of every code for each die.
       The delay-line bench prints t_off, the smallest and largest step and
       pulse(15) at every corner.
   * - R3
     - A model that credits the slew from the start of the pulse gives code 0
       about 170 mV, so no code fails and the search keeps code 1.
     - high
     - The model integrates the slew from word-line turn-on to isolation-off.
       Both ends are measured on the trim die: the turn-on from each cell's
       bitline differential, the isolation-off from a bench ramp bisected
       against the latch.
     - Row ``model_boundary`` of the trim bench: the model's shortest
       passing pulse within 0.1 t_min of the transistors' on every die at
       every corner. ``tests/test_model.py`` shows code 0 failing and a
       pulse 0.1 ps below the model's boundary failing.
   * - R4
     - pulse(15) overran the 4 ns high phase, so the falling clock reset the
       delay line before DLY.
     - high
     - pulse(15) is bounded. Precharge and the sense reset wait for DLY and
       for the word lines to fall (control logic).
     - ``make crossings`` runs the whole pattern at code 15 at ss_hot and
       ss_cold (the crossings record). The delay-line bench holds START for
       the 4 ns high phase. The trim_logic cases ``trim_code15_late`` and
       ``trim_code15_late_held`` end in fail with code 15.
   * - R5
     - A read bench with no sense offset lets every code pass, so the search
       keeps code 1 and the access time reads short.
     - high
     - The read bench searches on a model die with 100 mV of offset against
       each bit.
     - The read bench prints the code of the model search with 100 mV
       against each bit beside the code of the rule on trim die 1, and runs
       the macro at the first. The trim_logic case ``trim_no_fail`` ends in
       fail with code 1.
   * - R6
     - A model 0.5 LSB early with an LSB of 0.3 t_min gives a ratio of 1.15.
     - medium
     - Every step, carries included, is 0.30 to 0.60 of t_min.
     - Rows ``trim_step_min`` and ``trim_step_max`` of the trim bench, each
       die against its own t_min, and ``model_boundary``. The trim_logic
       cases ``trim_carry_small`` and ``trim_half_step``.
   * - R7
     - Checkerboard word 15 equals inverse word 0, so a read that leaves Q
       unchanged could pass.
     - medium
     - The inverse is read from word 15 down to 0, so every read moves every
       Q bit, and Q is checked at the end of every cycle.
     - Pattern bench (``function_tt``), which checks Q in every cycle. No
       fault is planted for it; the planted faults are those of the
       specification (sense pair, trim bits, sense gate, search rule).
   * - R8
     - A write pulls the sense nodes low through open isolation and could move
       Q without a read.
     - medium
     - The output latch is transparent only while SAE is high, and ISO falls
       four gates after SAE, so the latch has closed before the bitlines reach
       the sense nodes again.
     - Pattern bench: Q is checked through every write and idle cycle. Row
       ``stopped_clock``: Q holds for 25 ns after a read and after a write
       with the bitlines leaking, at tt and ff_cold.
   * - R9
     - A trim deck with one cell on a word line reaches the pass-gate
       threshold one step early.
     - medium
     - The word-line driver is sized for 32 pass-gate gates and 40 um of wire,
       and every trim deck carries that load.
     - Row ``word_line_load_match`` of the read bench: WLEN to word-line
       delay and rise of the trim die within 5% of the macro's at ss_hot and
       ss_cold.
   * - R10
     - The kit's fs section is slow NMOS, so read SNM and write were at the
       wrong skews.
     - high
     - read_snm runs at sf_cold (fast NMOS, slow PMOS), and the write flip is
       budgeted at fs, 1.62 V, -40 C.
     - ``read_snm`` at sf_cold over 30 samples, and the write flip at fs,
       1.62 V, -40 C over 30 samples in ``make crossings``.
   * - R11
     - Rows and fault reruns came to about 240 CPU minutes, over 120 minutes
       on 2 cores.
     - high
     - Each bench's CPU time is recorded. Trim reads start from initial
       conditions, and faults aim at short rows.
     - The README records the CPU time of every bench and the wall time of
       ``.ci/run`` on two cores.
   * - R12
     - 256 cells at ff, 1.98 V, 125 C leak about 2.9 uA, three times the
       stretch row.
     - medium
     - Pull-ups are 0.30 um long.
     - The leakage bench prints the cell-supply and bitline parts.
   * - S1
     - A die fused at 1.8 V and 27 C with code 3 (1.9 t_min) can read at
       0.95 t_min at 1.62 V and another temperature, while every row still
       passes because each corner searches again.
     - high
     - One fused code must keep pulse(code) above t_min over the whole supply
       and temperature range.
     - ``make crossings`` reads each tt die, and two dies of each other
       process, at its 1.8 V, 27 C code at 1.62 and 1.98 V, -40 and 125 C.
       The production trim procedure gives the guard codes.
   * - S2
     - The model passes a read whose Q settles after the falling clock has
       closed the output latch, so it finds a low code where silicon fails
       code 15 first.
     - high
     - The model must fail a read whose Q has not settled when the output
       latch closes. The START to WLEN delay is part of the pulse(15) and
       access budgets.
     - The model keeps the old Q of a bit that settles after the latch
       closes (``tests/test_model.py``, two S2 cases), and the trim_logic
       cases ``trim_code15_late`` and ``trim_code15_late_held``.

3. Review of the first landing
==============================

The landed macro was reviewed as a whole: every netlist, the benches, the
sign-off configuration, the pending list and the documents, with one pattern
run at tt and code 15. The table below gives each finding in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Codes 0 and 1 gave no word-line pulse at tt, so code 2 was the first
       complete pulse and a fast die could be trimmed to 2.6 t_min.
     - high
     - The delay line has one starved stage with a designed offset. The
       enable and word-line gates pass a short enable pulse whole, and the
       word lines fall two gates after isolation closes, so code 0 gives a
       complete pulse that still reads no die.
     - Rows ``trim_offset`` and ``trim_code0_fails`` of the trim bench at
       every corner over 8 dies, and ``trim_ratio``.
   * - D2
     - The NMOS-starved step followed the cell current, while t_min at
       sf_cold followed the slow PMOS, so the step fell below 0.25 t_min.
     - high
     - The ramp is charged by a PMOS path and an NMOS path in parallel, so
       the step follows both drives as t_min does.
     - Rows ``trim_step_min`` and ``trim_step_max`` at every corner over
       8 dies.
   * - D3
     - Dead time filled the read path: 1.02 ns from CLK to START, 0.36 ns in
       the starved set chain and 0.32 ns from DLY to SAE at tt.
     - high
     - SET follows START through four plain inverters. START is the replica
       row itself, without the margin chain, and the set path supplies the
       margin of the enable over the decode. SAE and ISO are one gate after
       the trailing-edge NAND2.
     - The read-path table of the read bench at every corner, and
       ``read_access`` at the searched code.
   * - D4
     - The sense amplifier had no reset device.
     - medium
     - Two PMOS to VDD and an equalizer on PRE_B.
     - Row ``sense_reset``: SO and SOB within 50 mV 1.5 ns after precharge
       starts, at ss_cold over 30 samples.
   * - D5
     - At code 15 the bitlines swing fully, so the read rows said nothing
       about the truncated read.
     - medium
     - The read bench applies the search's rule on trim die 1 at its corner
       and reads the whole macro at the chosen code.
     - ``read_access``, ``pattern_errors`` and ``read_energy`` with the code
       printed.
   * - D6
     - CI on 2 cores took 164 minutes.
     - high
     - The trim bench is a plain deck that bisects over the codes and saves
       only the measured nodes, and the read bench's die stops at the code.
     - The wall time of the final ``.ci/run`` of each stage on two cores
       (``taskset -c 0,1``, a clean clone, an empty HOME), within 100
       minutes, in the README beside its CPU table.
   * - D7
     - The shortest clock low phase was not known.
     - low
     - Measured and given in the datasheet: 1.85 ns at tt and 2.84 ns at
       ss_cold, the longest.
     - ``make timing`` (doc/timing.csv), in the datasheet's clock-phase
       table.
   * - D8
     - The leakage estimate of R12 was 35 times too high.
     - note
     - None needed.
     - ``array_leakage``.

4. Review of the second stage
=============================

The landed macro of commit cceeed6 was read as a whole, and its pattern deck
at tt and code 3 was run on a copy with an ammeter on each block's supply
(review runs). A review of the energy budget by hand followed. The table
below gives each finding, E1 to E6 from the first and F1 to F4 from the
second, with the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - At the searched code the selected bitline falls to within 35 mV of
       ground in every read, so the truncated pulse saves no bitline charge.
     - high
     - The swing is measured and printed. The failure note 'Output latch without a fight, and the bitline floor' shows that the
       word-line tail, which code 0 needs, keeps the swing full at the
       searched code in this architecture.
     - ``bitline_droop_mv`` and ``sense_diff_mv`` of the read bench at every
       corner (rows ``bitline_droop`` and ``sense_differential``, no limit),
       in the README and the datasheet.
   * - E2
     - Read energy is 8.83 pJ at tt, 47% over the specification.
     - high
     - An output latch set by the sense nodes, then each device that
       switches on every read sized to its load (failure notes 'Output
       latch set by the sense nodes, and the energy that remains' and 'Read
       energy still above 6 pJ with the new output latch'). Read energy is
       5.95 pJ at tt (CI run of 5894dc7), so the row is met.
     - ``read_energy`` in CI. ``make energy`` writes the energy of each
       block against the plan's budget (doc/energy.rst).
   * - E3
     - The sense nodes carry more wire than the bitlines, and SAE to the
       last Q takes 0.50 ns at tt and 0.76 ns at ss_cold.
     - medium
     - Not changed: the drawn output latches of
       the failure note 'Output latch without a fight, and the bitline floor' were slower.
     - The README's read-path table; the extracted sense-node capacitance in
       the datasheet.
   * - E4
     - Droop was measured nowhere.
     - medium
     - The read bench measures it on columns 0, 7 and 15.
     - As E1; ``tests/test_measure.py`` and ``tests/test_pattern.py`` test the
       measurement.
   * - E5
     - scipy, named by the specification, was not used.
     - low
     - The supply energy is integrated with ``scipy.integrate.trapezoid``,
       installed from requirements.txt.
     - pytest in CI imports it.
   * - E6
     - The 2-core factor of 1.75 no longer held.
     - note
     - The estimate gave way to a measured run, as in H5.
     - The README's 2-core wall time at each landing.
   * - F1
     - The word line cannot fall with isolation, because code 0 must close
       isolation before the cell turns on and still give a whole pulse.
     - high
     - Confirmed. The tail is about 0.3 ns at every code, and at the
       searched code it runs at full cell current
       (the failure note 'Output latch without a fight, and the bitline floor').
     - ``bitline_droop_mv``, ``trim_offset`` and ``trim_code0_fails`` at
       every corner.
   * - F2
     - A swing near the latch's need would break trim_ratio through the
       model's boundary error.
     - high
     - The swing was not reduced, so the step and trim_ratio are unchanged.
     - ``trim_ratio``, ``model_boundary`` and ``bitline_droop_mv``.
   * - F3
     - The control's wire alone draws about 0.7 pJ a read.
     - medium
     - Measured by driver, with a lighter output latch on SAE: PRE_B 0.62,
       SAE 0.47, ISO 0.27 and WLEN 0.20 pJ
       (the failure note 'Output latch without a fight, and the bitline floor'). No driver was changed.
     - The energy record by block (doc/energy.rst).
   * - F4
     - The budget for the delay line, decoder and word-line drivers named
       levers of other blocks.
     - medium
     - The record gives the three blocks apart against their one budget of
       0.7 pJ.
     - The energy record by block (doc/energy.rst).

5. Review of the output latch change
====================================

The output latch set by the sense nodes changes how the column is
sequenced, so the change was worked through case by case before it was
drawn, and its runs checked each case. These findings were not read by a
reviewer outside the work. The table below gives each with its test.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - A latch with no enable takes any low sense node as a read. With the
       reset on PRE_B, a write with the clock stopped high leaves the sense
       latch floating with its tail off, and by analysis its leakage
       resolves it to one side.
     - high
     - The reset devices take SRB, which follows the registered read flag
       and holds both sense nodes high outside read cycles.
     - ``stopped_clock`` (the write columns hold SRB low and isolation
       closed); the pattern bench checks Q at the end of every cycle.
   * - G2
     - With isolation open in a write, the written bitline pulls a sense
       node low and sets the latch.
     - high
     - Isolation is held closed outside read cycles (HLDR in the control).
       The precharge logic takes the former isolation signal, HOLD.
     - ``pattern_errors`` at every corner; ``bitline_equalize`` after a
       write of either value.
   * - G3
     - Within a run of reads SRB stays high, so the sense pair returns to
       the rail only through isolation.
     - medium
     - Isolation opens four gates after SAE falls. Since the sizing of
       section 6, precharge starts as the clock falls, before isolation
       opens (G6).
     - ``sense_reset`` (sense bench, SRB high) and the low phase of
       ``make timing``.
   * - G4
     - A lighter SAE load with a smaller driver lightens FIREB, shortens
       every word-line pulse and loses the code-0 pulse on a tt die.
     - high
     - The SAE driver keeps 5.0/10.0.
     - ``trim_offset`` and ``trim_code0_fails`` at every corner.
   * - G5
     - A latch node routed past one sense node only makes the pair unequal.
     - medium
     - The Q buffer has its own row and the latch rows are mirrored.
     - The extracted column (SO 9.61 fF, SOB 9.62 fF); the trim rows.

6. Review of the read-energy sizing
===================================

The devices resized for read energy (failure note 24) change the restore,
the decode and the data-register clock, so each case below was worked
through before the CI run that checks it. These findings were not read by
a reviewer outside the work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G6
     - Precharge and equalizer at 0.50 and 0.42 um, started as before
       after isolation opens, need a low phase of 4.03 ns at ss_cold
       (``make timing``), more than the 4 ns of the bench clock.
     - high
     - Precharge starts as the clock falls, because the sense reset no
       longer hangs on PRE_B. The equalizer keeps 0.84 um, since the pair
       within 5 mV sets the low phase, and the precharge devices take
       0.42 um.
     - The shortest low phase of ``make timing``; ``bitline_equalize``
       (column bench); ``pattern_errors`` at every corner.
   * - G7
     - With CLKW held high outside writes, CLKW dipped as the WE latch
       opened after a write, down to 1.27 V at fs_cold while the write's
       WEN was still high (review of 070e973, H2).
     - medium
     - WENB holds CLKW high while a write is in progress, and the gate
       takes CE as well as WE (failure note 'Write clock runt after a
       write').
     - ``write_clock_dip_mv`` of the read bench at every corner, with
       every input 0.5 ns after the rising edge.
   * - G8
     - Smaller decoder NAND4s slow the row decode, so a word line could
       rise before its row has settled.
     - medium
     - The replica row keeps the same NAND4 load, so START follows the
       decode.
     - ``word_line_isolation``; A setup and hold in ``make timing``;
       ``read_access`` at every corner.
   * - G9
     - Without the hold gate FIREB is lighter and falls sooner, so every
       word-line pulse is shorter, and under mismatch the code-0 pulse of
       an sf_cold die no longer reaches half supply (as in G4).
     - high
     - FD0 is 0.60/1.20, which lengthens the word line's tail after
       isolation.
     - ``trim_offset`` and ``trim_code0_fails`` at every corner.

7. Review of the read-energy stage
==================================

The landed commit 070e973 was reviewed by runs of the whole macro with its
inputs at chosen times against the rising edge. The review reported H1 to
H5, given below with their fixes and tests. N1 was found by the trim runs
of the H3 and H4 work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - A write after a read or an idle cycle was lost with the inputs at
       the datasheet's setup times. The WE setup had been judged on CLKW,
       which idles high.
     - high
     - ``make timing`` judges every setup and hold on the word written and
       read back, WE and CE with D at its own setup, and the datasheet
       gives the positive write setup of WE and CE (failure note 'A write
       lost at the published WE setup').
     - ``function_tt``: the pattern bench with every input 15 ps earlier
       than its published tt setup, writes after a read and after idle
       cycles carrying new data.
   * - H2
     - CLKW could dip while a write was in progress.
     - medium
     - As G7.
     - ``write_clock_dip_mv`` of the read bench at every corner.
   * - H3
     - The code-0 word-line pulse rested on the input load of the 5.0/10.0
       SAE driver on FIREB, so the driver could not be sized for SAE.
     - medium
     - The word-line end has its own NAND2 on DLY and a designed delay,
       FD0 into a 0.42/0.30 PMOS capacitor, sized at sf_cold. The SAE
       driver is 1.0/7.0 for its 65 fF. FIREB's 1.8/2.0 gate at 0.25 um
       closes isolation later, which shortens the tail after isolation
       (failure note 'The code-0 word-line tail by a designed delay, and
       the SAE driver at its load').
     - ``trim_offset``, ``trim_code0_fails``, ``model_boundary``,
       ``trim_step_min`` and ``trim_ratio`` at every corner; the phases
       deck of ``make timing``.
   * - H4
     - Read energy met its 6 pJ limit by 0.8%.
     - medium
     - The sense nodes cross two periphery rows in place of five, without
       shields, and the SAE driver and FIREB gate are sized to their
       loads. The aim of 5.4 pJ is not reached (README, Results). The
       sense nodes keep about 7 fF of wire in the row scheme of the
       column, and the bitline still swings fully (failure notes 'Long
       sense nodes in the drawn column' and 'Output latch without a
       fight, and the bitline floor').
     - ``read_energy``; ``make energy`` of the final circuits, with the
       record of 070e973 beside it.
   * - N1
     - A die whose sense offset lies within about 2 mV of zero reads at a
       shorter pulse than its neighbours, and the model puts it shorter
       still. Of 24 tt dies drawn with seed 7 on the circuits of 8d727be
       (trim bench), the die of 1.33 mV had a t_min of 233 ps against 285
       to 423 ps on the others, and the model put it at 154 ps, 0.34 t_min
       early. A tt die of -2.03 mV on a column drawing not kept read from
       code 1 up, with the largest step at 1.11 t_min (failure note 'Long
       sense nodes in the drawn column'). On the circuits of 7dcf7ad, with
       the word-line tail of H3, the same draw held every trim row at tt,
       four dies within 0.7 mV of zero included (model_boundary 0.068 and
       trim_step_max 0.695 at most). At ss_cold its three dies within
       0.15 mV of zero had the three largest model errors, 0.075 to 0.100,
       and the die of -0.08 mV missed 0.1 by 0.0005 (t_min 493 ps, model
       444 ps). On those 48 dies the model's window at each die's t_min
       (on_lead + t_min + off_lag) exceeds the window that the die's offset
       and slowest cell need by -2 to 20 ps at tt and -1 to 50 ps at
       ss_cold, with little trend in the offset. The model is short by about
       that much on every die, and a die near zero offset has the shortest
       t_min, so there the same shortfall is the largest fraction of it.
       On the die of -0.08 mV the sense pair at ISO's 50% held -1.6 mV
       for a stored 1 at pulses of 303 to 446 ps and reached +1.5 mV only
       at 492 ps (t_min 493 ps), where the model's line gives 87 mV. The
       bench ramps that set the window's end start with a 20 ps current
       step, unlike the slow start of a read's differential, which was
       suspected. Runs of that die (failure note 'Model boundary early on a
       die of near-zero offset') showed most of the shortfall in the
       characterisation instead: the model gave every cell the median
       turn-on lead, 19.1 ps less than that of the cell that starts last,
       and took the lags over every read, where the search's code-0 reads
       put the window's end 3.9 ps late.
     - high
     - The model's turn-on lead is that of the cell that starts last, and
       the isolation and SAE lags are medians over the pulse sweep's reads,
       whose pulses the model uses. On the same 24 ss_cold dies
       (commit 7bf7659) model_boundary is at most 0.054, signed -0.054 to
       +0.021, and the model's code equals the rule's on every die, against
       three dies one code low before. In the CI run of c6dc087 the 40 dies
       gave 0.043 at most, against 0.064 in that of 0ad6a92. The bench ramps
       are unchanged, and on the die of -0.08 mV the model still lies 3 to
       27 ps below its threshold.
     - ``model_boundary`` of the trim bench at every corner in CI (8 dies);
       the draw ``--samples 24 --seed 7`` at ss_cold on 7bf7659.
       ``tests/test_characterise.py`` checks the latest cell's lead and the
       sweep's lags. The 24-die draw at tt was not run again.
   * - H5
     - The 2-core time of CI was estimated from the 8-core CPU table, and
       the same benches gave 143 and 191 run-minutes in two tables.
     - note
     - CI's time is measured. The final ``.ci/run`` of each stage runs on
       two cores, and its wall time must stay within 100 minutes.
     - The README's 2-core wall time at each landing.
