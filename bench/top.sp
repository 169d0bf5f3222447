Whole sensor with its counter

.include ../cells/relax_osc.sp
.include ../cells/thermo_top.sp

* supply through its source resistance
VSUP supply 0 {vdd}
RSUP supply vdd 2

* threshold from the bench reference through its source resistance
VREFS refsrc 0 {vref}
RREF refsrc vref 10k

* middle trim code from the register outputs
VHIGH high 0 {vdd}
RT7 high trim7 1k
RT6 0 trim6 1k
RT5 0 trim5 1k
RT4 0 trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* dither enabled from the bench through its source resistance
RDEN high dither_en 1k

* sensor, with the root buffer of the counter's clock tree as its load
XTOP vdd 0 vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dith osc thermo_top
XLOAD load_out osc vdd 0 sg13g2_buf_1
CWL osc 0 20f

* system clock and reset, each through its driver's resistance
* The discarded first window runs at 16 times the clock rate, which only shortens the run.
* Its 255 rises after reset end at 1.495 us. While the fast clock is low, the selection moves
* to the 12.288 MHz clock, whose first rise is rise 256 at 1.52 us. The counted window and
* its two rises of latency, rises 256 to 514, are then wholly at 12.288 MHz.
* The fast clock stops after its 291 pulses, since every edge of a pulse source is a
* breakpoint that cuts the time step, whether or not the selection passes it on.
VFAST fast 0 PULSE(0 {vdd} 20n 100p 100p 2.44313n 5.08626n 291)
VSLOW slow 0 PULSE(0 {vdd} 1.52u 100p 100p 40.5901n 81.3802n)
BSYS sysclk_source 0 V=time < 1.499e-6 ? v(fast) : v(slow)
RSYS sysclk_source sysclk 100
VRST rstn_source 0 PWL(0 0 0.2u 0 0.2001u {vdd})
RRST rstn_source rstn 100

* counter in Icarus, which drives the dither line
.include counter_cosim.inc

.include node_shunt.inc

.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(osc) v(sysclk) v(valid) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(dith) v(kelvin) v(vdd) v(xtop.xcore.e24) v(xtop.xcore.a) v(xtop.xcore.b) v(xtop.pgate)

* one analysis only, since the Icarus image can't be run twice
* The counter discards the window that ends 258 sysclk rises after reset, and loads
* the next one at rise 514 (22.516 us). The run ends after that valid pulse.
* Steps of at most 0.3 ns, against 0.2 ns in the other decks, take about a tenth off the run.
* The same steps stalled the startup bench's bipolar models at the fast corner, so that
* bench keeps 0.2 ns.
* gmin a little off ngspice's default, since the deck can't try the operating point again
* The default lost the operating point at the slow corner, and 2 pS across each junction
* moves the ramp's current by under a millionth.
option gmin=2e-12
tran 0.1n 22.7u 0 0.3n
set wr_singlescale
set wr_vecnames
wrdata top_counter.txt v(osc) v(sysclk) v(valid) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(dith)
.endc

.include core_check.inc
.end
