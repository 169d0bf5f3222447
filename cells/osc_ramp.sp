* Oscillator ramps and steering

.subckt osc_ramp iosc ibias vref rdy q qb dith ramp1 ramp2 vdd vss
* timing capacitors, 0.34 pF each plus the ramp node, for 12 MHz at 27 C with the comparator delay
XC1 ramp1 vss cap_cmim w=15u l=15u
XC2 ramp2 vss cap_cmim w=15u l=15u

* steering pair, saturated, on a common source at iosc
* The conducting device holds iosc at the gate level plus its source-gate voltage, so the
* core's oscillator leg sees a fixed drain and no step when the current changes ramps. iosc
* sits above node a, so the core's cascode runs in triode and the leg's drain follows iosc.
* W/L = 16 and the gate level below keep the pair saturated at the top of the ramp, and iosc
* low enough that the leg keeps 0.13 V beyond saturation at the slow process, 1.08 V and
* 125 C, where its current is highest. Both devices share one well, tied to their source.
XS1 ramp1 gate1 iosc iosc sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=2.72p ps=9.36u pd=17.36u
XS2 ramp2 gate2 iosc iosc sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=2.72p ps=9.36u pd=17.36u
* charge-compensation dummies, an eighth of the pair's width, drain and source on the ramp
* A gate that falls from vdd to the gate level couples a step into its ramp through the
* overlap, and a step that grows with the supply. Each dummy's gate rises with its steering
* line one gate delay earlier and returns the part of that step that follows the supply. The
* width was set on the supply bench, where it holds the shift under 0.1 C at every corner.
XSD1 ramp1 steer1 ramp1 iosc sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSD2 ramp2 steer2 ramp2 iosc sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steering gate level, a follower below vref
* The level rises with temperature and with a fast process, as the pair's source-gate voltage
* falls, so the pair stays saturated at both ends. vref draws no current from it. A higher
* level gives the pair more margin at -20 C and takes it from the leg at 125 C.
XGF vdd vref glevel vss sg13_lv_nmos w=20u l=1u ng=4 as=3.4p ad=3.4p ps=24.4u pd=24.4u
* follower sink, two comparator bias units for 1 uA, twice the pair's mean gate charge at 125 C
XGS glevel ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* hold the level against the gate charge of each switching
XCG glevel vss cap_cmim w=20u l=20u

* gate1 = not steer1 and gate2 = not steer2, low at the gate level
XG1N gate1 steer1 glevel vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XG1P gate1 steer1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2N gate2 steer2 glevel vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XG2P gate2 steer2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* discharge, minimum width for low leakage at 125 C
XD1 ramp1 reset1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2 ramp2 reset2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* steer1 = nor(q, reset1), steer2 = nor(qb, reset2)
* A ramp's steering device turns on only after its discharge switch has opened.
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

* dither leg, about 1/300 of the charging current
* One comparator bias unit runs a local PMOS diode of 50 fingers, and a leg of one such finger
* gives about 10 nA, a step near 1/100 of a half-period a cycle at the fast corner and 125 C.
* Equal fingers at the bias unit's 2 um length keep the leg's share of the PTAT current over
* temperature, so the mean dither is a gain that the trim removes.
XMDN dsrc ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP dsrc dsrc vdd vdd sg13_lv_pmos w=50u l=2u ng=50 as=8.67p ad=8.5p ps=117.3u pd=117u
XMDL dleg dsrc vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steer the leg onto the charging current while dith is high, else into the dump
* The dump, two diodes in series, sits near iosc, so the leg's drain moves little when it
* switches.
XDON iosc dithb dleg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDOFF dump dith dleg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP dump dump dumpmid vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMQ dumpmid dumpmid vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dithb = not dith
XDIN dithb dith vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDIP dithb dith vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads
CWI iosc vss 5f
CWR1 ramp1 vss 5f
CWR2 ramp2 vss 5f
CWG3 g3n vss 0.3f
CWT1 steer1 vss 1f
CWT4 steer2 vss 1f
CWS1 gate1 vss 1f
CWS2 gate2 vss 1f
CWGL glevel vss 1f
CWN1 n1p vss 0.3f
CWN2 n2p vss 0.3f
CWT2 reset1 vss 1f
CWT3 reset2 vss 1f
CWDS dsrc vss 0.5f
CWDL dleg vss 0.5f
CWDD dump vss 0.3f
CWDM dumpmid vss 0.2f
CWDB dithb vss 0.5f
.ends osc_ramp
