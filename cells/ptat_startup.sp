* PTAT core start-up

.subckt ptat_startup pgate vdd vss rdy
* copy of the core current, four 4/8 um bias units, the same size as a core branch
* The full-size copy puts the trip at a tenth of the running current or less, well below
* the op-amp's second-stage floor, so the kick stays off while the loop recovers from a
* disturbance.
XMC sense pgate vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u

* weak sink, 0.1 to 0.3 uA through 120 um of channel, so a core that carries nothing can't hold sense high
XMW1 sense vdd mw1 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u
XMW2 mw1 vdd mw2 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u
XMW3 mw2 vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u

* sense inverter, long channels to keep its crossing current small
XMIP kick sense vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMIN kick sense vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* kick, 2 to 8 uA into the gate line while the core is off
* A long channel limits the kick to a few uA, so the gate line falls slowly and the kick
* ends soon after the core current passes the trip.
XMK pgate kick vss vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* ready output, driven both ways
XMRP rdy kick vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRN rdy kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.6u pd=1.6u

.ends ptat_startup
