* ------------------------------------------------------------------
* moiret_precharge.spice : bitline precharge and equalize
* ------------------------------------------------------------------

.subckt moiret_precharge BL BLB PRE_B VDD

* precharge 1.0/0.15: restores 1.8 V on 35 fF from a written 0 V within 0.5 ns at ss
XMPRE0 BL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 as=0.290 ad=0.290 ps=2.58 pd=2.58
XMPRE1 BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 as=0.290 ad=0.290 ps=2.58 pd=2.58
* equalizer 0.84/0.15: pulls the pair within 5 mV while the precharge devices finish
XMEQ   BL  PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

.ends moiret_precharge
