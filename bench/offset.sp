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
.param celsius=27
.nodeset v(pgate)={vdd-0.52} v(xcore.a)={0.688-0.00125*(celsius-27)} v(xcore.b)={0.688-0.00125*(celsius-27)}
+ v(xcore.e24)={0.0837*(celsius+273.15)/300.15} v(ibias)=0.45 v(rdy)={vdd}

.control
set num_threads=1
optran 1 1 1 0 10u 0

* offset at the corner's own temperature
op
let delta_vbe = 1.018*1.380649e-23*v(kelvin)/1.602176634e-19*ln(24)
let core_ratio = v(xcore.e24)/delta_vbe
let gate_headroom = min(v(pgate), v(vdd)-v(pgate))
let offset_mv = 1000*(v(xcore.a)-v(xcore.b))
print core_ratio gate_headroom
if core_ratio < 0.7 or core_ratio > 1.3 or gate_headroom < 0.15 or abs(offset_mv) > 1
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
set ve24_trim = "$&v(xcore.e24)"

* leg error at -20, 27 and 125 C and both supply ends, as temperature on a PTAT scale
* The fixed conversion removes the nominal part, so the spread over samples is what counts.
foreach supply 1.08 1.32
  foreach celsius -20 27 125
    alterparam vdd=$supply
    alterparam celsius=$celsius
    reset
    option temp=$celsius
    op
    if abs(v(kelvin) - 273.15 - $celsius) > 0.01 or abs(v(vdd) - $supply) > 0.01
      echo Error: the operating point is not at $celsius C and $supply V
      quit 1
    end
    if abs(v(xcore.a) - v(xcore.b)) > 1m
      echo Error: the loop is open at $celsius C and $supply V
      quit 1
    end
    let kelvin_ratio = (273.15 + $celsius)/300.15
    let leg = 273.15 + $celsius
    let leg_error = (273.15 + $celsius)*(i(viosc)/$iosc_trim/kelvin_ratio - 1)
    let core_error = (273.15 + $celsius)*(v(xcore.e24)/$ve24_trim/kelvin_ratio - 1)
    let offset_at = 1000*(v(xcore.a)-v(xcore.b))
    let drain_mv = 1000*(v(xcore.xmirror.drain)-v(xcore.a))
    echo Point $celsius C $supply V: leg $&i(viosc) A, leg error $&leg_error C, core error $&core_error C, offset $&offset_at mV, drain $&drain_mv mV
    set tag = $celsius
    if $celsius < 0
      set tag = m20
    end
    set leg_{$tag}_{$supply} = "$&leg_error"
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
