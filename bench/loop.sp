PTAT loop phase margin

.include ../cells/relax_osc.sp

.param code=128

* supply through its source resistance
VSUP supply 0 {vdd}
RSUP supply vdd 2

* threshold from the bench reference through its source resistance
VREFS refsrc 0 {vref}
RREF refsrc vref 10k

* trim code from the register outputs
VT7 t7 0 {vdd*(floor(code/128)-2*floor(code/256))}
VT6 t6 0 {vdd*(floor(code/64)-2*floor(code/128))}
VT5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VT4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 t0 0 {vdd*(code-2*floor(code/2))}
RT7 t7 trim7 1k
RT6 t6 trim6 1k
RT5 t5 trim5 1k
RT4 t4 trim4 1k
RT3 t3 trim3 1k
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k

* core with the loop open between the op-amp output and the gate line
* Its wire loads on iosc, ibias and rdy are those of thermo_top.
XCORE vdd 0 iosc ibias rdy amp_out pgate trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ptat_core
CWI iosc 0 10f
CWB ibias 0 10f
CWR rdy 0 5f

* oscillator, held in the half period in which C2 charges
* The oscillator has no DC operating point. A low rdy would hold it too, but it turns both
* steering devices off and leaves the leg without current, so the bench holds q high instead.
* A free-running ramp spans the same voltages whatever its current, so ramp2 is held at its
* mean. The oscillator's rdy comes from the bench, because at the slow corner source stepping
* could not settle the start-up's rdy and the oscillator's reset gate, which it drives, at
* once. The core's own rdy is still loaded and checked.
XOSC iosc ibias vref rdyosc dith osc vdd 0 relax_osc
VRDYO rdyoscsrc 0 {vdd}
RRDYO rdyoscsrc rdyosc 1k

* latch state with q high and qb low, each through 1 kohm
* A weaker hold let the operating point settle with the latch half over at the fast corner.
VQ qsrc 0 {vdd}
RQ qsrc xosc.q 1k
RQB 0 xosc.qb 1k

* charging ramp held at its mean, the other at ground
* The discharge switch holds the other ramp at ground, but source stepping met it floating
* between the pair's junctions at -20 C, so the bench holds it as well.
VRAMP rampsrc 0 {vref/2}
RRAMP rampsrc xosc.ramp2 1k
RRAMP1 xosc.ramp1 0 1k

* dither line held low through its driver's resistance
VDITHS dithsrc 0 0
RDITH dithsrc dith 1k

* output buffer and the counter's clock input, as in thermo_top
XBUF osc clk_out vdd 0 osc_buffer
CWO osc 0 5f
XLOAD load_out clk_out vdd 0 sg13g2_buf_1
CWL clk_out 0 20f

* injection at the loop's opening, a series voltage and a shunt current
* Both are zero at DC, so the loop stays closed for the operating point.
VINJECT pgate amp_out dc 0 ac 0
IINJECT 0 pgate dc 0 ac 0

* absolute temperature as a node voltage, since a behavioural source follows temper
BKELVIN kelvin 0 V=temper+273.15

.include node_shunt.inc

* start values for the loop, following the temperature
.include start_values.inc
.nodeset v(pgate)={vdd-0.52} v(amp_out)={vdd-0.52} v(xcore.a)={core_guess} v(xcore.b)={core_guess}
+ v(xcore.e24)={e24_guess}
+ v(ibias)=0.45 v(rdy)={vdd}
+ v(xosc.q)={vdd} v(xosc.qb)=0 v(xosc.ramp1)=0 v(xosc.ramp2)={vref/2}
+ v(xosc.xramp.steer1)=0 v(xosc.xramp.steer2)={vdd} v(xosc.xramp.reset1)={vdd}
+ v(xosc.xramp.reset2)=0 v(xosc.xramp.gate1)={vdd} v(xosc.xramp.gate2)=0.2
+ v(xosc.xramp.glevel)=0.2 v(iosc)=0.65 v(xosc.above1)=0 v(xosc.above2)=0
+ v(xosc.xa1.first)={vdd} v(xosc.xa1.second)=0 v(xosc.xa1.third)={vdd}
+ v(xosc.xa2.first)={vdd} v(xosc.xa2.second)=0 v(xosc.xa2.third)={vdd}

.control
set num_threads=1
optran 1 1 1 0 10u 0

* start values at the run's temperature
alterparam celsius=$temp
reset
save v(pgate) v(amp_out) i(vinject) v(vdd) v(kelvin) v(xcore.a) v(xcore.b) v(xcore.e24) v(iosc)
save v(rdy) v(xosc.q) v(xosc.ramp2) i(vramp)

setplot const
let worst_pm = 360

foreach code 0 128 255
  alterparam code=$code
  reset
  let pm_this = 0

  * operating point, checked before the loop is measured
  * The core current through R against dVBE/R is v(e24) against dVBE.
  op
  let converged = 0
  let converged = v(xcore.e24)*v(amp_out)*0 + 1
  if converged ne 1
    echo Error: the operating point at code $code failed
    quit 1
  end
  let delta_vbe = 1.018*1.380649e-23*v(kelvin)/1.602176634e-19*ln(24)
  let current_ratio = v(xcore.e24)/delta_vbe
  let offset_mv = 1000*(v(xcore.a)-v(xcore.b))
  let headroom_v = min(v(amp_out), v(vdd)-v(amp_out))
  echo current_ratio_code$code = $&current_ratio
  echo offset_mv_code$code = $&offset_mv
  echo headroom_v_code$code = $&headroom_v
  echo Point code $code: oscillator leg at $&v(iosc) V

  * oscillator held with rdy and q high and the leg's current into ramp2
  let ramp_leg_ua = 1e6*i(vramp)
  let held_ok = (v(rdy) gt 0.9*v(vdd)) & (v(xosc.q) gt 0.9*v(vdd)) & (ramp_leg_ua gt 1)
  echo ramp_leg_ua_code$code = $&ramp_leg_ua
  echo Point code $code: rdy at $&v(rdy) V and q at $&v(xosc.q) V with ramp2 at $&v(xosc.ramp2) V
  if held_ok eq 0
    echo Check failed: the oscillator at code $code is not held in its half period
  end
  let op_ok = (current_ratio gt 0.7) & (current_ratio lt 1.3) & (abs(offset_mv) lt 1) & (headroom_v gt 0.15) & held_ok

  if op_ok eq 0
    echo Check failed: the operating point at code $code is outside its check
  else
    * voltage injection, then current injection
    alter @vinject[acmag] = 1
    alter @iinject[acmag] = 0
    ac dec 40 1 1g
    set voltage_plot = $curplot
    alter @vinject[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 1 1g
    alter @iinject[acmag] = 0

    * loop gain by the double injection, with both sides loaded as in the circuit
    let v1 = {$voltage_plot}.v(pgate)
    let i1 = {$voltage_plot}.i(vinject)
    let v2 = v(pgate)
    let i2 = i(vinject)
    let gain = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
    let gain_db = vdb(gain)
    let gain_phase = 180/pi*cph(gain)
    wrdata loop_gain_code$code gain_db gain_phase

    * refuse positive feedback
    * The operating point of a loop with positive feedback still converges, to its
    * unstable balance, and its phase then starts near 180 degrees.
    let dc_gain_db = gain_db[0]
    let dc_phase = gain_phase[0]
    echo dc_gain_db_code$code = $&dc_gain_db
    if abs(dc_phase) > 90
      echo Check failed: the loop gain at code $code starts at $&dc_phase degrees so the feedback is positive
    else
      if dc_gain_db <= 0
        echo Check failed: the loop gain at code $code is below unity at 1 Hz
      else
        let crossing_hz = -1
        meas ac crossing_hz when gain_db=0 fall=1
        if crossing_hz < 0
          echo Error: the loop gain at code $code has no unity crossing
          quit 1
        end
        let crossing_phase = -1000
        meas ac crossing_phase find gain_phase at=crossing_hz
        if crossing_phase < -900
          echo Error: no phase at the unity crossing at code $code
          quit 1
        end
        let pm_this = 180+crossing_phase
        echo ugf_hz_code$code = $&crossing_hz
      end
    end
  end
  echo pm_deg_code$code = $&pm_this
  let worst_pm[0] = min(worst_pm, pm_this)
  destroy all
end

* the worst margin of the three codes
let pm_deg = worst_pm
print pm_deg

* report this run's CPU time
shell python3 $ROOT/bench/cpu_time.py
.endc
.end
