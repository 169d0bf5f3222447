* PTAT core

.include ptat_array.sp
.include ptat_res.sp
.include ptat_opamp.sp
.include ptat_mirror.sp
.include ptat_startup.sp

* The op-amp output and the gate line are separate ports, joined in thermo_top,
* so that the loop bench can open the loop between them.
.subckt ptat_core vdd vss iosc ibias rdy amp_out pgate trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
* bipolar array and trimmed resistor
XARRAY a b e24 vss ptat_array
XRES e24 vss trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ptat_res

* loop amplifier, + on b and - on a, so a rising current lifts the gate line
XAMP b a amp_out nbias vdd vss ptat_opamp

* mirror and start-up on the gate line
XMIRROR pgate a b iosc ibias nbias vdd vss ptat_mirror
XSTART pgate vdd vss rdy ptat_startup

.ends ptat_core
