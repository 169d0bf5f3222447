Start-up after a supply ramp

.include ../cells/relax_osc.sp
.include ../cells/thermo_top.sp

* supply ramp from ramp_start to vdd in 10 us, through its source resistance
* A ramp_start of vdd gives a steady supply.
.param ramp_start={vdd}
VSUP supply 0 PWL(0 {ramp_start} 10u {vdd})
RSUP supply vdd 2

* threshold from the bench reference through its source resistance
VREFS refsrc 0 {vref}
RREF refsrc vref 10k

* middle trim code, the register's value after reset
VHIGH high 0 PWL(0 {ramp_start} 10u {vdd})
RT7 high trim7 1k
RT6 0 trim6 1k
RT5 0 trim5 1k
RT4 0 trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* dither line held low through its driver's resistance
VDITHS dithsrc 0 0
RDITH dithsrc dith 1k

* sensor and the counter's clock input
XTOP vdd 0 vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dith clk_out thermo_top
XLOAD load_out clk_out vdd 0 sg13g2_buf_1
CWL clk_out 0 20f

.include node_shunt.inc

.control
set num_threads=1
optran 1 1 1 0 10u 0

* start values at the run's temperature
alterparam celsius=$temp
reset
save v(clk_out) v(kelvin) v(vdd) v(xtop.xcore.e24) v(xtop.xcore.a) v(xtop.xcore.b) v(xtop.pgate)

* final frequency from the operating point, three periods after one
tran 0.1n 0.8u 0 0.2n
let start = -1
let stop = -1
meas tran start when v(clk_out)={vdd/2} rise=2
meas tran stop when v(clk_out)={vdd/2} rise=5
if start < 0 or stop <= start
  echo Error: no clock periods from the steady supply
  print start stop
  quit 1
end
let final_mhz = 3/(stop-start)/1e6
set final = $&final_mhz

* both ramps above the threshold, the latch's forbidden state
* The start must leave the forbidden state and oscillate. Its frequency is not compared,
* since the oscillator leg, blocked while both ramps are held, pulls the core away from
* its balance and the frequency takes several microseconds to recover.
alterparam start_q=0
alterparam start_ramp1=0.5
alterparam start_ramp2=0.5
reset
tran 0.1n 0.8u 0 0.2n
let rise_time = -1
meas tran rise_time when v(clk_out)={vdd/2} rise=4
if rise_time < 0
  echo Error: the oscillator did not leave the forbidden state within 0.8 us
  quit 1
end
let forbidden_rise_ns = 1e9*rise_time
set forbidden = $&forbidden_rise_ns

* supply ramp from zero, with every node starting at zero
alterparam ramp_start=0
alterparam start_ramp1=0
alterparam start_ramp2=0
reset
tran 0.1n 40.3u 0 0.2n
wrdata startup_clock.txt v(clk_out)
let start = -1
let stop = -1
meas tran start when v(clk_out)={vdd/2} rise=1 td=39.35u
meas tran stop when v(clk_out)={vdd/2} rise=7 td=39.35u
if start < 0 or stop <= start
  echo Error: no clock periods at 40 us after the supply ramp
  print start stop
  quit 1
end
let ramp_mhz = 6/(stop-start)/1e6
let settle_pct = 100*abs(ramp_mhz/$final - 1)
let final_mhz = $final
let forbidden_rise_ns = $forbidden
print final_mhz ramp_mhz settle_pct forbidden_rise_ns
.endc

.include core_check.inc
.end
