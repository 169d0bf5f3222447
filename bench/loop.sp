PTAT loop phase margin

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

* oscillator front end while C2 charges, as in relax_osc
* The oscillator has no DC operating point, so the devices that load iosc and ibias are
* repeated here in one half period. A free-running ramp spans 0 to vref whatever its
* current, so its mean stays at vref/2 and holds iosc at a low impedance. The bench
* holds the ramp there through 1 kohm.

* ramp held at its mean
VRAMP rampsrc 0 {vref/2}
RRAMP rampsrc ramp2 1k

* latch outputs with q high, through their source resistance
VQ qsrc 0 {vdd}
RQ qsrc q 1k
RRESET qsrc reset1 1k

* timing capacitors, steering switches and discharge switches
XC1 ramp1 0 cap_cmim w=15.5u l=15.5u
XC2 ramp2 0 cap_cmim w=15.5u l=15.5u
XS1 ramp1 0 iosc 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2 ramp2 q iosc 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1 ramp1 reset1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2 ramp2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias diode, its decoupling and both comparators
XMB0 ibias ibias 0 0 sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
XCB ibias 0 cap_cmim w=18u l=18u
XA1 ramp1 vref above1 ibias vdd 0 osc_comparator
XA2 ramp2 vref above2 ibias vdd 0 osc_comparator

* threshold decoupling
XCV vref 0 cap_cmim w=30u l=30u

* estimated wire loads, as in relax_osc
CFI iosc 0 5f
CFB ibias 0 5f
CFV vref 0 5f
CFR1 ramp1 0 5f
CFR2 ramp2 0 5f
CFA1 above1 0 2f
CFA2 above2 0 2f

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
+ v(ibias)=0.45 v(rdy)={vdd} v(iosc)=0.25

.control
set num_threads=1
optran 1 1 1 0 10u 0

* start values at the run's temperature
alterparam celsius=$temp
reset
save v(pgate) v(amp_out) i(vinject) v(vdd) v(kelvin) v(xcore.a) v(xcore.b) v(xcore.e24) v(iosc)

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
  let op_ok = (current_ratio gt 0.7) & (current_ratio lt 1.3) & (abs(offset_mv) lt 1) & (headroom_v gt 0.15)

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
