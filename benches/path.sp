Moiret read path: clock to START and clock fall to output-latch close
* ------------------------------------------------------------------------
* path.sp : fixed delays of the read path outside the column
* ------------------------------------------------------------------------

.include $ROOT/spice/moiret_decoder.spice
.include $ROOT/spice/moiret_wldriver.spice
.include $ROOT/spice/moiret_control.spice

* ------------------------------------------------------------------------
* Supply and bench sources
* ------------------------------------------------------------------------

.csparam  supply = {vdd}

VDD       vdd       0          {vdd}

* two reads, of word 0 and then of word 15, so that every address bit
* changes before the measured edge at 9 ns
VCLK      clk_src   0          PWL(0 0 0.95n 0 1.05n {vdd} 4.95n {vdd} 5.05n 0
+                                  8.95n 0 9.05n {vdd} 12.95n {vdd} 13.05n 0)
RCLK      clk_src   clk        1k
VCE       ce_src    0          {vdd}
RCE       ce_src    ce         1k
VWE       we_src    0          0
RWE       we_src    we         1k
VA        a_src     0          PWL(0 0 6.95n 0 7.05n {vdd})
RA0       a_src     a0         1k
RA1       a_src     a1         1k
RA2       a_src     a2         1k
RA3       a_src     a3         1k

* code 8: DLY has risen well before the clock falls at every corner
VT0       t0_src    0          0
VT1       t1_src    0          0
VT2       t2_src    0          0
VT3       t3_src    0          {vdd}
RT0       t0_src    t0         1k
RT1       t1_src    t1         1k
RT2       t2_src    t2         1k
RT3       t3_src    t3         1k

* ------------------------------------------------------------------------
* Registers, decoder, control and delay line as in moiret_macro
* ------------------------------------------------------------------------

XCTRL     clk we ce ceq weq set dly clki ckn clkw pre_b wlen sae iso wen srb vdd 0 moiret_control
XDELAY    start t0 t1 t2 t3 set dly vdd 0 moiret_delayline

XREGCE    ce  clki 0   ceq  ceqb vdd 0 moiret_dff
XREGWE    we  clki 0   weq  weqb vdd 0 moiret_dff
XREGA0    a0  clki 0   aq0  aqb0 vdd 0 moiret_dff
XREGA1    a1  clki 0   aq1  aqb1 vdd 0 moiret_dff
XREGA2    a2  clki 0   aq2  aqb2 vdd 0 moiret_dff
XREGA3    a3  clki 0   aq3  aqb3 vdd 0 moiret_dff
XREGREP   0   clki ckn repq rep  vdd 0 moiret_dff

XDEC      aq3 aqb3 aq2 aqb2 aq1 aqb1 aq0 aqb0 rep
+         row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+         start vdd 0 moiret_decoder

* register clock wire as in moiret_macro, and the 16 data registers on
* the gated clock, lumped with their wire
CCLKI     clki      0          9f
CCLKW     clkw      0          40f

* control wires as in moiret_macro
CPRE_B    pre_b     0          2f
CWLEN     wlen      0          9f
CSAE      sae       0          2f
CISO      iso       0          2f
CSRB      srb       0          2f
CWEN      wen       0          2f

* the 16 columns on the control nets: their gates lumped in one device
* each, with their wire as the drawn column extracts it
XLSAE     0         sae        0     0   sky130_fd_pr__nfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.6 pd=64.6
CLSAE     sae       0          18f
XLISO     vdd       iso        vdd   vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.6 pd=64.6
CLISO     iso       0          27f
XLPRE     vdd       pre_b      vdd   vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 as=7.80 ad=7.80 ps=54.4 pd=54.4
CLPRE     pre_b     0          27f
XLSRB     vdd       srb        vdd   vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 as=5.85 ad=5.85 ps=40.9 pd=40.9
CLSRB     srb       0          34f
XLWEN     0         wen        0     0   sky130_fd_pr__nfet_01v8 w=48 l=0.15 as=13.9 ad=13.9 ps=96.6 pd=96.6
CLWEN     wen       0          28f

* Word lines 0 and 15, the two that are read, carry their driver, wire and
* 32 pass gates as in the trim die. The other rows carry their driver
* alone, which is the load the decoder sees.
XWLD0     row0      wlen       wl0   vdd 0 moiret_wldriver
CWL0      wl0       0          29f
XPGL0     vdd       wl0        0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.95 ad=1.95 ps=14.0 pd=14.0
XPGH0     vdd       wl0        vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.95 ad=1.95 ps=14.0 pd=14.0
XWLD15    row15     wlen       wl15  vdd 0 moiret_wldriver
CWL15     wl15      0          29f
XPGL15    vdd       wl15       0     0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.95 ad=1.95 ps=14.0 pd=14.0
XPGH15    vdd       wl15       vdd   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.95 ad=1.95 ps=14.0 pd=14.0
XWLD1     row1      wlen       wl1   vdd 0 moiret_wldriver
XWLD2     row2      wlen       wl2   vdd 0 moiret_wldriver
XWLD3     row3      wlen       wl3   vdd 0 moiret_wldriver
XWLD4     row4      wlen       wl4   vdd 0 moiret_wldriver
XWLD5     row5      wlen       wl5   vdd 0 moiret_wldriver
XWLD6     row6      wlen       wl6   vdd 0 moiret_wldriver
XWLD7     row7      wlen       wl7   vdd 0 moiret_wldriver
XWLD8     row8      wlen       wl8   vdd 0 moiret_wldriver
XWLD9     row9      wlen       wl9   vdd 0 moiret_wldriver
XWLD10    row10     wlen       wl10  vdd 0 moiret_wldriver
XWLD11    row11     wlen       wl11  vdd 0 moiret_wldriver
XWLD12    row12     wlen       wl12  vdd 0 moiret_wldriver
XWLD13    row13     wlen       wl13  vdd 0 moiret_wldriver
XWLD14    row14     wlen       wl14  vdd 0 moiret_wldriver
CWL1      wl1       0          2f
CWL2      wl2       0          2f
CWL3      wl3       0          2f
CWL4      wl4       0          2f
CWL5      wl5       0          2f
CWL6      wl6       0          2f
CWL7      wl7       0          2f
CWL8      wl8       0          2f
CWL9      wl9       0          2f
CWL10     wl10      0          2f
CWL11     wl11      0          2f
CWL12     wl12      0          2f
CWL13     wl13      0          2f
CWL14     wl14      0          2f

.ic v(xctrl.wlb)={vdd}

.options klu

* ------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------

.control
set num_threads=1
let half = supply/2
save v(clk) v(start) v(wl15) v(dly) v(sae)
tran 10p 17n

* second read, word 15
meas tran m_clk_rise  when v(clk)=half   rise=2
meas tran m_start     when v(start)=half rise=2
meas tran m_wl        when v(wl15)=half  rise=1
meas tran m_dly       when v(dly)=half   rise=2
meas tran m_sae_rise  when v(sae)=half   rise=2
meas tran m_clk_fall  when v(clk)=half   fall=2
meas tran m_sae_fall  when v(sae)=half   fall=2

if m_dly > m_clk_fall
  echo "path: DLY rose after the clock fell, so the latch close is not measured"
  quit 1
end
let clk_to_start_ps = (m_start - m_clk_rise)*1e12
let start_to_wl_ps  = (m_wl - m_start)*1e12
let close_ps        = (m_sae_fall - m_clk_fall)*1e12
echo "clk_to_start_ps = $&clk_to_start_ps"
echo "path_start_to_wl_ps = $&start_to_wl_ps"
echo "close_ps = $&close_ps"
.endc

.end
