Moiret read SNM butterflies of 16 bit cells
* ----------------------------------------------------------------------------
* rsnm.sp : read SNM butterflies of 16 bit cells
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies in read condition
* ----------------------------------------------------------------------------

* Bitlines sit on stiff sources at vdd, the hardest case for the read disturb,
* because any sag on a real bitline would ease the pull on the low node.
VDD   vdd   0  {vdd}
VBL   bl    0  {vdd}
VBLB  blb   0  {vdd}
VWL   wlin  0  {vdd}
RWL   wlin  wl 1k

* ----------------------------------------------------------------------------
* Cells under test
* ----------------------------------------------------------------------------

XC0   bl blb wl vdd 0 moiret_bitcell
XC1   bl blb wl vdd 0 moiret_bitcell
XC2   bl blb wl vdd 0 moiret_bitcell
XC3   bl blb wl vdd 0 moiret_bitcell
XC4   bl blb wl vdd 0 moiret_bitcell
XC5   bl blb wl vdd 0 moiret_bitcell
XC6   bl blb wl vdd 0 moiret_bitcell
XC7   bl blb wl vdd 0 moiret_bitcell
XC8   bl blb wl vdd 0 moiret_bitcell
XC9   bl blb wl vdd 0 moiret_bitcell
XC10  bl blb wl vdd 0 moiret_bitcell
XC11  bl blb wl vdd 0 moiret_bitcell
XC12  bl blb wl vdd 0 moiret_bitcell
XC13  bl blb wl vdd 0 moiret_bitcell
XC14  bl blb wl vdd 0 moiret_bitcell
XC15  bl blb wl vdd 0 moiret_bitcell

* ----------------------------------------------------------------------------
* Node forcing
* ----------------------------------------------------------------------------

* VQ reaches each Q and VQB each QB through its own resistor. The control block
* sets a resistor to 1 mOhm to force its node and to 1 TOhm to release it, so
* both halves of a butterfly come from the same instance and mismatch draw.
* The forced node also fixes the cell state, so no .ic is needed.
VQ    qforce   0  0
VQB   qbforce  0  0

RQ0   qforce  xc0.q   1m
RQ1   qforce  xc1.q   1m
RQ2   qforce  xc2.q   1m
RQ3   qforce  xc3.q   1m
RQ4   qforce  xc4.q   1m
RQ5   qforce  xc5.q   1m
RQ6   qforce  xc6.q   1m
RQ7   qforce  xc7.q   1m
RQ8   qforce  xc8.q   1m
RQ9   qforce  xc9.q   1m
RQ10  qforce  xc10.q  1m
RQ11  qforce  xc11.q  1m
RQ12  qforce  xc12.q  1m
RQ13  qforce  xc13.q  1m
RQ14  qforce  xc14.q  1m
RQ15  qforce  xc15.q  1m

RQB0   qbforce  xc0.qb   1T
RQB1   qbforce  xc1.qb   1T
RQB2   qbforce  xc2.qb   1T
RQB3   qbforce  xc3.qb   1T
RQB4   qbforce  xc4.qb   1T
RQB5   qbforce  xc5.qb   1T
RQB6   qbforce  xc6.qb   1T
RQB7   qbforce  xc7.qb   1T
RQB8   qbforce  xc8.qb   1T
RQB9   qbforce  xc9.qb   1T
RQB10  qbforce  xc10.qb  1T
RQB11  qbforce  xc11.qb  1T
RQB12  qbforce  xc12.qb  1T
RQB13  qbforce  xc13.qb  1T
RQB14  qbforce  xc14.qb  1T
RQB15  qbforce  xc15.qb  1T

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set cells = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

* saved nodes
save v(vdd)
foreach n $cells
  save v(xc{$n}.q) v(xc{$n}.qb)
end

* a vector dies with its plot, so the sweep end is kept as a variable
op
let supply = v(vdd)
set top = "$&supply"

* curve A: Q swept, QB read
dc VQ 0 $top 1m
foreach n $cells
  wrdata cell{$n}_qsweep.txt v(xc{$n}.q) v(xc{$n}.qb)
end

* curve B: QB swept, Q read
foreach n $cells
  alter RQ{$n} 1T
  alter RQB{$n} 1m
end
dc VQB 0 $top 1m
foreach n $cells
  wrdata cell{$n}_qbsweep.txt v(xc{$n}.qb) v(xc{$n}.q)
end
.endc

.end
