* Counter co-simulation hook

* Sense the clocks and reset at half supply
acounter_inputs [osc sysclk rstn] [counter_osc counter_sysclk counter_rstn] counter_sense
.model counter_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the counter in Icarus
* Build the image with "make rtl" first. Ports are taken in declaration order, most significant bit first.
* Run one analysis per ngspice process. A second one finds the Icarus image spent and hangs.
acounter [counter_osc counter_sysclk counter_rstn]
+ [counter_q10 counter_q9 counter_q8 counter_q7 counter_q6 counter_q5 counter_q4 counter_q3 counter_q2 counter_q1 counter_q0 counter_valid]
+ counter_logic
.model counter_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thermo_counter.vvp"] delay=100p

* Show the outputs as 0 to vdd nets
acounter_outputs [counter_q10 counter_q9 counter_q8 counter_q7 counter_q6 counter_q5 counter_q4 counter_q3 counter_q2 counter_q1 counter_q0 counter_valid]
+ [count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 valid]
+ counter_drive
.model counter_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
