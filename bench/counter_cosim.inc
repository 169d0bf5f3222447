* Counter co-simulation hook

* Sense the clocks, reset and dither enable at half supply, and hold the discard input low from ground
acounter_inputs [osc sysclk rstn dither_en 0] [counter_osc counter_sysclk counter_rstn counter_dither_en counter_discard] counter_sense
.model counter_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the counter in Icarus
* Build the image with "make rtl" first. Ports are taken in declaration order, most significant bit first.
* Run one analysis per ngspice process. A second one finds the Icarus image spent and hangs.
* The window numbers and the Gray buses for the test logic end on their own digital nodes.
acounter [counter_osc counter_sysclk counter_rstn counter_dither_en counter_discard]
+ [counter_q10 counter_q9 counter_q8 counter_q7 counter_q6 counter_q5 counter_q4 counter_q3 counter_q2 counter_q1 counter_q0 counter_valid
+ counter_dither7 counter_dither6 counter_dither5 counter_dither4 counter_dither3 counter_dither2 counter_dither1 counter_dither0 counter_dith
+ counter_rise19 counter_rise18 counter_rise17 counter_rise16 counter_rise15 counter_rise14 counter_rise13 counter_rise12 counter_rise11 counter_rise10
+ counter_rise9 counter_rise8 counter_rise7 counter_rise6 counter_rise5 counter_rise4 counter_rise3 counter_rise2 counter_rise1 counter_rise0
+ counter_fall19 counter_fall18 counter_fall17 counter_fall16 counter_fall15 counter_fall14 counter_fall13 counter_fall12 counter_fall11 counter_fall10
+ counter_fall9 counter_fall8 counter_fall7 counter_fall6 counter_fall5 counter_fall4 counter_fall3 counter_fall2 counter_fall1 counter_fall0]
+ counter_logic
.model counter_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thermo_counter.vvp"] delay=100p

* Show the outputs as 0 to vdd nets
acounter_outputs [counter_q10 counter_q9 counter_q8 counter_q7 counter_q6 counter_q5 counter_q4 counter_q3 counter_q2 counter_q1 counter_q0 counter_valid counter_dith]
+ [count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 valid counter_dith_drive]
+ counter_drive
.model counter_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Drive the sensor's dither line through its driver's resistance
RDITH counter_dith_drive dith 1k
