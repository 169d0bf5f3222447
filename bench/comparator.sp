Comparator and latch delay

.include ../cells/relax_osc.sp
.include ../cells/thermo_top.sp

* supply through its source resistance
VSUP supply 0 {vdd}
RSUP supply vdd 2

* threshold from the bench reference through its source resistance
VREFS refsrc 0 {vref}
RREF refsrc vref 10k

* trim code from the register outputs
.param code=128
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

* dither line held low through its driver's resistance
VDITHS dithsrc 0 0
RDITH dithsrc dith 1k

* sensor and the counter's clock input
XTOP vdd 0 vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dith clk_out thermo_top
XLOAD load_out clk_out vdd 0 sg13g2_buf_1
CWL clk_out 0 20f

.control
set num_threads=1
optran 1 1 1 0 10u 0

* start values at the run's temperature
alterparam celsius=$temp
reset
save v(xtop.xosc.ramp1) v(xtop.xosc.ramp2) v(vref) v(xtop.xosc.q)
save v(kelvin) v(xtop.xcore.e24) v(xtop.xcore.a) v(xtop.xcore.b) v(xtop.pgate) v(vdd)

* Periods 2 and 3 are averaged, so the first one, which starts from reset, is skipped.
set first = 2
set last = 3
set worst_supply = 0
set worst_fraction = 0
set failed = 0

foreach celsius -20 27 125
  if $celsius < 0
    set tag = m20
  else
    set tag = $celsius
  end

  foreach supply 1.08 1.32
    if $supply < 1.2
      set end = low
    else
      set end = high
    end
    * Set the temperature after reset, which restores the corner's own.
    alterparam vdd=$supply
    alterparam celsius=$celsius
    reset
    option temp=$celsius
    echo Running $celsius C at $supply V
    tran 0.1n 0.55u 0 0.2n

    * check the core's operating point
    let delta_vbe = 1.018*1.380649e-23*v(kelvin)[0]/1.602176634e-19*ln(24)
    let core_ratio = v(xtop.xcore.e24)[0]/delta_vbe
    let loop_offset_mv = 1000*(v(xtop.xcore.a)[0]-v(xtop.xcore.b)[0])
    let gate_headroom = min(v(xtop.pgate)[0], v(vdd)[0]-v(xtop.pgate)[0])
    print core_ratio loop_offset_mv gate_headroom
    if core_ratio < 0.7 or core_ratio > 1.3 or abs(loop_offset_mv) > 2 or gate_headroom < 0.15
      echo Error: the core operating point is outside its check at $celsius C and $supply V
      set failed = 1
    end

    * pair each ramp crossing with the latch edge that ends its half-period
    let half = $supply/2
    let delay_sum = 0
    let k = $first
    while k <= $last
      let ramp1_time = -1
      let ramp2_time = -1
      let rise_time = -1
      let fall_time = -1
      meas tran ramp1_time when v(xtop.xosc.ramp1)=v(vref) rise=$&k
      meas tran ramp2_time when v(xtop.xosc.ramp2)=v(vref) rise=$&k
      if ramp1_time > 0
        meas tran rise_time when v(xtop.xosc.q)=$&half rise=1 from=$&ramp1_time
      end
      if ramp2_time > 0
        meas tran fall_time when v(xtop.xosc.q)=$&half fall=1 from=$&ramp2_time
      end
      if ramp1_time < 0 or ramp2_time < 0 or rise_time < 0 or fall_time < 0
        echo Error: period $&k has no latch edge at $celsius C and $supply V
        print ramp1_time ramp2_time rise_time fall_time
        set failed = 1
      end
      let delay_sum = delay_sum + (rise_time - ramp1_time) + (fall_time - ramp2_time)
      let k = k + 1
    end
    let delay_ns = 1e9*delay_sum/(2*($last - $first + 1))

    * period from the same latch edges
    let start_time = -1
    let stop_time = -1
    meas tran start_time when v(xtop.xosc.q)=$&half rise=$first
    meas tran stop_time when v(xtop.xosc.q)=$&half rise=$last
    if start_time < 0 or stop_time <= start_time
      echo Error: no period at $celsius C and $supply V
      print start_time stop_time
      set failed = 1
    end
    let half_period_ns = 1e9*(stop_time - start_time)/(2*($last - $first))
    let fraction = 100*delay_ns/half_period_ns
    if fraction > $worst_fraction
      set worst_fraction = $&fraction
    end
    echo Point $celsius C $supply V: delay $&delay_ns ns, half period $&half_period_ns ns
    set delay_{$tag}_{$end} = $&delay_ns
    set half_{$tag}_{$end} = $&half_period_ns
    set delay_{$end} = $&delay_ns
  end

  * supply sensitivity at this temperature
  let change = abs($delay_high - $delay_low)
  if change > $worst_supply
    set worst_supply = $&change
  end
end

* print every point after the last run
if $failed > 0
  echo Error: a check or measurement failed, so no figure is printed
  quit 1
end
let delay_ns_m20_low = $delay_m20_low
let delay_ns_m20_high = $delay_m20_high
let delay_ns_27_low = $delay_27_low
let delay_ns_27_high = $delay_27_high
let delay_ns_125_low = $delay_125_low
let delay_ns_125_high = $delay_125_high
let half_period_ns_m20_low = $half_m20_low
let half_period_ns_m20_high = $half_m20_high
let half_period_ns_27_low = $half_27_low
let half_period_ns_27_high = $half_27_high
let half_period_ns_125_low = $half_125_low
let half_period_ns_125_high = $half_125_high
let delay_supply_ns = $worst_supply
let delay_fraction_pct = $worst_fraction
print delay_ns_m20_low delay_ns_m20_high delay_ns_27_low delay_ns_27_high
print delay_ns_125_low delay_ns_125_high
print half_period_ns_m20_low half_period_ns_m20_high half_period_ns_27_low
print half_period_ns_27_high half_period_ns_125_low half_period_ns_125_high
print delay_supply_ns delay_fraction_pct

* delay's own reading error after a trim at 27 C, against the ramp time alone
* The fixed conversion removes this error at the typical corner, so its change between
* corners is the delay's share of the error after trim.
let ramp_m20 = half_period_ns_m20_low - delay_ns_m20_low
let ramp_27 = half_period_ns_27_low - delay_ns_27_low
let ramp_125 = half_period_ns_125_low - delay_ns_125_low
let share_m20 = (half_period_ns_27_low/half_period_ns_m20_low)/(ramp_27/ramp_m20) - 1
let share_125 = (half_period_ns_27_low/half_period_ns_125_low)/(ramp_27/ramp_125) - 1
let delay_error_m20_c = 253.15*share_m20
let delay_error_125_c = 398.15*share_125

* the constant delay that gives the same error at 125 C, at this corner's periods
let fixed_delay_ns = share_125/(1/half_period_ns_27_low - 1/half_period_ns_125_low)
print delay_error_m20_c delay_error_125_c fixed_delay_ns
.endc

.include core_check.inc
.end
