* ------------------------------------------------------------------
* moiret_senseamp.spice : isolated latch sense amplifier
* ------------------------------------------------------------------
* Junction areas assume 0.29 um of drain or source diffusion per device.

.subckt moiret_senseamp BL BLB SAE ISO SRB SO SOB VDD VSS

* input isolation
* 1.0/0.15: a resolved sense node returns to the bitline level within the precharge phase
XMISO0 BL  ISO SO  VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 as=0.290 ad=0.290 ps=2.58 pd=2.58
XMISO1 BLB ISO SOB VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 as=0.290 ad=0.290 ps=2.58 pd=2.58

* input pair
* 2.0/0.15: 29 mV worst of 30 samples at ss_cold, against 52 mV at 1.0/0.15.
* 1.0/0.30 gave 26 mV but took twice as long to resolve at ss_hot.
XMN0 SO  SOB TAIL VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 as=0.580 ad=0.580 ps=4.58 pd=4.58
XMN1 SOB SO  TAIL VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 as=0.580 ad=0.580 ps=4.58 pd=4.58

* restoring loads
* 0.84/0.30: pull the winning side back to the rail, long to keep their share of the offset small
XMP0 SO  SOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMP1 SOB SO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 as=0.244 ad=0.244 ps=2.26 pd=2.26

* tail
* 2.0/0.15: 60 mV resolves to 10% of supply in 114 ps from SAE at ss_hot
XMTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 as=0.580 ad=0.580 ps=4.58 pd=4.58

* reset
* SRB is low outside read cycles and holds the pair high for the output latch.
* Within reads the precharge restores the pair through isolation, so SRB does
* not switch on a read. 0.42/0.15 each: equal added load on both sides.
XMRS0 SO  SRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMRS1 SOB SRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMREQ SO  SRB SOB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends moiret_senseamp
