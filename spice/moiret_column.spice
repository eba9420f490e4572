* ------------------------------------------------------------------
* moiret_column.spice : one bit column with sensing and write
* ------------------------------------------------------------------

.subckt moiret_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN D SAE ISO SRB Q VDD VSS

* cells
XCELL0  BL BLB WL0  VDD VSS moiret_bitcell
XCELL1  BL BLB WL1  VDD VSS moiret_bitcell
XCELL2  BL BLB WL2  VDD VSS moiret_bitcell
XCELL3  BL BLB WL3  VDD VSS moiret_bitcell
XCELL4  BL BLB WL4  VDD VSS moiret_bitcell
XCELL5  BL BLB WL5  VDD VSS moiret_bitcell
XCELL6  BL BLB WL6  VDD VSS moiret_bitcell
XCELL7  BL BLB WL7  VDD VSS moiret_bitcell
XCELL8  BL BLB WL8  VDD VSS moiret_bitcell
XCELL9  BL BLB WL9  VDD VSS moiret_bitcell
XCELL10 BL BLB WL10 VDD VSS moiret_bitcell
XCELL11 BL BLB WL11 VDD VSS moiret_bitcell
XCELL12 BL BLB WL12 VDD VSS moiret_bitcell
XCELL13 BL BLB WL13 VDD VSS moiret_bitcell
XCELL14 BL BLB WL14 VDD VSS moiret_bitcell
XCELL15 BL BLB WL15 VDD VSS moiret_bitcell

* The bitline wire is not in this netlist. Its capacitance comes with the
* extracted layout, so a schematic run of the column lacks it.

* periphery
XPRE   BL BLB PRE_B VDD moiret_precharge
XWRITE BL BLB D WEN VDD VSS moiret_writedriver
XSENSE BL BLB SAE ISO SRB SO SOB VDD VSS moiret_senseamp
XOUT   SO SOB Q VDD VSS moiret_outlatch

.ends moiret_column
