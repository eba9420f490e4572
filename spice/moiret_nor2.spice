* ------------------------------------------------------------------
* moiret_nor2.spice : static two-input NOR
* ------------------------------------------------------------------
* A is the input next to the output.

.subckt moiret_nor2 A B Y VDD VSS wn=0.42 wp=1.68 l=0.15
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
XMPA Y  A N1  VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.15*wp} ad={0.29*wp} ps={wp+0.30} pd={2*wp+0.58}
XMPB N1 B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.29*wp} ad={0.15*wp} ps={2*wp+0.58} pd={wp+0.30}
.ends moiret_nor2
