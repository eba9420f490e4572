Moiret whole-macro checkerboard, idle cycles and closing write and read
* ------------------------------------------------------------------
* pattern.sp : whole-macro test pattern at one trim code
* ------------------------------------------------------------------

.include $ROOT/spice/moiret_decoder.spice
.include $ROOT/spice/moiret_wldriver.spice
.include $ROOT/spice/moiret_control.spice
.include $ROOT/spice/moiret_column.spice
.include $ROOT/spice/moiret_macro.spice
.include $ROOT/benches/pattern_stimulus.sp

* supply and trim, the reset code unless the read bench sets it
.param trim0=1 trim1=1 trim2=1 trim3=1
VDD vdd 0 {vdd}
VT0 t0_src 0 {vdd*trim0}
VT1 t1_src 0 {vdd*trim1}
VT2 t2_src 0 {vdd*trim2}
VT3 t3_src 0 {vdd*trim3}
RT0 t0_src t0 1k
RT1 t1_src t1 1k
RT2 t2_src t2 1k
RT3 t3_src t3 1k

XMACRO clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 t3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 moiret_macro

* defined start
.include $ROOT/benches/pattern_ic.sp

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) i(vdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3)
+ v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7)
+ v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11)
+ v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
+ v(xmacro.start) v(xmacro.wlen) v(xmacro.dly) v(xmacro.sae) v(xmacro.clkw)
+ v(xmacro.xcol0.bl) v(xmacro.xcol0.blb) v(xmacro.xcol7.bl) v(xmacro.xcol7.blb)
+ v(xmacro.xcol15.bl) v(xmacro.xcol15.blb)
tran 0.1n $&pattern_stop
wrdata pattern.txt v(clk) i(vdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3)
+ v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7)
+ v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11)
+ v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
+ v(xmacro.start) v(xmacro.wlen) v(xmacro.dly) v(xmacro.sae) v(xmacro.clkw)
+ v(xmacro.xcol0.bl) v(xmacro.xcol0.blb) v(xmacro.xcol7.bl) v(xmacro.xcol7.blb)
+ v(xmacro.xcol15.bl) v(xmacro.xcol15.blb)
.endc

.end
