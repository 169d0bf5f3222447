PTAT core restart

* supply through its source resistance
* With fall = 1 the supply falls from 1.32 to 1.08 V in 100 ns at 10 us, whatever the
* corner's own supply. With settled = 1 it stays at its final value, for the running point,
* and with ground = 1 it steps up from 0 V within 1 ns, for a start with every node at 0 V.
.param settled=0 ground=0
.param supply_run={vdd}
.param supply_final={fall > 0.5 ? 1.08 : supply_run}
.param supply_start={settled > 0.5 ? supply_final : (fall > 0.5 ? 1.32 : supply_run)}
.param supply_begin={ground > 0.5 ? 0 : supply_start}
VSUP supply 0 PWL(0 {supply_begin} 1n {supply_start} 10u {supply_start} 10.1u {supply_final})
RSUP supply vdd 2
VFALL fall_flag 0 {fall}

* middle trim code from the register outputs, on the same supply
VHIGH high 0 PWL(0 {supply_begin} 1n {supply_start} 10u {supply_start} 10.1u {supply_final})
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

* oscillator bias diode with its decoupling, as in relax_osc, and the wire loads
XMB0 ibias ibias 0 0 sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
XCB ibias 0 cap_cmim w=18u l=18u
CWB ibias 0 15f

* oscillator leg into the steering pair's running level, 0.67 V at 4 uA
RLEG iosc 0 167k
CWI iosc 0 10f

* ready line into the oscillator's preset gates
CWR rdy 0 5f

* gate line lifted to the supply through 1 Ohm from 1 to 201 us while hold is 1
* The lift leaves the core in its zero-current state with the supply up. ngspice can't
* solve that state as an operating point for the extracted core at the slow corner.
.param hold=0
VLIFT lift 0 PWL(0 0 1u 0 1.001u {hold} 201u {hold} 201.001u 0)
BLIFT pgate vdd I=v(lift)*v(pgate,vdd)

* absolute temperature as a node voltage
BKELVIN kelvin 0 V=temper+273.15

* start values for the running point
* Guesses for other nodes lost the extracted core's running point at 1.08 V.
.include start_values.inc
.nodeset v(pgate)={supply_start-0.52} v(xcore.a)={core_guess} v(xcore.b)={core_guess}

.include node_shunt.inc

.control
set num_threads=1
optran 1 1 1 0 10u 0
save i(vsup) v(rdy) v(vdd) v(kelvin) v(pgate) v(xcore.e24) v(xcore.a) v(xcore.b) v(fall_flag)

* running point at the final supply and the run's temperature
alterparam celsius=$temp
alterparam settled=1
reset
op
let delta_vbe = 1.018*1.380649e-23*v(kelvin)/1.602176634e-19*ln(24)
let core_ratio = v(xcore.e24)/delta_vbe
let gate_headroom = min(v(pgate), v(vdd)-v(pgate))
let loop_offset_mv = 1000*(v(xcore.a)-v(xcore.b))
let running_ua = -1e6*i(vsup)
print core_ratio gate_headroom loop_offset_mv running_ua
if core_ratio < 0.7 or core_ratio > 1.3 or gate_headroom < 0.15 or abs(loop_offset_mv) > 1
  echo Error: the running point is outside its check
  quit 1
end
set running = "$&running_ua"
set falling = "$&v(fall_flag)"
alterparam settled=0

* starts: 1 from the zero-current state, 2 from every node at 0 V, 3 through the supply fall
* ngspice can't start from every node at 0 V under a supply that is already up, so start 2
* steps the supply up within 1 ns. Start 1 runs 500 us after the lift ends.
set settle_worst = 0
set ready_worst = 1
foreach start 1 2 3
  if $falling > 0.5
    if $start < 3
      continue
    end
  else
    if $start > 2
      continue
    end
  end
  alterparam hold=0
  alterparam ground=0
  if $start = 1
    alterparam hold=1
  end
  if $start = 2
    alterparam ground=1
  end
  reset
  if $start = 1
    tran 10n 701u 0 50n
  end
  if $start = 2
    tran 10n 500u 0 50n uic
  end
  if $start = 3
    tran 10n 500u 0 50n
  end
  let run_end = time[length(time)-1]
  let window_start = 0.8*run_end

  * supply current and ready line over the last fifth
  let lowest = 1e3
  let highest = -1e3
  let ready_low = -1e3
  meas tran lowest min i(vsup) from=$&window_start to=$&run_end
  meas tran highest max i(vsup) from=$&window_start to=$&run_end
  meas tran ready_low min v(rdy) from=$&window_start to=$&run_end
  if lowest > 1 or highest < -1 or ready_low < -1
    echo Error: the last fifth of start $start was not measured
    quit 1
  end
  let settle = 100*max(abs(-1e6*lowest/$running - 1), abs(-1e6*highest/$running - 1))
  let ready = ready_low/v(vdd)[length(v(vdd))-1]
  echo start $start settle_pct $&settle ready_share $&ready
  if settle > $settle_worst
    set settle_worst = "$&settle"
  end
  if ready < $ready_worst
    set ready_worst = "$&ready"
  end
end
let settle_pct = $settle_worst
let ready_share = $ready_worst
print settle_pct ready_share
shell python3 $ROOT/bench/cpu_time.py
.endc
.end
