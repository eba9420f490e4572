Moiret input setup and hold against CLK
* ------------------------------------------------------------------------
* timing.sp : setup and hold of A, D, WE and CE
* ------------------------------------------------------------------------

.include $ROOT/spice/moiret_decoder.spice
.include $ROOT/spice/moiret_wldriver.spice
.include $ROOT/spice/moiret_control.spice

* ------------------------------------------------------------------------
* Supply and bench sources
* ------------------------------------------------------------------------

* register contents at the start of a trial, set by alterparam and reset
.param    a_start   = 7
.param    ce_start  = 1
.param    we_start  = 1
.param    d_start   = 0
.param    we_pin    = 1
.param    a0_start  = {a_start - 2*floor(a_start/2)}
.param    a1_start  = {floor(a_start/2) - 2*floor(a_start/4)}
.param    a2_start  = {floor(a_start/4) - 2*floor(a_start/8)}
.param    a3_start  = {floor(a_start/8)}

.csparam  supply     = {vdd}
.csparam  clock_edge = 1.5e-9

VDD       vdd       0          {vdd}

* clock rises once, at 1.5 ns at the source, and stays high
VCLK      clk_src   0          PWL(0 0 1.45n 0 1.55n {vdd})
RCLK      clk_src   clk        1k

* pins, each rewritten by alter in every trial
VA0       a0_src    0          PWL(0 0 1n 0)
VA1       a1_src    0          PWL(0 0 1n 0)
VA2       a2_src    0          PWL(0 0 1n 0)
VA3       a3_src    0          PWL(0 0 1n 0)
VCE       ce_src    0          PWL(0 0 1n 0)
VWE       we_src    0          PWL(0 0 1n 0)
VD0       d0_src    0          PWL(0 0 1n 0)
RA0       a0_src    a0         1k
RA1       a1_src    a1         1k
RA2       a2_src    a2         1k
RA3       a3_src    a3         1k
RCE       ce_src    ce         1k
RWE       we_src    we         1k
RD0       d0_src    d0         1k

* trim code 0, the shortest pulse, so that a read fires SAE early
VTRIM     trim_src  0          0
RT0       trim_src  t0         1k
RT1       trim_src  t1         1k
RT2       trim_src  t2         1k
RT3       trim_src  t3         1k

* ------------------------------------------------------------------------
* Control, delay line and registers
* ------------------------------------------------------------------------

XCTRL     clk we ceq weq set dly clki ckn clkw pre_b wlen sae iso wen srb vdd 0 moiret_control
XDELAY    start t0 t1 t2 t3 set dly vdd 0 moiret_delayline

* control wires as in moiret_macro
CCLKI     clki      0          9f
CCLKW     clkw      0          7f
CPRE_B    pre_b     0          2f
CWLEN     wlen      0          9f
CSAE      sae       0          2f
CISO      iso       0          2f
CSRB      srb       0          2f
CWEN      wen       0          2f

XREGCE    ce        clki 0 ceq  ceqb  vdd 0 moiret_dff
XREGWE    we        clki 0 weq  weqb  vdd 0 moiret_dff
XREGA0    a0        clki 0 aq0  aqb0  vdd 0 moiret_dff
XREGA1    a1        clki 0 aq1  aqb1  vdd 0 moiret_dff
XREGA2    a2        clki 0 aq2  aqb2  vdd 0 moiret_dff
XREGA3    a3        clki 0 aq3  aqb3  vdd 0 moiret_dff
XREGD0    d0        clkw 0 dq0  dqb0  vdd 0 moiret_dff
XREGREP   0         clki ckn repq rep vdd 0 moiret_dff

* The other 15 data registers hold their data, so only their clock pins
* (local clock inverter 0.42/0.84) are placed, lumped in one pair.
XLCKN     0         clkw       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XLCKP     vdd       clkw       vdd   vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 as=3.654 ad=3.654 ps=25.78 pd=25.78

* ------------------------------------------------------------------------
* Decoder and rows
* ------------------------------------------------------------------------

XDEC      aq3 aqb3 aq2 aqb2 aq1 aqb1 aq0 aqb0 rep
+         row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+         start vdd 0 moiret_decoder

* Each word line carries the 2 fF wire to the first column and the word-line
* wire of 16 drawn columns (1.7 fF each), with their 32 pass gates lumped as
* in trim.sp: one device that conducts as in a read and one with both ends high.
XWLD0     row0      wlen       wl0   vdd 0 moiret_wldriver
CWL0      wl0       0          29f
XPGL0     vdd       wl0        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH0     vdd       wl0        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD1     row1      wlen       wl1   vdd 0 moiret_wldriver
CWL1      wl1       0          29f
XPGL1     vdd       wl1        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH1     vdd       wl1        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD2     row2      wlen       wl2   vdd 0 moiret_wldriver
CWL2      wl2       0          29f
XPGL2     vdd       wl2        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH2     vdd       wl2        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD3     row3      wlen       wl3   vdd 0 moiret_wldriver
CWL3      wl3       0          29f
XPGL3     vdd       wl3        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH3     vdd       wl3        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD4     row4      wlen       wl4   vdd 0 moiret_wldriver
CWL4      wl4       0          29f
XPGL4     vdd       wl4        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH4     vdd       wl4        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD5     row5      wlen       wl5   vdd 0 moiret_wldriver
CWL5      wl5       0          29f
XPGL5     vdd       wl5        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH5     vdd       wl5        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD6     row6      wlen       wl6   vdd 0 moiret_wldriver
CWL6      wl6       0          29f
XPGL6     vdd       wl6        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH6     vdd       wl6        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD7     row7      wlen       wl7   vdd 0 moiret_wldriver
CWL7      wl7       0          29f
XPGL7     vdd       wl7        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH7     vdd       wl7        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD8     row8      wlen       wl8   vdd 0 moiret_wldriver
CWL8      wl8       0          29f
XPGL8     vdd       wl8        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH8     vdd       wl8        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD9     row9      wlen       wl9   vdd 0 moiret_wldriver
CWL9      wl9       0          29f
XPGL9     vdd       wl9        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH9     vdd       wl9        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD10    row10     wlen       wl10  vdd 0 moiret_wldriver
CWL10     wl10      0          29f
XPGL10    vdd       wl10       0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH10    vdd       wl10       vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD11    row11     wlen       wl11  vdd 0 moiret_wldriver
CWL11     wl11      0          29f
XPGL11    vdd       wl11       0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH11    vdd       wl11       vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD12    row12     wlen       wl12  vdd 0 moiret_wldriver
CWL12     wl12      0          29f
XPGL12    vdd       wl12       0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH12    vdd       wl12       vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD13    row13     wlen       wl13  vdd 0 moiret_wldriver
CWL13     wl13      0          29f
XPGL13    vdd       wl13       0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH13    vdd       wl13       vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD14    row14     wlen       wl14  vdd 0 moiret_wldriver
CWL14     wl14      0          29f
XPGL14    vdd       wl14       0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH14    vdd       wl14       vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XWLD15    row15     wlen       wl15  vdd 0 moiret_wldriver
CWL15     wl15      0          29f
XPGL15    vdd       wl15       0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XPGH15    vdd       wl15       vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02

* ------------------------------------------------------------------------
* Column loads
* ------------------------------------------------------------------------

* The 16 columns on the control nets: their gates lumped in one device
* each, with their wire as the drawn column extracts it (trim.sp scaled
* from 15 columns to 16).
XLSAE     0         sae        0     0   sky130_fd_pr__nfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.6 pd=64.6
CLSAE     sae       0          18f
XLISO     vdd       iso        vdd   vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.6 pd=64.6
CLISO     iso       0          27f
XLPRE     vdd       pre_b      vdd   vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 as=7.80 ad=7.80 ps=54.4 pd=54.4
CLPRE     pre_b     0          27f
XLSRB     vdd       srb        vdd   vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 as=5.85 ad=5.85 ps=40.9 pd=40.9
CLSRB     srb       0          34f
XLWEN     0         wen        0     0   sky130_fd_pr__nfet_01v8 w=48 l=0.15 as=13.92 ad=13.92 ps=96.6 pd=96.6
CLWEN     wen       0          28f

* data register 0 drives the D pin of its column's write driver, which is
* held off, because WEN is loaded by the lump above
XWD0      vdd vdd dq0 0 vdd 0 moiret_writedriver

* ------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------

* The slave of every register is a closed loop while the clock is low, so
* one node of each starts defined (Q is the inverse of S1). The clock-gate
* latch is open while the clock is low and starts at its pin.
.ic v(xrega0.s1)={vdd*(1 - a0_start)}
.ic v(xrega1.s1)={vdd*(1 - a1_start)}
.ic v(xrega2.s1)={vdd*(1 - a2_start)}
.ic v(xrega3.s1)={vdd*(1 - a3_start)}
.ic v(xregce.s1)={vdd*(1 - ce_start)}
.ic v(xregwe.s1)={vdd*(1 - we_start)}
.ic v(xregd0.s1)={vdd*(1 - d_start)}
.ic v(xregrep.s1)=0
.ic v(xctrl.wel)={vdd*we_pin}

.options klu noinit

* ------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------

* Pass criterion. A trial captures right when the register output is
* within 10% of the supply of the expected level from the moment START
* rises through half supply (WEN for the data registers) to the end of the
* trial, and the macro acts on it:
*   A   write to word 7 or 8: that word line rises above 90% of the supply
*       and every other word line stays below 0.2 V
*   D   write: the register output alone, as the write driver reads it
*       only while WEN is high
*   WE  write: WEN and CLKW above 90%, SAE below 0.2 V; read: SAE above
*       90%, WEN below 0.2 V (CLKW is held high outside writes, and a
*       capture by the data registers in a read changes nothing)
*   CE  read: WLEN above half supply and SAE above 90%; idle: WLEN, SAE
*       and WEN below 0.2 V
* The expected level is the new one for setup and the old one for hold,
* and each register starts holding the other level, so its output must
* move. Setup is the clock pin's rising edge minus the data pin's edge,
* hold the data pin's edge minus the clock pin's, both at half supply, at
* the latest (setup) or earliest (hold) passing data edge. A is bisected
* with all four bits changing (word 7 to 8 and back), the others rising
* and falling.

.control
set num_threads=1

* ------------------------------------------------------------------------
* State
* ------------------------------------------------------------------------

* Every vector is made before the first transient, so that it lives in
* the const plot and outlasts the plot of each trial.
let vdd         = supply
let half        = vdd/2
let high_level  = 0.9*vdd
let band        = 0.1*vdd
let quiet       = 0.2
let clock_at    = clock_edge
let stop        = clock_edge + 3.5e-9
let late        = stop - 0.3e-9
let early       = 1.2e-9
let after       = -1.0e-9
let resolution  = 5e-12
let ramp        = 50e-12

let test        = 0
let group       = 0
let direction   = 0
let kind        = 0
let old         = 0
let new         = 0
let expected    = 0
let held        = 0
let a_value     = 5
let ce_value    = 1
let we_value    = 1
let d_value     = 0
let a_old       = 5
let a_new       = 5
let ce_old      = 1
let ce_new      = 1
let we_old      = 1
let we_new      = 1
let d_old       = 0
let d_new       = 0
let level_old   = 0
let level_new   = 0
let bit         = 0
let k           = 0

let step        = 0
let x           = 0
let x_pass      = 0
let x_fail      = 0
let pin_margin  = 0
let pass_margin = 0
let t_data      = 0
let t_low_edge  = 0
let t_high_edge = 0
let ok          = 0
let peak        = 0
let t_window    = 0
let error       = 0
let target      = 0
let row         = 0
let trials      = 0
let points      = 0
let results     = vector(16)*0
let worst       = 0

* ------------------------------------------------------------------------
* Tests
* ------------------------------------------------------------------------

* test = 4*group + 2*kind + direction; group 0 A, 1 D, 2 WE, 3 CE;
* kind 0 setup, 1 hold; direction 0 rise (A 7 to 8), 1 fall (A 8 to 7)
while test < 16
  let group = floor(test/4)
  let kind = floor(test/2) - 2*floor(test/4)
  let direction = test - 2*floor(test/2)

  * levels before and after the data edge
  if group = 0
    let old = 7 + direction
    let new = 15 - old
  else
    let old = direction
    let new = 1 - old
  end
  if kind = 0
    let expected = new
    let held = old
  else
    let expected = old
    let held = new
  end

  * static levels of the other pins
  let a_old = 5
  let a_new = 5
  let ce_old = 1
  let ce_new = 1
  let we_old = 1
  let we_new = 1
  let d_old = 0
  let d_new = 0
  if group = 0
    let a_old = old
    let a_new = new
  end
  if group = 1
    let d_old = old
    let d_new = new
  end
  if group = 2
    let we_old = old
    let we_new = new
  end
  if group = 3
    let we_old = 0
    let we_new = 0
    let ce_old = old
    let ce_new = new
  end

  * register contents at the start
  let a_value = 5
  let ce_value = ce_old
  let we_value = we_old
  let d_value = 0
  if group = 0
    let a_value = held
  end
  if group = 1
    let d_value = held
  end
  if group = 2
    let we_value = held
  end
  if group = 3
    let ce_value = held
  end
  alterparam a_start = $&a_value
  alterparam ce_start = $&ce_value
  alterparam we_start = $&we_value
  alterparam d_start = $&d_value
  alterparam we_pin = $&we_old
  reset

  * --- bisection: step 0 the pass side, step 1 the fail side -----------
  let x_pass = early
  let x_fail = after
  let step = 0
  while step < 2 or x_pass - x_fail > resolution
    if step = 0
      let x = x_pass
    end
    if step = 1
      let x = x_fail
    end
    if step > 1
      let x = (x_pass + x_fail)/2
    end
    if kind = 0
      let t_data = clock_at - x
    else
      let t_data = clock_at + x
    end
    let t_low_edge = t_data - ramp
    let t_high_edge = t_data + ramp

    * pin waveforms
    let level_old = vdd*(a_old - 2*floor(a_old/2))
    let level_new = vdd*(a_new - 2*floor(a_new/2))
    alter @va0[pwl] = [ 0 $&level_old $&t_low_edge $&level_old $&t_high_edge $&level_new ]
    let level_old = vdd*(floor(a_old/2) - 2*floor(a_old/4))
    let level_new = vdd*(floor(a_new/2) - 2*floor(a_new/4))
    alter @va1[pwl] = [ 0 $&level_old $&t_low_edge $&level_old $&t_high_edge $&level_new ]
    let level_old = vdd*(floor(a_old/4) - 2*floor(a_old/8))
    let level_new = vdd*(floor(a_new/4) - 2*floor(a_new/8))
    alter @va2[pwl] = [ 0 $&level_old $&t_low_edge $&level_old $&t_high_edge $&level_new ]
    let level_old = vdd*floor(a_old/8)
    let level_new = vdd*floor(a_new/8)
    alter @va3[pwl] = [ 0 $&level_old $&t_low_edge $&level_old $&t_high_edge $&level_new ]
    let level_old = vdd*ce_old
    let level_new = vdd*ce_new
    alter @vce[pwl] = [ 0 $&level_old $&t_low_edge $&level_old $&t_high_edge $&level_new ]
    let level_old = vdd*we_old
    let level_new = vdd*we_new
    alter @vwe[pwl] = [ 0 $&level_old $&t_low_edge $&level_old $&t_high_edge $&level_new ]
    let level_old = vdd*d_old
    let level_new = vdd*d_new
    alter @vd0[pwl] = [ 0 $&level_old $&t_low_edge $&level_old $&t_high_edge $&level_new ]

    * --- trial ---------------------------------------------------------
    delete all
    save v(clk) v(a0) v(d0) v(we) v(ce) v(start) v(wen) v(sae) v(wlen) v(clkw)
    + v(aq0) v(aq1) v(aq2) v(aq3) v(dq0) v(weq) v(ceq)
    + v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
    + v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
    let points = 0
    tran 50p $&stop
    let points = length(time)
    if points < 2
      echo "timing: the transient failed, test $&test, step $&step"
      quit 1
    end
    let trials = trials + 1

    * window start: START, or WEN for the data registers
    let peak = vecmax(v(start))
    if peak < half
      echo "timing: START did not rise, test $&test, step $&step"
      quit 1
    end
    meas tran t_start_m when v(start)=half rise=1
    let t_window = t_start_m
    if group = 1
      let peak = vecmax(v(wen))
      if peak < half
        echo "timing: WEN did not rise in a write, test $&test, step $&step"
        quit 1
      end
      meas tran t_window_m when v(wen)=half rise=1
      let t_window = t_window_m
    end
    if t_window > late
      echo "timing: the window starts too late for the trial, test $&test, step $&step"
      quit 1
    end

    * register outputs from the window start
    let ok = 1
    if group = 0
      let target = vdd*(expected - 2*floor(expected/2))
      let error = vecmax(abs(v(aq0) - target)*(time ge t_window))
      if error > band
        let ok = 0
      end
      let target = vdd*(floor(expected/2) - 2*floor(expected/4))
      let error = vecmax(abs(v(aq1) - target)*(time ge t_window))
      if error > band
        let ok = 0
      end
      let target = vdd*(floor(expected/4) - 2*floor(expected/8))
      let error = vecmax(abs(v(aq2) - target)*(time ge t_window))
      if error > band
        let ok = 0
      end
      let target = vdd*floor(expected/8)
      let error = vecmax(abs(v(aq3) - target)*(time ge t_window))
      if error > band
        let ok = 0
      end
    end
    let target = vdd*expected
    if group = 1
      let error = vecmax(abs(v(dq0) - target)*(time ge t_window))
      if error > band
        let ok = 0
      end
    end
    if group = 2
      let error = vecmax(abs(v(weq) - target)*(time ge t_window))
      if error > band
        let ok = 0
      end
    end
    if group = 3
      let error = vecmax(abs(v(ceq) - target)*(time ge t_window))
      if error > band
        let ok = 0
      end
    end

    * the macro acts on the captured value
    if group = 0
      let row = expected
      let peak = vecmax(v(wl$&row))
      if peak < high_level
        let ok = 0
      end
      let k = 0
      while k < 16
        if k <> row
          let peak = vecmax(v(wl$&k))
          if peak > quiet
            let ok = 0
          end
        end
        let k = k + 1
      end
    end
    if group = 2
      if expected = 1
        if vecmax(v(wen)) < high_level or vecmax(v(clkw)) < high_level or vecmax(v(sae)) > quiet
          let ok = 0
        end
      else
        if vecmax(v(sae)) < high_level or vecmax(v(wen)) > quiet
          let ok = 0
        end
      end
    end
    if group = 3
      if expected = 1
        if vecmax(v(wlen)) < half or vecmax(v(sae)) < high_level
          let ok = 0
        end
      else
        if vecmax(v(wlen)) > quiet or vecmax(v(sae)) > quiet or vecmax(v(wen)) > quiet
          let ok = 0
        end
      end
    end

    * margin at the pins
    meas tran t_clock_m when v(clk)=half rise=1
    if group = 0
      meas tran t_pin_m when v(a0)=half cross=1
    end
    if group = 1
      meas tran t_pin_m when v(d0)=half cross=1
    end
    if group = 2
      meas tran t_pin_m when v(we)=half cross=1
    end
    if group = 3
      meas tran t_pin_m when v(ce)=half cross=1
    end
    if kind = 0
      let pin_margin = t_clock_m - t_pin_m
    else
      let pin_margin = t_pin_m - t_clock_m
    end
    destroy all

    * --- update ----------------------------------------------------------
    if step = 0 and ok = 0
      echo "timing: test $&test fails with the data edge $&x s from the clock on the passing side"
      quit 1
    end
    if step = 1 and ok = 1
      echo "timing: test $&test passes with the data edge $&x s from the clock on the failing side"
      quit 1
    end
    if step <> 1 and ok = 1
      let x_pass = x
      let pass_margin = pin_margin
    end
    if step > 1 and ok = 0
      let x_fail = x
    end
    let step = step + 1
  end

  let results[test] = pass_margin*1e12
  let test = test + 1
end

* ------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------

* each direction, then the larger of the two for each input and kind
let k = results[0]
echo "a_setup_7to8_ps = $&k"
let k = results[1]
echo "a_setup_8to7_ps = $&k"
let k = results[2]
echo "a_hold_7to8_ps = $&k"
let k = results[3]
echo "a_hold_8to7_ps = $&k"
let k = results[4]
echo "d_setup_rise_ps = $&k"
let k = results[5]
echo "d_setup_fall_ps = $&k"
let k = results[6]
echo "d_hold_rise_ps = $&k"
let k = results[7]
echo "d_hold_fall_ps = $&k"
let k = results[8]
echo "we_setup_rise_ps = $&k"
let k = results[9]
echo "we_setup_fall_ps = $&k"
let k = results[10]
echo "we_hold_rise_ps = $&k"
let k = results[11]
echo "we_hold_fall_ps = $&k"
let k = results[12]
echo "ce_setup_rise_ps = $&k"
let k = results[13]
echo "ce_setup_fall_ps = $&k"
let k = results[14]
echo "ce_hold_rise_ps = $&k"
let k = results[15]
echo "ce_hold_fall_ps = $&k"

let worst = vecmax(results[0,1])
echo "a_setup_ps = $&worst"
let worst = vecmax(results[2,3])
echo "a_hold_ps = $&worst"
let worst = vecmax(results[4,5])
echo "d_setup_ps = $&worst"
let worst = vecmax(results[6,7])
echo "d_hold_ps = $&worst"
let worst = vecmax(results[8,9])
echo "we_setup_ps = $&worst"
let worst = vecmax(results[10,11])
echo "we_hold_ps = $&worst"
let worst = vecmax(results[12,13])
echo "ce_setup_ps = $&worst"
let worst = vecmax(results[14,15])
echo "ce_hold_ps = $&worst"
echo "trials = $&trials"

.endc

.end
