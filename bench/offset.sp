PTAT core offset and oscillator-leg current

* supply through its source resistance
VSUP supply 0 {vdd}
RSUP supply vdd 2

* middle trim code from the register outputs
VHIGH high 0 {vdd}
RT7 high trim7 1k
RT6 0 trim6 1k
RT5 0 trim5 1k
RT4 0 trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* core with its loop closed as in thermo_top
XCORE vdd 0 iosc ibias rdy pgate pgate trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ptat_core

* oscillator leg held at the ramp's mean voltage, the meter of the leg current
.param ramp_v=0.2
VRAMP ramp 0 {ramp_v}
VIOSC iosc ramp 0

* comparator bias leg into the oscillator's bias diode
XMB0 ibias ibias 0 0 sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u

* absolute temperature as a node voltage
BKELVIN kelvin 0 V=temper+273.15

* start values for the loop, following the supply and the temperature
.include start_values.inc
.nodeset v(pgate)={vdd-0.52} v(xcore.a)={core_guess} v(xcore.b)={core_guess}
+ v(xcore.e24)={e24_guess} v(ibias)=0.45 v(rdy)={vdd}

.control
set num_threads=1
optran 1 1 1 0 10u 0

* start values at the run's temperature
alterparam celsius=$temp
reset

* offset at the corner's own temperature
op
let delta_vbe = 1.018*1.380649e-23*v(kelvin)/1.602176634e-19*ln(24)
let core_ratio = v(xcore.e24)/delta_vbe
let gate_headroom = min(v(pgate), v(vdd)-v(pgate))
let offset_mv = 1000*(v(xcore.a)-v(xcore.b))
print core_ratio gate_headroom
* A loop that does not regulate reads tens of mV, while a sample at three times the
* specification's sigma reads over 1 mV at 125 C, so the offset's bound is 2 mV.
if core_ratio < 0.7 or core_ratio > 1.3 or gate_headroom < 0.15 or abs(offset_mv) > 2
  echo Error: the core operating point is outside its check
  quit 1
end
print offset_mv

* leg current at the trim point, 27 C and 1.2 V
alterparam vdd=1.2
alterparam celsius=27
reset
option temp=27
op
set iosc_trim = "$&i(viosc)"

* leg error at -20, 27 and 125 C and both supply ends, as temperature on a PTAT scale
* The fixed conversion removes the nominal part, so the spread over samples is what counts.
* Each end is reached by a sweep of temperature from 27 C, whose steps start from the
* point before. Single operating points at -20 C failed in a few samples of the drawn core.
foreach supply 1.08 1.32
  alterparam vdd=$supply
  reset
  foreach celsius -20 125
    let step = ($celsius - 27)/10
    dc temp 27 $celsius $&step
    let last = length(v(kelvin)) - 1
    foreach end 0 1
      let index = $end*last
      let kelvin_now = v(kelvin)[index]
      let celsius_now = kelvin_now - 273.15
      if abs(v(vdd)[index] - $supply) > 0.01
        echo Error: the sweep is not at $supply V
        quit 1
      end
      if abs(v(xcore.a)[index] - v(xcore.b)[index]) > 2m
        echo Error: the loop is open at $&celsius_now C and $supply V
        quit 1
      end
      let kelvin_ratio = kelvin_now/300.15
      let leg_error = kelvin_now*(i(viosc)[index]/$iosc_trim/kelvin_ratio - 1)
      let offset_at = 1000*(v(xcore.a)[index]-v(xcore.b)[index])
      let drain_mv = 1000*(v(xcore.xmirror.drain)[index]-v(xcore.a)[index])
      echo Point $&celsius_now C $supply V: leg error $&leg_error C, offset $&offset_at mV, drain $&drain_mv mV
      if $end = 0
        set leg_27_{$supply} = "$&leg_error"
      else
        set tag = $celsius
        if $celsius < 0
          set tag = m20
        end
        set leg_{$tag}_{$supply} = "$&leg_error"
      end
    end
  end
end

* print after the last run
let leg_error_m20_low_c = $leg_m20_1.08
let leg_error_27_low_c = $leg_27_1.08
let leg_error_125_low_c = $leg_125_1.08
let leg_error_m20_high_c = $leg_m20_1.32
let leg_error_27_high_c = $leg_27_1.32
let leg_error_125_high_c = $leg_125_1.32
let iosc_trim_ua = 1e6*$iosc_trim
print iosc_trim_ua
print leg_error_m20_low_c leg_error_27_low_c leg_error_125_low_c
print leg_error_m20_high_c leg_error_27_high_c leg_error_125_high_c

* report this run's CPU time
shell python3 $ROOT/bench/cpu_time.py
.endc
.end
