* ------------------------------------------------------------------
* moiret_decoder.spice : static 4-to-16 row decoder and replica
* ------------------------------------------------------------------

.subckt moiret_decoder A3 A3B A2 A2B A1 A1B A0 A0B REP ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 START VDD VSS

* address lines
* 44 um of met1 each along the 16 rows, about 9 fF, besides 8 NAND4 gate loads
CA3  A3  VSS 9f
CA3B A3B VSS 9f
CA2  A2  VSS 9f
CA2B A2B VSS 9f
CA1  A1  VSS 9f
CA1B A1B VSS 9f
CA0  A0  VSS 9f
CA0B A0B VSS 9f

* row decode
* NAND4 0.84/0.42: four in series; eight of them load each address line,
* which moves on most reads, and the replica row keeps the same load
* row inverter 0.84/1.68: drives one word-line NAND2 and 10 um of wire
XNAND0  A3B  A2B  A1B  A0B  ROWB0  VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV0   ROWB0  ROW0  VDD VSS moiret_inv wn=0.84 wp=1.68
CROW0    ROW0  VSS 2f
XNAND1  A3B  A2B  A1B  A0   ROWB1  VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV1   ROWB1  ROW1  VDD VSS moiret_inv wn=0.84 wp=1.68
CROW1    ROW1  VSS 2f
XNAND2  A3B  A2B  A1   A0B  ROWB2  VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV2   ROWB2  ROW2  VDD VSS moiret_inv wn=0.84 wp=1.68
CROW2    ROW2  VSS 2f
XNAND3  A3B  A2B  A1   A0   ROWB3  VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV3   ROWB3  ROW3  VDD VSS moiret_inv wn=0.84 wp=1.68
CROW3    ROW3  VSS 2f
XNAND4  A3B  A2   A1B  A0B  ROWB4  VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV4   ROWB4  ROW4  VDD VSS moiret_inv wn=0.84 wp=1.68
CROW4    ROW4  VSS 2f
XNAND5  A3B  A2   A1B  A0   ROWB5  VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV5   ROWB5  ROW5  VDD VSS moiret_inv wn=0.84 wp=1.68
CROW5    ROW5  VSS 2f
XNAND6  A3B  A2   A1   A0B  ROWB6  VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV6   ROWB6  ROW6  VDD VSS moiret_inv wn=0.84 wp=1.68
CROW6    ROW6  VSS 2f
XNAND7  A3B  A2   A1   A0   ROWB7  VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV7   ROWB7  ROW7  VDD VSS moiret_inv wn=0.84 wp=1.68
CROW7    ROW7  VSS 2f
XNAND8  A3   A2B  A1B  A0B  ROWB8  VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV8   ROWB8  ROW8  VDD VSS moiret_inv wn=0.84 wp=1.68
CROW8    ROW8  VSS 2f
XNAND9  A3   A2B  A1B  A0   ROWB9  VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV9   ROWB9  ROW9  VDD VSS moiret_inv wn=0.84 wp=1.68
CROW9    ROW9  VSS 2f
XNAND10 A3   A2B  A1   A0B  ROWB10 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV10  ROWB10 ROW10 VDD VSS moiret_inv wn=0.84 wp=1.68
CROW10   ROW10 VSS 2f
XNAND11 A3   A2B  A1   A0   ROWB11 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV11  ROWB11 ROW11 VDD VSS moiret_inv wn=0.84 wp=1.68
CROW11   ROW11 VSS 2f
XNAND12 A3   A2   A1B  A0B  ROWB12 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV12  ROWB12 ROW12 VDD VSS moiret_inv wn=0.84 wp=1.68
CROW12   ROW12 VSS 2f
XNAND13 A3   A2   A1B  A0   ROWB13 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV13  ROWB13 ROW13 VDD VSS moiret_inv wn=0.84 wp=1.68
CROW13   ROW13 VSS 2f
XNAND14 A3   A2   A1   A0B  ROWB14 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV14  ROWB14 ROW14 VDD VSS moiret_inv wn=0.84 wp=1.68
CROW14   ROW14 VSS 2f
XNAND15 A3   A2   A1   A0   ROWB15 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XINV15  ROWB15 ROW15 VDD VSS moiret_inv wn=0.84 wp=1.68
CROW15   ROW15 VSS 2f

* replica of the slowest decode path
* REP is QB of a replica register whose QB rises on every clock edge.
* It enters at the input next to ground, the slowest, and carries
* the load of an address line. The replica row is START itself. It
* settles after the slowest real row, and the set path of the delay
* line adds its own margin before the word-line enable.
CREP REP VSS 9f
XRNAND REPHI REPHI REPHI REP REPROWB VDD VSS moiret_nand4 wn=0.84 wp=0.42
XRDUM0 REPHI REPHI REPHI REP DUM0 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XRDUM1 REPHI REPHI REPHI REP DUM1 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XRDUM2 REPHI REPHI REPHI REP DUM2 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XRDUM3 REPHI REPHI REPHI REP DUM3 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XRDUM4 REPHI REPHI REPHI REP DUM4 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XRDUM5 REPHI REPHI REPHI REP DUM5 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XRDUM6 REPHI REPHI REPHI REP DUM6 VDD VSS moiret_nand4 wn=0.84 wp=0.42
XRINV  REPROWB START VDD VSS moiret_inv wn=0.84 wp=1.68
XRTIE  VSS REPHI VDD VSS moiret_inv wn=0.42 wp=0.84
XRLOAD START VSS DUMWL VDD VSS moiret_nand2 wn=0.84 wp=0.84
CROW   START VSS 2f

.ends moiret_decoder
