* Relaxation oscillator

.subckt relax_osc iosc ibias vref rdy out vdd vss
* bias diode for the 2 uA leg, four units of the comparators' 0.5 uA unit
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
* decouple the bias line, 0.49 pF against the comparator output edges
XCB ibias vss cap_cmim w=18u l=18u

* decouple vref, 1.35 pF against the 10 kOhm feed
XCV vref vss cap_cmim w=30u l=30u

* timing capacitors, 0.35 pF each plus the ramp node, for 12 MHz at 27 C with the comparator delay
XC1 ramp1 vss cap_cmim w=15.2u l=15.2u
XC2 ramp2 vss cap_cmim w=15.2u l=15.2u

* steer iosc, 1 um wide so it still passes 4 uA onto a 0.4 V ramp at ss, -20 C and 1.08 V
XS1 ramp1 steer1 iosc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2 ramp2 steer2 iosc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* charge-compensation dummies, drain and source on the ramp, gates on the discharge lines
* A steering switch that closes takes its channel charge from the ramp, a step that grows with
* the supply. Each dummy opens with its discharge switch, one gate delay before the steering
* switch closes, and returns the same charge to the floating ramp.
XSD1 ramp1 reset1 ramp1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSD2 ramp2 reset2 ramp2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* discharge, minimum width for low leakage at 125 C
XD1 ramp1 reset1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2 ramp2 reset2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* comparators, high when the ramp is above vref
XA1 ramp1 vref above1 ibias vdd vss osc_comparator
XA2 ramp2 vref above2 ibias vdd vss osc_comparator

* preset while rdy is low, strong enough to override the comparator's 0.5 uA sink
XPR1 above1 rdy vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* matching load on the reset input, always off
XPR2 above2 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch fired directly by the comparator outputs, q high charges C2
XL above1 above2 q qb vdd vss osc_latch

* steer1 = nor(q, reset1), steer2 = nor(qb, reset2)
* A steering switch closes only after its capacitor's discharge switch has opened. Closed
* together for some 50 ps, they drained part of the iosc node's charge to ground, a loss
* that moved the frequency by 0.2 % between the supply ends.
XN1A steer1 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1B steer1 reset1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1A n1p q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP1B steer1 reset1 n1p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XN2A steer2 qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN2B steer2 reset2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2A n2p qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP2B steer2 reset2 n2p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* reset1 = not qb
XI4N reset1 qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI4P reset1 qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* reset2 = nand(q, rdy), holds C2 while rdy is low
XG3N1 reset2 q g3n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XG3N2 g3n rdy vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XG3P1 reset2 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XG3P2 reset2 rdy vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* out = not qb, rail-to-rail clock
XI5N out qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI5P out qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
CWI iosc vss 5f
CWB ibias vss 5f
CWV vref vss 5f
CWR1 ramp1 vss 5f
CWR2 ramp2 vss 5f
CWA1 above1 vss 2f
CWA2 above2 vss 2f
CWRD rdy vss 2f
CWG3 g3n vss 0.3f
CWQ q vss 2f
CWQB qb vss 2f
CWT1 steer1 vss 1f
CWT4 steer2 vss 1f
CWN1 n1p vss 0.3f
CWN2 n2p vss 0.3f
CWT2 reset1 vss 1f
CWT3 reset2 vss 1f
CWO out vss 2f
.ends relax_osc
