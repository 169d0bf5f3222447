* Relaxation oscillator

.subckt relax_osc iosc ibias vref rdy out vdd vss
* bias diode for the 2 uA leg, four units
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* one unit each, 0.5 uA to each comparator
XMB1 bias1 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 bias2 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decouple vref, 1.35 pF against the 10 kOhm feed
XCV vref vss cap_cmim w=30u l=30u

* timing capacitors, 0.384 pF each plus the ramp node
XC1 ramp1 vss cap_cmim w=16u l=16u
XC2 ramp2 vss cap_cmim w=16u l=16u

* steer iosc, minimum width for low leakage and charge injection
XS1 ramp1 steer1 iosc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2 ramp2 q iosc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* discharge, minimum width for low leakage at 125 C
XD1 ramp1 reset1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2 ramp2 reset2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* comparators, high when the ramp is above vref
XA1 ramp1 vref above1 bias1 vdd vss osc_comparator
XA2 ramp2 vref above2 bias2 vdd vss osc_comparator

* invert rdy
XRN rdyb rdy vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRP rdyb rdy vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set while rdy is low, sb = nor(above1, rdyb)
XG1N1 sb above1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XG1N2 sb rdyb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XG1P1 g1p rdyb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG1P2 sb above1 g1p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI1N s sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P s sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* match the reset path, rb = nor(above2, vss)
XG2N1 rb above2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XG2N2 rb vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XG2P1 g2p vss vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG2P2 rb above2 g2p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI2N r rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P r rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch, q high charges C2
XL s r q qb vdd vss osc_latch

* steer1 = not q
XI3N steer1 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3P steer1 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* reset1 = not qb
XI4N reset1 qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4P reset1 qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset2 = nand(q, rdy), holds C2 while rdy is low
XG3N1 reset2 q g3n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3N2 g3n rdy vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3P1 reset2 q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3P2 reset2 rdy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* out = not qb, rail-to-rail clock
XI5N out qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI5P out qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
CWI iosc vss 5f
CWB ibias vss 3f
CWB1 bias1 vss 5f
CWB2 bias2 vss 5f
CWV vref vss 5f
CWR1 ramp1 vss 5f
CWR2 ramp2 vss 5f
CWA1 above1 vss 2f
CWA2 above2 vss 2f
CWRD rdy vss 2f
CWRB rdyb vss 1f
CWSB sb vss 1f
CWRB2 rb vss 1f
CWS s vss 1f
CWR r vss 1f
CWG1 g1p vss 0.3f
CWG2 g2p vss 0.3f
CWG3 g3n vss 0.3f
CWQ q vss 2f
CWQB qb vss 2f
CWT1 steer1 vss 1f
CWT2 reset1 vss 1f
CWT3 reset2 vss 1f
CWO out vss 2f
.ends relax_osc
