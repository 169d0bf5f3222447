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
     - Switched segments sit at the top of the string. The switches are sg13_hv_nmos, 400/0.45 µm, because thin-oxide switches leaked their gate current into the string (see the design failures). The on-resistance drift between 27 °C and the slow corner's -20 °C is 0.07 % of R at code 255, above the 0.05 % budget line, and a conductance ladder is the planned fix.
     - Ladder bench (``bench/ladder.sp``) at the fast corner at 125 °C and the slow corner at 1.08 V, which prints the error and its drift from 27 °C at codes 0, 127, 128 and 255. It is run by hand with ``signoff sim signoff/thermo.toml ladder --corner CORNER``. ``signoff run`` doesn't run it, since no row uses it.
   * - R3
     - A failed operating point silently becomes a transient one, and the loop bench then prints a phase margin for a railed op-amp.
     - major
     - Every deck turns the fallback off (``optran 1 1 1 0 10u 0``), sets ``.nodeset`` on the gate line and nodes a and b, and checks the core current, v(a) - v(b) and the op-amp output before it uses the operating point. A failed check prints a failing value or an error, which voids the run.
     - The checks in ``bench/core_check.inc`` and ``bench/loop.sp``. The loop bench also refuses a loop gain whose phase at 1 Hz is more than 90° from zero, which is positive feedback at a false balance. The planted fault ``tests/faults/opamp_inputs_swapped.patch`` must make the loop row fail. A planted copy of the loop deck that can't converge is not built yet.
   * - R4
     - R·C spans 0.81 to 1.21 of typical, so the fast corner needs more than the ±20 % trim range, and one step leaves 0.69 °C of residue at 125 °C.
     - major
     - The verify count is stored and is the conversion's reference, so the step leaves no residue and a saturated code still reads correctly.
     - Trim bench at the fast corner, which prints each sample's code and verify count.
   * - R5
     - The error budget did not close (2.9 °C against 2.5 °C).
     - major
     - The budget is kept in fractional frequency at 125 °C, with the delay spread between corners held at 0.15 ns, each supply end at 0.075 % and the offset designed for 0.25 mV sigma.
     - Not covered yet. The per-line breakdown at the slow and fast corners comes with the model.
   * - R6
     - A weak first stage needs 2.4 ns on a 9.8 mV/ns ramp, and a latch fired by a 3 µA pull-up moves 0.2 ns across the supply.
     - major
     - Most comparator current is in the first stage, and the latch is fired from a driven edge.
     - Comparator bench (``bench/comparator.sp``) on the real mirror and capacitor ramp at both supply ends and -20, 27 and 125 °C. It is run by hand like the ladder bench, and ``signoff run`` doesn't run it.
   * - R7
     - With a NOR latch, both comparator outputs high discharge neither capacitor, and the oscillator stops.
     - major
     - The forbidden state discharges both capacitors, and rdy low holds both discharged with the latch preset.
     - Startup bench at every corner, which also starts the oscillator from C1 = C2 = 0.5 V and prints ``forbidden_start_pct``.
   * - R8
     - A 0.32 °C tone is 0.38 counts peak, the window's response takes 10 % and 45° at 12 kHz, and an exact-integer count locks the quantizer.
     - major
     - Both oscillator edges are counted (about 500 per window). The model divides by the window's response, advances its delay and sweeps the fractional count.
     - Not covered yet. The demodulation and its pytest cases come with the model.
   * - R9
     - A 12-bit counter wraps in a long test window of a fast part.
     - major
     - The counters are 20-bit Gray counters, and the first window after a mode change is discarded.
     - Logic bench (``bench/logic/run.py``), whose cases wrap the 20-bit counter inside a checked window. The case with a slow tester clock comes with the test-mode logic.
   * - R10
     - About 4000 µs of simulated time per CI run, and a fault on the trim row, pass 30 minutes on 8 cores.
     - major
     - Each sample's points run in one ngspice process, the planted circuit fault is aimed at the loop row, and every bench reports its CPU time.
     - ``scripts/bench_cpu.py`` prints the CPU time of each bench at the end of ``make check``.
   * - R11
     - The test logic has no reset, and a trim register reset to 0 runs the fast corner above its clock constraint.
     - minor
     - The counter resets asynchronously in every clock domain. The trim register and its reset value come with the test-mode logic.
     - The counter's Icarus reset test. The test-mode logic and the flow at 30 MHz are not built yet.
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
     - The test-mode logic is not built yet. Its description in ``signoff/pending`` requires a stored-code input that loads the trim register after each reset in normal operation, with valid held low until it has loaded.
     - Not covered yet. A logic-bench case that trims, resets and then reads comes with the test-mode logic.
   * - S2
     - The test port has no framing, so the trim register shifts on every tck and no code other than 0x00 and 0xFF stays constant through a window.
     - major
     - The test-mode logic is not built yet. Its description in ``signoff/pending`` requires a frame that starts at test_mode's rise, with the window start, the bit positions and order of tdi and tdo and a load-enable bit defined, and a shadow register that updates trim only at a window boundary.
     - Not covered yet. A logic-bench case that shifts a code, holds it through a window and reads the count back comes with the test-mode logic.
