PTAT loop phase margin

.include ../cells/ptat_array.sp
.include ../cells/ptat_res.sp
.include ../cells/ptat_opamp.sp
.include ../cells/ptat_startup.sp
.include ../cells/ptat_mirror.sp

.param code=128

* absolute temperature as a node voltage, for the operating-point check
* A resistor takes temper in its value where a source does not.
.param kelvin_value={temper+273.15}
IKELVIN 0 kelvin 1m
RKELVIN kelvin 0 {1000*kelvin_value}

* supply through its source resistance
VSUP supply 0 {vdd}
RSUP supply vdd 2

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

* core wired as in ptat_core, with the loop broken at the op-amp output
XARRAY a b e24 0 ptat_array
VMEAS e24 top 0
XRES top 0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ptat_res
XAMP b a out nbias vdd 0 ptat_opamp
XMIRROR pgate a b iosc ibias nbias vdd 0 ptat_mirror
XSTART pgate nbias vdd 0 rdy ptat_startup
CWA a 0 10f
CWB b 0 10f
CWN nbias 0 5f

* break, closed at DC and open above a few mHz
LBREAK out pgate 1e9
CBREAK pgate inject 1
VINJECT inject 0 dc 0 ac 1

* oscillator and comparator bias inputs as loads
XLO iosc iosc 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLI ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

.nodeset v(pgate)={vdd-0.5} v(out)={vdd-0.5} v(a)=0.65 v(b)=0.65

.control
* refuse the transient fallback, a failed operating point must stay failed
optran 1 1 1 0 10u 0
op
let ideal_current = 1.018*1.380649e-23*v(kelvin)/1.602176634e-19*ln(24)/41.7e3
let current_ratio = i(vmeas)/ideal_current
let offset_mv = 1000*abs(v(a)-v(b))
let headroom_v = min(v(out), v(vdd)-v(out))
let op_ok = (current_ratio gt 0.7) & (current_ratio lt 1.3) & (offset_mv lt 1) & (headroom_v gt 0.15)
print current_ratio offset_mv headroom_v
if op_ok eq 0
  echo "operating point check failed"
  let pm_deg = 0
  print pm_deg
  quit
end

ac dec 40 1 1g
let gain = -v(out)/v(pgate)
let gain_db = vdb(gain)
let gain_phase = 180/pi*cph(gain)
let ugf_hz = -1
meas ac ugf_hz when gain_db=0 fall=1
if ugf_hz < 0
  echo Error: the loop gain has no unity crossing
  let pm_deg = 0
  print pm_deg
  quit 1
end
meas ac phase_at_ugf find gain_phase at=ugf_hz
meas ac dc_gain_db find gain_db at=1

* refuse positive feedback
* The operating point of a loop with positive feedback still converges, to its
* unstable balance, and its phase then starts near 180 degrees.
meas ac dc_phase find gain_phase at=1
* A positive loop is a measured failure, so it prints a margin of 0 and no error.
if abs(dc_phase) > 90
  echo Check failed: the loop gain starts at $&dc_phase degrees, so the feedback is positive
  let pm_deg = 0
else
  let pm_deg = 180+phase_at_ugf
end
print ugf_hz dc_gain_db dc_phase pm_deg

* report this run's CPU time
shell python3 $ROOT/bench/cpu_time.py
.endc
.end
