* PTAT current mirror

.subckt ptat_mirror pgate a b iosc ibias nbias vdd vss
* core pair, 4 units of 2/4 um at 0.5 uA each, L = 4 um for matching and output resistance
XMA a pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMB b pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* oscillator leg, 8 units for 4 uA
XMO iosc pgate vdd vdd sg13_lv_pmos w=16u l=4u ng=8 as=3.4p ad=3.4p ps=24.8u pd=24.8u

* comparator bias leg, 4 units for 2 uA
XMI ibias pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* op-amp bias leg, one unit for 0.5 uA
XMN nbias pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* estimated wire load of the gate line across the mirror
CWG pgate vss 40f
.ends ptat_mirror
