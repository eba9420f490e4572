Moiret output hold with the clock stopped high
* ------------------------------------------------------------------
* stopped.sp : Q held with the clock stopped high
* ------------------------------------------------------------------

.include $ROOT/spice/moiret_column.spice

* ------------------------------------------------------------------
* Supply and held controls
* ------------------------------------------------------------------
* With the clock stopped high after a read, the control holds SAE, ISO
* and SRB high, precharge off and every word line low. After a write it
* holds SAE and SRB low, ISO high, precharge off, the word line and WEN
* high.
VDD VDD 0 {vdd}

VHIGH high_src 0 {vdd}
VLOW  low_src  0 0

RSAER  high_src SAE_R   1k
RISOR  high_src ISO_R   1k
RPRER  high_src PRE_B_R 1k
RWENR  low_src  WEN_R   1k
RWLR   low_src  WL_R    1k

RSAEW  low_src  SAE_W   1k
RISOW  high_src ISO_W   1k
RPREW  high_src PRE_B_W 1k
RSRBR  high_src SRB_R   1k
RSRBW  low_src  SRB_W   1k
RWENW  high_src WEN_W   1k
RWLW   high_src WL_W    1k

* write data pulls BL low for Q at 1, BLB low for Q at 0
RD1    low_src  D_W1    1k
RD0    high_src D_W0    1k
RDR    low_src  D_R     1k

* ------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------
* Each column starts with the bitline on the side that would turn Q
* over at 0 V and the other at half supply. After a read the pair
* floats and leaks there, after a write the driver holds the low line.
XREAD1 WL_R 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PRE_B_R WEN_R D_R SAE_R ISO_R SRB_R Q_R1 VDD 0 moiret_column
XREAD0 WL_R 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PRE_B_R WEN_R D_R SAE_R ISO_R SRB_R Q_R0 VDD 0 moiret_column
XWRITE1 WL_W 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PRE_B_W WEN_W D_W1 SAE_W ISO_W SRB_W Q_W1 VDD 0 moiret_column
XWRITE0 WL_W 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PRE_B_W WEN_W D_W0 SAE_W ISO_W SRB_W Q_W0 VDD 0 moiret_column

* 10 fF of wire and one flip-flop D pin each
CQR1 Q_R1 0 12f
CQR0 Q_R0 0 12f
CQW1 Q_W1 0 12f
CQW0 Q_W0 0 12f

* The bitline wire comes with the drawn column's extraction.

* ------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------
* read, Q at 1: the sense latch holds SO high
.ic v(xread1.bl)=0 v(xread1.blb)={vdd/2}
.ic v(xread1.so)={vdd} v(xread1.sob)=0
.ic v(xread1.xout.x)={vdd} v(xread1.xout.xb)=0 v(Q_R1)={vdd}

* read, Q at 0
.ic v(xread0.bl)={vdd/2} v(xread0.blb)=0
.ic v(xread0.so)=0 v(xread0.sob)={vdd}
.ic v(xread0.xout.x)=0 v(xread0.xout.xb)={vdd} v(Q_R0)=0

* write of 0 after a read of 1: the reset holds the sense nodes high
.ic v(xwrite1.bl)=0 v(xwrite1.blb)={vdd/2}
.ic v(xwrite1.so)={vdd} v(xwrite1.sob)={vdd}
.ic v(xwrite1.xout.x)={vdd} v(xwrite1.xout.xb)=0 v(Q_W1)={vdd}
.ic v(xwrite1.xcell0.q)=0 v(xwrite1.xcell0.qb)={vdd}

* write of 1 after a read of 0
.ic v(xwrite0.bl)={vdd/2} v(xwrite0.blb)=0
.ic v(xwrite0.so)={vdd} v(xwrite0.sob)={vdd}
.ic v(xwrite0.xout.x)=0 v(xwrite0.xout.xb)={vdd} v(Q_W0)=0
.ic v(xwrite0.xcell0.q)={vdd} v(xwrite0.xcell0.qb)=0

* checkerboard in the other cells
.ic v(xread1.xcell0.q)={vdd} v(xread1.xcell0.qb)=0
.ic v(xread0.xcell0.q)=0     v(xread0.xcell0.qb)={vdd}
.ic v(xread1.xcell1.q)=0      v(xread1.xcell1.qb)={vdd}
.ic v(xread1.xcell2.q)={vdd}  v(xread1.xcell2.qb)=0
.ic v(xread1.xcell3.q)=0      v(xread1.xcell3.qb)={vdd}
.ic v(xread1.xcell4.q)={vdd}  v(xread1.xcell4.qb)=0
.ic v(xread1.xcell5.q)=0      v(xread1.xcell5.qb)={vdd}
.ic v(xread1.xcell6.q)={vdd}  v(xread1.xcell6.qb)=0
.ic v(xread1.xcell7.q)=0      v(xread1.xcell7.qb)={vdd}
.ic v(xread1.xcell8.q)={vdd}  v(xread1.xcell8.qb)=0
.ic v(xread1.xcell9.q)=0      v(xread1.xcell9.qb)={vdd}
.ic v(xread1.xcell10.q)={vdd} v(xread1.xcell10.qb)=0
.ic v(xread1.xcell11.q)=0     v(xread1.xcell11.qb)={vdd}
.ic v(xread1.xcell12.q)={vdd} v(xread1.xcell12.qb)=0
.ic v(xread1.xcell13.q)=0     v(xread1.xcell13.qb)={vdd}
.ic v(xread1.xcell14.q)={vdd} v(xread1.xcell14.qb)=0
.ic v(xread1.xcell15.q)=0     v(xread1.xcell15.qb)={vdd}
.ic v(xread0.xcell1.q)=0      v(xread0.xcell1.qb)={vdd}
.ic v(xread0.xcell2.q)={vdd}  v(xread0.xcell2.qb)=0
.ic v(xread0.xcell3.q)=0      v(xread0.xcell3.qb)={vdd}
.ic v(xread0.xcell4.q)={vdd}  v(xread0.xcell4.qb)=0
.ic v(xread0.xcell5.q)=0      v(xread0.xcell5.qb)={vdd}
.ic v(xread0.xcell6.q)={vdd}  v(xread0.xcell6.qb)=0
.ic v(xread0.xcell7.q)=0      v(xread0.xcell7.qb)={vdd}
.ic v(xread0.xcell8.q)={vdd}  v(xread0.xcell8.qb)=0
.ic v(xread0.xcell9.q)=0      v(xread0.xcell9.qb)={vdd}
.ic v(xread0.xcell10.q)={vdd} v(xread0.xcell10.qb)=0
.ic v(xread0.xcell11.q)=0     v(xread0.xcell11.qb)={vdd}
.ic v(xread0.xcell12.q)={vdd} v(xread0.xcell12.qb)=0
.ic v(xread0.xcell13.q)=0     v(xread0.xcell13.qb)={vdd}
.ic v(xread0.xcell14.q)={vdd} v(xread0.xcell14.qb)=0
.ic v(xread0.xcell15.q)=0     v(xread0.xcell15.qb)={vdd}
.ic v(xwrite1.xcell1.q)=0      v(xwrite1.xcell1.qb)={vdd}
.ic v(xwrite1.xcell2.q)={vdd}  v(xwrite1.xcell2.qb)=0
.ic v(xwrite1.xcell3.q)=0      v(xwrite1.xcell3.qb)={vdd}
.ic v(xwrite1.xcell4.q)={vdd}  v(xwrite1.xcell4.qb)=0
.ic v(xwrite1.xcell5.q)=0      v(xwrite1.xcell5.qb)={vdd}
.ic v(xwrite1.xcell6.q)={vdd}  v(xwrite1.xcell6.qb)=0
.ic v(xwrite1.xcell7.q)=0      v(xwrite1.xcell7.qb)={vdd}
.ic v(xwrite1.xcell8.q)={vdd}  v(xwrite1.xcell8.qb)=0
.ic v(xwrite1.xcell9.q)=0      v(xwrite1.xcell9.qb)={vdd}
.ic v(xwrite1.xcell10.q)={vdd} v(xwrite1.xcell10.qb)=0
.ic v(xwrite1.xcell11.q)=0     v(xwrite1.xcell11.qb)={vdd}
.ic v(xwrite1.xcell12.q)={vdd} v(xwrite1.xcell12.qb)=0
.ic v(xwrite1.xcell13.q)=0     v(xwrite1.xcell13.qb)={vdd}
.ic v(xwrite1.xcell14.q)={vdd} v(xwrite1.xcell14.qb)=0
.ic v(xwrite1.xcell15.q)=0     v(xwrite1.xcell15.qb)={vdd}
.ic v(xwrite0.xcell1.q)=0      v(xwrite0.xcell1.qb)={vdd}
.ic v(xwrite0.xcell2.q)={vdd}  v(xwrite0.xcell2.qb)=0
.ic v(xwrite0.xcell3.q)=0      v(xwrite0.xcell3.qb)={vdd}
.ic v(xwrite0.xcell4.q)={vdd}  v(xwrite0.xcell4.qb)=0
.ic v(xwrite0.xcell5.q)=0      v(xwrite0.xcell5.qb)={vdd}
.ic v(xwrite0.xcell6.q)={vdd}  v(xwrite0.xcell6.qb)=0
.ic v(xwrite0.xcell7.q)=0      v(xwrite0.xcell7.qb)={vdd}
.ic v(xwrite0.xcell8.q)={vdd}  v(xwrite0.xcell8.qb)=0
.ic v(xwrite0.xcell9.q)=0      v(xwrite0.xcell9.qb)={vdd}
.ic v(xwrite0.xcell10.q)={vdd} v(xwrite0.xcell10.qb)=0
.ic v(xwrite0.xcell11.q)=0     v(xwrite0.xcell11.qb)={vdd}
.ic v(xwrite0.xcell12.q)={vdd} v(xwrite0.xcell12.qb)=0
.ic v(xwrite0.xcell13.q)=0     v(xwrite0.xcell13.qb)={vdd}
.ic v(xwrite0.xcell14.q)={vdd} v(xwrite0.xcell14.qb)=0
.ic v(xwrite0.xcell15.q)=0     v(xwrite0.xcell15.qb)={vdd}

* ------------------------------------------------------------------
* Hold check
* ------------------------------------------------------------------
.control
set num_threads=1
save v(VDD) v(Q_R1) v(Q_R0) v(Q_W1) v(Q_W0)
tran 10p 25n

* Q must stay within 10% of its rail for the whole 25 ns.
let supply = v(VDD)[0]
let r1_low = -1
let r0_high = -1
let w1_low = -1
let w0_high = -1
meas tran r1_low  min v(Q_R1) from=0 to=25n
meas tran r0_high max v(Q_R0) from=0 to=25n
meas tran w1_low  min v(Q_W1) from=0 to=25n
meas tran w0_high max v(Q_W0) from=0 to=25n

let held_r1 = r1_low gt 0.9*supply
let held_r0 = (r0_high lt 0.1*supply) & (r0_high ge 0)
let held_w1 = w1_low gt 0.9*supply
let held_w0 = (w0_high lt 0.1*supply) & (w0_high ge 0)
let q_held = held_r1 & held_r0 & held_w1 & held_w0

echo "stopped after read, Q at 1: lowest Q $&r1_low V, held $&held_r1"
echo "stopped after read, Q at 0: highest Q $&r0_high V, held $&held_r0"
echo "stopped after write, Q at 1: lowest Q $&w1_low V, held $&held_w1"
echo "stopped after write, Q at 0: highest Q $&w0_high V, held $&held_w0"
echo "q_held = $&q_held"
.endc

.end
