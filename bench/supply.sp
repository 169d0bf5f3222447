Supply shift at 27 C

.include ../cells/relax_osc.sp
.include ../cells/thermo_top.sp

* supply through its source resistance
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

* frequency at both supply ends, ten periods after three
alterparam vdd=1.08
reset
tran 0.1n 0.7u 0 0.2n
let start = -1
let stop = -1
meas tran start when v(clk_out)=0.54 rise=2
meas tran stop when v(clk_out)=0.54 rise=5
if start < 0 or stop <= start
  echo Error: no clock period at 1.08 V
  print start stop
  quit 1
end
let f_low_mhz = 3/(stop-start)/1e6
set f_low = $&f_low_mhz
let offset_low_mv = 1000*(v(xtop.xcore.a)[0]-v(xtop.xcore.b)[0])
set offset_low = $&offset_low_mv

alterparam vdd=1.32
reset
tran 0.1n 0.7u 0 0.2n
let start = -1
let stop = -1
meas tran start when v(clk_out)=0.66 rise=2
meas tran stop when v(clk_out)=0.66 rise=5
if start < 0 or stop <= start
  echo Error: no clock period at 1.32 V
  print start stop
  quit 1
end
let f_high_mhz = 3/(stop-start)/1e6
set f_high = $&f_high_mhz
let offset_high_mv = 1000*(v(xtop.xcore.a)[0]-v(xtop.xcore.b)[0])
set offset_high = $&offset_high_mv

* slope against temperature at 1.2 V, from the bench's temperature and 10 C above
alterparam vdd=1.2
reset
tran 0.1n 0.7u 0 0.2n
let start = -1
let stop = -1
meas tran start when v(clk_out)=0.6 rise=2
meas tran stop when v(clk_out)=0.6 rise=5
if start < 0 or stop <= start
  echo Error: no clock period at 1.2 V
  print start stop
  quit 1
end
let f_nominal_mhz = 3/(stop-start)/1e6
set f_nominal = $&f_nominal_mhz
* 10 C above the bench's own temperature
let hotter = v(kelvin)[0] - 273.15 + 10
option temp=$&hotter
tran 0.1n 0.7u 0 0.2n
let start = -1
let stop = -1
meas tran start when v(clk_out)=0.6 rise=2
meas tran stop when v(clk_out)=0.6 rise=5
if start < 0 or stop <= start
  echo Error: no clock period at 1.2 V and 10 C above
  print start stop
  quit 1
end
let f_hotter_mhz = 3/(stop-start)/1e6

let slope_mhz_per_c = (f_hotter_mhz - $f_nominal)/10
let shift_c = abs($f_high - $f_low)/slope_mhz_per_c

* each supply end against the trim supply, as temperature
let low_end_c = ($f_low - $f_nominal)/slope_mhz_per_c
let high_end_c = ($f_high - $f_nominal)/slope_mhz_per_c
let f_low_mhz = $f_low
let f_high_mhz = $f_high
let f_nominal_mhz = $f_nominal
let offset_low_mv = $offset_low
let offset_high_mv = $offset_high
print f_low_mhz f_high_mhz f_nominal_mhz f_hotter_mhz slope_mhz_per_c shift_c
print low_end_c high_end_c offset_low_mv offset_high_mv
.endc

.include core_check.inc
.end
