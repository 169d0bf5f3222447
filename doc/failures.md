# Design failures

Each entry is a failure met in simulation while the schematic was designed, with its cause and the fix that is in the cells now.

## PTAT loop latched with the op-amp railed

The first op-amp was a plain two-stage Miller amplifier with a current-mirror load. At the slow corner (1.08 V, -20 °C) the input common mode is about 0.77 V, which left the NMOS pair in triode, and the second stage's sink came from the bias line that the loop itself sets. The operating point then settled in a railed, high-current state. The first stage became a folded cascode, and the second stage drives a PMOS diode that is the mirror master, so the output can't rail against the gate line.

## Folded current sources starved at power-up

The folded PMOS sources were first biased from the core gate line. Their long channels need more gate drive than the gate line has while the core is starting, so the first stage carried no current and the loop could not start. The folded sources now have their own bias master (1 µA).

## Start-up kick held on at the slow corner

The start-up compares a copy of the core current with a ratioed sink. Its weak always-on sink gave 0.41 µA at the slow corner, which held the kick on after the core had started. The weak sink was lengthened to three devices of 0.15/40 µm.

## Start-up left a zero-current operating point

A sink that was gated by the kick itself let the operating point solve to a state with no current anywhere and the kick off. The weak sink is now always on, so the zero state is not a solution.

## Start-up limit cycle at -20 °C

A core that lost its current with the supply up, at -20 °C, never returned to its operating point. The restart bench (`bench/restart.sp`) on the earlier cells, with the schematic core, read the supply current over its last fifth up to 483.7 % (1.08 V) and 762.5 % (1.32 V) from its running value at tt, 444.1 and 674.2 % with ff transistors and 792.6 % with ss transistors at 1.32 V, with rdy low. The slow corner's running point at 1.08 V could not be solved. At the corners' own temperatures every start settled.

The start-up tripped at about 60 % of the running current at tt, -20 °C and 1.32 V, because its weak sink carries 0.2 to 0.3 µA in the cold at a high supply against a copy of a quarter of the core current less a sixteenth. Its kick, 1/1 µm at full gate drive, drove the supply current to 138 µA before the sense inverter turned it off. The op-amp then drove x to ground and the second stage turned off, so the core current decayed with the gate line. The op-amp is biased from the core, so x climbed at about 15 mV/µs and reached only 0.1 V of the 0.39 V it needs before the current fell through the trip again, and the kick fired every 8 µs.

The sense copy is now four bias units with no ratio sink, which puts the trip at 0.07 to 0.22 µA of core current. The op-amp's second stage has a floor of 0.29 to 0.95 µA (XM7, 0.15/40 µm with its gate on vdd), at least 3.5 times the trip at each of 18 points (tt, ss and ff at -20, 27 and 125 °C and both supply ends, DC sweeps of the gate line run outside the project and not committed). The kick is 0.3/10 µm, 2.3 to 7.7 µA. A core that loses its current now falls to the floor, where the kick stays off and the first stage keeps its bias, and climbs back.

## Zero resistor's inner nodes lost the extracted core's operating point

With the start-up above, the restart bench's running point could not be solved on the extracted core in 8 of its 15 conditions, while the schematic core converged in all. Newton's iteration met a NaN. The ten drawn units of the Miller zero resistor hung from x, the first stage's high-impedance output, and carry no DC current. Merged into one resistor in the extracted netlist, they let all 8 converge, while two units of half the length still lost one of them. The resistor now sits on the output side of the capacitor, between the capacitor and amp_out, which leaves the loop's small-signal path unchanged and ties the units' inner nodes to the stiff output. All 15 running points then converged.

The core's zero-current state, with the gate line held at vdd, still could not be solved as an operating point at the slow corner, from any start values or gmin that were tried, nor by ngspice's transient operating point. The restart bench therefore reaches it by lifting the gate line to vdd through 1 Ω for 200 µs from the running point.

## Operating-point check voided a valid mismatch sample

The changed cells gave every device of the extracted core other mismatch draws. In the first CI run of the mended start-up, sample 19 read a loop offset of 0.81 mV at tt and 27 °C and 0.96 mV at fast, and more than 1 mV at 125 °C and 1.08 V. The offset bench and the trim bench then stopped that sample with "the loop is open" and "loop_offset_mv 1.0152 exceeds 1.0 mV", so core_offset_sigma and error_after_trim gave no value. The offset sigma of that run was 0.331, 0.328 and 0.342 mV at tt, slow and fast. Two further draws at tt (`signoff sim signoff/core.toml offset --corner tt --seed 2`, and seed 3) gave 0.284 and 0.293 mV, so the sample is an ordinary draw and not a change of the op-amp.

A sample at three times the specification's sigma of 0.35 mV reads over 1 mV at 125 °C, while a loop that does not regulate reads tens of mV. The loop-offset check of the benches that run mismatch samples (trim, model, offset and comparator) is now 2 mV. The benches without mismatch keep 1 mV.

## Model bench's record ended between two steering edges

In the same CI run the model bench stopped at tt with "the other ramp does not start after the crossing". Its whole-circuit run at 27 °C ended 27 ps after steer1 fell and before steer2 rose, and the delay was taken from the last complete charge of each ramp, whose successor lay past the record. The small change of frequency from the mended core moved the record's end into that gap. `measure_charge` now takes the last complete charge that the other ramp's start follows within the record, and a case in `tests/test_model_blocks.py` ends a record inside the gap.

## First-stage gain too low

The kit's NMOS reaches a gm/gds of only about 65 even at L = 40 µm, which left the loop gain near 35 dB and the systematic offset near 1 mV at the fast corner. Cascodes were added over the NMOS loads of the folded stage, which raised the DC loop gain to 45 to 61 dB across the corners.

## Loop phase margin of 46°

The first compensation gave 46° at typical. The Miller capacitor became a 55 × 55 µm cap_cmim (about 4.5 pF) with a 180 µm rppd zero resistor. Once the thick-oxide trim switches and the final oscillator loads were in, that left 51° at typical and 48° at the fast corner. The zero resistor is now 450 µm of rppd (about 117 kΩ), which gives 62.6° at typical, 67.4° at slow and 57.4° at fast in the loop bench (`signoff sim signoff/thermo.toml loop`, each corner).

## Loop bench measured a margin for positive feedback

With the op-amp's inputs swapped, the operating point still converged, to the loop's unstable balance, and passed its check. The loop gain's phase then started near 180°, and the bench printed a margin of 237°, which met the row. The bench now refuses a loop gain whose phase at 1 Hz is more than 90° from zero, and prints a margin of 0.

## Thin-oxide trim switches leaked their gate current into the ladder

The first ladder used sg13_lv_nmos switches. A thin-oxide switch that is on leaks about 0.28 nA per µm from its gate into the string at the fast corner and 125 °C, 147 nA in all, which moved R by 2.5 to 3.5 % in the ladder bench. The switches are now sg13_hv_nmos, whose thick gate oxide leaks nothing measurable.

## Thick-oxide switches of 100 µm drifted with temperature

At 100/0.45 µm each hv switch had about 80 Ω of on-resistance at the slow corner, which moves by about 20 % between 27 °C and either end of the range. With the six switches that a slow part closes, the drift reached about 0.2 % of R, about 1 °C at 125 °C. Switches of 400/0.45 µm (about 20 Ω) still left a drift of 0.07 % of R at code 255 at the slow corner, above the plan's budget of 0.05 %.

Each bit now has its own segment, shunted by a branch of resistor units in series with its switch. A closed switch carries only the branch's share of the current, so its on-resistance enters R with the square of that share, at most a quarter. In the ladder bench (`signoff sim signoff/thermo.toml ladder --corner CORNER`) the switches' drift between 27 °C and the corner's temperature is now 0.011 % of R at the slow corner (-20 °C) and 0.030 % at the fast corner (125 °C), the worst of codes 0, 127, 128 and 255.

## Start-up transient stalled in the bipolar thermal node

The startup bench stopped with "timestep too small" in Q1 about 3 µs after the 10 µs supply ramp, while the core current rose from zero. The kit's npn13G2 carries a self-heating node, which ngspice could not follow at near-zero current. The array now sets selft=0 on its 25 devices. Q1's self-heating is about 16 mK at 1.4 µW, a reading offset near -0.08 °C that the trim removes to first order.

## Sharper oscillator edges stalled the bipolar transient

After the comparators were redesigned, the current and startup benches stopped with "timestep too small" in Q1 about 1.3 µs into steady oscillation, with a largest time step of 0.4 ns. In the current bench at the typical corner, a trtol of 7 and a gmin of 1e-15 stopped in the same way, and an abstol of 1e-12 stopped earlier. Self-heating on in the array ran, but it brings back the stall at the supply-ramp start. A largest time step of 0.2 ns ran, at about 30 % more CPU time. Every transient deck and the trim bench now use 0.2 ns. A largest step of 0.5 ns, tried again to shorten CI, stopped the startup bench on the extracted core at the typical corner in the same way, 25.3 µs into the run, so the step stays at 0.2 ns.

## Comparator delay above the plan's figure

The plan assumed a comparator delay of 1.4 ns. The comparator bench at the typical corner measures 4.0 ns at 27 °C, 4.5 ns at -20 °C and 3.4 ns at 125 °C, which is 10.5 % of the half-period at 27 °C. A faster first stage would need more tail current, and the current bench at the typical corner already draws 33.7 µA of the 40 µA limit. The delay's typical part and its temperature slope are inside the frequency that the conversion is fitted to, so only its spread between corners enters the error. Its change between the supply ends is 0.018 ns, inside the plan's 0.06 ns.

`make comparator-mismatch` ran the bench on 20 mismatch samples at each corner with the extracted core. The part of the delay that does not scale with the period averages 1.30 ns at tt, 1.45 ns at slow and 1.09 ns at fast, so the fast corner moves it by 0.21 ns, more than the plan's 0.15 ns. In reading terms the corner change is only +0.23 °C (slow) and -0.05 °C (fast) at 125 °C, because each corner's periods differ, and the budget line of 0.47 °C holds. The delay's sigma over mismatch, 0.21 ns at tt, adds a random 0.25 °C at 125 °C that the plan did not budget. A faster comparator is still the fix, and it waits for current that the supply-current row leaves.

## Error after trim missed with mismatch

In the trim bench (`signoff sim signoff/thermo.toml trim`, two samples at each corner) the worst error after trim was 3.08 °C at the typical corner and 3.68 °C at the fast corner, against the limit of 2.5 °C. The failing samples read high at 125 °C and low at -20 °C, the shape of a constant voltage added to ΔVBE. The source was the PMOS mirror, whose 2/4 µm units ran near weak inversion (see "Oscillator-leg ratio drifted with the mirror's mismatch"). After the mirror rework, the drawn core and a conversion fitted on the extracted core, the CI run of commit c00ceec gives a worst error of 1.12, 1.85 and 1.21 °C at tt, slow and fast over 20 samples each. The stretch goal of 1.5 °C is missed by one slow sample, mostly through the low supply end at the slow corner.

## Trim bench lost its operating point at the slow corner

In the trim bench at the slow corner with 20 samples, samples 7 and 9 stopped with "The operating point could not be simulated successfully" at 27 °C and 1.08 V, after gmin and source stepping had failed. The deck's start values were fixed at 0.55 V on the gate line and 0.68 V on the core nodes, a guess that assumed a source-gate voltage of 0.65 V at 1.2 V. The mirror actually runs near 0.49 V at the typical corner, so at 1.08 V the gate-line guess was about 0.16 V off. The start values now follow the supply and the temperature, at vdd - 0.49 V on the gate line and 0.688 V - 1.25 mV/K × (T - 27 °C) on the core nodes, taken from the trim bench's own operating points at the typical corner.

## Planted op-amp fault read as an error, not a failure

In the CI run of commit 16f0ef9, the loop bench with the op-amp's inputs swapped printed "Error" for its positive loop and stopped, so the row gave no value at tt, and the sign-off could not count the fault as caught. A positive loop is a measured failure, so the bench now prints a margin of 0 with a plain message and ends normally.

## Trim bench transient stalled in Q1 at the fast corner

This failure is only avoided, not fixed. In the CI runs of commits 16f0ef9 and e3c3a2e, fast sample 12 stopped with "Timestep too small" in Q1 of the array at 27 °C and 1.08 V, 0.84 µs into the run, at code 0. It is the same bipolar stall as the one met at start-up, now in a mismatch sample with the lowest ladder code. In the CI run of commit d165da0, with the extracted core and a node shunt in every simulation, fast samples 3 and 5 stalled in the same way. Both ran to the end without the shunt (`python3 bench/trim.py` on the CI run's sample decks, with the shunt taken out of the header), so the trim bench runs without it. In the CI run of commit 64f0d3e all 60 samples ran to the end. The stall itself, in the kit's VBIC model of the array, is not mended, and a mismatch sample outside CI can still meet it. With the steering pair, the trim bench at the slow corner lost its operating point in 14 to 42 tries a sample over three samples, and one condition needed 19 of its 25 start values. Source stepping stalled near 5 % of the supply, where the gate level and the pair leave iosc on junctions alone. The trim bench now includes the shunt again. Three slow samples then needed no second start value, and fast samples 1 to 6, samples 3 and 5 among them, ran to the end. The CI run of commit d680be4 still lost slow samples 7, 9 and 11 after all 25 start values, and the top bench at the slow and fast corners. Each of these converged once gmin was moved a little off ngspice's default of 1 pS, for example to 2 pS, 3 pS or 10 pS, while other values failed. The trim bench therefore tries each start value with six values of gmin from 0.1 to 10 pS, and the top bench, which can't run a second analysis in one process, sets 2 pS, with which it converges at every corner. In the CI run of commit 6a1fba9, which tried the six values at the first start value only, slow sample 11 still failed after 28 tries.

## Oscillator-leg ratio drifted with the mirror's mismatch

The offset bench (`signoff sim signoff/thermo.toml offset --samples 20`) holds the oscillator leg at the ramp's mean voltage and reads it at -20, 27 and 125 °C. With the 2/4 µm mirror units it gave a sigma of 1.05 °C at 125 °C at tt, 0.72 °C of it from the ratio of the oscillator leg to the core current. The units ran near weak inversion, where a threshold mismatch moves the ratio as gm/Id, which falls by a quarter between -20 and 125 °C, so the one-point trim can't remove it. The core pair and the oscillator leg are now built from 8/16 µm units (128 µm² each, W/L = 0.5), and the leg's share fell to about 0.16 °C. The op-amp's input pair was doubled to 800 µm² a side at the same time.

## Long mirror units ran out of headroom at 1.08 V

A first cut with 2/16 µm units (W/L = 0.125) matched well over temperature, but its saturation voltage of about 0.3 V left the core pair at the edge of triode at 1.08 V, where only 0.31 V remains at -20 °C. The leg current then moved by 0.87 °C between the supply ends at 27 °C in the offset bench. W/L = 0.5 units keep the saturation voltage near 0.15 V.

## Oscillator leg saw another drain voltage than the core pair

Without a cascode, the oscillator leg's drain sits at the ramp while the core pair's drains sit at VBE, and the ratio moved by 0.55 °C between the supply ends in the offset bench. A wide cascode whose gate is one NMOS gate-source voltage below node a now holds the leg's drain 60 to 100 mV above node a at every corner, temperature and supply, and the spread at 27 °C fell to 0.12 °C.

## Operating points failed in a few mismatch samples

In the offset bench, 5 of 60 samples lost their operating point after gmin and source stepping, at a temperature other than the corner's. The start values held node a and b at 0.68 V at every temperature. They now follow the temperature (0.688 V - 1.25 mV/K × (T - 27 °C)), and the decks also give start values for e24, ibias and rdy. All 60 samples then converged.

## Steering switch's channel charge moved the frequency with the supply

After the mirror rework, the supply bench gave a shift of 0.84 °C at tt and 1.01 °C at the fast corner. The charging current was flat over the supply in DC, and the ramp's capacitance was the same at both ends. A steering switch that closes takes its channel charge from the ramp, and that charge grows with the gate drive, so the ramp started from a step that grew with the supply. Ordering the switches so that the discharge switch opens before the steering switch closes (now done by two NOR gates) changed nothing on its own. Dummies, a 1/0.13 µm NMOS on each ramp with its drain and source shorted and its gate driven opposite to the steering switch, return the same charge. The shift is now 0.04, 0.21 and 0.01 °C at tt, slow and fast. The frequency fell by 1.6 % with the lost step, so the timing capacitors went from 15.5 to 15.2 µm a side, which gives 11.998 MHz at tt.

## Loop margin fell with the larger mirror

The larger mirror put about 20 pF on the gate line, whose pole moved down near 250 kHz. The double-injection loop bench then gave 34°, 40° and 29° at tt, slow and fast. The Miller capacitor grew from 55 to 78 µm a side (about 9 pF) and the zero resistor from 450 to 750 µm of rppd (about 195 kΩ), which puts the zero on the gate line's pole. The worst code now gives 69.0°, 73.7° and 63.8°.

## Miller capacitor above the MIM area limit

The Miller capacitor of 78 × 78 µm (6084 µm²) is larger than one MIM device may be in the kit's DRC deck (MIM.g, at most 5625 µm²). The layout draws it as two plates of 39 × 78 µm in parallel, with their top plates joined on TopMetal1. The schematic keeps one device of the same area.

## First period of each trim measurement ran fast

`make trim-measurement` compares the trim bench's frequency measurement with a run ten times longer, on sample 1 at the typical corner. With three periods counted from the first rise of clk_out, the short run lay 0.034 % above the long one at 125 °C, against a limit of 0.02 %. The first period starts from the operating point's ramp levels and ran 0.1 % fast. The measurement now counts two periods from the second rise, in a run of the same length, and the largest difference is -0.0036 % (at -20 °C).

## Operating points of the extracted core lost at the slow corner

On the extracted core, the supply, loop and startup benches at the slow corner stopped with "The operating point could not be simulated successfully". The shared start values held nodes a and b at 0.7 V at every temperature, while node a sits at 0.750 V at -20 °C. Direct Newton iteration met a NaN even from near-exact start values, gmin stepping folded back near 35 nS, where the start-up's high-impedance nodes switch state, and source stepping then succeeded or failed with small changes of the circuit.

Each deck now sets its start values from the run's own temperature (`alterparam celsius=$temp` before the first analysis). The supply, loop, startup and top benches also put a 1 TΩ shunt on every node (`.option rshunt=1e12`), since without it the loop bench at code 255, the startup bench and the top bench still lost their operating points at the slow corner. With the shunt the loop bench gave 71.29° at the slow corner, and 71.01° with a 10 GΩ shunt, so a shunt of 1 TΩ moves the margin by far less than 0.3°. The shunt is not global. In the CI run of commit d165da0, which had it in every simulation, the current bench at tt and slow sample 11 of the offset bench lost their operating points, which they reach without it. The shunt's current, at most about 1 pA, is under a millionth of the ramp's charging current of about 3 µA. The start values live in `bench/start_values.inc`, which the decks and the trim bench include, and the shunt in `bench/node_shunt.inc`, which only those four decks include. The trim bench tries up to 25 start values for the gate line and the core nodes in turn. In the CI run of commit 64f0d3e, 10 of its 60 samples needed a second, third or fourth start value, and none needed more. Convergence of the extracted core still depends on its start values, so a mismatch run outside CI can meet the same failure. In `make comparator-mismatch`, 6 of 60 runs did.

## Low supply end at the slow corner

The NMOS steering switches passed the charging current onto a ramp at up to 0.4 V with their gates at VDD, so iosc followed the ramp, and at the slow corner, 1.08 V and -20 °C the switch near the top of the ramp had about 0.1 V of overdrive. With the old switches the supply bench read 0.41 °C high at the slow corner's low end at 27 °C, and the trim bench's error at 1.08 V spread with a sigma of 0.34 °C over the samples. The model's first block runs named the block that moves. In a `signoff sim` of the model bench at tt on the old oscillator, the ramp started 27 mV above ground in the ramp bench and 62 mV in the sensor, and the charging current on the ramp ran 13 % below the core's DC current. Each change of ramp dropped iosc by 0.4 V, and the cascode's gate line (`follow`), driven by a 0.5 µA follower, swung 59 mV with it.

The ramps are now steered by a PMOS pair in saturation, whose common source is iosc. The conducting device holds iosc at a gate level plus its source-gate voltage, near 0.7 V, so iosc follows neither the ramp nor the supply. The gate level is an NMOS follower below vref, so it rises with temperature and with a fast process as the pair's source-gate voltage falls. Four tries set the pair.

1. W/L = 2 (1 µm by 0.5 µm) with half-width dummies held iosc at 0.79 V. The leg lost 0.15 % of its current at 1.08 V, since the cascode then runs in triode and the leg's drain follows iosc, and the supply bench gave 1.29, 1.30 and 1.34 °C at tt, slow and fast, against the 1 °C row.
2. Cross-coupled gate drivers, so that the new device turns on before the old one turns off, kept iosc from jumping but sent the overlap's current into the ramp that is released, for a time that follows the supply. The supply bench gave 3.2 to 3.4 °C.
3. W/L = 8 with no dummies gave 0.09, 0.18 and 0.09 °C, but the trim bench at the slow corner read 2.97 °C low at 125 °C and 1.08 V in its first sample, against 2.5 °C. There the slow process's leg carries 5.9 µA at code 246, and it kept only 0.06 V beyond saturation below iosc at 0.76 V.
4. W/L = 16, a gate level from a follower of 100 µm at 2 µA, and dummies of one eighth of the pair's width whose gates follow the steering lines, which cancel the part of the gate edge's overlap charge that follows the supply. The pair kept 0.08 V beyond saturation at the top of the ramp at the slow corner, 1.08 V and -20 °C, but iosc rose to 0.71 V at the slow process and 125 °C, and the trim bench's first slow sample read -2.04 °C at 125 °C and 1.08 V.
5. The same pair and dummies with the gate level from a follower of 20 µm at 1 µA, about 30 mV lower. The supply bench gives 0.053, 0.060 and 0.088 °C at tt, slow and fast, and three samples of the trim bench at the slow corner give 1.55, 1.17 and 0.75 °C, each worst at 125 °C and 1.08 V.

iosc now sits above node a, so the core's cascode runs in triode and the leg's drain follows iosc. The leg then sees 0.14 V less drain-source voltage than the core pair at 125 °C, and at the slow process, 1.08 V and 125 °C, where its current is highest, it still loses about 0.3 % of its current against 1.32 V. That is the remaining low-supply error of the trim bench at the slow corner's 125 °C, and it stays listed as supply_end_budget. The pair's margin at the top of the ramp and the leg's margin at 125 °C trade against each other through the gate level. `make model-mismatch` ran the model bench on 8 mismatch samples at the slow corner, on the final pair before the trim bench took the node shunt. Six samples gave the model's supply line by block at 1.08 V against 1.2 V at 27 °C, from -0.06 to -0.59 °C in all. The ramp bench's C, the leg's mean current over a period over the ramp's slope, carries that spread (-0.08 to -0.64 °C), while the core current (-0.11 to -0.18 °C), V_start (+0.67 to +0.73 °C), V_fire (-0.16 to -0.18 °C) and the delay (-0.35 to -0.40 °C) stay within 0.07 °C of their means. So the block that moves from sample to sample is the ramp, through the share of the pair's switching charge that reaches it. Samples 2 and 5 lost the whole circuit's operating point, which the node shunt has since fixed in the trim bench's deck that the model bench shares; they were not run again.

The model bench prints each device's drain-source voltage against its saturation voltage at its corner's own temperature and supply, with the ramp at 0.45 V. At the slow corner, 1.08 V and -20 °C the leg keeps 0.13 V and the core pair 0.19 V beyond saturation, and the steering device 0.06 V, under the 0.1 V that the design review asks for, which stays listed as steering_margin.

## Dither leg's share drifted over temperature

The first dither leg mirrored an eighth of a bias unit through a long NMOS (0.5/8 µm) into a PMOS diode, and took a third of that diode's width. In the model bench at the fast corner its share of the charging current fell from 1.42 % at -20 °C to 1.07 % at 125 °C, since a long or narrow device's threshold differs from its mirror's and weak-inversion currents turn that into a ratio that moves with temperature. The mean dither of 127.5 cycles then moves the reading by about 0.16 °C at 125 °C after the trim. The leg now mirrors one bias unit (1/2 µm) into a PMOS diode of 50 fingers of 1/2 µm and takes one such finger. Its share stays between 0.35 and 0.41 % at every corner and temperature, and the model bench's dither line reads the rest.

## Ramp bench stalled in its reference diode

The model bench's ramp run at the fast corner stopped with "Timestep too small" at the bench's own reference diode (node legref), which an ideal current source feeds. A 1 pF capacitor from each reference diode to vdd steadies it, and the bench's currents are unchanged.

## Loop bench lost its operating point with the steering pair

On the oscillator with the steering pair, the loop bench lost its operating point at the slow corner, and at the fast corner the operating point settled with the latch half over, so the bench's own check gave a margin of 0. Source stepping stalled where the start-up's rdy and the oscillator's reset gate, which rdy drives, sat between their states, and where ramp1, held only by junctions, floated at -20 °C. The bench now gives the oscillator's rdy from a bench source, holds ramp1 at ground and ramp2 at vref/2 through 1 kΩ, holds q high and qb low through 1 kΩ, and sets start values for the steering gates, the gate level, iosc and the comparators' stages. The core's rdy is still loaded and checked. The margins are 66.6°, 71.3° and 61.3° at tt, slow and fast, as before the pair.

## Count at the middle code fell to the row's edge

With the steering pair the oscillator ran about 2 % slower, since the ramp no longer gains the step that iosc handed to it at each change of ramp, and the top bench at tt counted 490 at code 128, at the edge of the 490 to 510 row. The timing capacitors went from 15.2 to 15.0 µm a side.

## Tone rows without the dither over the whole sweep

Over the tone rows' whole sweep, with the dither off (127 and 128 in turn), the 12 kHz tone misses at every corner. A `python3 scripts/tone_sweep.py --dither off` run on the model figures of the design runs of this change gave, at -20, 27 and 125 °C, 70 to 88 % and 79° without jitter, and 2.8 to 5.3 % and up to 2.8° with the jitter estimate from `.noise`. With the dither on the same sweeps stay within 4.1 % and 2.5°. `make tone-dither-off` runs the same sweep on the model figures of a `make check` run.

## CI above 30 minutes

This failure is only partly fixed. CI aims at 30 minutes on 8 cores, with no single run above 10 minutes. The CI run of commit 5c3ee83 took 39.9 minutes and 12885 CPU-s, with a longest run of 731 CPU-s. On the 8-core 2.0 GHz machines that CI runs on now, the same runs take about twice the CPU time. Runs of the benches of commit 445742f with `signoff sim`, several side by side on such a machine, took 1079, 858 and 1418 CPU-s for the top bench at tt, slow and fast, and 1349, 1184 and 1701 CPU-s for the startup bench. At 15 minutes, the top bench's time-out stopped its fast run before the end, and the sign-off failed. The top and startup benches now have time-outs of 45 minutes. A `signoff sim` run of the flow bench of the same commit took 14.7 minutes (1524 CPU-s on two threads, 11 minutes of it in detailed routing), against the 15 minutes that the flow script gave its make. That time-out is now 40 minutes, inside the bench's 45.

The two benches are long because the specification fixes what they simulate. The top bench runs the whole sensor and the counter over one counted window of 20.8 µs, and the startup bench runs it for 40 µs after a 10 µs supply ramp. In a profile of the top deck's first microsecond at the fast corner, the PSP models' code took half of the CPU time, and the maths library that the models call a fifth more. The steps are set by the oscillator's edges, where the truncation test takes steps of a few picoseconds, and by the largest step between the edges (0.3 ns in the top bench, 0.2 ns in the startup bench). The co-simulated counter costs the top bench about 40 % more iterations. Any XSPICE event instance does the same, even a digital inverter that connects to nothing, in runs of the top deck's first 2 µs at the fast corner.

The top bench runs one discarded window at 16 times the clock rate, and its fast clock stops after that window, since every edge of a pulse source cuts the time step. The settings below stalled with "timestep too small" in an npn13G2 of the array or in an hv nmos of the core, or left the oscillator in its forbidden state, in runs of the decks at the fast corner, so the steps stay as they are.

| setting | bench | result |
|---|---|---|
| chgtol 1e-13 | top, startup | stalled at 4.4 µs and 0.64 µs |
| reltol 1e-3 with chgtol 1e-13 | top, startup | stalled at 2.4 µs, and the startup deck's oscillator did not leave the forbidden state |
| reltol 1e-3, largest step 0.6 ns | top | stalled at 1.7 µs |
| largest step 0.3 ns | startup | stalled at 21.1 µs |
| largest step 0.5 ns | startup | stalled at 25.3 µs at tt (see "Sharper oscillator edges stalled the bipolar transient") |

Both the 30 minutes and the 10 minutes stay listed in `signoff/pending`.

## Conversion misses its own table at 100 °C

This failure is not fixed. The conversion refitted on the sensor with the steering pair (`make conversion`) misses its own table by 0.119 K at 100 °C, against the 0.1 K of its pytest case. Between 75 and 125 °C the frequency rises faster than a parabola, which the fixed second-order conversion of the plan can't follow. A refit on the pair of W/L = 8 missed by 0.080 K, and the one before the pair by 0.117 K. The miss is small against the error budget, and the pytest case stays in as an expected failure that is listed in `signoff/pending`.

## Model and transistors disagree on the oscillator's half period

This failure is not fixed. The model predicts the half period as C (V_fire - V_start) / I + td, with every term from a block run of its own. I is the core's oscillator leg steered into a ramp held at vref/2, C, V_start and V_fire come from the ramp bench (osc_ramp and both comparators, with the latch set and reset from a bench clock and the charging current from a bench PMOS leg), and td comes from relax_osc on the same bench leg, from the ramp's crossing of vref to the other ramp's start. It is compared with the whole circuit at -20, 10, 27, 75 and 125 °C at 1.2 V. Earlier forms of the model, which took C, td and a leg ratio from the very runs that they were compared with, are no longer kept. Each try below is a `signoff sim` of the model bench on the extracted core.

1. The block runs on the NMOS-steered oscillator, with C as the ramp's probed current over its slope and V_fire as vref at the crossing, read 6.1 to 10.5 °C high at tt. The ramp started 27 mV up in the ramp bench and 62 mV up in the sensor, and the current on the ramp ran 13 % below the core's DC current, because iosc followed the ramp and kicked the cascode's gate line (see "Low supply end at the slow corner"). This led to the steering pair that holds iosc fixed.
2. On the steering pair, V_fire taken as the value of the ramp's fitted line at the crossing, and I taken through the pair into a ramp held at vref/2, the model read -0.35 to -2.44 °C at tt. The current on the ramp ran up to 1.7 % above the leg's mean, since the pair's channel charge goes partly into the ramp that is released.
3. C taken as the leg's mean current over a whole period over the slope, which holds that share, gave -0.29 to -0.53 °C at tt on the pair of W/L = 8.
4. A bench leg whose cascode gate is driven by a follower of the core's size, in place of a stiff source, gave -0.49 to -1.23 °C at tt, and was dropped.
5. On the final pair (W/L = 16, with dummies) and with the latch of the ramp bench driven from the bench clock, the model reads -0.38 to -1.42 °C at tt, -0.27 to +0.43 °C and -0.82 °C at 125 °C at slow, and -0.29 to -0.55 °C at fast.

The oscillator on the bench leg runs 0.02 to 0.22 % slower than the same oscillator on the core's leg, and the ramp bench's terms reproduce the oscillator on the bench leg only to about 0.1 %. Both are differences in how the current source answers the switching of the pair, which no DC block run holds. model_agreement stays in `signoff/pending` with its best figures.

With the mended start-up, whose zero resistor sits on the op-amp's output side, the row is met at every corner (0.27, 0.22 and 0.45 °C in the CI run of commit 5c3ee83, against 0.55, 0.51 and 0.41 °C before). Which part of that change moved the whole circuit toward the model was not isolated.

## Tester frame started late after reset

In the logic bench's reload case, the tester raised test_mode two tck periods after a reset that it had held with tck stopped. The tester domain leaves reset only on the second rising tck edge after release, so it saw test_mode two edges late, the frame started two positions late, and random tdi bits loaded code 1. The tester now runs at least two tck periods after reset release before it raises test_mode, and the README states the rule.

## Tone at a quarter of the sample rate locked on fractional counts

A 12 kHz tone is a quarter of the 48 kS/s count rate. Without oscillator jitter, a mean count of a whole number plus a tenth makes the counts repeat every 20 windows (every 4 at an exact integer or a half), so the quantization error falls on the tone itself. Runs of `thermo.tone.tone_sweep` at 1.5 counts per kelvin and seed 1, made while the tone model was written, read the 0.32 °C rms tone 15.7 % high or 7.4 % low in amplitude without jitter. A random walk of 0.05 half-periods rms a window breaks the repeat and brought the worst of the sweep to 1.15 % and 0.99°. The model bench adds the jitter that its own noise runs estimate, about 0.03 half-periods a window, so the tone rows depend on that estimate. `tests/test_tone.py` keeps both cases without jitter as expected failures.

## Asynchronous clock groups removed the crossing bounds

With the three clocks in asynchronous groups, OpenSTA dropped every path between them, the data-path bounds included, so the Gray buses and the trim handshake went unbounded, and a report to a synchroniser's first stage found no path. OpenSTA has no -datapath_only either. The groups now keep their paths timed (-allow_paths), every crossing has set_max_delay -ignore_clock_latency, and set_false_path -hold cuts the same paths.

## Trim register pattern matched nothing in the flow

The pattern test_logic.trim\[*/D found the eight trim registers in a netlist read from Verilog, but none in the flow's database, which escapes the brackets differently. The timer only warned, so the held code's crossing went unbounded and the flow timed and hold-repaired it as a synchronous path, while every flow row still passed. The pattern is now trim???$*, and the flow bench fails on any timer warning in the flow's logs.

## Oscillator clock root above the fanout limit

With 100 µm between clock buffers, the root buffer of osc_clk drove 16 buffers against Liberty's limit of 8. With 50 µm no clock net is above the limit. The flow bench prints the final slew, capacitance and fanout violations as electrical_violations.

## Test frame start taken from a metastable flop

The first version of thermo_test detected the frame's start at test_mode's rise from the first stage of its synchroniser, which can be metastable when test_mode changes near a tck edge. A third flop (test_active) now follows the two synchroniser stages, and the frame starts from it, on the third rising tck edge after test_mode rises. The README's frame table counts from that edge.

## Oscillator counters not reset when reset is low from time zero

In a co-simulation deck whose rstn is low from t = 0 and whose oscillator stays stopped until reset releases, Icarus sees no falling edge of rst_n, so the oscillator-domain counters never reset and the count reads X. The counter of commit c00ceec shows the same. The top bench is not affected, since its oscillator toggles before reset releases, and the Icarus reset test drives a real falling edge. A bench that starts the oscillator later must give rstn a falling edge after t = 0.

