* ------------------------------------------------------------------
* moiret_macro.spice : 16-word by 16-bit SRAM macro
* ------------------------------------------------------------------

.subckt moiret_macro CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ T0 T1 T2 T3
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* control
XCTRL CLK WE CE CEQ WEQ SET DLY CLKI CKN CLKW PRE_B WLEN SAE ISO WEN SRB VDD VSS moiret_control
XDELAY START T0 T1 T2 T3 SET DLY VDD VSS moiret_delayline

* control wires
* PRE_B, SAE, ISO, SRB and WEN cross the array inside each drawn column, so only
* 10 um from the control to the first column is added here. WLEN runs the
* 44 um height of the 16 word-line drivers. 60 um of clock.
CCLKI  CLKI  VSS 9f
CCLKW  CLKW  VSS 7f
CPRE_B PRE_B VSS 2f
CWLEN  WLEN  VSS 9f
CSAE   SAE   VSS 2f
CISO   ISO   VSS 2f
CSRB   SRB   VSS 2f
CWEN   WEN   VSS 2f

* input registers
XREGCE CE CLKI VSS CEQ CEQB VDD VSS moiret_dff
XREGWE WE CLKI VSS WEQ WEQB VDD VSS moiret_dff
XREGA0 A0 CLKI VSS AQ0 AQB0 VDD VSS moiret_dff
XREGA1 A1 CLKI VSS AQ1 AQB1 VDD VSS moiret_dff
XREGA2 A2 CLKI VSS AQ2 AQB2 VDD VSS moiret_dff
XREGA3 A3 CLKI VSS AQ3 AQB3 VDD VSS moiret_dff
XREGD0  D0  CLKW VSS DQ0  DQB0  VDD VSS moiret_dff
XREGD1  D1  CLKW VSS DQ1  DQB1  VDD VSS moiret_dff
XREGD2  D2  CLKW VSS DQ2  DQB2  VDD VSS moiret_dff
XREGD3  D3  CLKW VSS DQ3  DQB3  VDD VSS moiret_dff
XREGD4  D4  CLKW VSS DQ4  DQB4  VDD VSS moiret_dff
XREGD5  D5  CLKW VSS DQ5  DQB5  VDD VSS moiret_dff
XREGD6  D6  CLKW VSS DQ6  DQB6  VDD VSS moiret_dff
XREGD7  D7  CLKW VSS DQ7  DQB7  VDD VSS moiret_dff
XREGD8  D8  CLKW VSS DQ8  DQB8  VDD VSS moiret_dff
XREGD9  D9  CLKW VSS DQ9  DQB9  VDD VSS moiret_dff
XREGD10 D10 CLKW VSS DQ10 DQB10 VDD VSS moiret_dff
XREGD11 D11 CLKW VSS DQ11 DQB11 VDD VSS moiret_dff
XREGD12 D12 CLKW VSS DQ12 DQB12 VDD VSS moiret_dff
XREGD13 D13 CLKW VSS DQ13 DQB13 VDD VSS moiret_dff
XREGD14 D14 CLKW VSS DQ14 DQB14 VDD VSS moiret_dff
XREGD15 D15 CLKW VSS DQ15 DQB15 VDD VSS moiret_dff

* decode replica register
* Set while the clock is low and loading 0, so its QB rises through
* the slow path of every register on each rising edge.
XREGREP VSS CLKI CKN REPQ REP VDD VSS moiret_dff

* row decode
XDEC AQ3 AQB3 AQ2 AQB2 AQ1 AQB1 AQ0 AQB0 REP
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ START VDD VSS moiret_decoder

* word-line drivers
* The word line inside the array is part of each drawn column. The wire from
* the driver to the first column is about 10 um, 2 fF.
XWLDRV0  ROW0  WLEN WL0  VDD VSS moiret_wldriver
XWLDRV1  ROW1  WLEN WL1  VDD VSS moiret_wldriver
XWLDRV2  ROW2  WLEN WL2  VDD VSS moiret_wldriver
XWLDRV3  ROW3  WLEN WL3  VDD VSS moiret_wldriver
XWLDRV4  ROW4  WLEN WL4  VDD VSS moiret_wldriver
XWLDRV5  ROW5  WLEN WL5  VDD VSS moiret_wldriver
XWLDRV6  ROW6  WLEN WL6  VDD VSS moiret_wldriver
XWLDRV7  ROW7  WLEN WL7  VDD VSS moiret_wldriver
XWLDRV8  ROW8  WLEN WL8  VDD VSS moiret_wldriver
XWLDRV9  ROW9  WLEN WL9  VDD VSS moiret_wldriver
XWLDRV10 ROW10 WLEN WL10 VDD VSS moiret_wldriver
XWLDRV11 ROW11 WLEN WL11 VDD VSS moiret_wldriver
XWLDRV12 ROW12 WLEN WL12 VDD VSS moiret_wldriver
XWLDRV13 ROW13 WLEN WL13 VDD VSS moiret_wldriver
XWLDRV14 ROW14 WLEN WL14 VDD VSS moiret_wldriver
XWLDRV15 ROW15 WLEN WL15 VDD VSS moiret_wldriver
CWL0  WL0  VSS 2f
CWL1  WL1  VSS 2f
CWL2  WL2  VSS 2f
CWL3  WL3  VSS 2f
CWL4  WL4  VSS 2f
CWL5  WL5  VSS 2f
CWL6  WL6  VSS 2f
CWL7  WL7  VSS 2f
CWL8  WL8  VSS 2f
CWL9  WL9  VSS 2f
CWL10 WL10 VSS 2f
CWL11 WL11 VSS 2f
CWL12 WL12 VSS 2f
CWL13 WL13 VSS 2f
CWL14 WL14 VSS 2f
CWL15 WL15 VSS 2f

* columns
XCOL0  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ0 SAE ISO SRB Q0 VDD VSS moiret_column
XCOL1  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ1 SAE ISO SRB Q1 VDD VSS moiret_column
XCOL2  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ2 SAE ISO SRB Q2 VDD VSS moiret_column
XCOL3  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ3 SAE ISO SRB Q3 VDD VSS moiret_column
XCOL4  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ4 SAE ISO SRB Q4 VDD VSS moiret_column
XCOL5  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ5 SAE ISO SRB Q5 VDD VSS moiret_column
XCOL6  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ6 SAE ISO SRB Q6 VDD VSS moiret_column
XCOL7  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ7 SAE ISO SRB Q7 VDD VSS moiret_column
XCOL8  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ8 SAE ISO SRB Q8 VDD VSS moiret_column
XCOL9  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ9 SAE ISO SRB Q9 VDD VSS moiret_column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ10 SAE ISO SRB Q10 VDD VSS moiret_column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ11 SAE ISO SRB Q11 VDD VSS moiret_column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ12 SAE ISO SRB Q12 VDD VSS moiret_column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ13 SAE ISO SRB Q13 VDD VSS moiret_column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ14 SAE ISO SRB Q14 VDD VSS moiret_column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN DQ15 SAE ISO SRB Q15 VDD VSS moiret_column

.ends moiret_macro
