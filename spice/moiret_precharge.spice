* ------------------------------------------------------------------
* moiret_precharge.spice : bitline precharge and equalize
* ------------------------------------------------------------------

.subckt moiret_precharge BL BLB PRE_B VDD

* precharge 0.50/0.15: a bitline and its sense node, about 40 fF, back from
* 0 V well within the low phase; PRE_B switches on every read, so no wider
XMPRE0 BL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPRE1 BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* equalizer 0.42/0.15: pulls the pair within 5 mV while the precharge devices finish
XMEQ   BL  PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends moiret_precharge
