* Relaxation oscillator

.subckt relax_osc iosc ibias vref rdy dith out vdd vss
* bias diode for the 2 uA leg, four units of the comparators' 0.5 uA unit
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
* decouple the bias line, 0.49 pF against the comparator output edges
XCB ibias vss cap_cmim w=18u l=18u

* decouple vref, 1.35 pF against the 10 kOhm feed
XCV vref vss cap_cmim w=30u l=30u

* ramps, steering, discharge and the dither leg
XRAMP iosc ibias vref rdy q qb dith ramp1 ramp2 vdd vss osc_ramp

* comparators, high when the ramp is above vref
XA1 ramp1 vref above1 ibias vdd vss osc_comparator
XA2 ramp2 vref above2 ibias vdd vss osc_comparator

* preset while rdy is low, strong enough to override the comparator's 0.5 uA sink
XPR1 above1 rdy vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* matching load on the reset input, always off
XPR2 above2 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch fired directly by the comparator outputs, q high charges C2
XL above1 above2 q qb vdd vss osc_latch

* out = not qb, rail-to-rail clock
XI5N out qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI5P out qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
CWB ibias vss 5f
CWV vref vss 5f
CWA1 above1 vss 2f
CWA2 above2 vss 2f
CWRD rdy vss 2f
CWQ q vss 2f
CWQB qb vss 2f
CWO out vss 2f
CWD dith vss 2f
.ends relax_osc
