Trim ladder switch error

.include ../cells/ptat_res.sp

* core current near its value at the corner temperature
* A behavioural source takes temper where an independent one does not.

* absolute temperature as a node voltage
BKELVIN kelvin 0 V=temper+273.15

* one unit alone, the reference for the switch-free value
IUNIT 0 unit 10u
XUNIT unit 0 0 rppd w=2e-6 l=7.8e-6

* the ladder at codes 0, 127, 128 and 255, each fed with the core current
BCODE0 0 top0 I=1.018*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(24)/41.7e3
XCODE0 top0 0 l0 l0 l0 l0 l0 l0 l0 l0 ptat_res
BCODE127 0 top127 I=1.018*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(24)/41.7e3
XCODE127 top127 0 l0 h127 h127 h127 h127 h127 h127 h127 ptat_res
BCODE128 0 top128 I=1.018*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(24)/41.7e3
XCODE128 top128 0 h128 l0 l0 l0 l0 l0 l0 l0 ptat_res
BCODE255 0 top255 I=1.018*1.380649e-23*(temper+273.15)/1.602176634e-19*ln(24)/41.7e3
XCODE255 top255 0 h255 h255 h255 h255 h255 h255 h255 h255 ptat_res

* trim inputs as register outputs through their source resistance
VLOW low 0 0
VHIGH high 0 {vdd}
RL0 low l0 1k
RH127 high h127 1k
RH128 high h128 1k
RH255 high h255 1k

.control
optran 1 1 1 0 10u 0

* errors at the corner temperature
op
let unit_ohm = v(unit)/10u
let current = 1.018*1.380649e-23*v(kelvin)/1.602176634e-19*ln(24)/41.7e3
let error0 = 100*(v(top0)/current/(unit_ohm*767/16)-1)
let error127 = 100*(v(top127)/current/(unit_ohm*640/16)-1)
let error128 = 100*(v(top128)/current/(unit_ohm*639/16)-1)
let error255 = 100*(v(top255)/current/(unit_ohm*512/16)-1)
let switch_error_pct = max(max(abs(error0), abs(error127)), max(abs(error128), abs(error255)))
print error0 error127 error128 error255 switch_error_pct
set hot0 = $&error0
set hot127 = $&error127
set hot128 = $&error128
set hot255 = $&error255

* errors at the trim temperature, since only their drift reaches the reading
option temp=27
op
let unit_ohm = v(unit)/10u
let current = 1.018*1.380649e-23*v(kelvin)/1.602176634e-19*ln(24)/41.7e3
let trim0 = 100*(v(top0)/current/(unit_ohm*767/16)-1)
let trim127 = 100*(v(top127)/current/(unit_ohm*640/16)-1)
let trim128 = 100*(v(top128)/current/(unit_ohm*639/16)-1)
let trim255 = 100*(v(top255)/current/(unit_ohm*512/16)-1)
let drift0 = $hot0 - trim0
let drift127 = $hot127 - trim127
let drift128 = $hot128 - trim128
let drift255 = $hot255 - trim255
let switch_drift_pct = max(max(abs(drift0), abs(drift127)), max(abs(drift128), abs(drift255)))
print drift0 drift127 drift128 drift255 switch_drift_pct
.endc
.end
