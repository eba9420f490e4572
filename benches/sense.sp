* sense amplifier offset on a loaded bitline pair

* ------------------------------------------------------------------
* sense.sp : sense amplifier offset and delay
* ------------------------------------------------------------------

.param dbl=0 dblb=0 qinit=0

* ------------------------------------------------------------------
* Supplies and idle inputs
* ------------------------------------------------------------------
VDD  VDD 0 {vdd}
VSS  VSS 0 0
VWL  WL  0 0
VD   D   0 0
VWEN WEN 0 0

* ------------------------------------------------------------------
* Bitline pair
* ------------------------------------------------------------------
XC0  BL BLB WL VDD VSS moiret_bitcell
XC1  BL BLB WL VDD VSS moiret_bitcell
XC2  BL BLB WL VDD VSS moiret_bitcell
XC3  BL BLB WL VDD VSS moiret_bitcell
XC4  BL BLB WL VDD VSS moiret_bitcell
XC5  BL BLB WL VDD VSS moiret_bitcell
XC6  BL BLB WL VDD VSS moiret_bitcell
XC7  BL BLB WL VDD VSS moiret_bitcell
XC8  BL BLB WL VDD VSS moiret_bitcell
XC9  BL BLB WL VDD VSS moiret_bitcell
XC10 BL BLB WL VDD VSS moiret_bitcell
XC11 BL BLB WL VDD VSS moiret_bitcell
XC12 BL BLB WL VDD VSS moiret_bitcell
XC13 BL BLB WL VDD VSS moiret_bitcell
XC14 BL BLB WL VDD VSS moiret_bitcell
XC15 BL BLB WL VDD VSS moiret_bitcell

XPRE BL BLB PRE_B VDD moiret_precharge
XWD  BL BLB D WEN VDD VSS moiret_writedriver

* bitline wire as the drawn column extracts it, 10.6 fF a side
CWBL  BL  0 10.6f
CWBLB BLB 0 10.6f

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
XSA BL BLB SAE ISO SRB SO SOB VDD VSS moiret_senseamp
XOL SO SOB Q VDD VSS moiret_outlatch

* 10 fF of wire and one dfxtp_1 D pin (1.47 fF at ss_n40C_1v60), rounded up
CQ Q 0 12f

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* precharge off
VPRE PRE_S 0 PWL(0 0 0.5n 0 0.6n {vdd} 4.2n {vdd} 4.3n 0)
RPRE PRE_S PRE_B 1k

* sense reset off, as through every read cycle
VSRB SRB_S 0 {vdd}
RSRB SRB_S SRB 1k

* Each bitline hangs on its own 1 kOhm source, so both sides see the same
* load. The trial pulls one of them down by dbl or dblb.
VDBL  DBL_S  0 PWL(0 {vdd} 0.7n {vdd} 0.8n {vdd-dbl} 3.9n {vdd-dbl} 4.0n {vdd})
RDBL  DBL_S  BL  1k
VDBLB DBLB_S 0 PWL(0 {vdd} 0.7n {vdd} 0.8n {vdd-dblb} 3.9n {vdd-dblb} 4.0n {vdd})
RDBLB DBLB_S BLB 1k

* isolation and enable from one edge
* After the judged window the bitlines return to the rail, SAE and ISO
* fall and precharge turns on, as in the low phase of the macro.
VISO ISO_S 0 PWL(0 {vdd} 1.3n {vdd} 1.4n 0 3.9n 0 4.0n {vdd})
RISO ISO_S ISO_B 1k
XISO ISO_B ISO VDD VSS moiret_inv wn=0.84 wp=1.68
VSAE SAE_S 0 PWL(0 {vdd} 1.3n {vdd} 1.4n 0 3.9n 0 4.0n {vdd})
RSAE SAE_S SAE_B 1k
XSAE SAE_B SAE VDD VSS moiret_inv wn=0.84 wp=1.68

* ------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------
* Q starts opposite to the expected result (qinit is 0 or 1).
.ic v(BL)={vdd} v(BLB)={vdd} v(SO)={vdd} v(SOB)={vdd}
.ic v(XOL.X)={qinit*vdd} v(XOL.XB)={vdd-qinit*vdd} v(Q)={qinit*vdd}

* eight cells store 1, eight store 0
.ic v(XC0.Q)={vdd}  v(XC0.QB)=0  v(XC1.Q)=0  v(XC1.QB)={vdd}
.ic v(XC2.Q)={vdd}  v(XC2.QB)=0  v(XC3.Q)=0  v(XC3.QB)={vdd}
.ic v(XC4.Q)={vdd}  v(XC4.QB)=0  v(XC5.Q)=0  v(XC5.QB)={vdd}
.ic v(XC6.Q)={vdd}  v(XC6.QB)=0  v(XC7.Q)=0  v(XC7.QB)={vdd}
.ic v(XC8.Q)={vdd}  v(XC8.QB)=0  v(XC9.Q)=0  v(XC9.QB)={vdd}
.ic v(XC10.Q)={vdd} v(XC10.QB)=0 v(XC11.Q)=0 v(XC11.QB)={vdd}
.ic v(XC12.Q)={vdd} v(XC12.QB)=0 v(XC13.Q)=0 v(XC13.QB)={vdd}
.ic v(XC14.Q)={vdd} v(XC14.QB)=0 v(XC15.Q)=0 v(XC15.QB)={vdd}

.csparam supply = {vdd}

.control
set num_threads=1
save v(VDD) v(SAE) v(Q) v(SO) v(SOB)

* A vector first made after a tran belongs to that plot and is lost at
* destroy, so every vector the loops keep is made here in the constant plot.
let result  = vector(2)
let delay   = vector(2)
let resolve = vector(2)
let side    = 0
let lo      = 0
let hi      = 0
let diff    = 0
let passhi  = 0
let trial   = 0
let run     = 0
let valid   = 1
let vs      = 0
let half    = supply/2
let high    = 0.9*supply
let low     = 0.1*supply
let last    = 0
let early   = 0
let nlow    = 0
let idx     = 0
let vq      = 0
let vso     = 0
let vsob    = 0
let ok      = 0
let nq      = 0
let nsense  = 0
let min_bl_high  = 0
let min_blb_high = 0
let min_diff_mv      = 0
let sense_delay_ps   = 0
let sense_resolve_ps = 0
let so_end = 0
let sob_end = 0
let reset_diff_mv = 0

* ------------------------------------------------------------------
* Bisection on the differential
* ------------------------------------------------------------------
* Side 0 pulls BLB down and expects Q high, side 1 pulls BL down and
* expects Q low. The first trial is at 300 mV, so that a sample which
* never resolves still prints a failing figure. Nine halvings follow.
* Every trial is judged 2 ns after SAE crosses half supply, on a 1 ps
* grid made by linearize.
let side = 0
while side < 2
  let lo = 0
  let hi = 0.3
  let passhi = 0
  let trial = 0
  while trial < 10
    if trial = 0
      let diff = hi
    else
      let diff = (lo + hi) / 2
    end
    if side = 0
      alterparam dbl = 0
      alterparam dblb = $&diff
      alterparam qinit = 0
    else
      alterparam dbl = $&diff
      alterparam dblb = 0
      alterparam qinit = 1
    end
    reset

    * A trial whose latch and Q have settled right stops there, since
    * nothing moves them again before SAE falls.
    delete all
    save v(VDD) v(SAE) v(Q) v(SO) v(SOB)
    if side = 0
      stop when v(SAE) > $&half when v(Q) > $&high when v(SO) > $&high when v(SOB) < $&low
    else
      stop when v(SAE) > $&half when v(Q) < $&low when v(SO) < $&low when v(SOB) > $&high
    end

    * A stop met on the last point of a transient leaves a pause pending,
    * and the next transient ends on its first point, so it runs again.
    tran 1p 3.8n 0 20p
    if length(time) = 1
      destroy all
      tran 1p 3.8n 0 20p
    end
    let last = length(time) - 1
    let early = time[last] lt 3.79e-9
    if early
      let vq = v(Q)[last]
      let vso = v(SO)[last]
      let vsob = v(SOB)[last]
    end
    linearize v(VDD) v(SAE) v(Q) v(SO) v(SOB)

    let vs = v(VDD)[0]
    if early = 0
      let nlow = mean(v(SAE) lt vs/2) * length(time)
      let idx = nlow + 2000
      if (nlow lt 1) | (idx gt length(time) - 1)
        let valid = 0
        let idx = 0
      end
      let vq = v(Q)[idx]
      let vso = v(SO)[idx]
      let vsob = v(SOB)[idx]
    end
    if side = 0
      let ok = (vq gt 0.9*vs) & (vso gt 0.9*vs) & (vsob lt 0.1*vs)
    else
      let ok = (vq lt 0.1*vs) & (vso lt 0.1*vs) & (vsob gt 0.9*vs)
    end
    destroy all

    if trial = 0
      if ok
        let passhi = 1
      else
        let trial = 10
      end
    else
      if ok
        let hi = diff
      else
        let lo = diff
      end
    end
    let trial = trial + 1
  end

  if passhi
    let result[side] = hi * 1000
  else
    echo "sense: side $&side wrong at 300 mV"
    let result[side] = 999
  end
  let side = side + 1
end

* ------------------------------------------------------------------
* Delay and resolve time
* ------------------------------------------------------------------
* Delay runs from SAE to Q, both at half supply, at 100 mV. Resolve time
* runs from SAE at half supply to the falling sense node at 10% of supply,
* at 60 mV (twice the worst sample at ss_cold).
delete all
save v(VDD) v(SAE) v(Q) v(SO) v(SOB)
let run = 0
while run < 4
  let side = run % 2
  if run < 2
    let diff = 0.1
  else
    let diff = 0.06
  end
  if side = 0
    alterparam dbl = 0
    alterparam dblb = $&diff
    alterparam qinit = 0
  else
    alterparam dbl = $&diff
    alterparam dblb = 0
    alterparam qinit = 1
  end
  reset

  * the last bisection trial can leave a pause pending for the first run
  tran 1p 3.8n 0 20p
  if length(time) = 1
    destroy all
    tran 1p 3.8n 0 20p
  end
  linearize v(VDD) v(SAE) v(Q) v(SO) v(SOB)

  let vs = v(VDD)[0]
  let nlow = mean(v(SAE) lt vs/2) * length(time)
  let idx = nlow + 2000
  if (nlow lt 1) | (idx gt length(time) - 1)
    let valid = 0
    let idx = 0
  end
  if side = 0
    let nq = mean(v(Q) lt vs/2) * length(time)
    let nsense = mean(v(SOB) gt 0.1*vs) * length(time)
    let ok = (v(Q)[idx] gt 0.9*vs) & (v(SOB)[idx] lt 0.1*vs)
  else
    let nq = mean(v(Q) gt vs/2) * length(time)
    let nsense = mean(v(SO) gt 0.1*vs) * length(time)
    let ok = (v(Q)[idx] lt 0.1*vs) & (v(SO)[idx] lt 0.1*vs)
  end
  destroy all

  if ok
    if run < 2
      let delay[side] = nq - nlow
    else
      let resolve[side] = nsense - nlow
    end
  else
    echo "sense: run $&run decided wrongly"
    let delay[side] = 9999
    let resolve[side] = 9999
  end
  let run = run + 1
end

* ------------------------------------------------------------------
* Reset after a full-swing read
* ------------------------------------------------------------------
* Isolation opens at 4.0 ns and PRE_B falls at 4.25 ns, so the pair
* returns through isolation. It is judged 1.5 ns later, well before the
* next START would come in the macro at ss_cold.
alterparam dbl = 0
alterparam dblb = 0.1
alterparam qinit = 0
reset
tran 1p 5.8n 0 20p
let so_end = -1
let sob_end = -1
meas tran so_end find v(SO) at=5.75n
meas tran sob_end find v(SOB) at=5.75n
let reset_diff_mv = abs(so_end - sob_end)*1000
destroy all

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* A trial whose SAE never crossed, or crossed too late to judge, leaves
* no figure, so that the run fails.
if valid
  let min_bl_high = result[0]
  let min_blb_high = result[1]
  let min_diff_mv = max(min_bl_high, min_blb_high)
  let sense_delay_ps = max(delay[0], delay[1])
  let sense_resolve_ps = max(resolve[0], resolve[1])
  echo "min_diff_bl_high_mv = $&min_bl_high"
  echo "min_diff_blb_high_mv = $&min_blb_high"
  echo "min_diff_mv = $&min_diff_mv"
  echo "sense_delay_ps = $&sense_delay_ps"
  echo "sense_resolve_ps = $&sense_resolve_ps"
  echo "reset_diff_mv = $&reset_diff_mv"
else
  echo "sense: SAE was not seen to rise in time, no figures"
end
.endc

.end
