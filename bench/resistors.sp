Resistor materials against temperature

* one unit segment of each material, w = 2 um and l = 7.8 um as in ptat_res
* Each is fed from 0.1 V through a 1 kohm source resistance.
VPPD ppd_source 0 0.1
RSPPD ppd_source ppd 1k
XPPD ppd 0 0 rppd w=2e-6 l=7.8e-6
VSIL sil_source 0 0.1
RSSIL sil_source sil 1k
XSIL sil 0 0 rsil w=2e-6 l=7.8e-6

.control
set num_threads=1
optran 1 1 1 0 10u 0

* resistance from -20 to 125 C in 1 K steps
dc temp -20 125 1
let celsius = "temp-sweep"
let rppd_ohm = v(ppd)/(-i(vppd))
let rsil_ohm = v(sil)/(-i(vsil))

* check the points taken
if abs(celsius[0]+20) > 1e-9 or abs(celsius[47]-27) > 1e-9 or abs(celsius[145]-125) > 1e-9
  echo Error: the temperature sweep has other points than -20, 27 and 125 C
  quit 1
end

* resistances and coefficients, in ppm/K about 27 C
let rppd_cold_ohm = rppd_ohm[0]
let rppd_room_ohm = rppd_ohm[47]
let rppd_hot_ohm = rppd_ohm[145]
let rsil_cold_ohm = rsil_ohm[0]
let rsil_room_ohm = rsil_ohm[47]
let rsil_hot_ohm = rsil_ohm[145]
let rppd_tc_cold_ppm = 1e6*(rppd_room_ohm-rppd_cold_ohm)/(rppd_room_ohm*47)
let rppd_tc_hot_ppm = 1e6*(rppd_hot_ohm-rppd_room_ohm)/(rppd_room_ohm*98)
let rppd_tc_ppm = 1e6*(rppd_hot_ohm-rppd_cold_ohm)/(rppd_room_ohm*145)
let rsil_tc_cold_ppm = 1e6*(rsil_room_ohm-rsil_cold_ohm)/(rsil_room_ohm*47)
let rsil_tc_hot_ppm = 1e6*(rsil_hot_ohm-rsil_room_ohm)/(rsil_room_ohm*98)
let rsil_tc_ppm = 1e6*(rsil_hot_ohm-rsil_cold_ohm)/(rsil_room_ohm*145)
print rppd_cold_ohm rppd_room_ohm rppd_hot_ohm rppd_tc_cold_ppm rppd_tc_hot_ppm rppd_tc_ppm
print rsil_cold_ohm rsil_room_ohm rsil_hot_ohm rsil_tc_cold_ppm rsil_tc_hot_ppm rsil_tc_ppm
shell python3 $ROOT/bench/cpu_time.py
.endc
.end
