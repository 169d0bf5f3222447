* PTAT core

.subckt ptat_core vdd vss iosc ibias rdy trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
* bipolar array and trimmed resistor
XARRAY a b e24 vss ptat_array
XRES e24 vss trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ptat_res

* loop amplifier, + on b and - on a, so a rising current lifts the gate line
XAMP b a pgate nbias vdd vss ptat_opamp
XSTART pgate nbias vdd vss rdy ptat_startup

* PMOS mirror, unit 2/4 um at 0.5 uA, L = 4 um for matching and a high output resistance
XMA a pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMB b pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* oscillator leg, 8 units for 4 uA
XMO iosc pgate vdd vdd sg13_lv_pmos w=16u l=4u ng=8 as=3.4p ad=3.4p ps=24.8u pd=24.8u

* comparator bias leg, 4 units for 2 uA
XMI ibias pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* op-amp bias leg, one unit for 0.5 uA
XMN nbias pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* estimated wire loads of the gate line and the core nodes
CWG pgate vss 40f
CWA a vss 10f
CWB b vss 10f
.ends ptat_core
