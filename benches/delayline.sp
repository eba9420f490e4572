moiret delay line: read pulse against trim code

* ------------------------------------------------------------------------
* delayline.sp : pulse against trim code, reset check
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------

.param    code = 0
.param    bit0 = {code - 2*floor(code/2)}
.param    bit1 = {floor(code/2) - 2*floor(code/4)}
.param    bit2 = {floor(code/4) - 2*floor(code/8)}
.param    bit3 = {floor(code/8)}
.csparam  half = {vdd/2}

VDD       VDD       0         {vdd}

* START driver
* START is high for 4 ns, as for a read in the 4 ns high phase of the clock
VCLK      clock     0         PWL(0 {vdd} 0.2n {vdd} 0.3n 0 4.2n 0 4.3n {vdd})
RCLK      clock     start_in  1k
XDRV      start_in  START     VDD  0  moiret_inv wn=0.84 wp=1.68
CSTART    START     0         2f

* trim code, static per run
VT0       trim0     0         {vdd*bit0}
VT1       trim1     0         {vdd*bit1}
VT2       trim2     0         {vdd*bit2}
VT3       trim3     0         {vdd*bit3}
RT0       trim0     T0        1k
RT1       trim1     T1        1k
RT2       trim2     T2        1k
RT3       trim3     T3        1k

* ------------------------------------------------------------------------
* Delay line and loads
* ------------------------------------------------------------------------

XDUT  START  T0  T1  T2  T3  SET  DLY  VDD  0  moiret_delayline

* control gates and wire
XLOADSET  SET       VDD       set_load  VDD  0  moiret_nand2
XLOADDLY  DLY       VDD       dly_load  VDD  0  moiret_nand2
CSET      SET       0         1f
CDLY      DLY       0         1f

.include $ROOT/spice/moiret_delayline.spice

.save v(START) v(SET) v(DLY)

* ------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------

.control
set num_threads = 1
let failed = 0
let previous = 0
let step_min = 1
let step_max = -1
let set_delay = 0
let t_off = 0
let pulse15 = 0
let code = 0

while code < 16
  alterparam code = $&code
  reset
  tran 2p 5n

  * A failed measure keeps its old value, so every result starts from -1.
  let start_rise = -1
  let set_rise = -1
  let dly_rise = -1
  let start_fall = -1
  let set_fall = -1
  let dly_fall = -1
  meas tran start_rise when v(START)=half rise=1
  meas tran set_rise   when v(SET)=half rise=1
  meas tran dly_rise   when v(DLY)=half rise=1
  meas tran start_fall when v(START)=half fall=1
  meas tran set_fall   when v(SET)=half fall=1
  meas tran dly_fall   when v(DLY)=half fall=1

  if start_rise < 0 or set_rise < start_rise or dly_rise < start_rise
    echo "code $&code: SET or DLY did not rise after START"
    let failed = 1
  end
  if start_fall < dly_rise or set_fall < start_fall or dly_fall < start_fall
    echo "code $&code: SET or DLY did not fall after START fell"
    let failed = 1
  end

  let pulse = (dly_rise - set_rise)*1e12
  let delay = (set_rise - start_rise)*1e12
  echo "pulse code $&code : $&pulse ps, set delay $&delay ps"

  if code = 0
    let t_off = pulse
  else
    let step = pulse - previous
    if code = 1
      let step_min = step
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  if delay > set_delay
    let set_delay = delay
  end
  let previous = pulse
  let code = code + 1
end
let pulse15 = previous

if failed = 1
  echo "delay line check failed"
  quit 1
end
echo "t_off_ps = $&t_off"
echo "step_min_ps = $&step_min"
echo "step_max_ps = $&step_max"
echo "pulse15_ps = $&pulse15"
echo "set_delay_ps = $&set_delay"
echo "reset_ok = 1"
.endc

.end
