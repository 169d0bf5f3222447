* PTAT loop op-amp

.subckt ptat_opamp inp inn out nbias vdd vss
* The first stage is a folded cascode. At 1.08 V and a 0.77 V input common mode a plain
* mirror load leaves the input pair in triode, and the loop then latches at a railed state.

* bias diode, takes 0.5 uA from the core mirror
XMB nbias nbias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* tail, twice the diode for 1.0 uA
XMT tail nbias vss vss sg13_lv_nmos w=4u l=4u ng=2 as=0.9p ad=0.9p ps=6.4u pd=6.4u

* input pair, 400 um2 each for an offset sigma near 0.3 mV, weak inversion at 0.5 uA
XM1 f1 inn tail vss sg13_lv_nmos w=40u l=10u ng=4 as=7.5p ad=6p ps=48u pd=40u
XM2 f2 inp tail vss sg13_lv_nmos w=40u l=10u ng=4 as=7.5p ad=6p ps=48u pd=40u

* folded source bias, 1 uA into a diode of the same size
* The folded sources get their own master. On the core gate line their long channels carry far
* less than their width suggests while the core starts, and the first stage then stalls.
XMBF pbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=2 as=0.9p ad=0.9p ps=6.4u pd=6.4u
XPB pbias pbias vdd vdd sg13_lv_pmos w=10u l=16u ng=2 as=2.1p ad=2.1p ps=14.6u pd=14.6u

* folded sources, 1 uA each, long for a low gm against the pair
XP1 f1 pbias vdd vdd sg13_lv_pmos w=10u l=16u ng=2 as=2.1p ad=2.1p ps=14.6u pd=14.6u
XP2 f2 pbias vdd vdd sg13_lv_pmos w=10u l=16u ng=2 as=2.1p ad=2.1p ps=14.6u pd=14.6u

* cascode bias, a narrow diode sets the folded sources 0.2 V below the supply
XMBP vpc vpc vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.2p ad=0.2p ps=1.6u pd=1.6u
XMBN vpc nbias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* folded cascodes
XC1 o1 vpc f1 vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u
XC2 x vpc f2 vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u

* mirror load, long and in strong inversion so its mismatch refers to the input at a low gm ratio
XN1 n1 o1 vss vss sg13_lv_nmos w=4u l=40u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u
XN2 n2 o1 vss vss sg13_lv_nmos w=4u l=40u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u

* load cascodes, since even a 40 um NMOS gives a gm/gds near 65 here
XN1C o1 vnc n1 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u
XN2C x vnc n2 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u

* load cascode bias, a narrow diode one saturation voltage above the load
XNCB vnc vnc vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XNCP vnc pbias vdd vdd sg13_lv_pmos w=5u l=16u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u

* second stage, 2 uA at twice the load density, so x sits above the load cascodes at the fast corner
XM5 out x vss vss sg13_lv_nmos w=8u l=40u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* output diode, four core mirror units, so the output is the mirror master and can't latch low
XM6 out out vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* Miller compensation with a nulling resistor
* 450 um of rppd (about 117 k) puts the zero near the gate line's pole, since 180 um
* left 48 degrees at the fast corner once the mirror and ladder loads were final.
XRZ x xz vss rppd w=1e-6 l=450e-6
* 55 x 55 um, about 4.5 pF, for a crossover near 135 kHz
XCC xz out cap_cmim w=55e-6 l=55e-6

* estimated wire loads
CWX x vss 10f
CWO1 o1 vss 8f
CWN1 n1 vss 3f
CWN2 n2 vss 3f
CWNC vnc vss 5f
CWF1 f1 vss 8f
CWF2 f2 vss 8f
CWT tail vss 8f
CWO out vss 15f
CWB nbias vss 5f
CWP vpc vss 5f
CWPB pbias vss 5f
.ends ptat_opamp
