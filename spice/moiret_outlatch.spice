* ------------------------------------------------------------------
* moiret_outlatch.spice : read data latch and Q buffer
* ------------------------------------------------------------------
* Junction areas assume 0.29 um of drain or source diffusion per device.

.subckt moiret_outlatch SO SOB Q VDD VSS

* The sense nodes set the latch directly, so both must stay high outside
* the sensing window of a read: the sense amplifier's reset holds them in
* writes and idle cycles, and isolation keeps the bitlines off them.

* X side
* 0.42 PMOS and NMOS: the state flips without a fight, so the smallest
* devices serve. The sense-node NMOS sits next to VSS, so its gate load does
* not follow the latch state and both sense nodes see the same capacitance.
XMPA0 X  SOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPA1 X  XB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMNA1 X  XB  NA  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMNA0 NA SOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* XB side
XMPB0 XB SO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPB1 XB X   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMNB1 XB X   NB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMNB0 NB SO  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* Q buffer
* 0.6/1.2: Q into 10 fF and a flip-flop D pin
XMBN Q XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
XMBP Q XB VDD VDD sky130_fd_pr__pfet_01v8 w=1.20 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98

.ends moiret_outlatch
