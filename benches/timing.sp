Moiret setup and hold judged on the written and the read word
* ------------------------------------------------------------------------
* timing.sp : setup and hold of A, D, WE and CE
* ------------------------------------------------------------------------

.include $ROOT/spice/moiret_decoder.spice
.include $ROOT/spice/moiret_wldriver.spice
.include $ROOT/spice/moiret_control.spice
.include $ROOT/spice/moiret_column.spice

* ------------------------------------------------------------------------
* Supply and bench sources
* ------------------------------------------------------------------------

* start of a trial, set by alterparam and reset: the stored checkerboard
* (word w holds w % 2, inverted when pattern is 1) with word 7 apart, the
* output latch, the data register and the clock-gate latch
.param    pattern  = 0
.param    q_start  = 0
.param    dq_start = 0
.param    we_start = 0
.param    word7    = 0

.csparam  supply   = {vdd}

VDD       vdd       0          {vdd}

* clock, 8 ns with a 50% duty cycle, rising at 1, 9 and 17 ns
VCLK      clk_src   0          PWL(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0 8.95n 0 9.05n {vdd}
+                              12.95n {vdd} 13.05n 0 16.95n 0 17.05n {vdd} 20.95n {vdd} 21.05n 0)
RCLK      clk_src   clk        1k

* pins, each rewritten by alter in every trial
VA0       a0_src    0          PWL(0 0 1n 0)
VA1       a1_src    0          PWL(0 0 1n 0)
VA2       a2_src    0          PWL(0 0 1n 0)
VA3       a3_src    0          PWL(0 0 1n 0)
VD        d_src     0          PWL(0 0 1n 0)
VWE       we_src    0          PWL(0 0 1n 0)
VCE       ce_src    0          PWL(0 0 1n 0)
RA0       a0_src    a0         1k
RA1       a1_src    a1         1k
RA2       a2_src    a2         1k
RA3       a3_src    a3         1k
RD        d_src     d          1k
RWE       we_src    we         1k
RCE       ce_src    ce         1k

* trim code 15, the longest pulse, so that every read of the column is sure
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
XREGD     d         clkw 0 dq   dqb   vdd 0 moiret_dff

* The other 15 data registers hold their data, so only their clock pins
* (local clock inverter 0.42/0.84) are placed, lumped in one pair.
XLCKN     0         clkw       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XLCKP     vdd       clkw       vdd   vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 as=3.654 ad=3.654 ps=25.78 pd=25.78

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
+         pre_b wen dq sae iso srb q vdd 0 moiret_column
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
.ic v(xcol.xcell7.q)={vdd*word7}
.ic v(xcol.xcell8.q)={vdd*(pattern)}
.ic v(xcol.xcell9.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell10.q)={vdd*(pattern)}
.ic v(xcol.xcell11.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell12.q)={vdd*(pattern)}
.ic v(xcol.xcell13.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell14.q)={vdd*(pattern)}
.ic v(xcol.xcell15.q)={vdd*(1 - pattern)}

* One node of each closed loop starts defined: the output latch, the
* register slaves (Q is the inverse of S1) and the clock-gate latch, which
* is open while the clock is low and starts at its pin. The address starts
* at word 7, the word of the first cycle.
.ic v(xcol.xout.x)={vdd*q_start}
.ic v(xrega0.s1)=0
.ic v(xrega1.s1)=0
.ic v(xrega2.s1)=0
.ic v(xrega3.s1)={vdd}
.ic v(xregce.s1)=0
.ic v(xregwe.s1)={vdd}
.ic v(xregd.s1)={vdd*(1 - dq_start)}
.ic v(xregrep.s1)=0
.ic v(xctrl.wlb)={vdd*(1 - we_start)}

.options klu noinit

* ------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------

* Each test is a bisection on the time at which one pin changes, with the
* other pins changing 2 ns before the second edge and 2 ns after it. In the
* write setup tests of WE and CE, D changes at its own setup time instead,
* found by the D setup test before them. Both pins open the data registers'
* masters through the clock gate, and a master that opens late must still
* take a D that arrives at its own limit.
*
* Write tests. Cycle 1 reads word 7 or is idle, cycle 2 writes data X to
* word 8, which holds the inverse, and cycle 3 reads word 8. The data
* register and word 7 also start at the inverse of X, so that a write that
* is lost, takes the old data or goes to word 7 leaves Q at the inverse of
* X at the end of cycle 3.
*
* Read tests. Cycle 1 reads word 7, writes it or is idle, and cycle 2
* reads word 8, which holds X while word 7, the output latch and the data
* register hold its inverse. A read that is lost or turned into a write
* leaves Q at the inverse of X at the end of cycle 2.
*
* A trial passes when Q is within 10% of the supply of X 6.5 ns after the
* last edge, because at code 15 and the slow corners Q settles about 1 ns
* after the clock falls. In a setup test the pin takes its cycle-2 value x
* before the second edge; in a hold test it leaves it x after the edge (A
* to word 7, D to the inverse, WE and CE to the other access). Setup is the
* clock pin's rising edge minus the pin's edge, hold the pin's edge minus
* the clock pin's, both at half supply, at the passing trial nearest the
* failing one.

.control
set num_threads=1

* ------------------------------------------------------------------------
* Tests
* ------------------------------------------------------------------------

* access 0 write, 1 read; pin 0 A, 1 D, 2 WE, 3 CE; kind 0 setup, 1 hold;
* cycle 1: 0 read, 1 idle, 2 write
compose test_access values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1
compose test_pin    values 0 0 1 1 2 2 2 3 3 0 0 2 2 3 3
compose test_kind   values 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1
compose test_before values 0 0 0 0 0 1 0 1 0 0 0 2 0 1 0

* ------------------------------------------------------------------------
* State
* ------------------------------------------------------------------------

* Every vector is made before the first transient, so that it lives in
* the const plot and outlasts the plot of each trial.
let vdd          = supply
let half         = vdd/2
let band         = 0.1*vdd
let edge_one     = 1e-9
let edge_two     = 9e-9
let edge_three   = 17e-9
let tail         = 6.5e-9
let early        = 2e-9
let late         = 2e-9
let spoil_idle   = 1.8e-9
let ramp         = 50e-12
let resolution   = 10e-12
let setup_pass   = 1.2e-9
let setup_fail   = -0.8e-9
let hold_pass    = 1.5e-9
let hold_fail    = -0.8e-9

let tests        = length(test_access)
let row          = 0
let data         = 0
let inverse      = 0
let access       = 0
let pin          = 0
let kind         = 0
let before       = 0
let stop         = 0
let step         = 0
let x            = 0
let x_pass       = 0
let x_fail       = 0
let ok           = 0
let last         = 0
let time_a       = 0
let time_b       = 0
let time_c       = 0
let value_one    = 0
let value_two    = 0
let value_spoil  = 0
let value_three  = 0
let bit          = 0
let word_spoil   = 0
let p0           = 0
let p1           = 0
let p2           = 0
let p3           = 0
let p4           = 0
let p5           = 0
let p6           = 0
let p7           = 0
let p8           = 0
let p9           = 0
let figure       = 0
let figure_pass  = 0
let trials       = 0
let found        = vector(2*length(test_access))*0
let d_latest     = 0

* ------------------------------------------------------------------------
* Bisections
* ------------------------------------------------------------------------

while row < tests
  let access = test_access[row]
  let pin = test_pin[row]
  let kind = test_kind[row]
  let before = test_before[row]
  let data = 0
  while data < 2
    let inverse = 1 - data

    * start of the trial
    if access = 0
      alterparam pattern = $&inverse
      let stop = edge_three + tail
    else
      alterparam pattern = $&data
      let stop = edge_two + tail
    end
    alterparam word7 = $&inverse
    alterparam q_start = $&inverse
    alterparam dq_start = $&inverse
    let value_one = 0
    if before = 2
      let value_one = 1
    end
    alterparam we_start = $&value_one
    reset

    if kind = 0
      let x_pass = setup_pass
      let x_fail = setup_fail
    else
      let x_pass = hold_pass
      let x_fail = hold_fail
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

      * --- A: word 7 in cycle 1, then word 8 -----------------------------
      let time_a = edge_two - early
      let time_b = edge_two + spoil_idle
      let time_c = edge_two + late
      if pin = 0 and kind = 0
        let time_a = edge_two - x
      end
      let word_spoil = 8
      if pin = 0 and kind = 1
        let time_b = edge_two + x
        let word_spoil = 7
      end
      let p0 = time_a - ramp
      let p1 = time_a + ramp
      let p2 = time_b - ramp
      let p3 = time_b + ramp
      let p4 = time_c - ramp
      let p5 = time_c + ramp
      let bit = 0
      while bit < 4
        let p6 = vdd*(floor(7/2^bit) - 2*floor(7/2^(bit + 1)))
        let p7 = vdd*(floor(8/2^bit) - 2*floor(8/2^(bit + 1)))
        let p8 = vdd*(floor(word_spoil/2^bit) - 2*floor(word_spoil/2^(bit + 1)))
        if bit = 0
          alter @va0[pwl] = [ 0 $&p6 $&p0 $&p6 $&p1 $&p7 $&p2 $&p7 $&p3 $&p8 $&p4 $&p8 $&p5 $&p7 ]
        end
        if bit = 1
          alter @va1[pwl] = [ 0 $&p6 $&p0 $&p6 $&p1 $&p7 $&p2 $&p7 $&p3 $&p8 $&p4 $&p8 $&p5 $&p7 ]
        end
        if bit = 2
          alter @va2[pwl] = [ 0 $&p6 $&p0 $&p6 $&p1 $&p7 $&p2 $&p7 $&p3 $&p8 $&p4 $&p8 $&p5 $&p7 ]
        end
        if bit = 3
          alter @va3[pwl] = [ 0 $&p6 $&p0 $&p6 $&p1 $&p7 $&p2 $&p7 $&p3 $&p8 $&p4 $&p8 $&p5 $&p7 ]
        end
        let bit = bit + 1
      end

      * --- D: the inverse of X, then X in a write ------------------------
      let time_a = edge_two - early
      let time_b = edge_two + spoil_idle
      if pin = 1 and kind = 0
        let time_a = edge_two - x
      end
      if pin = 1 and kind = 1
        let time_b = edge_two + x
      end
      if access = 0 and kind = 0 and pin > 1
        let time_a = edge_two - d_latest
      end
      let value_one = vdd*inverse
      let value_two = vdd*data
      let value_spoil = vdd*data
      if pin = 1 and kind = 1
        let value_spoil = vdd*inverse
      end
      let value_three = value_two
      if access = 1
        let value_two = vdd*inverse
        let value_spoil = vdd*inverse
        let value_three = vdd*inverse
      end
      let p0 = time_a - ramp
      let p1 = time_a + ramp
      let p2 = time_b - ramp
      let p3 = time_b + ramp
      let p4 = time_c - ramp
      let p5 = time_c + ramp
      alter @vd[pwl] = [ 0 $&value_one $&p0 $&value_one $&p1 $&value_two $&p2 $&value_two $&p3 $&value_spoil $&p4 $&value_spoil $&p5 $&value_three ]

      * --- WE -------------------------------------------------------------
      let time_a = edge_two - early
      let time_b = edge_two + spoil_idle
      if pin = 2 and kind = 0
        let time_a = edge_two - x
      end
      if pin = 2 and kind = 1
        let time_b = edge_two + x
      end
      let value_one = 0
      if before = 2
        let value_one = vdd
      end
      let value_two = vdd
      if access = 1
        let value_two = 0
      end
      let value_spoil = value_two
      if pin = 2 and kind = 1
        let value_spoil = vdd - value_two
      end
      let value_three = 0
      let p0 = time_a - ramp
      let p1 = time_a + ramp
      let p2 = time_b - ramp
      let p3 = time_b + ramp
      let p4 = time_c - ramp
      let p5 = time_c + ramp
      alter @vwe[pwl] = [ 0 $&value_one $&p0 $&value_one $&p1 $&value_two $&p2 $&value_two $&p3 $&value_spoil $&p4 $&value_spoil $&p5 $&value_three ]

      * --- CE -------------------------------------------------------------
      let time_a = edge_two - early
      let time_b = edge_two + spoil_idle
      if pin = 3 and kind = 0
        let time_a = edge_two - x
      end
      if pin = 3 and kind = 1
        let time_b = edge_two + x
      end
      let value_one = vdd
      if before = 1
        let value_one = 0
      end
      let value_two = vdd
      let value_spoil = vdd
      if pin = 3 and kind = 1
        let value_spoil = 0
      end
      let value_three = vdd
      let p0 = time_a - ramp
      let p1 = time_a + ramp
      let p2 = time_b - ramp
      let p3 = time_b + ramp
      let p4 = time_c - ramp
      let p5 = time_c + ramp
      alter @vce[pwl] = [ 0 $&value_one $&p0 $&value_one $&p1 $&value_two $&p2 $&value_two $&p3 $&value_spoil $&p4 $&value_spoil $&p5 $&value_three ]

      * --- trial ------------------------------------------------------------
      delete all
      save v(clk) v(a0) v(d) v(we) v(ce) v(q) v(clkw) v(dq)
      let last = 0
      tran 50p $&stop
      let last = length(time) - 1
      if last < 1
        echo "timing: the transient failed, test $&row, data $&data, step $&step"
        quit 1
      end
      let trials = trials + 1
      let ok = 1
      if abs(v(q)[last] - vdd*data) > band
        let ok = 0
      end

      * pin edge against the second clock edge, at half supply
      meas tran m_clock when v(clk)=half rise=2
      if kind = 0
        let p9 = edge_two - x - 0.3e-9
      else
        let p9 = edge_two + x - 0.3e-9
      end
      if pin = 0
        meas tran m_pin when v(a0)=half cross=1 td=$&p9
      end
      if pin = 1
        meas tran m_pin when v(d)=half cross=1 td=$&p9
      end
      if pin = 2
        meas tran m_pin when v(we)=half cross=1 td=$&p9
      end
      if pin = 3
        meas tran m_pin when v(ce)=half cross=1 td=$&p9
      end
      if kind = 0
        let figure = m_clock - m_pin
      else
        let figure = m_pin - m_clock
      end
      destroy all

      * --- update -----------------------------------------------------------
      if step = 0 and ok = 0
        echo "timing: test $&row with data $&data fails with the pin $&x s on the passing side"
        quit 1
      end
      if step = 1 and ok = 1
        echo "timing: test $&row with data $&data passes with the pin $&x s on the failing side"
        quit 1
      end
      if step <> 1 and ok = 1
        let x_pass = x
        let figure_pass = figure
      end
      if step > 1 and ok = 0
        let x_fail = x
      end
      let step = step + 1
    end

    * --- result -------------------------------------------------------------
    set name = unknown
    if row = 0
      set name = write_a_setup
    end
    if row = 1
      set name = write_a_hold
    end
    if row = 2
      set name = write_d_setup
    end
    if row = 3
      set name = write_d_hold
    end
    if row = 4
      set name = write_we_setup_after_read
    end
    if row = 5
      set name = write_we_setup_after_idle
    end
    if row = 6
      set name = write_we_hold
    end
    if row = 7
      set name = write_ce_setup
    end
    if row = 8
      set name = write_ce_hold
    end
    if row = 9
      set name = read_a_setup
    end
    if row = 10
      set name = read_a_hold
    end
    if row = 11
      set name = read_we_setup
    end
    if row = 12
      set name = read_we_hold
    end
    if row = 13
      set name = read_ce_setup
    end
    if row = 14
      set name = read_ce_hold
    end
    let figure = figure_pass*1e12
    echo "{$name}_d{$&data}_ps = $&figure"
    let found[2*row + data] = figure_pass
    let data = data + 1
  end

  * the latest D of both directions, for the setup tests of WE and CE
  if access = 0 and pin = 1 and kind = 0
    let d_latest = vecmax(found[2*row, 2*row + 1])
    let figure = d_latest*1e12
    echo "gate_tests_d_setup_ps = $&figure"
  end
  let row = row + 1
end

echo "trials = $&trials"

.endc

.end
