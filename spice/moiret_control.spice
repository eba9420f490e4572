* ------------------------------------------------------------------
* moiret_control.spice : clock buffer and access phase logic
* ------------------------------------------------------------------

.subckt moiret_control CLK WEIN CEIN CE WE SET DLY CLKI CKN CLKW PRE_B WLEN SAE ISO WEN SRB VDD VSS

* clock buffer
* 1.0/2.0 then 2.0/4.0: 7 register clock pins, the clock gate and 60 um of wire, about 35 fF
XCK0 CLK CKN  VDD VSS moiret_inv wn=1.00 wp=2.00
XCK1 CKN CLKI VDD VSS moiret_inv wn=2.00 wp=4.00

* data register clock gate
* The data registers are clocked only on a write, because their clock
* pins are about 1.1 pJ of every read. The WE and CE pins are latched
* while the clock is low, and outside writes CLKW is held high, so the
* masters stay closed and D pins that move during reads and idle cycles
* draw nothing. WE and CE must reach the gate early enough for the masters
* to open and take D before the edge, so both have a positive write setup.
* CLKW is also held high while a write is in progress (WENB low). The latch
* may then take the next cycle's pins as soon as the clock falls, and the
* gate's output cannot move before the write has ended.
XGLA  WEIN CEIN WCB VDD VSS moiret_nand2 wn=0.84 wp=0.84
XGLC  CLKI CLKIB VDD VSS moiret_inv wn=0.42 wp=0.84
XGLN0 WCB  CLKIB WLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XGLP0 WCB  CLKI  WLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XGLI  WLB  WL   VDD VSS moiret_inv wn=0.42 wp=0.84
* keeper 0.42/0.30: weak, so the pins override it
XGLK  WL   WLK  VDD VSS moiret_inv wn=0.42 wp=0.42 l=0.30
XGLN1 WLK  CLKI  WLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XGLP1 WLK  CLKIB WLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XGLW  WL   WENB GEB VDD VSS moiret_nand2 wn=0.84 wp=0.84
XGCK  CLKI GEB  CLKWB VDD VSS moiret_nor2 wn=0.84 wp=1.68
* 1.5/3.0: 16 register clock pins and 45 um of wire, about 40 fF
XGCB  CLKWB CLKW VDD VSS moiret_inv wn=1.50 wp=3.00

* access type
XWEB WE  WEB VDD VSS moiret_inv   wn=0.42 wp=0.84
XRDB CE  WEB RDB VDD VSS moiret_nand2 wn=0.84 wp=0.84
XRD  RDB RD  VDD VSS moiret_inv   wn=0.42 wp=0.84
XWRB CE  WE  WRB VDD VSS moiret_nand2 wn=0.84 wp=0.84
XWR  WRB WR  VDD VSS moiret_inv   wn=0.42 wp=0.84

* trailing edge
* NAND2 1.8/2.0 at 0.25 um: the sense enable driver, the isolation gate and
* the hold chain, about 25 fF. The long channel sets when isolation closes,
* and every code's read window with it. Closing later shortens the word
* line's tail after isolation, and so the shortest passing pulse, which the
* step and pulse ratios divide by. The PMOS restores FIREB after the read,
* which starts the hold chain and isolation's opening, so it sets the low
* phase at ss_cold (3.80 ns at 0.9 um, 3.45 ns at 2.0 um).
XFIRE DLY RD FIREB VDD VSS moiret_nand2 wn=1.80 wp=2.00 l=0.25
* The word-line end has a NAND2 of its own, so its timing does not follow
* the load on FIREB. With XFIRE it loads DLY about as the single 4.0/2.0 gate
* did, because DLY's load sets how soon DLY follows SET at code 0.
XFIRW DLY RD FIREW VDD VSS moiret_nand2 wn=0.84 wp=0.84

* word-line end
* The word lines fall a designed delay after DLY, well after isolation has
* closed, so that code 0 still gives a whole word-line pulse while it reads
* no die. Most of the delay is the rise of FIREWN, FD0's PMOS charging the
* MOS capacitor XFDC and FD1's gate. It is sized at sf_cold, where the
* code-0 word line peaks lowest. Any delay beyond that adds to the word
* line's tail after isolation, and so to the shortest passing pulse.
XFD0 FIREW FIREWN  VDD VSS moiret_inv wn=0.42 wp=0.84
* PMOS capacitor 0.42/0.30, gate on FIREWN: the tail's designed load
XFDC VDD FIREWN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.122 ad=0.122 ps=1.42 pd=1.42
XFD1 FIREWN FIREWD VDD VSS moiret_inv wn=1.50 wp=3.00
* NAND4 4.0/2.52 with one input tied high, SET next to the output: both
* edges of the enable are short, so a short code still gives a whole pulse
XWLG SET FIREWD CE VDD WLENB VDD VSS moiret_nand4 wn=4.00 wp=2.52
* 3.0/6.0: 16 word-line gates and 45 um of wire, about 70 fF
XWLB WLENB WLEN VDD VSS moiret_inv wn=3.00 wp=6.00

* sense enable
* 1.0/7.0 for 16 latch tails and their wire, about 65 fF. The PMOS is sized
* so that SAE passes half supply ahead of ISO at every corner, and the latch
* fires as isolation closes. The fall must only end before isolation
* opens, four gates after FIREB rises.
XSAE FIREB SAE VDD VSS moiret_inv wn=1.00 wp=7.00

* isolation
* In a read, ISO rises with SAE and falls four gates after it, so the sense
* latch has let go before the bitlines reach the sense nodes again. Outside
* reads it stays high, because a written bitline on a sense node would set
* the output latch.
XHLD0 FIREB HLD1 VDD VSS moiret_inv wn=0.42 wp=0.84
XHLD1 HLD1  HLD2 VDD VSS moiret_inv wn=0.42 wp=0.84
XHLD2 HLD2  HLD3 VDD VSS moiret_inv wn=0.42 wp=0.84
XHLDR HLD3  RDB  HLDR VDD VSS moiret_nor2 wn=0.42 wp=0.84
* NAND2 1.26/8.0: 32 isolation gates and wire, about 55 fF, on the rising edge
XISO  FIREB HLDR ISO VDD VSS moiret_nand2 wn=1.26 wp=8.00

* sense reset
* SRB follows RD, so it switches only between a read and another access.
* 0.84/1.68: 48 reset gates and wire, about 50 fF
XSRB  RDB   SRB  VDD VSS moiret_inv wn=0.84 wp=1.68

* precharge
* Precharge stays off while the clock is high and until the word lines have
* followed WLEN down (three long-channel gates, against the driver's two with
* their heavy load). It does not wait for isolation to open. The sense reset
* is on SRB, so the bitlines are restored while the latch still holds, and
* each sense node returns through isolation once SAE has fallen.
XWLD0 WLEN WLD1 VDD VSS moiret_inv wn=0.42 wp=0.84 l=0.30
XWLD1 WLD1 WLD2 VDD VSS moiret_inv wn=0.42 wp=0.84 l=0.30
XWLD2 WLD2 WLDB VDD VSS moiret_inv wn=0.42 wp=0.84 l=0.30
XPR0  CLKI IDLE VDD VSS moiret_inv wn=0.42 wp=0.84
XPR1  WLDB IDLE PRB0 VDD VSS moiret_nand2 wn=0.84 wp=0.84
XPR2  PRB0 PR1  VDD VSS moiret_inv wn=0.60 wp=1.20
* 1.2/2.4: 48 precharge gates and wire, about 75 fF
XPR3  PR1  PRE_B VDD VSS moiret_inv wn=1.20 wp=2.40

* write enable
XWE0 SET  WR  WENB VDD VSS moiret_nand2 wn=0.84 wp=0.84
* 2.5/5.0: 32 write-driver gates and wire, about 80 fF
XWE1 WENB WEN VDD VSS moiret_inv wn=2.50 wp=5.00

.ends moiret_control
