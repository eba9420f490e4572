* ----------------------------------------------------------------------------
* moiret_delayline.spice : trimmed read pulse delay line
* ----------------------------------------------------------------------------

.subckt moiret_delayline START T0 T1 T2 T3 SET DLY VDD VSS wload=2.0 lload=0.45

* ----------------------------------------------------------------------------
* Set chain
* ----------------------------------------------------------------------------

* The switches are held off, so that the ramp node carries the same junctions as
* the reset chain at code 0 and the offset stays near zero.

* starved inverter
* pull-up 0.84/0.15: clears the ramp node a gate delay after START falls
XSET_PULLUP      set_ramp     START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* input 1.0/0.15 over starving 0.6/0.15, gate at VDD: the cell read path (0.70 over
* 0.42) scaled by 1.43, so the ramp current follows the read current
XSET_INPUT       set_ramp     START         set_stack    VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSET_STARVE      set_stack    VDD           VSS          VSS  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* ramp wire across the 15 units
CSET_RAMP  set_ramp  VSS  2f

* trim load units
* switch 1.68/0.15: the unit settles within its step at ss_hot. Its ramp-side drain
* is shared in pairs in the layout, so it carries half a drain.
* capacitor wload/lload: sets the LSB, nearly in proportion to its area
* precharge 0.42/0.15: minimum, it has the whole low phase of START

* bit 0
XSET_SWITCH0A    set_ramp     VSS           set_load0    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP0A       VSS          set_load0     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE0A       set_load0    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 1
XSET_SWITCH1A    set_ramp     VSS           set_load1    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP1A       VSS          set_load1     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE1A       set_load1    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH1B    set_ramp     VSS           set_load1    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP1B       VSS          set_load1     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE1B       set_load1    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 2
XSET_SWITCH2A    set_ramp     VSS           set_load2    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP2A       VSS          set_load2     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE2A       set_load2    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH2B    set_ramp     VSS           set_load2    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP2B       VSS          set_load2     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE2B       set_load2    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH2C    set_ramp     VSS           set_load2    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP2C       VSS          set_load2     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE2C       set_load2    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH2D    set_ramp     VSS           set_load2    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP2D       VSS          set_load2     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE2D       set_load2    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 3
XSET_SWITCH3A    set_ramp     VSS           set_load3    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP3A       VSS          set_load3     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE3A       set_load3    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH3B    set_ramp     VSS           set_load3    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP3B       VSS          set_load3     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE3B       set_load3    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH3C    set_ramp     VSS           set_load3    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP3C       VSS          set_load3     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE3C       set_load3    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH3D    set_ramp     VSS           set_load3    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP3D       VSS          set_load3     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE3D       set_load3    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH3E    set_ramp     VSS           set_load3    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP3E       VSS          set_load3     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE3E       set_load3    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH3F    set_ramp     VSS           set_load3    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP3F       VSS          set_load3     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE3F       set_load3    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH3G    set_ramp     VSS           set_load3    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP3G       VSS          set_load3     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE3G       set_load3    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_SWITCH3H    set_ramp     VSS           set_load3    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XSET_CAP3H       VSS          set_load3     VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XSET_PRE3H       set_load3    START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output buffer
* first stage 2.0/0.15 over 0.42/0.15: trip near 0.5 V, where the switches are well on,
* because a higher trip leaves the load nodes lagging at low codes
XSET_SENSEN      set_sense    set_ramp      VSS          VSS  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSET_SENSEP      set_sense    set_ramp      VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_MIDN        set_mid      set_sense     VSS          VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSET_MIDP        set_mid      set_sense     VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* output 0.84/1.68: two control gate inputs and wire with sharp edges
XSET_OUTN        SET          set_mid       VSS          VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSET_OUTP        SET          set_mid       VDD          VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* ----------------------------------------------------------------------------
* Reset chain
* ----------------------------------------------------------------------------

* Each load node is precharged to VDD while START is low. An NMOS switch alone
* would leave it a threshold below VDD at a level that drifts with idle time.

* starved inverter
* pull-up 0.84/0.15: clears the ramp node a gate delay after START falls
XRESET_PULLUP    reset_ramp   START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* input 1.0/0.15 over starving 0.6/0.15, gate at VDD: the cell read path (0.70 over
* 0.42) scaled by 1.43, so the ramp current follows the read current
XRESET_INPUT     reset_ramp   START         reset_stack  VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRESET_STARVE    reset_stack  VDD           VSS          VSS  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* ramp wire across the 15 units
CRESET_RAMP  reset_ramp  VSS  2f

* trim load units
* switch 1.68/0.15: the unit settles within its step at ss_hot. Its ramp-side drain
* is shared in pairs in the layout, so it carries half a drain.
* capacitor wload/lload: sets the LSB, nearly in proportion to its area
* precharge 0.42/0.15: minimum, it has the whole low phase of START

* bit 0
XRESET_SWITCH0A  reset_ramp   T0            reset_load0  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP0A     VSS          reset_load0   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE0A     reset_load0  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 1
XRESET_SWITCH1A  reset_ramp   T1            reset_load1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP1A     VSS          reset_load1   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE1A     reset_load1  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH1B  reset_ramp   T1            reset_load1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP1B     VSS          reset_load1   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE1B     reset_load1  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 2
XRESET_SWITCH2A  reset_ramp   T2            reset_load2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP2A     VSS          reset_load2   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE2A     reset_load2  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH2B  reset_ramp   T2            reset_load2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP2B     VSS          reset_load2   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE2B     reset_load2  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH2C  reset_ramp   T2            reset_load2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP2C     VSS          reset_load2   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE2C     reset_load2  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH2D  reset_ramp   T2            reset_load2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP2D     VSS          reset_load2   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE2D     reset_load2  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 3
XRESET_SWITCH3A  reset_ramp   T3            reset_load3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP3A     VSS          reset_load3   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE3A     reset_load3  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH3B  reset_ramp   T3            reset_load3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP3B     VSS          reset_load3   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE3B     reset_load3  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH3C  reset_ramp   T3            reset_load3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP3C     VSS          reset_load3   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE3C     reset_load3  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH3D  reset_ramp   T3            reset_load3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP3D     VSS          reset_load3   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE3D     reset_load3  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH3E  reset_ramp   T3            reset_load3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP3E     VSS          reset_load3   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE3E     reset_load3  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH3F  reset_ramp   T3            reset_load3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP3F     VSS          reset_load3   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE3F     reset_load3  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH3G  reset_ramp   T3            reset_load3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP3G     VSS          reset_load3   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE3G     reset_load3  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_SWITCH3H  reset_ramp   T3            reset_load3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.252 ps=3.94 pd=1.98
XRESET_CAP3H     VSS          reset_load3   VSS          VSS  sky130_fd_pr__nfet_01v8 w={wload} l={lload} as={0.29*wload} ad={0.29*wload} ps={2*wload+0.58} pd={2*wload+0.58}
XRESET_PRE3H     reset_load3  START         VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output buffer
* first stage 2.0/0.15 over 0.42/0.15: trip near 0.5 V, where the switches are well on,
* because a higher trip leaves the load nodes lagging at low codes
XRESET_SENSEN    reset_sense  reset_ramp    VSS          VSS  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRESET_SENSEP    reset_sense  reset_ramp    VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_MIDN      reset_mid    reset_sense   VSS          VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRESET_MIDP      reset_mid    reset_sense   VDD          VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* output 0.84/1.68: two control gate inputs and wire with sharp edges
XRESET_OUTN      DLY          reset_mid     VSS          VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XRESET_OUTP      DLY          reset_mid     VDD          VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

.ends moiret_delayline
