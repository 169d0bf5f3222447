* PTAT current mirror

.subckt ptat_mirror pgate a b iosc ibias nbias vdd vss
* Every leg is built from units at 0.5 uA with W/L = 0.5, in moderate inversion with a
* saturation voltage that still fits the 0.31 V left at 1.08 V and -20 C. The core pair and
* the oscillator leg use 8/16 um units, whose 128 um2 keep the threshold mismatch, and so
* the leg ratio's drift over temperature, small. The bias legs use 4/8 um units.

* core pair, 4 units each
XMA a pgate vdd vdd sg13_lv_pmos w=32u l=16u ng=4 as=10.9p ad=10.9p ps=66.7u pd=66.7u
XMB b pgate vdd vdd sg13_lv_pmos w=32u l=16u ng=4 as=10.9p ad=10.9p ps=66.7u pd=66.7u

* oscillator leg, 8 units for 4 uA
XMO drain pgate vdd vdd sg13_lv_pmos w=64u l=16u ng=8 as=21.8p ad=21.8p ps=133u pd=133u

* oscillator-leg cascode, wide so that it runs in weak inversion
* Its gate sits one NMOS gate-source voltage below node a, so the leg's drain stays 60 to
* 100 mV above node a over supply and temperature, and the leg sees nearly the core pair's
* drain voltage. Without it the leg's ratio moved by 0.5 C between the supply ends.
XMC iosc follow drain vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.4p ad=3.4p ps=20.6u pd=20.6u
* follower, narrow and long so its gate-source voltage nears the cascode's source-gate one
XMF vdd a follow vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.2p ad=0.2p ps=1.6u pd=1.6u
* follower sink, one op-amp bias unit for 0.5 uA
XMS follow nbias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* comparator bias leg, 4 units for 2 uA
XMI ibias pgate vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u

* op-amp bias leg, one unit
XMN nbias pgate vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends ptat_mirror
