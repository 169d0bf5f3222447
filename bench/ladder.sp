Trim ladder switch error

.include ../cells/ptat_res.sp

* one unit alone, the reference for the switch-free value
IUNIT 0 unit 2.5u
XUNIT unit 0 0 rppd w=2e-6 l=16.26e-6

* ladder fed with the core current of each code, set below
IFEED 0 top 2u
XLADDER top 0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ptat_res

* trim inputs as register outputs through their source resistance
VHIGH high 0 {vdd}
VT7 t7 0 0
VT6 t6 0 0
VT5 t5 0 0
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
RT7 t7 trim7 1k
RT6 t6 trim6 1k
RT5 t5 trim5 1k
RT4 t4 trim4 1k
RT3 t3 trim3 1k
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k

* absolute temperature as a node voltage, since a behavioural source follows temper
BKELVIN kelvin 0 V=temper+273.15

.control
set num_threads=1
optran 1 1 1 0 10u 0

* R(code) = U (752 - code) / 32, so R(0) lies 20.5 % above R(128) and R(255) 20.4 % below
setplot const
let string_units = 752
let code_units = 32

* points: the corner itself, its supply at 27 C, the trim at 27 C and 1.2 V,
* and the trim bench's reads at -20, 27 and 125 C and 1.08 and 1.32 V
* Set each element alone, since ngspice mangles an assignment to a range of a vector.
let point_temp = vector(9)
let point_supply = vector(9)
let point_temp[1] = 27
let point_temp[2] = 27
let point_temp[3] = -20
let point_temp[4] = -20
let point_temp[5] = 27
let point_temp[6] = 27
let point_temp[7] = 125
let point_temp[8] = 125
let point_supply[2] = 1.2
let point_supply[3] = 1.08
let point_supply[4] = 1.32
let point_supply[5] = 1.08
let point_supply[6] = 1.32
let point_supply[7] = 1.08
let point_supply[8] = 1.32
let errors = vector(2304)
let resistances = vector(2304)
let unit_ohm = 0
let supply = 0
let delta_vbe = 0
let celsius_now = 0

* every code at every point
let point = 0
while point < 9
  if point > 0
    let celsius = point_temp[point]
    option temp=$&celsius
  end
  if point > 1
    let volts = point_supply[point]
    alter vhigh dc = $&volts
  end

  * unit resistance and supply at this point
  op
  let converged = 0
  let converged = v(unit)*v(high)*v(kelvin)*0 + 1
  if converged ne 1
    echo Error: the operating point of the unit failed at point $&point
    quit 1
  end
  if point > 1
    if abs(v(kelvin) - 273.15 - point_temp[point]) > 0.01 or abs(v(high) - point_supply[point]) > 1e-6
      echo Error: point $&point is not at its temperature and supply
      quit 1
    end
  end
  let unit_ohm[0] = v(unit)/2.5u
  let supply[0] = v(high)
  let delta_vbe[0] = 1.018*1.380649e-23*v(kelvin)/1.602176634e-19*ln(24)
  let celsius_now[0] = v(kelvin) - 273.15
  destroy all

  let code = 0
  while code < 256
    * set the register bits and the core current of this code
    let ideal_ohm = unit_ohm*(string_units - code)/code_units
    let level7 = supply*(floor(code/128) - 2*floor(code/256))
    let level6 = supply*(floor(code/64) - 2*floor(code/128))
    let level5 = supply*(floor(code/32) - 2*floor(code/64))
    let level4 = supply*(floor(code/16) - 2*floor(code/32))
    let level3 = supply*(floor(code/8) - 2*floor(code/16))
    let level2 = supply*(floor(code/4) - 2*floor(code/8))
    let level1 = supply*(floor(code/2) - 2*floor(code/4))
    let level0 = supply*(code - 2*floor(code/2))
    let feed = delta_vbe/ideal_ohm
    alter vt7 dc = $&level7
    alter vt6 dc = $&level6
    alter vt5 dc = $&level5
    alter vt4 dc = $&level4
    alter vt3 dc = $&level3
    alter vt2 dc = $&level2
    alter vt1 dc = $&level1
    alter vt0 dc = $&level0
    alter ifeed dc = $&feed

    * ladder voltage, checked for convergence
    op
    let converged = 0
    let converged = v(top)*0 + 1
    if converged ne 1
      echo Error: the operating point at code $&code and point $&point failed
      quit 1
    end
    let index = 256*point + code
    let resistances[index] = v(top)/feed
    let errors[index] = 100*(v(top)/feed/ideal_ohm - 1)
    destroy all
    let code = code + 1
  end
  echo Point $&point: 256 codes at $&celsius_now C and $&supply V
  let point = point + 1
end

* errors at the corner's temperature
* Only their drift from 27 C reaches the reading, since the trim removes the rest.
setplot const
let error_corner = errors[0,255]
let error0 = error_corner[0]
let error127 = error_corner[127]
let error128 = error_corner[128]
let error255 = error_corner[255]
let switch_error_pct = vecmax(abs(error_corner))
print error0 error127 error128 error255 switch_error_pct

* drift from 27 C at the corner's supply, at every code, against the middle code's
* The string's own coefficient is the same at every code and the fixed conversion removes
* it, so only the part that moves with the code reaches the reading.
let drift = error_corner - errors[256,511]
let drift = drift - drift[128]
let drift0 = drift[0]
let drift127 = drift[127]
let drift128 = drift[128]
let drift255 = drift[255]
let switch_drift_pct = vecmax(abs(drift))
let worst_drift_code = 0
let code = 0
while code < 256
  if abs(drift[code]) >= switch_drift_pct
    let worst_drift_code = code
  end
  let code = code + 1
end
print drift0 drift127 drift128 drift255 switch_drift_pct worst_drift_code

* drift from the trim point to each read of the trim bench, at every code, against the middle code's
let error_trim = errors[512,767]
let read_drift_pct = 0
let point = 3
while point < 9
  let read_change = errors[256*point,256*point+255] - error_trim
  let read_drift = abs(read_change - read_change[128])
  let read_drift_pct = max(read_drift_pct, vecmax(read_drift))
  let point = point + 1
end
print read_drift_pct

* steps between neighbouring codes, as a share of R, at every point
let min_step_pct = 100
let max_step_pct = 0
let point = 0
while point < 9
  let low = 256*point
  let step = 100*(resistances[low,low+254]/resistances[low+1,low+255] - 1)
  let min_step_pct = min(min_step_pct, vecmin(step))
  let max_step_pct = max(max_step_pct, vecmax(step))
  let point = point + 1
end
let middle_step_pct = 100*(resistances[512+127]/resistances[512+128] - 1)

* trim range against the middle code at the trim point
let range_low_pct = 100*(resistances[512+255]/resistances[512+128] - 1)
let range_high_pct = 100*(resistances[512]/resistances[512+128] - 1)
print min_step_pct middle_step_pct max_step_pct range_low_pct range_high_pct
if min_step_pct <= 0
  echo Check failed: R does not fall at every code step
end

* report this run's CPU time
shell python3 $ROOT/bench/cpu_time.py
.endc
.end
