Moiret trim die: pulse of every code, shortest passing pulse and trim code
* ------------------------------------------------------------------------
* trim.sp : one die's pulse codes, shortest pulse and trim code
* ------------------------------------------------------------------------

.include $ROOT/spice/moiret_wldriver.spice
.include $ROOT/spice/moiret_control.spice
.include $ROOT/spice/moiret_column.spice

* ------------------------------------------------------------------------
* Supply and bench sources
* ------------------------------------------------------------------------

* stored checkerboard: 0 holds row % 2 in each row, 1 its inverse
.param    pattern = 0
* Q before the read: 1 in the offset trials, to time a falling Q
.param    qstart  = 0
.csparam  supply  = {vdd}

* 1 stops after the trim code, for a bench that needs only the code
.csparam  search_only = 0

VDD       vdd       0          {vdd}

* clock high through the whole read, START one inverter after its source
VCLK      clk_src   0          PWL(0 0 0.2n 0 0.3n {vdd})
RCLK      clk_src   clk        1k
VSTART    start_src 0          PWL(0 {vdd} 0.7n {vdd} 0.8n 0)
RSTART    start_src start_in   1k
XSTART    start_in  start vdd 0 moiret_inv wn=0.84 wp=1.68

* read access
VCE       ce_src    0          {vdd}
RCE       ce_src    ce         1k
VWE       we_src    0          0
RWE       we_src    we         1k
VD        d_src     0          0
RD        d_src     d          1k

* trim code, set by alter in each trial
VT0       t0_src    0          0
VT1       t1_src    0          0
VT2       t2_src    0          0
VT3       t3_src    0          0
RT0       t0_src    t0         1k
RT1       t1_src    t1         1k
RT2       t2_src    t2         1k
RT3       t3_src    t3         1k

* row select, set by alter in each trial
VSEL0     sel0_src  0          0
VSEL1     sel1_src  0          0
VSEL2     sel2_src  0          0
VSEL3     sel3_src  0          0
VSEL4     sel4_src  0          0
VSEL5     sel5_src  0          0
VSEL6     sel6_src  0          0
VSEL7     sel7_src  0          0
VSEL8     sel8_src  0          0
VSEL9     sel9_src  0          0
VSEL10    sel10_src 0          0
VSEL11    sel11_src 0          0
VSEL12    sel12_src 0          0
VSEL13    sel13_src 0          0
VSEL14    sel14_src 0          0
VSEL15    sel15_src 0          0
RSEL0     sel0_src  sel0       1k
RSEL1     sel1_src  sel1       1k
RSEL2     sel2_src  sel2       1k
RSEL3     sel3_src  sel3       1k
RSEL4     sel4_src  sel4       1k
RSEL5     sel5_src  sel5       1k
RSEL6     sel6_src  sel6       1k
RSEL7     sel7_src  sel7       1k
RSEL8     sel8_src  sel8       1k
RSEL9     sel9_src  sel9       1k
RSEL10    sel10_src sel10      1k
RSEL11    sel11_src sel11      1k
RSEL12    sel12_src sel12      1k
RSEL13    sel13_src sel13      1k
RSEL14    sel14_src sel14      1k
RSEL15    sel15_src sel15      1k

* ------------------------------------------------------------------------
* Control and delay line
* ------------------------------------------------------------------------

XCTRL     clk we ce ce we set dly clki ckn clkw pre_b wlen sae iso wen srb vdd 0 moiret_control
XDELAY    start t0 t1 t2 t3 set dly vdd 0 moiret_delayline

* Bench load on the starved ramp node of the delay line. It stretches a
* code between its neighbours, so that the shortest passing pulse can be
* bisected on this die. This is the only line that names the node; the
* search stops with an error when the load fails to stretch the pulse.
CRAMP_LOAD xdelay.ramp 0       1e-18

* Bench sinks on either bitline, zero but in the latch trials, which
* select no row: a constant current for the offset, and a current step
* that ramps the bitline for the isolation-off time.
IBL       xcol.bl   0          PULSE(0 0 0 20p 20p 20n 40n)
IBLB      xcol.blb  0          PULSE(0 0 0 20p 20p 20n 40n)

* register clock loads: 8 clock pins and wire, 16 gated pins and wire
CCLKI     clki      0          25f
CCLKW     clkw      0          40f

* control wires as in moiret_macro: 10 um to the first column, and WLEN
* along the 16 word-line drivers
CPRE_B    pre_b     0          2f
CWLEN     wlen      0          9f
CSAE      sae       0          2f
CISO      iso       0          2f
CSRB      srb       0          2f
CWEN      wen       0          2f

* the other 15 columns on the control nets: their gates, lumped in one
* device each, and their wire as the drawn column extracts it
XLSAE     0         sae        0     0   sky130_fd_pr__nfet_01v8 w=30 l=0.15 as=8.70 ad=8.70 ps=60.6 pd=60.6
CLSAE     sae       0          17f
XLISO     vdd       iso        vdd   vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.6 pd=60.6
CLISO     iso       0          25f
XLPRE     vdd       pre_b      vdd   vdd sky130_fd_pr__pfet_01v8 w=25.20 l=0.15 as=7.31 ad=7.31 ps=51.0 pd=51.0
CLPRE     pre_b     0          26f
XLSRB     vdd       srb        vdd   vdd sky130_fd_pr__pfet_01v8 w=18.9 l=0.15 as=5.48 ad=5.48 ps=38.4 pd=38.4
CLSRB     srb       0          32f
XLWEN     0         wen        0     0   sky130_fd_pr__nfet_01v8 w=45 l=0.15 as=13.1 ad=13.1 ps=90.6 pd=90.6
CLWEN     wen       0          27f

* ------------------------------------------------------------------------
* Rows and column
* ------------------------------------------------------------------------

* Each word line carries its driver, the 2 fF wire to the first column as
* in moiret_macro with the word-line wire of the other 15 drawn columns
* (1.7 fF each in the extraction), and their pass gates, lumped in two
* devices of 15 x 0.42 um: one from a precharged bitline to a low cell node,
* which conducts as in a read, and one with both ends high. A lumped device
* with both ends low holds a full channel and made the rise 9% slower than
* the macro's at ss_cold.
XWLD0     sel0      wlen       wl0   vdd 0 moiret_wldriver
CWL0      wl0       0          27f
XPGL0     vdd       wl0        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH0     vdd       wl0        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD1     sel1      wlen       wl1   vdd 0 moiret_wldriver
CWL1      wl1       0          27f
XPGL1     vdd       wl1        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH1     vdd       wl1        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD2     sel2      wlen       wl2   vdd 0 moiret_wldriver
CWL2      wl2       0          27f
XPGL2     vdd       wl2        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH2     vdd       wl2        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD3     sel3      wlen       wl3   vdd 0 moiret_wldriver
CWL3      wl3       0          27f
XPGL3     vdd       wl3        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH3     vdd       wl3        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD4     sel4      wlen       wl4   vdd 0 moiret_wldriver
CWL4      wl4       0          27f
XPGL4     vdd       wl4        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH4     vdd       wl4        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD5     sel5      wlen       wl5   vdd 0 moiret_wldriver
CWL5      wl5       0          27f
XPGL5     vdd       wl5        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH5     vdd       wl5        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD6     sel6      wlen       wl6   vdd 0 moiret_wldriver
CWL6      wl6       0          27f
XPGL6     vdd       wl6        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH6     vdd       wl6        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD7     sel7      wlen       wl7   vdd 0 moiret_wldriver
CWL7      wl7       0          27f
XPGL7     vdd       wl7        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH7     vdd       wl7        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD8     sel8      wlen       wl8   vdd 0 moiret_wldriver
CWL8      wl8       0          27f
XPGL8     vdd       wl8        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH8     vdd       wl8        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD9     sel9      wlen       wl9   vdd 0 moiret_wldriver
CWL9      wl9       0          27f
XPGL9     vdd       wl9        0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH9     vdd       wl9        vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD10    sel10     wlen       wl10  vdd 0 moiret_wldriver
CWL10     wl10      0          27f
XPGL10    vdd       wl10       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH10    vdd       wl10       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD11    sel11     wlen       wl11  vdd 0 moiret_wldriver
CWL11     wl11      0          27f
XPGL11    vdd       wl11       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH11    vdd       wl11       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD12    sel12     wlen       wl12  vdd 0 moiret_wldriver
CWL12     wl12      0          27f
XPGL12    vdd       wl12       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH12    vdd       wl12       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD13    sel13     wlen       wl13  vdd 0 moiret_wldriver
CWL13     wl13      0          27f
XPGL13    vdd       wl13       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH13    vdd       wl13       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD14    sel14     wlen       wl14  vdd 0 moiret_wldriver
CWL14     wl14      0          27f
XPGL14    vdd       wl14       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH14    vdd       wl14       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XWLD15    sel15     wlen       wl15  vdd 0 moiret_wldriver
CWL15     wl15      0          27f
XPGL15    vdd       wl15       0     0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18
XPGH15    vdd       wl15       vdd   0   sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18

XCOL      wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+         pre_b wen d sae iso srb q vdd 0 moiret_column
CQ        q         0          12f

* each read starts from the stored pattern
.ic v(xcol.xcell0.q)={vdd*(pattern)}
.ic v(xcol.xcell1.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell2.q)={vdd*(pattern)}
.ic v(xcol.xcell3.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell4.q)={vdd*(pattern)}
.ic v(xcol.xcell5.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell6.q)={vdd*(pattern)}
.ic v(xcol.xcell7.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell8.q)={vdd*(pattern)}
.ic v(xcol.xcell9.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell10.q)={vdd*(pattern)}
.ic v(xcol.xcell11.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell12.q)={vdd*(pattern)}
.ic v(xcol.xcell13.q)={vdd*(1 - pattern)}
.ic v(xcol.xcell14.q)={vdd*(pattern)}
.ic v(xcol.xcell15.q)={vdd*(1 - pattern)}

* The output latch and the write-enable latch of the control start defined,
* because an operating point across their open loops needs gmin stepping.
* Only one node of each loop is held, because ngspice clears the row of
* every held node in each iteration of the operating point, and at -40 C
* that point takes hundreds of iterations.
.ic v(xcol.xout.x)={vdd*qstart}
.ic v(xctrl.wlb)={vdd}

.options klu

* ------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------

* A trial is one read of one case (pattern and row) at one code and bench
* load, from the initial conditions. A case passes when the sense nodes
* have resolved to the stored value at the end of the window. An
* evaluation runs the cases from the last one that failed, so that a
* failing point usually costs one trial, and the stored pattern changes
* only through alterparam and reset, which undo every alter.
*
* Phases: 1 the pulse of every code, 2 the trim code by the search's
* rule, 3 the shortest passing pulse, 4 results. Codes and loads are
* first screened on the last failing case alone, and a boundary counts
* only once every case has been run at its passing side.

.control
set num_threads=1

* ------------------------------------------------------------------------
* State
* ------------------------------------------------------------------------

* Every vector is made before the first transient, so that it lives in
* the const plot and outlasts the plot of each trial.
let vdd         = supply
let half        = vdd/2
let low_level   = 0.1*vdd
let high_level  = 0.9*vdd
let margin      = 1.2e-9
let long_stop   = 8e-9
let probe_ff    = 2
let bracket_max = 64
let bisections  = 3
let rounds      = 4
let cases       = 32
let offset_amps = 20e-6
let offset_steps = 9
let ramp_steps  = 8
let ramp_amps   = 60e-6
let ramp_early  = 300
let ramp_late   = 400
let slew_low    = 0.02
let slew_high   = 0.08

let phase       = 1
let acting      = 1
let step        = 0
let was         = 0
let planned     = 0
let sweep_index = 0
let code        = 15
let cextra      = 0
let count       = 1
let stop        = long_stop
let stop_loaded = long_stop
let tried       = 0
let passed      = 1
let pattern     = 0
let loaded      = 0
let row         = 0
let selected    = 0
let which       = 0
* The sweep reads a stored 1, so that Q rises and times the sense delay.
let worst       = 1
let worst_pattern = 0
let worst_row   = 0
let index       = 0
let known       = -1
let value       = 0
let ok          = 0
let level       = 0
let farads      = 0
let n           = 0
let last        = 0
let peak        = 0
let sense       = 0
let pulse       = 0
let dly_time    = 0
let wl_delay_ps = 0
let wl_rise_ps  = 0
let trials      = 0
let resets      = 0
let points      = 0
let pulses      = vector(16)*0
let dlys        = vector(16)*0
let results     = vector(512)*0 - 1
let low         = 0
let high        = 16
let f           = -1
let code0_fails = 0
let tcode       = 0
let lo          = 0
let hi          = 0
let hi_pulse    = 0
let top         = 0
let top_pulse   = 0
let bstep       = 0
let round       = 0
let bracket     = probe_ff
let stretch     = 0
let t_min       = 0
let t_min_floor = 0
let t_min_load  = 0
let trim_code   = 0
let trim_flag   = 0
let steps       = vector(15)*0
let shown       = 0
let k           = 0
let c           = 0
let seen_pass   = 0
let entry       = 0
let nonmonotonic = 0
let only_code   = search_only
let inject      = 0
let amps        = 0
let amps_low    = 0
let amps_high   = 0
let high_side   = 0
let d_iso       = 0
let t_start     = 0
let t_wl_rise   = 0
let t_wl_fall   = 0
let t_iso       = 0
let t_sae       = 0
let t_q         = 0
let amps_low_side = 0
let amps_na     = 0
let q_start     = 0
let q_loaded    = 0
let t_b_low     = 0
let t_b_high    = 0
let iso_zero    = 0
let ramp_low    = 0
let ramp_high   = 0
let ramp_ps     = -1
let ramp_at     = 0
let ramp_sign   = 1
let ramp_scale  = 1
let cell_slope  = 0
let ramp_read   = 0

* ------------------------------------------------------------------------
* Main loop
* ------------------------------------------------------------------------

while phase < 4

  * --- plan the next evaluation -----------------------------------------
  let planned = 0
  while planned = 0

    * pulse sweep: codes 15 and 0 first, which set the windows of the others
    if phase = 1
      if sweep_index = 0
        let code = 15
        let stop = long_stop
      end
      if sweep_index = 1
        let code = 0
        let stop = dlys[15] + margin
      end
      if sweep_index > 1
        let code = sweep_index - 1
        let stop = dlys[0] + (dlys[15] - dlys[0])*(code + 3)/15 + margin
        if stop > dlys[15] + margin
          let stop = dlys[15] + margin
        end
      end
      let cextra = 0
      let count = 1
      let planned = 1
      let inject = 0
      if sweep_index >= 16
        let code = 0
        let stop = dlys[0] + margin
        let inject = 1
        if sweep_index = 16
          let amps_low = -offset_amps
          let amps_high = offset_amps
        end
        let amps = (amps_low + amps_high)/2
        * the last one resolves far from the offset, to time a falling Q
        if sweep_index = 15 + offset_steps
          let amps = -offset_amps
        end
        let ramp_ps = -1
      end
      * The ramps push against the latch's offset. The first, early one
      * sets the current at which the bitlines slew as the first read's did,
      * because the window's end that the latch sees depends on the slew.
      if sweep_index >= 16 + offset_steps
        let inject = 2
        if sweep_index = 16 + offset_steps
          let ramp_sign = 1
          if amps_low + amps_high < 0
            let ramp_sign = -1
          end
          let ramp_scale = 1
          let ramp_low = iso_zero - ramp_early
          let ramp_high = iso_zero + ramp_late
          let ramp_ps = ramp_low
        else
          let ramp_ps = (ramp_low + ramp_high)/2
        end
        let amps = ramp_sign*ramp_amps*ramp_scale
      end
    end

    * trim code: code 0, then bisection of the codes above
    if phase = 2
      if step = 0
        let code = 0
        let count = 1
        let planned = 1
      end
      if step = 1
        let code = 0
        let count = cases
        let planned = 1
      end
      if step = 2
        if high - low > 1
          let code = floor((low + high)/2)
          let count = 1
          let planned = 1
        else
          if low = 15
            let f = 15
            let phase = 3
            let step = 0
          else
            let step = 3
          end
        end
      end
      if step = 3 and planned = 0 and phase = 2
        let code = low + 1
        let count = cases
        let planned = 1
      end
      if planned = 1
        let cextra = 0
        let stop = dlys[code] + margin
      end
    end

    if phase = 3 and only_code = 1
      let phase = 4
    end

    * shortest passing pulse: code f stretched by the bench load
    if phase = 3
      if step = 0
        if f < 0
          let t_min = pulses[0]
          let t_min_floor = 1
          let phase = 4
        else
          let tcode = f
          let lo = 0
          if f = 15
            let bracket = probe_ff
            let stop_loaded = long_stop
            let step = 4
          else
            let stop_loaded = dlys[f + 1] + margin
            let step = 1
          end
        end
      end
      if step = 1 and phase = 3
        let code = tcode
        let cextra = probe_ff
        let count = 1
        let stop = long_stop
        let planned = 1
      end
      if step = 2 and phase = 3
        if bstep < bisections
          let code = tcode
          let cextra = (lo + hi)/2
          let count = 1
          let stop = stop_loaded
          let planned = 1
        else
          if hi < top
            let step = 3
          else
            let t_min = top_pulse
            let t_min_load = top
            let phase = 4
          end
        end
      end
      if step = 3 and phase = 3 and planned = 0
        let code = tcode
        let cextra = hi
        let count = cases
        let stop = stop_loaded
        let planned = 1
      end
      if step = 4 and phase = 3
        let code = 15
        let cextra = bracket
        let count = 1
        let stop = long_stop
        let planned = 1
      end
      if step = 5 and phase = 3
        let code = 15
        let cextra = bracket
        let count = cases
        let stop = long_stop
        let planned = 1
      end
    end

    if phase = 4
      let count = 0
      let planned = 1
    end
  end
  if phase > 1
    let inject = 0
  end
  let acting = phase
  let was = step

  * --- evaluate: cases from the last failing one ------------------------
  let passed = 1
  let tried = 0
  let worst_pattern = floor(worst/16)
  let worst_row = worst - 16*worst_pattern
  while tried < count
    if tried < 16
      let pattern = worst_pattern
      let row = worst_row + tried
    else
      let pattern = 1 - worst_pattern
      let row = worst_row + tried - 16
    end
    if row >= 16
      let row = row - 16
    end
    let which = 16*pattern + row
    let index = cases*code + which
    let known = -1
    if cextra = 0 and acting > 1
      let known = results[index]
    end
    if inject = 1
      let known = -1
    end

    if known >= 0
      let ok = known
    else

      * stored pattern
      let q_start = 0
      if inject = 1
        let q_start = 1
      end
      if pattern <> loaded or q_start <> q_loaded
        alterparam pattern = $&pattern
        alterparam qstart = $&q_start
        reset
        let loaded = pattern
        let q_loaded = q_start
        let resets = resets + 1
      end

      * code, bench load and row
      let level = vdd*(code - 2*floor(code/2))
      alter vt0 dc = $&level
      let level = vdd*(floor(code/2) - 2*floor(code/4))
      alter vt1 dc = $&level
      let level = vdd*(floor(code/4) - 2*floor(code/8))
      alter vt2 dc = $&level
      let level = vdd*floor(code/8)
      alter vt3 dc = $&level
      let farads = cextra*1e-15 + 1e-18
      alter cramp_load = $&farads
      alter vsel$&selected dc = 0
      let level = 0
      let amps_low_side = 0
      let ramp_at = 0
      if inject = 0
        alter vsel$&row dc = $&vdd
        let selected = row
      else
        let row = selected
        if amps > 0
          let level = amps
        else
          let amps_low_side = -amps
        end
        if inject = 2
          let ramp_at = ramp_ps*1e-12
        end
      end
      alter @iblb[pulse] = [ 0 $&level $&ramp_at 2e-11 2e-11 2e-8 4e-8 ]
      alter @ibl[pulse] = [ 0 $&amps_low_side $&ramp_at 2e-11 2e-11 2e-8 4e-8 ]

      * The trial ends where the word line is down and the sense nodes have
      * resolved, as the latch holds its decision until the next precharge.
      * delete also drops the saved nodes, so they are named again.
      * Q is waited for too where it moves, to time the sense delay.
      delete all
      save v(dly) v(wlen) v(xcol.so) v(xcol.sob) v(start) v(iso) v(sae) v(q) v(xcol.bl) v(xcol.blb)
      + v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
      + v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
      stop when v(xcol.so) > $&high_level when v(xcol.sob) < $&low_level when v(wl$&row) < $&half when v(q) > $&high_level
      stop when v(xcol.sob) > $&high_level when v(xcol.so) < $&low_level when v(wl$&row) < $&half when v(q) < $&low_level

      * A failed transient leaves no plot, so n and peak stay 0 and stop the run.
      let n = 0
      let peak = 0
      tran 20p $&stop
      let n = length(time)

      * A stop met on the last point of a transient leaves a pause pending,
      * and the next transient ends on its first point, so that trial runs
      * again.
      if n = 1
        destroy all
        tran 20p $&stop
        let n = length(time)
      end
      if n < 2
        echo "trim: the transient failed, code $&code, load $&cextra fF"
        quit 1
      end
      let trials = trials + 1
      let points = points + n
      let last = n - 1

      * delay line fired
      let peak = vecmax(v(dly))
      if peak < half
        echo "trim: DLY did not rise, code $&code, load $&cextra fF"
        quit 1
      end
      meas tran m_dly when v(dly)=half rise=1
      let dly_time = m_dly

      * word-line pulse, 0 where it never reaches half the supply
      let pulse = 0
      let peak = vecmax(v(wl$&row))
      if peak > half
        let sense = v(wl$&row)[last]
        if sense > half
          echo "trim: the word line is still high at the end, code $&code, load $&cextra fF"
          quit 1
        end
        meas tran m_wl_rise when v(wl$&row)=half rise=1
        meas tran m_wl_fall when v(wl$&row)=half fall=1
        let pulse = (m_wl_fall - m_wl_rise)*1e12
      end

      * word-line delay and rise at code 15
      if acting = 1 and code = 15
        if peak < high_level
          echo "trim: the word line does not reach 90% of the supply at code 15"
          quit 1
        end
        meas tran m_wlen when v(wlen)=half rise=1
        meas tran m_wl_low when v(wl$&row)=low_level rise=1
        meas tran m_wl_high when v(wl$&row)=high_level rise=1
        let wl_delay_ps = (m_wl_rise - m_wlen)*1e12
        let wl_rise_ps = (m_wl_high - m_wl_low)*1e12
      end

      * read result
      let sense = v(xcol.so)[last] - v(xcol.sob)[last]
      let value = pattern + row - 2*floor((pattern + row)/2)
      let ok = 0
      if value = 1 and sense > 0.8*vdd
        let ok = 1
      end
      if value = 0 and sense < -0.8*vdd
        let ok = 1
      end
      if cextra = 0 and inject = 0
        let results[index] = ok
      end

      * trial record for the model's characterisation, times in ps
      let high_side = 0
      if sense > 0
        let high_side = 1
      end
      meas tran m_start when v(start)=half rise=1
      meas tran m_iso when v(iso)=half rise=1
      meas tran m_sae when v(sae)=half rise=1
      meas tran m_so_iso find v(xcol.so) when v(iso)=half rise=1
      meas tran m_sob_iso find v(xcol.sob) when v(iso)=half rise=1
      let t_start = m_start*1e12
      let t_iso = m_iso*1e12
      let t_sae = m_sae*1e12
      let d_iso = (m_so_iso - m_sob_iso)*1e3
      let t_wl_rise = -1
      let t_wl_fall = -1
      if pulse > 0
        let t_wl_rise = m_wl_rise*1e12
        let t_wl_fall = m_wl_fall*1e12
      end
      let t_q = -1
      let peak = vecmax(v(q))
      if peak > high_level and q_start = 0
        meas tran m_q when v(q)=$&high_level rise=1
        let t_q = m_q*1e12
      end
      let peak = vecmin(v(q))
      if peak < low_level and q_start = 1
        meas tran m_q when v(q)=$&low_level fall=1
        let t_q = m_q*1e12
      end
      let amps_na = amps*1e9

      * bitline slew: the differential through two levels
      let t_b_low = -1
      let t_b_high = -1
      let bitline = abs(v(xcol.bl) - v(xcol.blb))
      let peak = vecmax(bitline)
      if peak > slew_high and inject <> 1
        meas tran m_b_low when bitline=$&slew_low rise=1
        meas tran m_b_high when bitline=$&slew_high rise=1
        let t_b_low = m_b_low*1e12
        let t_b_high = m_b_high*1e12
      end
      if trials = 1
        if t_b_high <= t_b_low
          echo "trim: the first read did not take the bitlines through both slew levels"
          quit 1
        end
        let cell_slope = (slew_high - slew_low)/(t_b_high - t_b_low)
      end
      echo "trial phase $&acting code $&code case $&which load $&cextra inject $&inject amps_na $&amps_na ok $&ok high $&high_side d_iso_mv $&d_iso pulse_ps $&pulse start_ps $&t_start wl_rise_ps $&t_wl_rise wl_fall_ps $&t_wl_fall iso_ps $&t_iso sae_ps $&t_sae q_ps $&t_q bl_low_ps $&t_b_low bl_high_ps $&t_b_high ramp_ps $&ramp_ps"

      destroy all
    end

    if inject > 0
      let ok = high_side
      let tried = count
      break
    end
    if ok = 0
      let passed = 0
      let worst = which
      break
    end
    let tried = tried + 1
  end

  * --- update the search ------------------------------------------------
  if acting = 1 and inject = 0
    let pulses[code] = pulse
    let dlys[code] = dly_time
    if code = 0
      let iso_zero = t_iso
    end
  end
  if acting = 1 and inject = 2
    let ramp_read = ok
    if ramp_sign < 0
      let ramp_read = 1 - ok
    end
    if sweep_index = 16 + offset_steps
      if t_b_high <= t_b_low
        echo "trim: the first bench ramp did not take the bitlines through both slew levels"
        quit 1
      end
      let ramp_scale = cell_slope*(t_b_high - t_b_low)/(slew_high - slew_low)
    else
      if ramp_read = 1
        let ramp_low = ramp_ps
      else
        let ramp_high = ramp_ps
      end
    end
  end
  if acting = 1 and inject = 1 and sweep_index < 15 + offset_steps
    if ok = 1
      let amps_high = amps
    else
      let amps_low = amps
    end
  end
  if acting = 1
    let sweep_index = sweep_index + 1
    if sweep_index = 16 + offset_steps + ramp_steps
      let phase = 2
      let step = 0
    end
  end

  if acting = 2
    if was = 0
      if passed = 1
        let step = 1
      else
        let code0_fails = 1
        let low = 0
        let high = 16
        let step = 2
      end
    end
    if was = 1
      if passed = 1
        let f = -1
        let phase = 3
        let step = 0
      else
        let code0_fails = 1
        let low = 0
        let high = 16
        let step = 2
      end
    end
    if was = 2
      if passed = 1
        let high = code
      else
        let low = code
      end
    end
    if was = 3
      if passed = 1
        let f = low
        let phase = 3
        let step = 0
      else
        let low = code
        let high = 16
        let step = 2
      end
    end
  end

  if acting = 3
    if was = 1
      let stretch = (dly_time - dlys[tcode])*1e12
      if stretch < 1
        echo "trim: a $&probe_ff fF load on the delay-line ramp delayed DLY by $&stretch ps at code $&tcode; check the node of CRAMP_LOAD"
        quit 1
      end
      let top = 1.25*probe_ff*(dlys[tcode + 1] - dlys[tcode])*1e12/stretch
      let top_pulse = pulses[tcode + 1]
      let hi = top
      let hi_pulse = top_pulse
      if probe_ff < top
        if passed = 1
          let hi = probe_ff
          let hi_pulse = pulse
        else
          let lo = probe_ff
        end
      end
      let bstep = 0
      let round = 0
      let step = 2
    end
    if was = 2
      if passed = 1
        let hi = cextra
        let hi_pulse = pulse
      else
        let lo = cextra
      end
      let bstep = bstep + 1
    end
    if was = 3
      if passed = 1
        let t_min = pulse
        let t_min_load = hi
        let phase = 4
      else
        let lo = hi
        let hi = top
        let hi_pulse = top_pulse
        let round = round + 1
        let bstep = 0
        let step = 2
        if round >= rounds
          let t_min = top_pulse
          let t_min_load = top
          let phase = 4
        end
      end
    end
    if was = 4
      if passed = 1
        let step = 5
      else
        let lo = bracket
        let bracket = 2*bracket
      end
    end
    if was = 5
      if passed = 1
        let top = bracket
        let top_pulse = pulse
        let hi = top
        let hi_pulse = top_pulse
        let bstep = 0
        let round = 0
        let step = 2
      else
        let lo = bracket
        let bracket = 2*bracket
        let step = 4
      end
    end
    if bracket > bracket_max
      echo "trim: no load up to $&bracket_max fF on code 15 reads every case"
      quit 1
    end
  end
end

* ------------------------------------------------------------------------
* Monotonic check
* ------------------------------------------------------------------------

* A case that passes at one tried code and fails at a higher one breaks
* the bisection over codes.
let c = 0
while c < cases
  let k = 0
  let seen_pass = 0
  while k < 16
    let entry = results[cases*k + c]
    if entry = 1
      let seen_pass = 1
    end
    if entry = 0 and seen_pass = 1
      let nonmonotonic = 1
      echo "trim: case $&c passes below code $&k and fails at it"
    end
    let k = k + 1
  end
  let c = c + 1
end
if nonmonotonic = 1
  echo "trim: pass and fail are not monotonic in the code on this die"
  quit 1
end

* ------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------

* search's rule
let trim_code = f + 2
let trim_flag = 0
if f >= 14
  let trim_code = 15
  let trim_flag = 1
end
if f < 0
  let trim_code = 1
  let trim_flag = 1
end

* tried codes, for the rule's own check: 1 every case read, 0 a case failed
let k = 0
while k < 16
  let c = 0
  let entry = -1
  while c < cases
    let shown = results[cases*k + c]
    if shown = 0
      let entry = 0
    end
    let c = c + 1
  end
  if entry < 0
    let entry = 1
    let c = 0
    while c < cases
      let shown = results[cases*k + c]
      if shown < 0
        let entry = -1
      end
      let c = c + 1
    end
  end
  echo "tried{$&k} = $&entry"
  let k = k + 1
end

let k = 0
while k < 16
  let shown = pulses[k]
  echo "pulse{$&k}_ps = $&shown"
  let k = k + 1
end

let t_off_ps = pulses[0]
let first_fail = f
echo "first_fail = $&first_fail"
echo "trim_code = $&trim_code"
echo "trim_flag = $&trim_flag"
echo "t_off_ps = $&t_off_ps"
echo "code0_fails = $&code0_fails"

* The bench load only lengthens a pulse, so where code 0 reads every case
* the shortest passing pulse lies below pulse(0) and is not printed.
if only_code = 1
  echo "trim: code search only, the shortest passing pulse is not searched"
end
if t_min_floor = 1 and only_code = 0
  echo "trim: code 0 reads every case, so the shortest passing pulse is below $&t_off_ps ps and not measured"
end
if t_min_floor = 0 and only_code = 0
  let steps = pulses[1,15] - pulses[0,14]
  let step_min_ratio = vecmin(steps)/t_min
  let step_max_ratio = vecmax(steps)/t_min
  let t_min_ps = t_min
  let rule_pulse_ratio = pulses[trim_code]/t_min
  echo "t_min_ps = $&t_min_ps"
  echo "t_min_load_ff = $&t_min_load"
  echo "rule_pulse_ratio = $&rule_pulse_ratio"
  echo "step_min_ratio = $&step_min_ratio"
  echo "step_max_ratio = $&step_max_ratio"
end
let slew_low_mv = slew_low*1e3
let slew_high_mv = slew_high*1e3
echo "slew_low_mv = $&slew_low_mv"
echo "slew_high_mv = $&slew_high_mv"
echo "wl_delay_ps = $&wl_delay_ps"
echo "wl_rise_ps = $&wl_rise_ps"
echo "trials = $&trials"
echo "resets = $&resets"
echo "time_points = $&points"

.endc

.end
