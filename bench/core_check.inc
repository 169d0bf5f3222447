* Core operating-point check

* absolute temperature as a node voltage, since a behavioural source follows temper
BKELVIN kelvin 0 V=temper+273.15

* start values for the loop and the oscillator
* The oscillator has no DC operating point of its own, so its latch and ramps are
* held by .ic while ngspice solves the first transient's starting point.
.include start_values.inc
.nodeset v(xtop.pgate)={vdd-0.52} v(xtop.xcore.a)={core_guess} v(xtop.xcore.b)={core_guess}
+ v(xtop.xcore.e24)={e24_guess}
+ v(xtop.ibias)=0.45 v(xtop.rdy)={vdd} v(xtop.iosc)=0.65 v(xtop.xosc.xramp.glevel)=0.2
+ v(xtop.xosc.xramp.gate1)={vdd} v(xtop.xosc.xramp.gate2)=0.2 v(xtop.xosc.xramp.steer1)=0
+ v(xtop.xosc.xramp.steer2)={vdd} v(xtop.xosc.xramp.reset1)={vdd} v(xtop.xosc.xramp.reset2)=0
+ v(xtop.xosc.above1)=0 v(xtop.xosc.above2)=0
+ v(xtop.xosc.xa1.first)={vdd} v(xtop.xosc.xa1.second)=0 v(xtop.xosc.xa1.third)={vdd}
+ v(xtop.xosc.xa2.first)={vdd} v(xtop.xosc.xa2.second)=0 v(xtop.xosc.xa2.third)={vdd}
.param start_q={vdd} start_qb=0 start_ramp1=0 start_ramp2=0
.ic v(xtop.xosc.q)={start_q} v(xtop.xosc.qb)={start_qb} v(xtop.xosc.ramp1)={start_ramp1} v(xtop.xosc.ramp2)={start_ramp2}

* Check the starting point of the first transient against the design point.
* Include this file after the deck's own .control block, which must save the nodes below
* and must turn off the transient fallback for a failed operating point.
.control
setplot tran1
let delta_vbe = 1.018*1.380649e-23*v(kelvin)[0]/1.602176634e-19*ln(24)
let core_ratio = v(xtop.xcore.e24)[0]/delta_vbe
let loop_offset_mv = 1000*(v(xtop.xcore.a)[0]-v(xtop.xcore.b)[0])
let gate_headroom = min(v(xtop.pgate)[0], v(vdd)[0]-v(xtop.pgate)[0])
print core_ratio loop_offset_mv gate_headroom
if core_ratio < 0.7 or core_ratio > 1.3 or abs(loop_offset_mv) > 1 or gate_headroom < 0.15
  echo Error: the core operating point is outside its check
  quit 1
end

* report this run's CPU time
shell python3 $ROOT/bench/cpu_time.py
.endc
