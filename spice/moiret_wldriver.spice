* ------------------------------------------------------------------
* moiret_wldriver.spice : word-line gate and driver
* ------------------------------------------------------------------

.subckt moiret_wldriver ROW WLEN WL VDD VSS

* gate
* NAND2 1.68/1.26 with WLEN next to the output, so the late enable is fast.
* The stack must pull the driver's input down within a code-0 enable pulse.
XGATE WLEN ROW WLB VDD VSS moiret_nand2 wn=1.68 wp=1.26

* driver
* 1.5/4.0: 32 pass-gate gates and 40 um of poly and met1 (about 29 fF),
* 10 to 90% rise within 150 ps at ss
XDRV WLB WL VDD VSS moiret_inv wn=1.50 wp=4.00

.ends moiret_wldriver
