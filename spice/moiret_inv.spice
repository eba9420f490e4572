* ------------------------------------------------------------------
* moiret_inv.spice : static inverter
* ------------------------------------------------------------------

.subckt moiret_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
.ends moiret_inv
