* ------------------------------------------------------------------
* moiret_writedriver.spice : NMOS bitline write driver
* ------------------------------------------------------------------
* D high pulls BLB low and so writes a 1 (cell node Q high, BL side).

.subckt moiret_writedriver BL BLB D WEN VDD VSS

* data inverter
* 0.42/0.84: drives two driver gates only
XMDN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMDP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* pull-down stacks
* 1.5/0.15 in series: BL to 0.1 V in 0.3 ns, so the pass gate flips the cell within 1 ns at fs cold
XMD0 BL  DB N0  VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 as=0.225 ad=0.435 ps=1.80 pd=3.58
XME0 N0  WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 as=0.435 ad=0.225 ps=3.58 pd=1.80
XMD1 BLB D  N1  VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 as=0.225 ad=0.435 ps=1.80 pd=3.58
XME1 N1  WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 as=0.435 ad=0.225 ps=3.58 pd=1.80

.ends moiret_writedriver
