* Ramp comparator

.subckt osc_comparator inp inn out ibias vdd vss
* tail, 14 units of the 0.5 uA bias unit for 7 uA at 27 C
* The tail sits below the 0.4 V common mode, so its current does not move with the supply.
XMT tail ibias vss vss sg13_lv_nmos w=14u l=2u ng=14 as=4.76p ad=4.76p ps=37.52u pd=37.52u

* input pair in weak inversion, L = 1 um for its low threshold, leaves 0.1 V for the tail at ss, -20 C
XM1 first inp tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XM2 diode inn tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* mirror load, short enough to keep the first node light
XM3 diode diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 first diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage, same W/L as the mirror, trips at 1 uA a little before balance
XM5 second first vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second-stage sink, two units for 1 uA, sets the trip and the reset time
XM6 second ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* third stage trips at its own threshold above ground, not at half the supply
XM7 third second vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* third-stage load, a sixth of the mirror, so it follows the bias and turns off after the trip
XM8 third diode vdd vdd sg13_lv_pmos w=0.34u l=0.5u ng=1 as=0.116p ad=0.116p ps=1.36u pd=1.36u
* weak reset pull-up, long channel so it barely moves the trip
XM8R third second vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output driver, trips a threshold below the supply and drives the latch input hard
XM9 out third vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output sink, one unit for 0.5 uA
XM10 out ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak reset pull-down, releases the latch input within a few ns of the ramp reset
XM10R out third vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads
CWT tail vss 2f
CWD diode vss 1f
CWF first vss 1f
CWS second vss 1f
CWH third vss 1f
CWO out vss 1f
.ends osc_comparator
