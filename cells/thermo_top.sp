* Temperature sensor top

.subckt thermo_top vdd vss vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dith clk_out
* PTAT core with its mirror legs, its loop closed on the gate line
XCORE vdd vss iosc ibias rdy pgate pgate trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ptat_core

* oscillator and output buffer
XOSC iosc ibias vref rdy dith osc vdd vss relax_osc
XBUF osc clk_out vdd vss osc_buffer

* estimated wire loads between the blocks
CWI iosc vss 10f
CWB ibias vss 10f
CWR rdy vss 5f
CWO osc vss 5f
.ends thermo_top
