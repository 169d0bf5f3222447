Analog supply current

.include ../cells/relax_osc.sp
.include ../cells/thermo_top.sp

* analog supply through its source resistance
VSUP supply 0 {vdd}
RSUP supply vdd 2

* threshold from the bench reference through its source resistance
VREFS refsrc 0 {vref}
RREF refsrc vref 10k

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

* dither line held low through its driver's resistance
VDITHS dithsrc 0 0
RDITH dithsrc dith 1k

* sensor, with the counter's clock input on the digital supply
XTOP vdd 0 vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dith clk_out thermo_top
VDIG digital 0 {vdd}
XLOAD load_out clk_out digital 0 sg13g2_buf_1
CWL clk_out 0 20f

.control
set num_threads=1
optran 1 1 1 0 10u 0

* start values at the run's temperature
alterparam celsius=$temp
reset
save v(clk_out) i(vsup) v(kelvin) v(vdd) v(xtop.xcore.e24) v(xtop.xcore.a) v(xtop.xcore.b) v(xtop.pgate)

* mean over whole periods, after three
tran 0.1n 2.2u 0 0.2n
let start = -1
let stop = -1
meas tran start when v(clk_out)={vdd/2} rise=3
meas tran stop when v(clk_out)={vdd/2} rise=23
if start < 0 or stop <= start
  echo Error: no clock periods to average over
  print start stop
  quit 1
end
meas tran supply_mean avg i(vsup) from=start to=stop
let idd_ua = -1e6*supply_mean
print idd_ua
.endc

.include core_check.inc
.end
