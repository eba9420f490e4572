Moiret idle leakage of the bit-cell array
* ------------------------------------------------------------------
* leakage.sp : idle leakage of the 256-cell array
* ------------------------------------------------------------------

* supplies
* The precharge devices take their own source, so the pass-gate
* leakage into the low cell nodes is seen apart from the cell supply.
VDD  vdd  0 {vdd}
VPRE vpre 0 {vdd}
VPREB pre_src 0 0
RPREB pre_src pre_b 1k
VWL  wl_src 0 0
RWL  wl_src wl 1k

* array

XPRE0 bl0 blb0 pre_b vpre moiret_precharge
XC0_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC1_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC2_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC3_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC4_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC5_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC6_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC7_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC8_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC9_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC10_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC11_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC12_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC13_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC14_0 bl0 blb0 wl vdd 0 moiret_bitcell
XC15_0 bl0 blb0 wl vdd 0 moiret_bitcell
XPRE1 bl1 blb1 pre_b vpre moiret_precharge
XC0_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC1_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC2_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC3_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC4_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC5_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC6_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC7_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC8_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC9_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC10_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC11_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC12_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC13_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC14_1 bl1 blb1 wl vdd 0 moiret_bitcell
XC15_1 bl1 blb1 wl vdd 0 moiret_bitcell
XPRE2 bl2 blb2 pre_b vpre moiret_precharge
XC0_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC1_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC2_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC3_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC4_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC5_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC6_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC7_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC8_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC9_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC10_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC11_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC12_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC13_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC14_2 bl2 blb2 wl vdd 0 moiret_bitcell
XC15_2 bl2 blb2 wl vdd 0 moiret_bitcell
XPRE3 bl3 blb3 pre_b vpre moiret_precharge
XC0_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC1_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC2_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC3_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC4_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC5_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC6_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC7_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC8_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC9_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC10_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC11_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC12_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC13_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC14_3 bl3 blb3 wl vdd 0 moiret_bitcell
XC15_3 bl3 blb3 wl vdd 0 moiret_bitcell
XPRE4 bl4 blb4 pre_b vpre moiret_precharge
XC0_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC1_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC2_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC3_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC4_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC5_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC6_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC7_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC8_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC9_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC10_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC11_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC12_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC13_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC14_4 bl4 blb4 wl vdd 0 moiret_bitcell
XC15_4 bl4 blb4 wl vdd 0 moiret_bitcell
XPRE5 bl5 blb5 pre_b vpre moiret_precharge
XC0_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC1_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC2_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC3_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC4_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC5_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC6_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC7_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC8_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC9_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC10_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC11_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC12_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC13_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC14_5 bl5 blb5 wl vdd 0 moiret_bitcell
XC15_5 bl5 blb5 wl vdd 0 moiret_bitcell
XPRE6 bl6 blb6 pre_b vpre moiret_precharge
XC0_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC1_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC2_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC3_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC4_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC5_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC6_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC7_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC8_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC9_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC10_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC11_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC12_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC13_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC14_6 bl6 blb6 wl vdd 0 moiret_bitcell
XC15_6 bl6 blb6 wl vdd 0 moiret_bitcell
XPRE7 bl7 blb7 pre_b vpre moiret_precharge
XC0_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC1_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC2_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC3_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC4_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC5_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC6_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC7_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC8_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC9_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC10_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC11_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC12_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC13_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC14_7 bl7 blb7 wl vdd 0 moiret_bitcell
XC15_7 bl7 blb7 wl vdd 0 moiret_bitcell
XPRE8 bl8 blb8 pre_b vpre moiret_precharge
XC0_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC1_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC2_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC3_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC4_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC5_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC6_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC7_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC8_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC9_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC10_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC11_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC12_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC13_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC14_8 bl8 blb8 wl vdd 0 moiret_bitcell
XC15_8 bl8 blb8 wl vdd 0 moiret_bitcell
XPRE9 bl9 blb9 pre_b vpre moiret_precharge
XC0_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC1_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC2_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC3_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC4_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC5_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC6_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC7_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC8_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC9_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC10_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC11_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC12_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC13_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC14_9 bl9 blb9 wl vdd 0 moiret_bitcell
XC15_9 bl9 blb9 wl vdd 0 moiret_bitcell
XPRE10 bl10 blb10 pre_b vpre moiret_precharge
XC0_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC1_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC2_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC3_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC4_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC5_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC6_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC7_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC8_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC9_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC10_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC11_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC12_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC13_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC14_10 bl10 blb10 wl vdd 0 moiret_bitcell
XC15_10 bl10 blb10 wl vdd 0 moiret_bitcell
XPRE11 bl11 blb11 pre_b vpre moiret_precharge
XC0_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC1_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC2_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC3_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC4_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC5_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC6_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC7_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC8_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC9_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC10_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC11_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC12_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC13_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC14_11 bl11 blb11 wl vdd 0 moiret_bitcell
XC15_11 bl11 blb11 wl vdd 0 moiret_bitcell
XPRE12 bl12 blb12 pre_b vpre moiret_precharge
XC0_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC1_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC2_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC3_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC4_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC5_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC6_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC7_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC8_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC9_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC10_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC11_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC12_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC13_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC14_12 bl12 blb12 wl vdd 0 moiret_bitcell
XC15_12 bl12 blb12 wl vdd 0 moiret_bitcell
XPRE13 bl13 blb13 pre_b vpre moiret_precharge
XC0_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC1_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC2_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC3_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC4_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC5_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC6_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC7_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC8_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC9_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC10_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC11_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC12_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC13_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC14_13 bl13 blb13 wl vdd 0 moiret_bitcell
XC15_13 bl13 blb13 wl vdd 0 moiret_bitcell
XPRE14 bl14 blb14 pre_b vpre moiret_precharge
XC0_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC1_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC2_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC3_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC4_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC5_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC6_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC7_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC8_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC9_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC10_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC11_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC12_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC13_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC14_14 bl14 blb14 wl vdd 0 moiret_bitcell
XC15_14 bl14 blb14 wl vdd 0 moiret_bitcell
XPRE15 bl15 blb15 pre_b vpre moiret_precharge
XC0_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC1_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC2_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC3_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC4_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC5_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC6_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC7_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC8_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC9_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC10_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC11_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC12_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC13_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC14_15 bl15 blb15 wl vdd 0 moiret_bitcell
XC15_15 bl15 blb15 wl vdd 0 moiret_bitcell

* bitline wire

CBL0 bl0 0 6f
CBLB0 blb0 0 6f
CBL1 bl1 0 6f
CBLB1 blb1 0 6f
CBL2 bl2 0 6f
CBLB2 blb2 0 6f
CBL3 bl3 0 6f
CBLB3 blb3 0 6f
CBL4 bl4 0 6f
CBLB4 blb4 0 6f
CBL5 bl5 0 6f
CBLB5 blb5 0 6f
CBL6 bl6 0 6f
CBLB6 blb6 0 6f
CBL7 bl7 0 6f
CBLB7 blb7 0 6f
CBL8 bl8 0 6f
CBLB8 blb8 0 6f
CBL9 bl9 0 6f
CBLB9 blb9 0 6f
CBL10 bl10 0 6f
CBLB10 blb10 0 6f
CBL11 bl11 0 6f
CBLB11 blb11 0 6f
CBL12 bl12 0 6f
CBLB12 blb12 0 6f
CBL13 bl13 0 6f
CBLB13 blb13 0 6f
CBL14 bl14 0 6f
CBLB14 blb14 0 6f
CBL15 bl15 0 6f
CBLB15 blb15 0 6f

* checkerboard start
.ic v(xc0_0.q)=0 v(xc0_0.qb)={vdd}
.ic v(xc1_0.q)={vdd} v(xc1_0.qb)=0
.ic v(xc2_0.q)=0 v(xc2_0.qb)={vdd}
.ic v(xc3_0.q)={vdd} v(xc3_0.qb)=0
.ic v(xc4_0.q)=0 v(xc4_0.qb)={vdd}
.ic v(xc5_0.q)={vdd} v(xc5_0.qb)=0
.ic v(xc6_0.q)=0 v(xc6_0.qb)={vdd}
.ic v(xc7_0.q)={vdd} v(xc7_0.qb)=0
.ic v(xc8_0.q)=0 v(xc8_0.qb)={vdd}
.ic v(xc9_0.q)={vdd} v(xc9_0.qb)=0
.ic v(xc10_0.q)=0 v(xc10_0.qb)={vdd}
.ic v(xc11_0.q)={vdd} v(xc11_0.qb)=0
.ic v(xc12_0.q)=0 v(xc12_0.qb)={vdd}
.ic v(xc13_0.q)={vdd} v(xc13_0.qb)=0
.ic v(xc14_0.q)=0 v(xc14_0.qb)={vdd}
.ic v(xc15_0.q)={vdd} v(xc15_0.qb)=0
.ic v(xc0_1.q)={vdd} v(xc0_1.qb)=0
.ic v(xc1_1.q)=0 v(xc1_1.qb)={vdd}
.ic v(xc2_1.q)={vdd} v(xc2_1.qb)=0
.ic v(xc3_1.q)=0 v(xc3_1.qb)={vdd}
.ic v(xc4_1.q)={vdd} v(xc4_1.qb)=0
.ic v(xc5_1.q)=0 v(xc5_1.qb)={vdd}
.ic v(xc6_1.q)={vdd} v(xc6_1.qb)=0
.ic v(xc7_1.q)=0 v(xc7_1.qb)={vdd}
.ic v(xc8_1.q)={vdd} v(xc8_1.qb)=0
.ic v(xc9_1.q)=0 v(xc9_1.qb)={vdd}
.ic v(xc10_1.q)={vdd} v(xc10_1.qb)=0
.ic v(xc11_1.q)=0 v(xc11_1.qb)={vdd}
.ic v(xc12_1.q)={vdd} v(xc12_1.qb)=0
.ic v(xc13_1.q)=0 v(xc13_1.qb)={vdd}
.ic v(xc14_1.q)={vdd} v(xc14_1.qb)=0
.ic v(xc15_1.q)=0 v(xc15_1.qb)={vdd}
.ic v(xc0_2.q)=0 v(xc0_2.qb)={vdd}
.ic v(xc1_2.q)={vdd} v(xc1_2.qb)=0
.ic v(xc2_2.q)=0 v(xc2_2.qb)={vdd}
.ic v(xc3_2.q)={vdd} v(xc3_2.qb)=0
.ic v(xc4_2.q)=0 v(xc4_2.qb)={vdd}
.ic v(xc5_2.q)={vdd} v(xc5_2.qb)=0
.ic v(xc6_2.q)=0 v(xc6_2.qb)={vdd}
.ic v(xc7_2.q)={vdd} v(xc7_2.qb)=0
.ic v(xc8_2.q)=0 v(xc8_2.qb)={vdd}
.ic v(xc9_2.q)={vdd} v(xc9_2.qb)=0
.ic v(xc10_2.q)=0 v(xc10_2.qb)={vdd}
.ic v(xc11_2.q)={vdd} v(xc11_2.qb)=0
.ic v(xc12_2.q)=0 v(xc12_2.qb)={vdd}
.ic v(xc13_2.q)={vdd} v(xc13_2.qb)=0
.ic v(xc14_2.q)=0 v(xc14_2.qb)={vdd}
.ic v(xc15_2.q)={vdd} v(xc15_2.qb)=0
.ic v(xc0_3.q)={vdd} v(xc0_3.qb)=0
.ic v(xc1_3.q)=0 v(xc1_3.qb)={vdd}
.ic v(xc2_3.q)={vdd} v(xc2_3.qb)=0
.ic v(xc3_3.q)=0 v(xc3_3.qb)={vdd}
.ic v(xc4_3.q)={vdd} v(xc4_3.qb)=0
.ic v(xc5_3.q)=0 v(xc5_3.qb)={vdd}
.ic v(xc6_3.q)={vdd} v(xc6_3.qb)=0
.ic v(xc7_3.q)=0 v(xc7_3.qb)={vdd}
.ic v(xc8_3.q)={vdd} v(xc8_3.qb)=0
.ic v(xc9_3.q)=0 v(xc9_3.qb)={vdd}
.ic v(xc10_3.q)={vdd} v(xc10_3.qb)=0
.ic v(xc11_3.q)=0 v(xc11_3.qb)={vdd}
.ic v(xc12_3.q)={vdd} v(xc12_3.qb)=0
.ic v(xc13_3.q)=0 v(xc13_3.qb)={vdd}
.ic v(xc14_3.q)={vdd} v(xc14_3.qb)=0
.ic v(xc15_3.q)=0 v(xc15_3.qb)={vdd}
.ic v(xc0_4.q)=0 v(xc0_4.qb)={vdd}
.ic v(xc1_4.q)={vdd} v(xc1_4.qb)=0
.ic v(xc2_4.q)=0 v(xc2_4.qb)={vdd}
.ic v(xc3_4.q)={vdd} v(xc3_4.qb)=0
.ic v(xc4_4.q)=0 v(xc4_4.qb)={vdd}
.ic v(xc5_4.q)={vdd} v(xc5_4.qb)=0
.ic v(xc6_4.q)=0 v(xc6_4.qb)={vdd}
.ic v(xc7_4.q)={vdd} v(xc7_4.qb)=0
.ic v(xc8_4.q)=0 v(xc8_4.qb)={vdd}
.ic v(xc9_4.q)={vdd} v(xc9_4.qb)=0
.ic v(xc10_4.q)=0 v(xc10_4.qb)={vdd}
.ic v(xc11_4.q)={vdd} v(xc11_4.qb)=0
.ic v(xc12_4.q)=0 v(xc12_4.qb)={vdd}
.ic v(xc13_4.q)={vdd} v(xc13_4.qb)=0
.ic v(xc14_4.q)=0 v(xc14_4.qb)={vdd}
.ic v(xc15_4.q)={vdd} v(xc15_4.qb)=0
.ic v(xc0_5.q)={vdd} v(xc0_5.qb)=0
.ic v(xc1_5.q)=0 v(xc1_5.qb)={vdd}
.ic v(xc2_5.q)={vdd} v(xc2_5.qb)=0
.ic v(xc3_5.q)=0 v(xc3_5.qb)={vdd}
.ic v(xc4_5.q)={vdd} v(xc4_5.qb)=0
.ic v(xc5_5.q)=0 v(xc5_5.qb)={vdd}
.ic v(xc6_5.q)={vdd} v(xc6_5.qb)=0
.ic v(xc7_5.q)=0 v(xc7_5.qb)={vdd}
.ic v(xc8_5.q)={vdd} v(xc8_5.qb)=0
.ic v(xc9_5.q)=0 v(xc9_5.qb)={vdd}
.ic v(xc10_5.q)={vdd} v(xc10_5.qb)=0
.ic v(xc11_5.q)=0 v(xc11_5.qb)={vdd}
.ic v(xc12_5.q)={vdd} v(xc12_5.qb)=0
.ic v(xc13_5.q)=0 v(xc13_5.qb)={vdd}
.ic v(xc14_5.q)={vdd} v(xc14_5.qb)=0
.ic v(xc15_5.q)=0 v(xc15_5.qb)={vdd}
.ic v(xc0_6.q)=0 v(xc0_6.qb)={vdd}
.ic v(xc1_6.q)={vdd} v(xc1_6.qb)=0
.ic v(xc2_6.q)=0 v(xc2_6.qb)={vdd}
.ic v(xc3_6.q)={vdd} v(xc3_6.qb)=0
.ic v(xc4_6.q)=0 v(xc4_6.qb)={vdd}
.ic v(xc5_6.q)={vdd} v(xc5_6.qb)=0
.ic v(xc6_6.q)=0 v(xc6_6.qb)={vdd}
.ic v(xc7_6.q)={vdd} v(xc7_6.qb)=0
.ic v(xc8_6.q)=0 v(xc8_6.qb)={vdd}
.ic v(xc9_6.q)={vdd} v(xc9_6.qb)=0
.ic v(xc10_6.q)=0 v(xc10_6.qb)={vdd}
.ic v(xc11_6.q)={vdd} v(xc11_6.qb)=0
.ic v(xc12_6.q)=0 v(xc12_6.qb)={vdd}
.ic v(xc13_6.q)={vdd} v(xc13_6.qb)=0
.ic v(xc14_6.q)=0 v(xc14_6.qb)={vdd}
.ic v(xc15_6.q)={vdd} v(xc15_6.qb)=0
.ic v(xc0_7.q)={vdd} v(xc0_7.qb)=0
.ic v(xc1_7.q)=0 v(xc1_7.qb)={vdd}
.ic v(xc2_7.q)={vdd} v(xc2_7.qb)=0
.ic v(xc3_7.q)=0 v(xc3_7.qb)={vdd}
.ic v(xc4_7.q)={vdd} v(xc4_7.qb)=0
.ic v(xc5_7.q)=0 v(xc5_7.qb)={vdd}
.ic v(xc6_7.q)={vdd} v(xc6_7.qb)=0
.ic v(xc7_7.q)=0 v(xc7_7.qb)={vdd}
.ic v(xc8_7.q)={vdd} v(xc8_7.qb)=0
.ic v(xc9_7.q)=0 v(xc9_7.qb)={vdd}
.ic v(xc10_7.q)={vdd} v(xc10_7.qb)=0
.ic v(xc11_7.q)=0 v(xc11_7.qb)={vdd}
.ic v(xc12_7.q)={vdd} v(xc12_7.qb)=0
.ic v(xc13_7.q)=0 v(xc13_7.qb)={vdd}
.ic v(xc14_7.q)={vdd} v(xc14_7.qb)=0
.ic v(xc15_7.q)=0 v(xc15_7.qb)={vdd}
.ic v(xc0_8.q)=0 v(xc0_8.qb)={vdd}
.ic v(xc1_8.q)={vdd} v(xc1_8.qb)=0
.ic v(xc2_8.q)=0 v(xc2_8.qb)={vdd}
.ic v(xc3_8.q)={vdd} v(xc3_8.qb)=0
.ic v(xc4_8.q)=0 v(xc4_8.qb)={vdd}
.ic v(xc5_8.q)={vdd} v(xc5_8.qb)=0
.ic v(xc6_8.q)=0 v(xc6_8.qb)={vdd}
.ic v(xc7_8.q)={vdd} v(xc7_8.qb)=0
.ic v(xc8_8.q)=0 v(xc8_8.qb)={vdd}
.ic v(xc9_8.q)={vdd} v(xc9_8.qb)=0
.ic v(xc10_8.q)=0 v(xc10_8.qb)={vdd}
.ic v(xc11_8.q)={vdd} v(xc11_8.qb)=0
.ic v(xc12_8.q)=0 v(xc12_8.qb)={vdd}
.ic v(xc13_8.q)={vdd} v(xc13_8.qb)=0
.ic v(xc14_8.q)=0 v(xc14_8.qb)={vdd}
.ic v(xc15_8.q)={vdd} v(xc15_8.qb)=0
.ic v(xc0_9.q)={vdd} v(xc0_9.qb)=0
.ic v(xc1_9.q)=0 v(xc1_9.qb)={vdd}
.ic v(xc2_9.q)={vdd} v(xc2_9.qb)=0
.ic v(xc3_9.q)=0 v(xc3_9.qb)={vdd}
.ic v(xc4_9.q)={vdd} v(xc4_9.qb)=0
.ic v(xc5_9.q)=0 v(xc5_9.qb)={vdd}
.ic v(xc6_9.q)={vdd} v(xc6_9.qb)=0
.ic v(xc7_9.q)=0 v(xc7_9.qb)={vdd}
.ic v(xc8_9.q)={vdd} v(xc8_9.qb)=0
.ic v(xc9_9.q)=0 v(xc9_9.qb)={vdd}
.ic v(xc10_9.q)={vdd} v(xc10_9.qb)=0
.ic v(xc11_9.q)=0 v(xc11_9.qb)={vdd}
.ic v(xc12_9.q)={vdd} v(xc12_9.qb)=0
.ic v(xc13_9.q)=0 v(xc13_9.qb)={vdd}
.ic v(xc14_9.q)={vdd} v(xc14_9.qb)=0
.ic v(xc15_9.q)=0 v(xc15_9.qb)={vdd}
.ic v(xc0_10.q)=0 v(xc0_10.qb)={vdd}
.ic v(xc1_10.q)={vdd} v(xc1_10.qb)=0
.ic v(xc2_10.q)=0 v(xc2_10.qb)={vdd}
.ic v(xc3_10.q)={vdd} v(xc3_10.qb)=0
.ic v(xc4_10.q)=0 v(xc4_10.qb)={vdd}
.ic v(xc5_10.q)={vdd} v(xc5_10.qb)=0
.ic v(xc6_10.q)=0 v(xc6_10.qb)={vdd}
.ic v(xc7_10.q)={vdd} v(xc7_10.qb)=0
.ic v(xc8_10.q)=0 v(xc8_10.qb)={vdd}
.ic v(xc9_10.q)={vdd} v(xc9_10.qb)=0
.ic v(xc10_10.q)=0 v(xc10_10.qb)={vdd}
.ic v(xc11_10.q)={vdd} v(xc11_10.qb)=0
.ic v(xc12_10.q)=0 v(xc12_10.qb)={vdd}
.ic v(xc13_10.q)={vdd} v(xc13_10.qb)=0
.ic v(xc14_10.q)=0 v(xc14_10.qb)={vdd}
.ic v(xc15_10.q)={vdd} v(xc15_10.qb)=0
.ic v(xc0_11.q)={vdd} v(xc0_11.qb)=0
.ic v(xc1_11.q)=0 v(xc1_11.qb)={vdd}
.ic v(xc2_11.q)={vdd} v(xc2_11.qb)=0
.ic v(xc3_11.q)=0 v(xc3_11.qb)={vdd}
.ic v(xc4_11.q)={vdd} v(xc4_11.qb)=0
.ic v(xc5_11.q)=0 v(xc5_11.qb)={vdd}
.ic v(xc6_11.q)={vdd} v(xc6_11.qb)=0
.ic v(xc7_11.q)=0 v(xc7_11.qb)={vdd}
.ic v(xc8_11.q)={vdd} v(xc8_11.qb)=0
.ic v(xc9_11.q)=0 v(xc9_11.qb)={vdd}
.ic v(xc10_11.q)={vdd} v(xc10_11.qb)=0
.ic v(xc11_11.q)=0 v(xc11_11.qb)={vdd}
.ic v(xc12_11.q)={vdd} v(xc12_11.qb)=0
.ic v(xc13_11.q)=0 v(xc13_11.qb)={vdd}
.ic v(xc14_11.q)={vdd} v(xc14_11.qb)=0
.ic v(xc15_11.q)=0 v(xc15_11.qb)={vdd}
.ic v(xc0_12.q)=0 v(xc0_12.qb)={vdd}
.ic v(xc1_12.q)={vdd} v(xc1_12.qb)=0
.ic v(xc2_12.q)=0 v(xc2_12.qb)={vdd}
.ic v(xc3_12.q)={vdd} v(xc3_12.qb)=0
.ic v(xc4_12.q)=0 v(xc4_12.qb)={vdd}
.ic v(xc5_12.q)={vdd} v(xc5_12.qb)=0
.ic v(xc6_12.q)=0 v(xc6_12.qb)={vdd}
.ic v(xc7_12.q)={vdd} v(xc7_12.qb)=0
.ic v(xc8_12.q)=0 v(xc8_12.qb)={vdd}
.ic v(xc9_12.q)={vdd} v(xc9_12.qb)=0
.ic v(xc10_12.q)=0 v(xc10_12.qb)={vdd}
.ic v(xc11_12.q)={vdd} v(xc11_12.qb)=0
.ic v(xc12_12.q)=0 v(xc12_12.qb)={vdd}
.ic v(xc13_12.q)={vdd} v(xc13_12.qb)=0
.ic v(xc14_12.q)=0 v(xc14_12.qb)={vdd}
.ic v(xc15_12.q)={vdd} v(xc15_12.qb)=0
.ic v(xc0_13.q)={vdd} v(xc0_13.qb)=0
.ic v(xc1_13.q)=0 v(xc1_13.qb)={vdd}
.ic v(xc2_13.q)={vdd} v(xc2_13.qb)=0
.ic v(xc3_13.q)=0 v(xc3_13.qb)={vdd}
.ic v(xc4_13.q)={vdd} v(xc4_13.qb)=0
.ic v(xc5_13.q)=0 v(xc5_13.qb)={vdd}
.ic v(xc6_13.q)={vdd} v(xc6_13.qb)=0
.ic v(xc7_13.q)=0 v(xc7_13.qb)={vdd}
.ic v(xc8_13.q)={vdd} v(xc8_13.qb)=0
.ic v(xc9_13.q)=0 v(xc9_13.qb)={vdd}
.ic v(xc10_13.q)={vdd} v(xc10_13.qb)=0
.ic v(xc11_13.q)=0 v(xc11_13.qb)={vdd}
.ic v(xc12_13.q)={vdd} v(xc12_13.qb)=0
.ic v(xc13_13.q)=0 v(xc13_13.qb)={vdd}
.ic v(xc14_13.q)={vdd} v(xc14_13.qb)=0
.ic v(xc15_13.q)=0 v(xc15_13.qb)={vdd}
.ic v(xc0_14.q)=0 v(xc0_14.qb)={vdd}
.ic v(xc1_14.q)={vdd} v(xc1_14.qb)=0
.ic v(xc2_14.q)=0 v(xc2_14.qb)={vdd}
.ic v(xc3_14.q)={vdd} v(xc3_14.qb)=0
.ic v(xc4_14.q)=0 v(xc4_14.qb)={vdd}
.ic v(xc5_14.q)={vdd} v(xc5_14.qb)=0
.ic v(xc6_14.q)=0 v(xc6_14.qb)={vdd}
.ic v(xc7_14.q)={vdd} v(xc7_14.qb)=0
.ic v(xc8_14.q)=0 v(xc8_14.qb)={vdd}
.ic v(xc9_14.q)={vdd} v(xc9_14.qb)=0
.ic v(xc10_14.q)=0 v(xc10_14.qb)={vdd}
.ic v(xc11_14.q)={vdd} v(xc11_14.qb)=0
.ic v(xc12_14.q)=0 v(xc12_14.qb)={vdd}
.ic v(xc13_14.q)={vdd} v(xc13_14.qb)=0
.ic v(xc14_14.q)=0 v(xc14_14.qb)={vdd}
.ic v(xc15_14.q)={vdd} v(xc15_14.qb)=0
.ic v(xc0_15.q)={vdd} v(xc0_15.qb)=0
.ic v(xc1_15.q)=0 v(xc1_15.qb)={vdd}
.ic v(xc2_15.q)={vdd} v(xc2_15.qb)=0
.ic v(xc3_15.q)=0 v(xc3_15.qb)={vdd}
.ic v(xc4_15.q)={vdd} v(xc4_15.qb)=0
.ic v(xc5_15.q)=0 v(xc5_15.qb)={vdd}
.ic v(xc6_15.q)={vdd} v(xc6_15.qb)=0
.ic v(xc7_15.q)=0 v(xc7_15.qb)={vdd}
.ic v(xc8_15.q)={vdd} v(xc8_15.qb)=0
.ic v(xc9_15.q)=0 v(xc9_15.qb)={vdd}
.ic v(xc10_15.q)={vdd} v(xc10_15.qb)=0
.ic v(xc11_15.q)=0 v(xc11_15.qb)={vdd}
.ic v(xc12_15.q)={vdd} v(xc12_15.qb)=0
.ic v(xc13_15.q)=0 v(xc13_15.qb)={vdd}
.ic v(xc14_15.q)={vdd} v(xc14_15.qb)=0
.ic v(xc15_15.q)=0 v(xc15_15.qb)={vdd}

.control
set num_threads=1
save i(vdd) i(vpre)
tran 0.1n 20n
meas tran cell_amps avg i(vdd) from=10n to=20n
meas tran bitline_amps avg i(vpre) from=10n to=20n
let cell_supply_ua = -1e6*cell_amps
let bitline_ua = -1e6*bitline_amps
let array_leakage_ua = cell_supply_ua + bitline_ua
echo "cell_supply_ua = $&cell_supply_ua"
echo "bitline_ua = $&bitline_ua"
echo "array_leakage_ua = $&array_leakage_ua"
.endc

.end
