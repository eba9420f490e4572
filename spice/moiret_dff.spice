* ------------------------------------------------------------------
* moiret_dff.spice : static master-slave flip-flop with set
* ------------------------------------------------------------------
* SET high forces Q high while the clock is low. The address, data
* and control registers tie it low; the decode replica clears it with
* the inverted clock, so its QB rises on every rising edge.

.subckt moiret_dff D CLK SET Q QB VDD VSS

* local clock
XMCN0 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMCP0 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMCN1 CKI CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMCP1 CKI CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* master, open while the clock is low
XMT0N D  CKB M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMT0P D  CKI M1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMM0N M2 M1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMM0P M2 M1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* keeper 0.42/0.30: long, so D overrides it through the transmission gate
XMM1N M3 M2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMM1P M3 M2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMT1N M3 CKI M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMT1P M3 CKB M1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* slave, open while the clock is high
XMT2N M2 CKI S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMT2P M2 CKB S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS0N S2 S1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS0P S2 S1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* keeper 0.42/0.30: weak, so the set device and the master both win
XMS1N S3 S2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS1P S3 S2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMT3N S3 CKB S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMT3P S3 CKI S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* set, pulls S1 low
* 0.84/0.15: beats the 0.42/0.30 keeper
XMSET S1 SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* outputs
* 1.0/2.0: each output drives an address line of 8 NAND4 inputs and 45 um of wire
XMQN  Q  S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 as=0.290 ad=0.290 ps=2.58 pd=2.58
XMQP  Q  S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 as=0.580 ad=0.580 ps=4.58 pd=4.58
XMQBN QB S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 as=0.290 ad=0.290 ps=2.58 pd=2.58
XMQBP QB S2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 as=0.580 ad=0.580 ps=4.58 pd=4.58

.ends moiret_dff
