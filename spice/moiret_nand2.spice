* ------------------------------------------------------------------
* moiret_nand2.spice : static two-input NAND
* ------------------------------------------------------------------
* A is the input next to the output.

.subckt moiret_nand2 A B Y VDD VSS wn=0.84 wp=0.84 l=0.15
XMNA Y A N1  VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.15*wn} ad={0.29*wn} ps={wn+0.30} pd={2*wn+0.58}
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.29*wn} ad={0.15*wn} ps={2*wn+0.58} pd={wn+0.30}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
.ends moiret_nand2
