.. ----------------------------------------------------------------------------
.. trim_procedure.rst : production trim of the read pulse
.. ----------------------------------------------------------------------------

================================
Moiret production trim procedure
================================

Each die carries its own 4-bit read-pulse code, found once at wafer test by the
trim search moiret_trim and blown into a fuse bank. The search runs on the
die's own macro through its test mode, so the code answers for that die's
cells, sense amplifiers and delay line together. The fused code then drives
TRIM for the life of the part.

1. Test condition
=================

The search runs at the condition below. The clock is the macro's own, and the
search drives every macro input itself, so no tester pattern is needed beyond
reset, test, start and the clock.

=================  ==========================================
Quantity           Value
=================  ==========================================
Supply             1.80 V
Temperature        27 C
Clock              8 ns period, 50% duty
Reset              rst_n low for at least one clock period
Mode               test high for the whole search
=================  ==========================================

2. Sequence
===========

After reset the code register holds 15. A one-cycle pulse on start begins the
search at code 15. At each code the search writes the checkerboard (word w,
bit b holds (w + b) mod 2) to words 0 to 15, reads them in order, writes the
inverse and reads it from word 15 down to 0, so every read moves every Q bit.
Each Q is registered on the clock edge after its read and compared one cycle
later, which adds three cycles after the last read. A code therefore takes 67
cycles. At the first code f with a wrong bit the search ends, sets f + 2 and
raises done.

The search tries codes 15 down to f, so it takes 67 (16 - f) cycles. The
table below gives the usual cases at the test clock.

==========================  ===============  ======  ==========
Case                        Codes tried      Cycles  Time
==========================  ===============  ======  ==========
f = 0 (every die so far)    16               1072    8.58 us
f = 5                       11               737     5.90 us
code 15 fails               1                67      0.54 us
==========================  ===============  ======  ==========

3. Result and fail flag
=======================

The outputs code, done and fail are read once done is high. The search keeps
code 15 and raises fail when code 15 itself fails or when f is 14 or 15,
because no code two steps above the failing one exists. It keeps code 1 and
raises fail when no code fails down to 0, because the die then shows no window
between a failing and a passing pulse. A die with fail high is rejected.
Neither case was met on any simulated die: every die of the trim bench fails at
code 0 and passes at code 1 or 2 (trim_code0_fails in the README).

4. Fuse load
============

The code from step 3 is blown into the 4-bit fuse bank. In the application
rst_n resets the register to 15, the longest pulse, which reads every die but
is the slowest. The fuse bank drives code_load and a pulse on load copies it
into the register, which then drives TRIM. Test stays low in the application,
and moiret_trim passes CE, WE, A and D through to the macro.

5. Guard codes
==============

A code found at the test condition must still read every cell at 1.62 to
1.98 V and -40 to 125 C. The design's budget asks the pulse of the fused code
to stay at 1.1 or more times the shortest passing pulse of the same die at
every end of those ranges. Two runs outside CI read trim dies at the code that
the search's rule chose on their transistors at 1.8 V and 27 C, with all 32
cases of the extracted column, at the four corners of the supply and
temperature ranges on the die's own process. The table below gives the
smallest ratio of each process and the conditions where it fell.

=========  ====  ===============  ====================================  ===========
Process    Dies  Smallest ratio   Where                                  Bit errors
=========  ====  ===============  ====================================  ===========
tt         8     1.34             1.62 V, -40 C                          0
ss         2     1.23             1.62 V, -40 C                          0
ff         2     1.37             1.98 V, -40 C                          0
sf         2     1.23             1.62 V, -40 C                          0
fs         2     1.35             1.62 V, -40 C                          0
=========  ====  ===============  ====================================  ===========

Every die comes from one ``make crossings`` run on commit 7dcf7ad (the
crossings record, section 'Fused code on each die'), and the slow, fast and
skewed ones are also in the fused-code record. Every die met the budget with
at least 0.13 to spare, so no guard code is added: the code that the search
finds at the test condition is fused as it is. The delay line's ramp is charged by a PMOS and an NMOS path, so the pulse
follows the cell's read current across supply and temperature. The slow, fast
and skewed processes were read on two dies each, so their smallest ratios rest
on fewer dies than the typical one.
