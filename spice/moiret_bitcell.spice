* ------------------------------------------------------------------
* moiret_bitcell.spice : 6T bit cell
* ------------------------------------------------------------------
* Junction areas assume 0.29 um of drain or source diffusion per device.

.subckt moiret_bitcell BL BLB WL VDD VSS

* storage inverters
* pull-down 0.70/0.15: cell ratio 1.67 over the pass gate, for read SNM at fast NMOS
XMPD0 Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98
XMPD1 QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98
* pull-up 0.42/0.30: long and weak, so the write wins at fast PMOS and leakage stays low
XMPU0 Q  QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPU1 QB Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.122 ad=0.122 ps=1.42 pd=1.42

* access
* pass gate 0.42/0.15: minimum width, the weak side of the read ratio
XMPG0 BL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPG1 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends moiret_bitcell
