* ------------------------------------------------------------------
* moiret_precharge.spice : bitline precharge and equalize
* ------------------------------------------------------------------

.subckt moiret_precharge BL BLB PRE_B VDD

* precharge 0.42/0.15: PRE_B switches in every column on every read, and the
* bitlines are restored from the clock's fall, so the smallest device serves
XMPRE0 BL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPRE1 BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* equalizer 0.84/0.15: the pair within 5 mV sets the low phase once a sense
* node has returned through isolation, so the width goes here
XMEQ   BL  PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

.ends moiret_precharge
