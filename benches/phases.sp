Moiret shortest clock low and high phases
* ------------------------------------------------------------------------
* phases.sp : shortest clock low and high phases
* ------------------------------------------------------------------------

.include $ROOT/spice/moiret_decoder.spice
.include $ROOT/spice/moiret_wldriver.spice
.include $ROOT/spice/moiret_control.spice
.include $ROOT/spice/moiret_column.spice

* ------------------------------------------------------------------------
* Supply and bench sources
* ------------------------------------------------------------------------

* stored checkerboard: word w holds w % 2 in this column
.param    pattern  = 0

* first word read, and the output latch at the start (the inverse of that
* word), set by alterparam and reset
.param    a_start  = 7
.param    q_start  = 0
.param    a0_start = {a_start - 2*floor(a_start/2)}
.param    a1_start = {floor(a_start/2) - 2*floor(a_start/4)}
.param    a2_start = {floor(a_start/4) - 2*floor(a_start/8)}
.param    a3_start = {floor(a_start/8)}

.csparam  supply   = {vdd}

VDD       vdd       0          {vdd}

* clock and address, rewritten by alter in every trial
VCLK      clk_src   0          PWL(0 0 1n 0)
RCLK      clk_src   clk        1k
VA0       a0_src    0          PWL(0 0 1n 0)
VA1       a1_src    0          PWL(0 0 1n 0)
VA2       a2_src    0          PWL(0 0 1n 0)
VA3       a3_src    0          PWL(0 0 1n 0)
RA0       a0_src    a0         1k
RA1       a1_src    a1         1k
RA2       a2_src    a2         1k
RA3       a3_src    a3         1k

* reads only
VCE       ce_src    0          {vdd}
RCE       ce_src    ce         1k
VWE       we_src    0          0
RWE       we_src    we         1k
VD        d_src     0          0
RD        d_src     d          1k

* trim code 15, the reset code
VTRIM     trim_src  0          {vdd}
RT0       trim_src  t0         1k
RT1       trim_src  t1         1k
RT2       trim_src  t2         1k
RT3       trim_src  t3         1k

* ------------------------------------------------------------------------
* Control, delay line and registers
* ------------------------------------------------------------------------

XCTRL     clk we ce ceq weq set dly clki ckn clkw pre_b wlen sae iso wen srb vdd 0 moiret_control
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
XREGREP   0         clki ckn repq rep vdd 0 moiret_dff

* The data registers are not clocked in a read, so only their 16 clock
* pins (local clock inverter 0.42/0.84) are placed, lumped in one pair.
XLCKN     0         clkw       0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
XLCKP     vdd       clkw       vdd   vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 as=3.898 ad=3.898 ps=27.46 pd=27.46

* ------------------------------------------------------------------------
* Decoder, rows and column
* ------------------------------------------------------------------------

XDEC      aq3 aqb3 aq2 aqb2 aq1 aqb1 aq0 aqb0 rep
+         row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+         start vdd 0 moiret_decoder

* Word-line loads as in trim.sp: the 2 fF wire to the first column, the
* word-line wire of the other 15 drawn columns and their pass gates lumped
* in two devices.
XWLD0     row0      wlen       wl0   vdd 0 moiret_wldriver
CWL0      wl0       0          27f
XPGL0     vdd       wl0        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH0     vdd       wl0        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD1     row1      wlen       wl1   vdd 0 moiret_wldriver
CWL1      wl1       0          27f
XPGL1     vdd       wl1        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH1     vdd       wl1        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD2     row2      wlen       wl2   vdd 0 moiret_wldriver
CWL2      wl2       0          27f
XPGL2     vdd       wl2        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH2     vdd       wl2        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD3     row3      wlen       wl3   vdd 0 moiret_wldriver
CWL3      wl3       0          27f
XPGL3     vdd       wl3        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH3     vdd       wl3        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD4     row4      wlen       wl4   vdd 0 moiret_wldriver
CWL4      wl4       0          27f
XPGL4     vdd       wl4        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH4     vdd       wl4        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD5     row5      wlen       wl5   vdd 0 moiret_wldriver
CWL5      wl5       0          27f
XPGL5     vdd       wl5        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH5     vdd       wl5        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD6     row6      wlen       wl6   vdd 0 moiret_wldriver
CWL6      wl6       0          27f
XPGL6     vdd       wl6        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH6     vdd       wl6        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD7     row7      wlen       wl7   vdd 0 moiret_wldriver
CWL7      wl7       0          27f
XPGL7     vdd       wl7        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH7     vdd       wl7        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD8     row8      wlen       wl8   vdd 0 moiret_wldriver
CWL8      wl8       0          27f
XPGL8     vdd       wl8        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH8     vdd       wl8        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD9     row9      wlen       wl9   vdd 0 moiret_wldriver
CWL9      wl9       0          27f
XPGL9     vdd       wl9        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH9     vdd       wl9        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD10    row10     wlen       wl10  vdd 0 moiret_wldriver
CWL10     wl10      0          27f
XPGL10    vdd       wl10       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH10    vdd       wl10       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD11    row11     wlen       wl11  vdd 0 moiret_wldriver
CWL11     wl11      0          27f
XPGL11    vdd       wl11       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH11    vdd       wl11       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD12    row12     wlen       wl12  vdd 0 moiret_wldriver
CWL12     wl12      0          27f
XPGL12    vdd       wl12       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH12    vdd       wl12       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD13    row13     wlen       wl13  vdd 0 moiret_wldriver
CWL13     wl13      0          27f
XPGL13    vdd       wl13       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH13    vdd       wl13       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD14    row14     wlen       wl14  vdd 0 moiret_wldriver
CWL14     wl14      0          27f
XPGL14    vdd       wl14       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH14    vdd       wl14       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD15    row15     wlen       wl15  vdd 0 moiret_wldriver
CWL15     wl15      0          27f
XPGL15    vdd       wl15       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH15    vdd       wl15       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18

XCOL      wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+         pre_b wen d sae iso srb q vdd 0 moiret_column
CQ        q         0          12f

* the other 15 columns on the control nets, as in trim.sp
XLSAE     0         sae        0     0   sky130_fd_pr__nfet_01v8 w=30 l=0.15 as=8.70 ad=8.70 ps=60.6 pd=60.6
CLSAE     sae       0          17f
XLISO     vdd       iso        vdd   vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.6 pd=60.6
CLISO     iso       0          25f
XLPRE     vdd       pre_b      vdd   vdd sky130_fd_pr__pfet_01v8 w=25.20 l=0.15 as=7.31 ad=7.31 ps=51.0 pd=51.0
CLPRE     pre_b     0          26f
XLSRB     vdd       srb        vdd   vdd sky130_fd_pr__pfet_01v8 w=18.9 l=0.15 as=5.48 ad=5.48 ps=38.4 pd=38.4
CLSRB     srb       0          32f
XLWEN     0         wen        0     0   sky130_fd_pr__nfet_01v8 w=45 l=0.15 as=13.1 ad=13.1 ps=90.6 pd=90.6
CLWEN     wen       0          27f

* ------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------

.ic v(xcol.xcell0.q)={vdd*(pattern)}
.ic v(xcol.xcell1.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell2.q)={vdd*(pattern)}
.ic v(xcol.xcell3.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell4.q)={vdd*(pattern)}
.ic v(xcol.xcell5.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell6.q)={vdd*(pattern)}
.ic v(xcol.xcell7.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell8.q)={vdd*(pattern)}
.ic v(xcol.xcell9.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell10.q)={vdd*(pattern)}
.ic v(xcol.xcell11.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell12.q)={vdd*(pattern)}
.ic v(xcol.xcell13.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell14.q)={vdd*(pattern)}
.ic v(xcol.xcell15.q)={vdd*(1 - pattern)}

* One node of each closed loop starts defined: the output latch, the
* register slaves (Q is the inverse of S1) and the clock-gate latch.
.ic v(xcol.xout.x)={vdd*q_start}
.ic v(xrega0.s1)={vdd*(1 - a0_start)}
.ic v(xrega1.s1)={vdd*(1 - a1_start)}
.ic v(xrega2.s1)={vdd*(1 - a2_start)}
.ic v(xrega3.s1)={vdd*(1 - a3_start)}
.ic v(xregce.s1)=0
.ic v(xregwe.s1)={vdd}
.ic v(xregrep.s1)=0
.ic v(xctrl.wlb)={vdd}

.options klu noinit

* ------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------

* Low phase. A trial reads word 7 (or 8) in a long first high phase,
* holds the clock low for t_low and reads word 8 (or 7), which holds the
* opposite data. It passes when BL and BLB are within 5 mV of each other
* as the second word line rises through 10% of the supply, the second
* read leaves Q within 10% of the supply of its value, and no other word
* line passes 0.2 V in the second cycle. Code 15 swings the bitlines
* fully, so it asks the most of the precharge of every code.
*
* High phase. A trial reads word 7 (Q rises) or word 8 (Q falls) at code
* 15 with a high phase of t_high. It passes when Q is within 10% of the
* supply of its value as SAE falls through half supply, where the sense
* latch lets go and isolation opens, and still is at the end of the trial.
*
* Both phases are taken at the clock pin from half supply to half supply,
* at the shortest passing trial of each bisection.

.control
set num_threads=1

* ------------------------------------------------------------------------
* State
* ------------------------------------------------------------------------

* Every vector is made before the first transient, so that it lives in
* the const plot and outlasts the plot of each trial.
let vdd          = supply
let half         = vdd/2
let band         = 0.1*vdd
let start_level  = 0.1*vdd
let quiet        = 0.2
let equal_limit  = 5e-3
let first_edge   = 1e-9
let long_high    = 7e-9
let address_time = 3e-9
let settle       = 3e-9
let ramp         = 50e-12
let resolution   = 10e-12
let low_pass     = 5e-9
let low_fail     = 0.3e-9
let high_pass    = 8e-9
let high_fail    = 1e-9

let test         = 0
let kind         = 0
let first        = 0
let second       = 0
let value_first  = 0
let value_second = 0
let step         = 0
let x            = 0
let x_pass       = 0
let x_fail       = 0
let fall         = 0
let rise         = 0
let stop         = 0
let edge_a       = 0
let edge_b       = 0
let edge_c       = 0
let edge_d       = 0
let edge_e       = 0
let edge_f       = 0
let level_old    = 0
let level_new    = 0
let ok           = 0
let peak         = 0
let level        = 0
let last         = 0
let k            = 0
let apart        = 0
let apart_pass   = 0
let phase_pin    = 0
let phase_pass   = 0
let precharge    = 0
let precharge_pass = 0
let q_close      = 0
let trials       = 0
let results      = vector(4)*0
let apart_mv     = vector(2)*0
let precharge_ps = vector(2)*0
let worst        = 0

* ------------------------------------------------------------------------
* Tests
* ------------------------------------------------------------------------

* test 0 low phase 7 then 8, 1 low phase 8 then 7, 2 high phase on
* word 7, 3 high phase on word 8
while test < 4
  let kind = floor(test/2)
  let first = 7 + test - 2*floor(test/2)
  let second = 15 - first
  let value_first = first - 2*floor(first/2)
  let value_second = 1 - value_first
  let level = 1 - value_first
  alterparam a_start = $&first
  alterparam q_start = $&level
  reset

  * address: the second word from the middle of the first high phase
  let edge_a = first_edge + address_time - ramp
  let edge_b = first_edge + address_time + ramp
  if kind = 1
    let second = first
  end
  let level_old = vdd*(first - 2*floor(first/2))
  let level_new = vdd*(second - 2*floor(second/2))
  alter @va0[pwl] = [ 0 $&level_old $&edge_a $&level_old $&edge_b $&level_new ]
  let level_old = vdd*(floor(first/2) - 2*floor(first/4))
  let level_new = vdd*(floor(second/2) - 2*floor(second/4))
  alter @va1[pwl] = [ 0 $&level_old $&edge_a $&level_old $&edge_b $&level_new ]
  let level_old = vdd*(floor(first/4) - 2*floor(first/8))
  let level_new = vdd*(floor(second/4) - 2*floor(second/8))
  alter @va2[pwl] = [ 0 $&level_old $&edge_a $&level_old $&edge_b $&level_new ]
  let level_old = vdd*floor(first/8)
  let level_new = vdd*floor(second/8)
  alter @va3[pwl] = [ 0 $&level_old $&edge_a $&level_old $&edge_b $&level_new ]

  * --- bisection: step 0 the pass side, step 1 the fail side -----------
  if kind = 0
    let x_pass = low_pass
    let x_fail = low_fail
  else
    let x_pass = high_pass
    let x_fail = high_fail
  end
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

    * clock
    let edge_a = first_edge - ramp
    let edge_b = first_edge + ramp
    if kind = 0
      let fall = first_edge + long_high
      let rise = fall + x
      let stop = rise + long_high
      let edge_c = fall - ramp
      let edge_d = fall + ramp
      let edge_e = rise - ramp
      let edge_f = rise + ramp
      alter @vclk[pwl] = [ 0 0 $&edge_a 0 $&edge_b $&vdd $&edge_c $&vdd $&edge_d 0 $&edge_e 0 $&edge_f $&vdd ]
    else
      let fall = first_edge + x
      let stop = fall + settle
      let edge_c = fall - ramp
      let edge_d = fall + ramp
      alter @vclk[pwl] = [ 0 0 $&edge_a 0 $&edge_b $&vdd $&edge_c $&vdd $&edge_d 0 ]
    end

    * --- trial ---------------------------------------------------------
    delete all
    save v(clk) v(q) v(sae) v(pre_b) v(xcol.bl) v(xcol.blb)
    + v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
    + v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
    let last = 0
    tran 50p $&stop
    let last = length(time) - 1
    if last < 1
      echo "phases: the transient failed, test $&test, step $&step"
      quit 1
    end
    let trials = trials + 1
    let ok = 1
    meas tran m_fall when v(clk)=half fall=1

    if kind = 0
      * first read, whatever the low phase
      meas tran m_q_first find v(q) at=$&fall
      if abs(m_q_first - vdd*value_first) > band
        echo "phases: the first read of word $&first is wrong at the clock fall, test $&test"
        quit 1
      end
      meas tran m_rise when v(clk)=half rise=2
      let phase_pin = m_rise - m_fall

      * precharge start after the clock fall, for the record
      let precharge = 0
      meas tran m_pre_low min v(pre_b) from=$&fall to=$&stop
      if m_pre_low < half
        meas tran m_pre when v(pre_b)=half fall=1 td=$&fall
        let precharge = m_pre - m_fall
      end

      * bitline pair as the second word line starts
      let peak = vecmax(v(wl$&second))
      if peak < half
        let ok = 0
        let apart = 1
      else
        meas tran m_wl when v(wl$&second)=start_level rise=1 td=$&rise
        meas tran m_bl find v(xcol.bl) at=$&m_wl
        meas tran m_blb find v(xcol.blb) at=$&m_wl
        let apart = abs(m_bl - m_blb)
        if apart > equal_limit
          let ok = 0
        end
      end

      * second read and the other word lines
      if abs(v(q)[last] - vdd*value_second) > band
        let ok = 0
      end
      let k = 0
      while k < 16
        if k <> second
          meas tran m_peak max v(wl$&k) from=$&rise to=$&stop
          if m_peak > quiet
            let ok = 0
          end
        end
        let k = k + 1
      end
    else
      meas tran m_rise when v(clk)=half rise=1
      let phase_pin = m_fall - m_rise

      * output latch closing
      let peak = vecmax(v(sae))
      if peak < half
        let ok = 0
      else
        let level = v(sae)[last]
        if level > half
          echo "phases: SAE is still high at the end of the trial, test $&test, step $&step"
          quit 1
        end
        meas tran m_close when v(sae)=half fall=1
        meas tran m_q_close find v(q) at=$&m_close
        if abs(m_q_close - vdd*value_first) > band
          let ok = 0
        end
        if abs(v(q)[last] - vdd*value_first) > band
          let ok = 0
        end
      end
    end
    destroy all

    * --- update ----------------------------------------------------------
    if step = 0 and ok = 0
      echo "phases: test $&test fails with a phase of $&x s on the passing side"
      quit 1
    end
    if step = 1 and ok = 1
      echo "phases: test $&test passes with a phase of $&x s on the failing side"
      quit 1
    end
    if step <> 1 and ok = 1
      let x_pass = x
      let phase_pass = phase_pin
      let apart_pass = apart
      let precharge_pass = precharge
    end
    if step > 1 and ok = 0
      let x_fail = x
    end
    let step = step + 1
  end

  let results[test] = phase_pass*1e12
  if kind = 0
    let apart_mv[test] = apart_pass*1e3
    let precharge_ps[test] = precharge_pass*1e12
  end
  let test = test + 1
end

* ------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------

let k = results[0]
echo "low_phase_7to8_ps = $&k"
let k = results[1]
echo "low_phase_8to7_ps = $&k"
let k = results[2]
echo "high_phase_q1_ps = $&k"
let k = results[3]
echo "high_phase_q0_ps = $&k"
let worst = vecmax(results[0,1])
echo "low_phase_ps = $&worst"
let worst = vecmax(results[2,3])
echo "high_phase_ps = $&worst"
let worst = vecmax(apart_mv)
echo "bl_apart_mv = $&worst"
let worst = vecmax(precharge_ps)
echo "precharge_delay_ps = $&worst"
echo "trials = $&trials"

.endc

.end
