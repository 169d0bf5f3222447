* PTAT loop op-amp

.subckt ptat_opamp inp inn out nbias vdd vss
* The first stage is a folded cascode. At 1.08 V and a 0.77 V input common mode a plain
* mirror load leaves the input pair in triode, and the loop then latches at a railed state.

* bias diode, takes 0.5 uA from the core mirror
XMB nbias nbias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* tail, twice the diode for 1.0 uA
XMT tail nbias vss vss sg13_lv_nmos w=4u l=4u ng=2 as=0.9p ad=0.9p ps=6.4u pd=6.4u

* input pair, 800 um2 each for an offset sigma near 0.25 mV, weak inversion at 0.5 uA
XM1 f1 inn tail vss sg13_lv_nmos w=80u l=10u ng=8 as=14.4p ad=12p ps=92.8u pd=80u
XM2 f2 inp tail vss sg13_lv_nmos w=80u l=10u ng=8 as=14.4p ad=12p ps=92.8u pd=80u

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

* second-stage floor, 0.3 to 0.95 uA whatever x does, a fifth to a half of the running current
* It keeps the core and the op-amp's own bias from collapsing when x is driven to ground,
* so the first stage never has to recover at a starved bias. It tracks the start-up's weak
* sink and stays 3.5 times or more above the start-up's trip.
XM7 out vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u

* output diode, four 4/8 um bias units of the mirror, so the output is the mirror master
* and can't latch low
XM6 out out vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u

* Miller compensation with a nulling resistor
* The large mirror puts about 20 pF on the gate line, whose pole then sits near 250 kHz.
* The capacitor holds the crossover near 110 kHz, and 750 um of rppd (about 195 k) puts
* the zero onto the gate line's pole.
* 78 x 78 um, about 9 pF, top plate on x
* The layout draws it as two 39 x 78 um plates, since one MIM may hold at most 5625 um2.
XCC x xz cap_cmim w=78e-6 l=78e-6
* The resistor sits on the output side, so that its drawn units hang from the stiff output
* node. Between the capacitor and x, where no DC current flows, their inner nodes lost the
* extracted core's operating point.
XRZ xz out vss rppd w=1e-6 l=750e-6

.ends ptat_opamp
