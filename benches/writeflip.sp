Moiret write flip of one cell through the write driver
* ------------------------------------------------------------------
* writeflip.sp : cell write time through the write driver
* ------------------------------------------------------------------

.include $ROOT/spice/moiret_wldriver.spice
.include $ROOT/spice/moiret_column.spice

.csparam half = {vdd/2}

* ------------------------------------------------------------------
* Supply and column
* ------------------------------------------------------------------
VDD VDD 0 {vdd}

XCOL WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PRE_B WEN D SAE ISO SRB Q VDD 0 moiret_column

* Q load of the macro: 10 fF of wire and one flip-flop D pin
CQ Q 0 12f

* The bitline wire comes with the drawn column's extraction.

* ------------------------------------------------------------------
* Word line
* ------------------------------------------------------------------
* Row 0 is selected. The word line carries the pass gates of the 15
* other columns, whose bitlines sit at the precharge level, and 40 um
* of wire as in the macro.
VWLEN wlen_src 0 PWL(0 0 1.5n 0 1.6n {vdd} 5.0n {vdd} 5.1n 0
+                    9.5n 0 9.6n {vdd} 13.0n {vdd} 13.1n 0)
RWLEN wlen_src wlen_in 1k
XWLEN0 wlen_in WLENB VDD 0 moiret_inv wn=0.84 wp=1.68
XWLEN1 WLENB WLEN VDD 0 moiret_inv wn=2.00 wp=4.00
CWLEN WLEN 0 7f
XWLD VDD WLEN WL0 VDD 0 moiret_wldriver
CWL WL0 0 8f

XROW1  VDD VDD WL0 VDD 0 moiret_bitcell
XROW2  VDD VDD WL0 VDD 0 moiret_bitcell
XROW3  VDD VDD WL0 VDD 0 moiret_bitcell
XROW4  VDD VDD WL0 VDD 0 moiret_bitcell
XROW5  VDD VDD WL0 VDD 0 moiret_bitcell
XROW6  VDD VDD WL0 VDD 0 moiret_bitcell
XROW7  VDD VDD WL0 VDD 0 moiret_bitcell
XROW8  VDD VDD WL0 VDD 0 moiret_bitcell
XROW9  VDD VDD WL0 VDD 0 moiret_bitcell
XROW10 VDD VDD WL0 VDD 0 moiret_bitcell
XROW11 VDD VDD WL0 VDD 0 moiret_bitcell
XROW12 VDD VDD WL0 VDD 0 moiret_bitcell
XROW13 VDD VDD WL0 VDD 0 moiret_bitcell
XROW14 VDD VDD WL0 VDD 0 moiret_bitcell
XROW15 VDD VDD WL0 VDD 0 moiret_bitcell

* ------------------------------------------------------------------
* Write enable
* ------------------------------------------------------------------
* WEN is buffered as in the control and loaded by the write drivers of
* the 15 other columns. Their bitlines are tied to the supply, which
* costs current but leaves the gate load on WEN as in the macro.
VWEN wen_src 0 PWL(0 0 1.5n 0 1.6n {vdd} 5.0n {vdd} 5.1n 0
+                  9.5n 0 9.6n {vdd} 13.0n {vdd} 13.1n 0)
RWEN wen_src wen_in 1k
XWEN0 wen_in WENB VDD 0 moiret_inv wn=0.84 wp=1.68
XWEN1 WENB WEN VDD 0 moiret_inv wn=2.50 wp=5.00
CWEN WEN 0 7f

XWD1  VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD2  VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD3  VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD4  VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD5  VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD6  VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD7  VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD8  VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD9  VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD10 VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD11 VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD12 VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD13 VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD14 VDD VDD 0 WEN VDD 0 moiret_writedriver
XWD15 VDD VDD 0 WEN VDD 0 moiret_writedriver

* ------------------------------------------------------------------
* Data, precharge and sense controls
* ------------------------------------------------------------------
* The first write stores 1 into a cell holding 0, the second stores 0.
* D settles before precharge ends, as the data register does.
VD d_src 0 PWL(0 {vdd} 6.0n {vdd} 6.1n 0)
RD d_src d_in 1k
XD0 d_in DN VDD 0 moiret_inv wn=0.42 wp=0.84
XD1 DN D VDD 0 moiret_inv wn=0.84 wp=1.68

VPRE pre_src 0 PWL(0 0 1.0n 0 1.1n {vdd} 5.5n {vdd} 5.6n 0 9.0n 0 9.1n {vdd})
RPRE pre_src pre_in 1k
XPRE0 pre_in PREN VDD 0 moiret_inv wn=0.84 wp=1.68
XPRE1 PREN PRE_B VDD 0 moiret_inv wn=3.00 wp=6.00

* Through a write the control holds SAE low, isolation closed and the
* sense reset on.
VSAE sae_src 0 0
RSAE sae_src SAE 1k
VISO iso_src 0 {vdd}
RISO iso_src ISO 1k
VSRB srb_src 0 0
RSRB srb_src SRB 1k

* ------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------
.ic v(xcol.bl)={vdd} v(xcol.blb)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd}  v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0      v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd}  v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0      v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)={vdd}  v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0      v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd}  v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0      v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd}  v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0     v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0     v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0     v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(xcol.so)={vdd} v(xcol.sob)={vdd}
.ic v(xcol.xout.x)=0 v(xcol.xout.xb)={vdd} v(Q)=0
.ic v(xrow1.q)={vdd}  v(xrow1.qb)=0  v(xrow2.q)=0  v(xrow2.qb)={vdd}
.ic v(xrow3.q)={vdd}  v(xrow3.qb)=0  v(xrow4.q)=0  v(xrow4.qb)={vdd}
.ic v(xrow5.q)={vdd}  v(xrow5.qb)=0  v(xrow6.q)=0  v(xrow6.qb)={vdd}
.ic v(xrow7.q)={vdd}  v(xrow7.qb)=0  v(xrow8.q)=0  v(xrow8.qb)={vdd}
.ic v(xrow9.q)={vdd}  v(xrow9.qb)=0  v(xrow10.q)=0 v(xrow10.qb)={vdd}
.ic v(xrow11.q)={vdd} v(xrow11.qb)=0 v(xrow12.q)=0 v(xrow12.qb)={vdd}
.ic v(xrow13.q)={vdd} v(xrow13.qb)=0 v(xrow14.q)=0 v(xrow14.qb)={vdd}
.ic v(xrow15.q)={vdd} v(xrow15.qb)=0

* ------------------------------------------------------------------
* Two writes
* ------------------------------------------------------------------
.control
set num_threads=1
save v(WEN) v(WL0) v(xcol.xcell0.q) v(xcol.xcell0.qb)
tran 2p 14n

* Each write is timed from the later of WEN and the word line at half
* supply to both cell nodes past half supply. A failed measure keeps
* its old value, so every one starts from -1.
let failed = 0
let value = 1
while value >= 0
  if value = 1
    let window = 1.5n
    let window_end = 5.0n
  else
    let window = 9.5n
    let window_end = 13.0n
  end
  let wen_rise = -1
  let wl_rise = -1
  let q_cross = -1
  let qb_cross = -1
  meas tran wen_rise when v(WEN)=half rise=1 from=$&window
  meas tran wl_rise  when v(WL0)=half rise=1 from=$&window
  if value = 1
    meas tran q_cross  when v(xcol.xcell0.q)=half rise=1 from=$&window
    meas tran qb_cross when v(xcol.xcell0.qb)=half fall=1 from=$&window
  else
    meas tran q_cross  when v(xcol.xcell0.q)=half fall=1 from=$&window
    meas tran qb_cross when v(xcol.xcell0.qb)=half rise=1 from=$&window
  end

  * held at the end of the word-line pulse
  let q_end = -1
  let qb_end = -1
  meas tran q_end  find v(xcol.xcell0.q)  at=$&window_end
  meas tran qb_end find v(xcol.xcell0.qb) at=$&window_end

  let start = wen_rise
  if wl_rise > start
    let start = wl_rise
  end
  let flipped = q_cross
  if qb_cross > flipped
    let flipped = qb_cross
  end
  if value = 1
    let held = (q_end gt half) & (qb_end lt half)
  else
    let held = (q_end lt half) & (qb_end gt half)
  end
  if (wen_rise lt 0) | (wl_rise lt 0)
    echo "writeflip: WEN or the word line did not rise in the write of $&value"
    let failed = 1
  end
  if (q_cross lt 0) | (qb_cross lt 0) | (flipped gt window_end) | (held eq 0)
    echo "writeflip: FAILED, the cell did not flip in the write of $&value"
    let failed = 1
  end
  let flip_ps = (flipped - start)*1e12
  if value = 1
    let flip_1_ps = flip_ps
  else
    let flip_0_ps = flip_ps
  end
  let value = value - 1
end

if failed = 1
  quit 1
end
let write_flip_ps = flip_1_ps
if flip_0_ps > write_flip_ps
  let write_flip_ps = flip_0_ps
end
echo "write_flip_1_ps = $&flip_1_ps"
echo "write_flip_0_ps = $&flip_0_ps"
echo "write_flip_ps = $&write_flip_ps"
.endc

.end
