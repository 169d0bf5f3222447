* Ramp comparator

.subckt osc_comparator inp inn out ibias vdd vss
* bias diode for the 0.5 uA leg, unit of the PMOS mirrors
XMB ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tail, 12 units for 6 uA, low saturation voltage for 0.2 V headroom
XMT tail ibias vdd vdd sg13_lv_pmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
* input pair, short and narrow for the most gm per fF on the first node
XM1 diode inp tail tail sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 first inn tail tail sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror load, minimum length to keep the first node light
XM3 diode diode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 first diode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* second stage, wide enough to trip just below balance
XM5 second first vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* second-stage load, one unit for 0.5 uA
XM6 second ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* output inverter, drives both edges
XM7 out second vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 out second vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
CWB ibias vss 2f
CWT tail vss 2f
CWD diode vss 1f
CWF first vss 1f
CWS second vss 1f
CWO out vss 1f
.ends osc_comparator
