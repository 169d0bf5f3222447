* PTAT core start-up

.subckt ptat_startup pgate nbias vdd vss rdy
* copy of the core current, one 4/8 um bias unit of the mirror (0.5 uA when running)
XMC sense pgate vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ratio sink, a quarter of the op-amp bias diode, so a running core always holds sense high
XMS sense nbias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.2p ad=0.2p ps=1.6u pd=1.6u

* weak sink, about 0.1 uA through 120 um of channel, so a core that carries nothing can't hold sense high
XMW1 sense vdd mw1 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u
XMW2 mw1 vdd mw2 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u
XMW3 mw2 vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u

* sense inverter, long channels to keep its crossing current small
XMIP kick sense vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMIN kick sense vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* kick, pulls the gate line while the core is off
XMK pgate kick vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ready output, driven both ways
XMRP rdy kick vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRN rdy kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.6u pd=1.6u

.ends ptat_startup
