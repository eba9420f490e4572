* ----------------------------------------------------------------------------
* moiret_delayline.spice : trimmed read pulse delay line
* ----------------------------------------------------------------------------

.subckt moiret_delayline START T0 T1 T2 T3 SET DLY VDD VSS wunit=3.86 lunit=0.84

* ----------------------------------------------------------------------------
* Set path
* ----------------------------------------------------------------------------

* Four plain inverters. Their delay is the margin of the word-line enable
* over the row decode. The second one has a 0.35 um PMOS, so that the offset of
* code 0 follows the PMOS drive of the ramp at the cold corners.
* 0.84/1.68 last: the word-line enable gate and the write enable gate
XSET0N    SET0      START     VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSET0P    SET0      START     VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XSET1N    SET1      SET0      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSET1P    SET1      SET0      VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
XSET2N    SET2      SET1      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSET2P    SET2      SET1      VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XSETN     SET       SET2      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XSETP     SET       SET2      VDD       VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94

* ----------------------------------------------------------------------------
* Delay path
* ----------------------------------------------------------------------------

* start inverter
* 0.84/1.68: the ramp input, the ramp clear and four load clears
XSTARTBN  STARTB    START     VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XSTARTBP  STARTB    START     VDD       VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94

* starved ramp
* The ramp is charged by a PMOS path and an NMOS path in parallel, each a
* switch over a starving device with its gate on a rail. The shortest passing
* pulse follows the PMOS of the word-line rise and the isolation devices and
* the NMOS of the cell, and the step follows both drives in about that mix
* (sf_cold, ss_hot and ff_cold set the split).
* starving 1.68/0.30 PMOS and 0.84/0.30 NMOS: long, to keep the step's
* mismatch small
XSTARVE   stack     VSS       VDD       VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.30 as=0.487 ad=0.487 ps=3.94 pd=3.94
XINPUT    ramp      STARTB    stack     VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
XNINPUT   VDD       START     nmid      VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
XNSTARVE  nmid      VDD       ramp      VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 as=0.244 ad=0.244 ps=2.26 pd=2.26
* clear 0.84/0.15: empties the ramp within the low phase of START
XCLEAR    ramp      STARTB    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* ramp wire across the four switches
CRAMP     ramp      VSS       1f

* trim loads
* One switch a bit, widened with its load and folded in two or four fingers
* that share the ramp-side drain, keeps the ramp's own capacitance, and so
* the offset of code 0, small. Each load is 2^bit unit PMOS capacitors
* (wunit/lunit) to VDD, inverted over the whole ramp below the trip.
* clear 0.42/0.15: minimum, it has the whole low phase of START

* bit 0
XSWITCH0   ramp      T0        load0     VSS  sky130_fd_pr__nfet_01v8 w=0.92 l=0.15 as=0.267 ad=0.267 ps=2.42 pd=2.42
XCLEAR0    load0     STARTB    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCAP0A     VDD       load0     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}

* bit 1
XSWITCH1   ramp      T1        load1     VSS  sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 as=0.536 ad=0.268 ps=4.28 pd=1.85
XCLEAR1    load1     STARTB    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCAP1A     VDD       load1     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP1B     VDD       load1     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}

* bit 2
XSWITCH2   ramp      T2        load2     VSS  sky130_fd_pr__nfet_01v8 w=3.70 l=0.15 as=1.073 ad=0.536 ps=7.98 pd=3.70
XCLEAR2    load2     STARTB    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCAP2A     VDD       load2     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP2B     VDD       load2     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP2C     VDD       load2     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP2D     VDD       load2     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}

* bit 3
XSWITCH3   ramp      T3        load3     VSS  sky130_fd_pr__nfet_01v8 w=7.40 l=0.15 as=2.146 ad=1.073 ps=15.38 pd=7.40
XCLEAR3    load3     STARTB    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCAP3A     VDD       load3     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP3B     VDD       load3     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP3C     VDD       load3     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP3D     VDD       load3     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP3E     VDD       load3     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP3F     VDD       load3     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP3G     VDD       load3     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}
XCAP3H     VDD       load3     VDD       VDD  sky130_fd_pr__pfet_01v8 w={wunit} l={lunit} as={0.29*wunit} ad={0.29*wunit} ps={2*wunit+0.58} pd={2*wunit+0.58}

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

* trip 1.0/0.15 over 0.84/0.15: low trip, where the load switches are well on
XTRIPN    trip      ramp      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 as=0.290 ad=0.290 ps=2.58 pd=2.58
XTRIPP    trip      ramp      VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* output 0.84/1.68: the trailing-edge NAND2 of the control and wire
XOUTN     DLY       trip      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XOUTP     DLY       trip      VDD       VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94

.ends moiret_delayline
