* ------------------------------------------------------------------
* moiret_outlatch.spice : read data latch and Q buffer
* ------------------------------------------------------------------
* Junction areas assume 0.29 um of drain or source diffusion per device.

.subckt moiret_outlatch SO SOB SAE Q VDD VSS

* sense node inverters
* 0.84/0.84: equal loads on SO and SOB. The threshold sits below the dip of
* the winning node while the latch resolves, so one stack at most is on.
XMSN0 SON  SO  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMSP0 SON  SO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMSN1 SOBN SOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMSP1 SOBN SOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* write stacks
* 2.0/0.15 in series: about twice the storage pull-up, so a read overwrites at every corner
XMD0 X  SON  N0  VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 as=0.300 ad=0.580 ps=2.30 pd=4.58
XME0 N0 SAE  VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 as=0.580 ad=0.300 ps=4.58 pd=2.30
XMD1 XB SOBN N1  VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 as=0.300 ad=0.580 ps=2.30 pd=4.58
XME1 N1 SAE  VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 as=0.580 ad=0.300 ps=4.58 pd=2.30

* storage pair
* 0.42/0.15 NMOS: holds only. 1.26/0.15 PMOS: raises XB into the Q buffer when Q falls.
XMLN0 X  XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMLP0 X  XB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.10 pd=3.10
XMLN1 XB X  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMLP1 XB X  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.10 pd=3.10

* Q buffer
* 1.0/3.0: Q edge of 96 ps (10 to 90%) into 10 fF and a flip-flop D pin at ss_cold
XMBN Q XB VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 as=0.290 ad=0.290 ps=2.58 pd=2.58
XMBP Q XB VDD VDD sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 as=0.870 ad=0.870 ps=6.58 pd=6.58

.ends moiret_outlatch
