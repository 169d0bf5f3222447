Design review findings
======================

This table keeps each finding of the design review of the sensor plan, what was done about it, and the test or run that now covers it. A finding that no test covers yet names the part that will cover it, and that part stands in ``signoff/pending``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - One 250-count window holds a count of 0.4 %, twice the trim step, so a part at 250.4 counts reads 250 or 251 and the verify threshold can't be resolved.
     - blocker
     - The trim reads one long test window of 8192 tester periods (about 16000 half-periods). The trim bench forms integer counts from the measured frequency with a window phase drawn from the sample's seed.
     - ``tests/test_trim.py`` (250.4-count and 500.37-count cases). The trim bench prints each sample's reads and code.
   * - R2
     - An off thin-oxide switch leaks nA per µm at 125 °C and shunts its segment, and a narrow switch's on-resistance moves with the supply.
     - blocker
     - Switched segments sit at the top of the string. The switches are sg13_hv_nmos, 400/0.45 µm, because thin-oxide switches leaked their gate current into the string (see the design failures). Each switch sits in series with a branch of resistor units that shunts its segment, so its on-resistance enters R with at most a quarter of its weight. The drift between 27 °C and the corner's temperature is 0.011 % of R at the slow corner and 0.030 % at the fast corner (case V5).
     - Ladder bench (``bench/ladder.sp``) at the fast corner at 125 °C and the slow corner at 1.08 V, which prints the error and its drift from 27 °C at codes 0, 127, 128 and 255. It is run by hand with ``signoff sim signoff/thermo.toml ladder --corner CORNER``. ``signoff run`` doesn't run it, since no row uses it.
   * - R3
     - A failed operating point silently becomes a transient one, and the loop bench then prints a phase margin for a railed op-amp.
     - major
     - Every deck turns the fallback off (``optran 1 1 1 0 10u 0``), sets ``.nodeset`` on the gate line and nodes a and b, and checks the core current, v(a) - v(b) and the op-amp output before it uses the operating point. A failed check prints a failing value or an error, which voids the run.
     - The checks in ``bench/core_check.inc`` and ``bench/loop.sp``. The loop bench also refuses a loop gain whose phase at 1 Hz is more than 90° from zero, which is positive feedback at a false balance. No planted fault aims at the loop row, and a planted copy of the loop deck that can't converge is not built yet.
   * - R4
     - R·C spans 0.81 to 1.21 of typical, so the fast corner needs more than the ±20 % trim range, and one step leaves 0.69 °C of residue at 125 °C.
     - major
     - The verify count is stored and is the conversion's reference, so the step leaves no residue and a saturated code still reads correctly.
     - Trim bench at the fast corner, which prints each sample's code and verify count.
   * - R5
     - The error budget did not close (2.9 °C against 2.5 °C).
     - major
     - The budget is kept in fractional frequency at 125 °C, with the delay spread between corners held at 0.15 ns, each supply end at 0.075 % and the offset designed for 0.25 mV sigma.
     - The README's error-budget table, which puts a measured figure beside each line, from the runs it names, and the model bench's breakdown by line (offset, mirror, delay, supply, ladder, leakage) at each corner, printed as ``budget_*_c`` in CI. The CI run of commit 554b23e gives totals of 1.93, 1.81 and 2.59 °C at tt, slow and fast, with the plan's allowances for the offset, mirror, delay and switch lines.
   * - R6
     - A weak first stage needs 2.4 ns on a 9.8 mV/ns ramp, and a latch fired by a 3 µA pull-up moves 0.2 ns across the supply.
     - major
     - Most comparator current is in the first stage, and the latch is fired from a driven edge.
     - Comparator bench (``bench/comparator.sp``) on the real mirror and capacitor ramp at both supply ends and -20, 27 and 125 °C. ``make comparator-mismatch`` runs it on 20 samples at each corner (case V3). ``signoff run`` doesn't run it, since no row uses it.
   * - R7
     - With a NOR latch, both comparator outputs high discharge neither capacitor, and the oscillator stops.
     - major
     - The forbidden state discharges both capacitors, and rdy low holds both discharged with the latch preset.
     - Startup bench at every corner, which also starts the oscillator from C1 = C2 = 0.5 V and prints ``forbidden_start_pct``.
   * - R8
     - A 0.32 °C tone is 0.38 counts peak, the window's response takes 10 % and 45° at 12 kHz, and an exact-integer count locks the quantizer.
     - major
     - Both oscillator edges are counted (about 500 per window). The model divides by the window's response, advances its delay and sweeps the fractional count.
     - ``tests/test_tone.py``, with the demodulation at 500.000 and 500.37 counts for both tones and the window's response at 12 kHz (0.900 and -45°), and the tone rows of the model bench at each corner. Without jitter the 12 kHz tone locks at every tenth count offset, a listed expected failure. With the jitter from ``.noise`` the CI run of commit 554b23e gives at most 4.56 % and 0.80°.
   * - R9
     - A 12-bit counter wraps in a long test window of a fast part.
     - major
     - The counters are 20-bit Gray counters, and the first window after a mode change is discarded.
     - Logic bench (``bench/logic/run.py``), whose cases wrap the 20-bit counter inside a checked window, and its case slow_tester, in which a 1 MHz tester clock and a 20 MHz oscillator give a tester count of 307505.
   * - R10
     - About 4000 µs of simulated time per CI run, and a fault on the trim row, pass 30 minutes on 8 cores.
     - major
     - Each sample's points run in one ngspice process, the planted circuit fault is aimed at the loop row, and every bench reports its CPU time.
     - ``scripts/bench_cpu.py`` prints the CPU time of each bench at the end of ``make check``.
   * - R11
     - The test logic has no reset, and a trim register reset to 0 runs the fast corner above its clock constraint.
     - minor
     - Every domain of the counter and the test-mode logic resets asynchronously, the trim register resets to code 128, and the flow constrains the oscillator clock at 30 MHz.
     - The Icarus reset test of thermo_logic, with every clock stopped, and the flow bench. The CI run of commit 554b23e gives 0 unknown outputs, and setup and hold slacks of 27.974 and 0.105 ns.
   * - R12
     - The operating-point numbers disagreed with the kit.
     - minor
     - The table was recomputed with the kit's nf of 1.018.
     - The operating-point checks of every deck, which hold the voltage across R to ΔVBE within ±30 % at each corner.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Reset returns the trim register to the middle code and nothing reloads the stored code, so a slow part trimmed to about 0.83 of R reads more than 50 °C low after a power cycle.
     - major
     - thermo_test loads stored_code into the trim register after every reset, and the counter holds valid low until it has loaded and discards the window of the load.
     - The logic bench's cases reload (trim, reset, read back) and tck_stopped, and the reset test, which checks that trim is 128 in reset. The CI run of commit 554b23e gives 0 failures and 0 unknown outputs.
   * - S2
     - The test port has no framing, so the trim register shifts on every tck and no code other than 0x00 and 0xFF stays constant through a window.
     - major
     - The frame starts at test_mode's rise, with the window start, the bit positions of tdi and tdo and a load-enable bit given in the README. tdi shifts into a shadow register, and the trim register takes the code only at a window boundary.
     - The logic bench's cases hold_read and mid_window_load, and the planted fault ``tests/faults/trim_load_mid_window.patch``, which loads in mid-window and is caught with 28 failures in the CI run of commit 554b23e.

Cases from the first transistor-level CI run
--------------------------------------------

The first CI run of the whole sensor on transistors named the cases below. Figures from CI come from the CI runs of commits c00ceec and 79c2447, which gave the same figures, and whose ``build/signoff/*/report.json`` gives every value.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The error after trim had a sigma of 1.03 °C at 125 °C at tt over 20 samples, with the shape of a voltage added to ΔVBE. A DC run of ptat_core alone gave 0.72 °C of it from the oscillator leg's ratio to the core current, because the PMOS mirror ran in moderate inversion.
     - blocker
     - The core pair is 32/16 µm and the oscillator leg 64/16 µm, built from 8/16 µm units, with a cascode that holds the leg's drain near node a. The op-amp pair is 80/10 µm. The leg's share of the spread fell to about 0.16 °C in the offset bench. The cause and fix are in the design failures.
     - Offset bench (``bench/offset.sp``), which reads the leg current at -20, 27 and 125 °C in seconds. On the extracted core it gives core_offset_sigma in ``signoff/core.toml``, 20 samples at each corner. The trim bench in the CI run of commit c00ceec confirms it, with a worst error after trim of 1.12, 1.85 and 1.21 °C at tt, slow and fast.
   * - V2
     - The reading at 1.08 V lay up to 0.86 °C from the one at 1.32 V at tt, and more at slow, with a loop gain of 44.6 to 61 dB.
     - major
     - The loop offset no longer moves with the supply (0.050 and 0.044 mV at 1.08 and 1.32 V at the slow corner). The supply bench now prints each end against 1.2 V (``low_end_c``, ``high_end_c``) and the loop offset at both ends. At the slow corner the low end still reads 0.41 °C high at 27 °C and code 128, and 0.55 °C high at -20 °C and code 225, above the 0.3 °C line. The fast corner gives 0.02 °C. The cause lies in the oscillator, not the loop, and is not found yet.
     - Supply bench at every corner in CI. The low end at the slow corner stands in ``signoff/pending`` as supply_end_budget.
   * - V3
     - The comparator delay is 4.0 ns, against 1.4 ns in the plan, and its spread over corners and mismatch was not measured.
     - major
     - ``make comparator-mismatch`` runs the comparator bench on 20 samples at each corner. The part of the delay that does not scale with the period averages 1.30, 1.45 and 1.09 ns at tt, slow and fast, a change of +0.15 and -0.21 ns from tt. In reading terms the change is +0.23 °C (slow) and -0.05 °C (fast) at 125 °C, inside the budget line of 0.47 °C, so the budget closes on this line although fast misses 0.15 ns. The delay's sigma over mismatch is 0.21, 0.30 and 0.18 ns at 27 °C and 1.08 V, a random reading term of 0.25 to 0.28 °C at 125 °C that the plan's budget did not hold.
     - ``make comparator-mismatch``. 6 of its 60 runs lost their operating point (1 at tt, 4 at slow, 1 at fast), so those corners hold 19, 16 and 19 samples.
   * - V4
     - The loop bench broke the loop with neither side loaded as in the circuit, at the middle code only, and fast sample 12 of the trim bench stalled in Q1 at code 0.
     - major
     - The loop bench opens the loop by double injection between the op-amp output and the gate line, with both sides loaded as in the circuit, at codes 0, 128 and 255, and the row takes the worst. The stall is described in the design failures.
     - Loop bench at every corner in CI (66.6°, 71.3° and 61.4° in the CI run of commit c00ceec). In the same run all 20 fast samples of the trim bench ran to the end.
   * - V5
     - The ladder's on-resistance drift was 0.07 % of R at code 255 at the slow corner, above 0.05 %.
     - major
     - Each bit has its own segment shunted by a branch of resistor units in series with its switch. The drift is 0.011 % at slow and 0.030 % at fast.
     - Ladder bench, ``signoff sim signoff/thermo.toml ladder --corner CORNER``, run by hand for these figures.
   * - V6
     - CI took 53.5 minutes and 17667 CPU-s, and single runs took about 22 minutes.
     - major
     - Each trim measurement counts two periods after the first, within 0.0036 % of a run ten times longer (``make trim-measurement``). The top bench runs one discarded window at 16 times the clock rate and one counted window, and its fast clock stops after the discarded window. The configurations run side by side.
     - ``scripts/bench_cpu.py`` at the end of ``make check``. The CI run of commit c00ceec took 31.9 minutes and 11014 CPU-s, with a longest run of 663 CPU-s (top bench, fast corner). The runs of commits 64f0d3e and 79c2447, on the same benches, took 28.2 and 28.7 minutes, with longest runs of 593 and 615 CPU-s. With the top bench at steps of 0.3 ns, the CI run of commit 554b23e took 29.2 minutes and 11063 CPU-s, with a longest run of 557 CPU-s (startup bench, fast corner). On the 8-core 2.0 GHz machines that CI runs on now, ``signoff sim`` runs of the benches of commit 445742f took 1418 CPU-s (top) and 1701 CPU-s (startup) at the fast corner, within their 45-minute time-outs. The 30 minutes and the 10 minutes stay in ``signoff/pending``.
   * - V7
     - The resistor is rppd alone while the specification names rppd in series with rsil, and the reason stood only in the plan.
     - minor
     - ``make resistors`` prints both materials at -20, 27 and 125 °C. At tt rppd gives 1037.35, 1042.95 and 1060.36 Ω (+152 ppm/K) and rsil 26.96, 31.53 and 41.20 Ω (+3115 ppm/K). Both coefficients are positive, so no series mix cancels them. The README says so.
     - ``make resistors``.
   * - V8
     - Every row ran only at its own corner's temperature and supply.
     - minor
     - ``make crossings`` runs the loop, startup and supply benches at the ss process at 125 °C and the ff process at -20 °C, at both supply ends.
     - ``make crossings``, outside CI. Its figures are in the README.
   * - V9
     - ``make sim`` simulated the whole top for two windows, about 21 minutes on one core, and printed nothing while it ran.
     - minor
     - ``make sim`` simulates four periods of the whole circuit at 27 °C and prints the frequency, the count and the temperature. It took 8.2 s.
     - ``make sim``. The count through the counter, over one discarded and one counted window, stays in the top bench of CI.

Review of the plan for the drawn core, the model and the logic
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The trim bench's own deck would define ptat_core twice once the core is drawn.
     - blocker
     - The trim bench includes only the levels above the listed cells (relax_osc and thermo_top), and fails unless the ptat_core in the netlist is the one the configuration gives.
     - The trim bench prints ``netlist_extracted`` in every sample. ``tests/test_trim_bench.py`` checks the netlist test on written cases.
   * - W2
     - The core's offset row ran at tt only, and a printed magnitude reads low.
     - major
     - The offset bench prints the signed v(a) - v(b) of the closed loop, and core_offset_sigma runs 20 samples at each corner on the extracted core.
     - ``signoff/core.toml`` in CI. The CI run of commit c00ceec gives 0.274, 0.272 and 0.279 mV at tt, slow and fast.
   * - W3
     - A model that takes C from the drawn sizes misses the corners by about 10 %, since cap_cmim moves ±10 % and the ramp node carries device capacitance.
     - major
     - The model bench measures C at each corner as the probed charging current over the ramp's slope on the real ramp, takes I at the ramp's mean voltage from the extracted core at seven temperatures, and times td on the real ramp.
     - model_agreement at every corner. The CI run of commit 554b23e gives 1.25, 0.80 and 1.69 °C against 0.5 °C, a constant 0.36 % that the block figures leave out, after five recorded attempts (design failures). The CI run of commit 5c3ee83 meets it with 0.27, 0.22 and 0.45 °C. The planted fault ``tests/faults/timing_caps_sized_as_decoupling.patch`` moves C and fails tone_amplitude.
   * - W4
     - A trim register loaded from two clock domains loses the reload or corrupts a window.
     - major
     - The trim register lives in the system-clock domain and loads the stored code and, through a req/ack handshake, the tck shadow register. The counter discards its window on every load.
     - The logic bench's cases tck_stopped and mid_window_load (loads at -128, -3, -2, -1 and 0 cycles from a window's end), and the flow's bounds on the handshake's crossings. The CI run of commit 554b23e gives 0 failures.
   * - W5
     - CI's time is set by the longest single run, not only by total CPU.
     - major
     - The top bench has one discarded and one counted window, and the configurations run side by side. The longest single runs are the top and startup benches, which have time-outs of 45 minutes.
     - ``scripts/bench_cpu.py`` in CI, which prints each bench's CPU time and its longest run. In the CI run of commit c00ceec the top and startup runs started only after the 60 trim samples, since signoff starts runs in the order of the specification's rows, and the runs took 31.9, 28.2 and 28.7 minutes (case V6). With the model, logic and flow benches added and the top bench at steps of 0.3 ns, the CI run of commit 554b23e took 29.2 minutes, with a longest run of 557 CPU-s.

Review of the delivered sensor, and of the plan for the dither and the block-run model
--------------------------------------------------------------------------------------

The figures in this table come from the CI run of commit 5670f33 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - At 12 kHz, a quarter of the sample rate, the residues repeat every four windows when the mean count's fraction is near 0, 0.25, 0.5 or 0.75, and the old sweep (tone phase 0° only, fractions in steps of 0.1, the exact integer set apart) read 4.56 % where the worst case reaches 11 % and 7°.
     - blocker
     - A subtractive dither. The logic draws d[n] from a 16-bit LFSR for each window, the oscillator's dither leg adds about 1/300 of the charging current for the first d[n] system clock cycles, and the recovery fits the step s, a term for windows with a pulse, the mean and the tone together and subtracts d[n]·s. The tone rows now run over tone phases 0 to 90° in steps of 11.25°, fractions 0 to 0.95 in steps of 0.05, start phases 0.125 and 0.375 and seeds 1 to 4, at the trimmed count at -20, 27 and 125 °C of each corner, with no jitter and with the ``.noise`` estimate.
     - tone_amplitude and tone_phase at every corner, worst 4.05 %, 4.11 % and 4.01 % and 2.22°, 1.94° and 2.10° at tt, slow and fast. ``make tone-dither-off`` runs the same sweep with the dither off, which missed by 70 to 88 % at 12 kHz without jitter and by up to 5.3 % with the jitter estimate in a run of ``scripts/tone_sweep.py`` on the model figures of the design runs of this change. ``tests/test_tone.py`` holds the recovery's known answers.
   * - M1
     - The model took C, td and the leg ratio from the runs that it was compared with, so its agreement proved nothing.
     - major
     - The model bench takes I from the core's leg into a ramp held at vref/2, C, V_start and V_fire from a ramp bench whose latch is set and reset from a bench clock and whose charging current comes from a bench PMOS leg, and td from relax_osc on the same bench leg. It compares the result with the whole circuit at -20, 10, 27, 75 and 125 °C at 1.2 V.
     - model_agreement, 0.27, 0.22 and 0.45 °C at tt, slow and fast in the CI run of commit 5c3ee83, met. It stood in ``signoff/pending`` with 0.55, 0.51 and 0.41 °C until the start-up was mended (design failures).
   * - M2
     - The model missed by a constant 0.36 %, the size of a 1.4 mV step at the start of each ramp.
     - major
     - The half period is C (V_fire - V_start) / I + td, with V_start the ramp's fitted line where its steering line rises and V_fire the same line at the crossing of vref. The first block runs showed the step was 62 mV in the sensor against 27 mV in the ramp bench, because iosc followed the ramp and kicked the cascode's gate line. The steering pair now holds iosc fixed, and the start step is about -10 mV in both.
     - model_agreement, as above. ``tests/test_model.py`` checks the half period on known answers, a V_start that is not zero included.
   * - M3
     - The budget's delay spread was typed in as 0.15 ns while the runs gave 0.21 ns, and the typical VBE was used at every corner.
     - minor
     - The budget's corner line is now the model itself, built from the corner's block runs, read through the fixed conversion, which holds the delay, capacitor and resistor shape of that corner. The array map solves the units from Q1's VBE in the corner's own core runs. The offset line keeps the specification's sigma and the mirror and ladder lines the plan's allowances, which the offset and ladder benches measure, and each line prints its source.
     - The model bench's ``budget_*`` figures, which add to 2.00, 2.70 and 2.06 °C at tt, slow and fast.
   * - C1
     - The NMOS steering switches had about 0.1 V of overdrive at the slow corner, 1.08 V and -20 °C, and the slow corner's low supply end read 0.41 °C high.
     - major
     - A PMOS pair in saturation steers the current at iosc, which it holds near 0.7 V at a gate level that follows neither the ramp nor the supply. The model's supply line prints each block's share. The model bench prints each device's drain-source voltage against its saturation voltage at the corner's own temperature and supply.
     - supply_shift, 0.050, 0.057 and 0.086 °C at tt, slow and fast. The model bench's ``headroom_spare_v`` at the slow corner, 0.062 V for the steering device, 0.128 V for the leg and 0.191 V for the core pair (steering_margin in ``signoff/pending``). The planted fault ``tests/faults/dummies_on_steering_pair.patch`` fails supply_shift.
   * - C2
     - The loop bench held a hand copy of the oscillator's front end that had drifted from relax_osc.
     - major
     - The loop bench instantiates relax_osc, held in the half period in which C2 charges, with ramp2 at vref/2 and ramp1 at ground through the bench, and the oscillator's rdy from the bench.
     - loop_phase_margin at every corner, 66.6°, 71.3° and 61.3° at tt, slow and fast.
   * - X1
     - A coarse dither leaves the residues on a lattice of its step, and sixteen steps of 1/8 still miss by 18 % without jitter.
     - major
     - The step is fine, 1/230 to 1/100 of a half-period a cycle over the corners and temperatures, from 256 levels, and the sweep is judged with no jitter as well.
     - ``tests/test_tone.py`` keeps the two-level and sixteen-level schemes as listed misses beside the fine-step case, and the model bench prints ``dither_step_*`` at each corner.
   * - X4
     - CI had no time left for the additions.
     - major
     - The sweep is vectorised (about 1 CPU-s a sweep), the dither-off figure is a make target, and each addition reports its CPU time.
     - ``scripts/bench_cpu.py`` in CI, whose figures the README gives for each CI run.
   * - X5
     - With the dither off the reading would lose the mean step that the trim read holds.
     - minor
     - With dither_en low or in test mode the logic alternates 127 and 128, so every mode has the mean 127.5. The dither leg's devices have equal fingers, so its share of the charging current stays within a few percent over temperature, and the mean dither is a gain that the trim removes.
     - The logic bench's alternation cases. The model bench runs relax_osc with the dither line low, high and toggled at 27 °C at every corner and prints the mean frequency of the random sequence against the alternating mean (``dither_mode_difference_pct``, under 0.00001 % at tt), and the budget's dither line.

Cases after delivery
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - At -20 °C a core that lost its current with the supply up fell into a start-up limit cycle.
     - major
     - Trip at a tenth of the running current or less, a limited kick and a second-stage floor.
     - The restart and fall rows at every corner.
