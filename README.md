# pepper-thermo

pepper-thermo is an on-die temperature-to-frequency sensor for class-D audio amplifier chips in IHP SG13G2. It watches the amplifier's current-sense shunt, whose self-heating adds third-harmonic distortion, so that the chip's DSP can cancel that distortion from the sensor's reading. A 1:24 array of npn13G2 units makes a PTAT current, a relaxation oscillator turns it into about 12 MHz at 27 °C, and a counter gives one count every 256 cycles of the 12.288 MHz system clock (48 kS/s, about 500 half-periods a window).

```
            vdd
             |
   +---------+-------------------------------------------+
   |  PMOS mirror: core pair, oscillator leg, bias legs  |
   +--+-----------+-------------------+-----------+------+
      |a          |b                  |iosc       |ibias
   [Q1 x1]    [24 units]        +-----+-----------+------+     +--------+     +----------------+
      |           |             | relax_osc              |---->| buffer |---->| thermo_counter |--> count[10:0], valid
     vss      [trimmed rppd     | C1, C2, steering pair, |     +--------+     | LFSR           |--> dither[7:0]
               ladder, 8 bits]  | 2 comparators, latch,  |<-- dith -----------|                |
                  |             | vref 0.4 V, dither leg |                    +----------------+
                 vss            +------------------------+                        ^ sys_clk, rst_n, dither_en
   op-amp: + on b, - on a, output drives the PMOS gate line; start-up pulls the gate line and releases rdy
```

The PTAT core (array, trimmed resistor with its switches, op-amp with its Miller capacitor and zero resistor, mirror and start-up) is drawn by `layout/ptat_core.py`. Every bench simulates the core as extracted from that layout. The oscillator, the buffer and the counter are still schematics.

relax_osc holds its ramps, steering and dither leg in osc_ramp, and its comparators and latch in osc_comparator and osc_latch. A PMOS pair in saturation steers the charging current onto the ramp that charges. The conducting device holds iosc, the core leg's drain, near 0.7 V at a gate level that an NMOS follower sets below vref, so iosc follows neither the ramp nor the supply. The dither leg adds about 1/300 of the charging current while dith is high.

The start-up copies the core current with a device the size of a core branch and compares the copy with a weak sink, so it trips at a tenth of the running current or less. Below the trip it holds rdy low, which presets the oscillator, and pulls the gate line with a kick of 2 to 8 µA. The op-amp's second stage keeps a floor of 0.3 to 0.95 µA on the gate line whatever its input does, at least 3.5 times the trip. These currents come from DC sweeps of the gate line at tt, ss and ff, -20, 27 and 125 °C and both supply ends, run outside the project while the start-up was designed. A core that loses its current with the supply up therefore falls only to the floor, where the op-amp keeps its bias, and climbs back without a kick. The restart rows of `signoff/restart.limits.toml` hold this at -20 °C at both supply ends and at every corner. From the zero-current state, from every node at 0 V and after the supply falls from 1.32 to 1.08 V in 100 ns, the supply current must lie within 0.5 % of its running value over the last fifth of the run, with rdy high.

## Logic

thermo_logic is the sensor's digital part, which the flow synthesises. It joins thermo_counter, which counts the oscillator in windows of the system clock, and thermo_test, which holds the trim register and runs the tester port.

| port | direction | width | clock | function |
|---|---|---|---|---|
| osc_clk | in | 1 | | buffered oscillator |
| sys_clk | in | 1 | | 12.288 MHz system clock |
| tck | in | 1 | | tester clock, 0.47 to 12.288 MHz |
| rst_n | in | 1 | asynchronous | asserted at once, released on each clock |
| test_mode | in | 1 | asynchronous | starts a frame at its rise, and holds the numbers at 127 and 128 |
| dither_en | in | 1 | asynchronous | numbers from the LFSR (1), or 127 and 128 in turn (0) |
| tdi | in | 1 | tck | code and load enable |
| stored_code | in | 8 | static | fuse code |
| count | out | 11 | sys_clk | half-periods of the last window, at most 2047 |
| valid | out | 1 | sys_clk | one-cycle strobe |
| dither | out | 8 | sys_clk | number of the window on count, loaded with it |
| dith | out | 1 | sys_clk | dither leg of the oscillator, high for the first d[n] cycles of window n |
| tdo | out | 1 | tck | flag, count and code |
| trim | out | 8 | sys_clk | resistor code |

### Normal operation

After every reset the trim register holds the middle code 128 and then loads stored_code on the third system clock edge after release. The counter discards its first window after release and every window in which the trim code changed, so valid first rises two windows (41.7 µs) after release, at the stored code.

Each window n carries a number d[n] from 0 to 255, where window 0 is the one that the second capture after reset closes, the first that valid can report. dith steers the oscillator's dither leg onto the charging current for the first d[n] system clock cycles of the window, so the window's count holds d[n] dither steps, and you remove them in the DSP with the number that dither shows beside the count. dither is loaded with count and is valid with it, so a discarded window leaves both unchanged.

With dither_en high the numbers come from a 16-bit Galois LFSR that resets to 16'hACE1. For each window it takes eight steps, each of which shifts the state right by one and XORs 16'hB400 into it when the bit shifted out was 1, and d[n] is the low byte after window n's steps. The first numbers after reset are 196, 98, 59, 13, 187, 119, 31 and 191, and the sequence repeats every 65535 windows. With dither_en low, or while test_mode is high, the numbers are 127 in even windows and 128 in odd ones, so every mode has the mean 127.5 and the trim read sees the same mean frequency as the normal reading. The LFSR steps in every mode, so window n after reset always has the same number. dither_en and test_mode each pass two system clock flip-flops, and a change takes effect from the next window whose number is drawn after it.

The counted window runs between two sampling edges, the system clock edges at which the oscillator counters are sampled for two captures 256 cycles apart. The buses pass two flip-flops, so each sample lies two cycles before the capture that uses it. The table gives the edges for window n in system clock cycles from its opening sample.

| cycle | event |
|---|---|
| -1 | d[n] drawn, dith low |
| 0 | opening sample, dith rises unless d[n] is 0 |
| 2 | opening capture |
| d[n] | dith falls, at cycle 255 at the latest |
| 256 | closing sample, dith low |
| 258 | closing capture, count and dither loaded, valid high for one cycle |

The whole pulse therefore lies inside the counted window. dith comes from a flip-flop, so it has no glitches.

### Test mode

The tester port counts both oscillator edges in windows of 8192 tck periods. Raise test_mode at least two tck periods after reset release, before a rising edge of tck. The frame begins on the third rising edge after that, and its windows follow each other without a gap. In period p of a window, drive the tdi bit of position p before the rising edge that ends the period, and sample tdo on the same edge.

| position | tdi | tdo |
|---|---|---|
| 0 | trim code bit 7 | valid flag of the last window (1 valid, 0 discarded) |
| 1 to 7 | code bits 6 to 0 | count bits 19 to 13 |
| 8 | load enable | count bit 12 |
| 9 to 20 | ignored | count bits 11 to 0 |
| 21 to 28 | ignored | trim code bits 7 to 0 that held through the last window |
| 29 to 8191 | ignored | 0 |

The count is the raw 20-bit sum over the window, saturating at 2^20 - 1. A tck of at least 0.47 MHz keeps a 30 MHz oscillator below that. With load enable set, the code is loaded at the end of the window. The trim register takes it within three system clock cycles, and the counter discards the system window in which it lands. The tester port discards the first window of every frame, the window that a load starts, and any window during which a load is still pending. For the production trim, shift the middle code with its load enable in the first window. The second window is discarded, and you read the third window's count at the start of the fourth. tdo is low outside a frame and from the fourth rising edge after test_mode falls. A load enable that meets a pending load is dropped, which needs a system clock slower than about 1/2700 of tck, and the code field on tdo shows the code that held.

## Flow

The flow runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2) on thermo_logic, with the settings in `flow/config.mk` and the constraints in `flow/constraint.sdc`. Run it with `python3 bench/flow.py`. It works in `build/flow`, or in `$SIGNOFF_DIR` under signoff, and uses two threads.

The constraints put the oscillator clock at 30 MHz and the system and tester clocks at 12.288 MHz, in three asynchronous groups that keep their paths timed. Each crossing is bounded by a maximum data-path delay, and its hold check is cut.

| crossing | launched by | first stage | bound |
|---|---|---|---|
| Gray buses into the system clock | osc_clk | counter.rise_meta, counter.fall_meta | 33.33 ns |
| Gray buses into the tester clock | osc_clk | test_logic.rise_meta, test_logic.fall_meta | 33.33 ns |
| request and held code | tck | test_logic.request_meta, test_logic.trim | 81.38 ns |
| acknowledge and trim read-back | sys_clk | test_logic.acknowledge_meta, test_logic.trim_meta | 81.38 ns |
| reset | rst_n | each domain's reset synchroniser | 33.33 ns |
| test mode | test_mode | test_logic.test_meta | 81.38 ns |

The flow times the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners on parasitics extracted from the routed layout, with a 5 % derate on early and late paths. The CI run of commit 5c3ee83 gave the figures below.

| figure | slow | fast |
|---|---|---|
| setup slack | 28.157 ns | 31.303 ns |
| hold slack | 0.252 ns | 0.103 ns |

The layout holds 3313 cells without fill, with 57219 µm² of cells, since the dither's LFSR and number registers were added. The router leaves no DRC violation, the antenna check finds none, and no slew, capacitance or fanout limit is broken. The flow bench takes the least hold slack over all clock groups of the final report. The flow bench took 657 CPU-s in that run.

## Results

The table gives every row of the specification, and the project's own restart rows, from the CI run of commit 5c3ee83 (`.ci/run` on a clean clone). In that run ptat_core is extracted from its layout, and the oscillator (osc_ramp, osc_comparator, osc_latch and relax_osc), the buffer and the counter are schematics with estimated wire loads. A row with samples gives the worst of its 20 mismatch samples at each corner. signoff labels the sensor's rows "schematic", since the oscillator, buffer and counter have no layout, while their ptat_core is the extracted one (the trim and model benches print `netlist_extracted = 1` in every run). core_offset_sigma runs on ptat_core alone, extracted. The model rows come from the Python model on block figures that the model bench simulates at each corner. You find every figure in `build/signoff/*/report.json` and each run's log under `build/signoff/*/spec` after `make check`. The datasheet, `doc/datasheet.md`, gives the same figures with the main curves.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| error_after_trim, worst of 20 samples | at most 2.5 °C | 1.03 °C | 1.90 °C | 1.70 °C |
| error_after_trim_stretch, the same figure | stretch goal, at most 1.5 °C | met | not met (4 of 20) | not met (1 of 20) |
| cold_start_yield, 20 samples | at least 0.95 | | 1.00 (20 of 20) | |
| supply_shift, 1.08 against 1.32 V at 27 °C | at most 1 °C | 0.053 °C | 0.132 °C | 0.055 °C |
| ramp_settling, 40 µs after a 10 µs ramp | at most 1 % | 0.0071 % | 0.00039 % | 0.136 % |
| loop_phase_margin, worst of codes 0, 128, 255 | at least 50° | 67.4° | 73.5° | 60.5° |
| supply_current | at most 40 µA | 36.7 µA | | |
| count_centre, middle code | 490 to 510 counts | 500 | | |
| count_agreement | at most 1 count | 0 | 0 | 0 |
| core_offset_sigma, signed v(a) - v(b), 20 samples | at most 0.35 mV | 0.331 mV | 0.328 mV | 0.342 mV |
| model_agreement, model against transistors at -20, 10, 27, 75 and 125 °C | at most 0.5 °C | 0.27 °C | 0.22 °C | 0.45 °C |
| tone_amplitude, 400 Hz and 12 kHz, whole sweep with the dither | at most 5 % | 3.59 % | 3.81 % | 3.55 % |
| tone_phase, the same tones | at most 3° | 2.11° | 2.02° | 2.09° |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | |
| flow_violations, flow_setup_slack, flow_hold_slack, worst of the slow and fast Liberty corners | 0 violations, at least 0 ns, at least 0 ns | 0, 28.157 ns, 0.103 ns | | |
| restart_settling_cold, supply current over the last fifth against the running point, from the zero-current state and from every node at 0 V, -20 °C, 1.08 and 1.32 V | at most 0.5 % | 0.00019 % | 0.00014 % | 0.00023 % |
| restart_settling, the same at the corner's own temperature and supply | at most 0.5 % | 0.000054 % | 0.00014 % | 0.0018 % |
| fall_settling_cold, the same after the supply falls from 1.32 to 1.08 V in 100 ns, -20 °C | at most 0.5 % | 0.00019 % | 0.00014 % | 0.00023 % |
| fall_settling, the same fall at the corner's own temperature | at most 0.5 % | 0.000055 % | 0.00014 % | 0.000076 % |
| restart_ready_cold, restart_ready, fall_ready_cold, fall_ready, lowest rdy over the last fifth | at least 0.9 of vdd | 1.00 | 1.00 | 1.00 |

The planted faults are caught in the same run: `tests/faults/dummies_on_steering_pair.patch` fails supply_shift (2.44 to 2.83 °C), `tests/faults/timing_caps_sized_as_decoupling.patch` fails tone_amplitude (7.75 to 11.3 %), `tests/faults/trim_load_mid_window.patch` fails logic_bench (35 failures), and `tests/faults/layout_input_gate_on_a.patch` fails the core's LVS.

The top bench's runs with `signoff sim` of commit 445742f, whose fast clock stops after the discarded window, count 501 at tt, with a count error of 0 at every corner.

Every row of the specification and every restart row is met, and both configurations end with SIGNOFF PASS. The design targets that are not met stand with their reasons in `signoff/pending`. The tone rows meet the design target's worst case of 4 % and 2.4° over the whole sweep with the dither on, and miss its 400 Hz rms of 0.3 % at 125 °C at tt and fast.

## Model

`thermo/model.py` holds the model's equations, `thermo/jitter.py` the jitter from the noise spectra, and `thermo/tone.py` the counter with its dither, the recovery and the tone rows' sweep. The model bench, `bench/model.py` with the decks of `bench/model_blocks.py`, builds the model at each corner from block runs alone and compares it with the whole circuit. The half period is

t_half = C (V_fire - V_start) / I + td

| block run | circuit | gives |
|---|---|---|
| core | the extracted core, its leg steered by osc_ramp into a ramp held at vref/2, at seven temperatures from -20 to 125 °C at 1.2 V and at both supply ends at 27 °C, with `.noise` at -20, 27 and 125 °C | I(T, VDD), the ramp's leakage, Q1's VBE, the noise spectra of the leg current and the comparator |
| ramp | osc_ramp with both comparators and the vref decoupling, its latch set and reset from a bench clock at the oscillator's half period, its current from a bench PMOS leg of the core's leg size | C as the leg's mean current over the ramp's slope, V_start as the ramp's fitted line where its steering line rises, V_fire as the same line at the crossing of vref, and the dither leg's share |
| delay | relax_osc on the same bench leg | td from the ramp's crossing of vref to the other ramp's start, and the frequency with the dither line low, high and toggled |
| whole circuit | thermo_top with the extracted core at -20, 10, 27, 75 and 125 °C at 1.2 V | the frequencies that the model is compared with, and nothing else |

The model's supply line comes from the block runs at both supply ends, and the bench prints each block's share of it. The jitter is an estimate from `.noise`, thermal and flicker, gathered over one window through the window's response (`thermo/jitter.py`), and the tone rows add it as a seeded random walk. The counter in the model carries the dither, with the step s from the ramp run and the switching charge of each pulse from the delay run. The table gives the bench's figures from the CI run of commit 5c3ee83.

| figure | tt | slow | fast | how |
|---|---|---|---|---|
| agree_c | 0.27 °C | 0.22 °C | 0.45 °C | worst of the five temperatures, model against transistors |
| dither step, -20 to 125 °C | 1/175 to 1/129 | 1/223 to 1/159 | 1/139 to 1/104 | half-period a system clock cycle, from the ramp run |
| dither_pulse_charge | -0.0051 | -0.0024 | -0.0077 | half-period a pulse, from the delay run |
| dither_mode_difference_pct | 0.000006 % | 0.000005 % | 0.000007 % | mean frequency of the LFSR sequence against the alternating mean |
| jitter a window, -20, 27 and 125 °C | 0.083, 0.095, 0.123 | 0.073, 0.084, 0.108 | 0.095, 0.109, 0.142 | half-periods rms, estimate from `.noise`, flicker included (white alone 0.024 to 0.037) |
| tone_amp_err_pct, tone_phase_err_deg | 3.59 %, 2.11° | 3.81 %, 2.02° | 3.55 %, 2.09° | worst over the whole sweep at -20, 27 and 125 °C, with no jitter and with the estimate |
| 12 kHz rms at 125 °C, with the estimate | 0.95 %, 0.54° | 1.04 %, 0.58° | 1.01 %, 0.60° | rms over the 1440 cases of one sweep |
| 400 Hz rms at 125 °C, with the estimate | 0.30 % | 0.27 % | 0.36 % | the same |
| hd3_cancellation_db | 25.7 dB | 25.6 dB | 25.8 dB | how far cancelling with the recovered tone lowers HD3, at the worst errors |
| q1_sensitivity | -4.81 | -4.54 | -5.26 | reading per kelvin of Q1 alone, from the corner's own VBE |
| map_gradient_error_k | 0.021 K | 0.023 K | 0.018 K | 1 K gradient across the 24 units, against their mean |
| headroom_spare_v | 0.054 V | 0.062 V | 0.030 V | least margin beyond saturation of the leg, the core pair and the steering device at the corner's own temperature and supply |

The tone rows' sweep runs over tone phases 0 to 90° in steps of 11.25°, count fractions 0 to 0.95 in steps of 0.05, start phases 0.125 and 0.375 and seeds 1 to 4, at the trimmed count at -20, 27 and 125 °C, once with no jitter and once with the estimate. That is 1440 cases a tone and temperature, and six sweeps cost about 3 CPU-s a corner. The noise runs also check that an rppd segment makes its thermal noise (1.000 of 4kTR at every corner).

## Error budget

The plan holds the error after trim at 125 °C to lines of a budget. The model bench reads each line as the reading error at -20 and 125 °C after the trim at 27 °C, from the block runs of its own corner, and prints the source of each. The offset line takes the specification's sigma of 0.35 mV as the worst of 20 samples at 2 sigma, and the mirror and ladder lines take the plan's allowances, since other benches measure them. The corner line is the model itself read through the fixed conversion, which holds the corner's delay, capacitor and resistor shape. The table gives the larger end of each line from the CI run of commit 5c3ee83.

| line | kind | plan | tt | slow | fast |
|---|---|---|---|---|---|
| op-amp offset, 2 × 0.35 mV | random | 0.65 °C | 0.84 °C | 0.88 °C | 0.85 °C |
| mirror and unit mismatch, 0.05 % at 27 °C | random | 0.2 °C | 0.05 °C | 0.05 °C | 0.05 °C |
| trim switches, 0.05 % of R at 125 °C | corner | 0.2 °C | 0.20 °C | 0.21 °C | 0.20 °C |
| leakage of the ramp's off discharge switch | systematic | part of 0.2 °C | 0.01 °C | 0.00 °C | 0.06 °C |
| mean dither leg | systematic | not budgeted | 0.07 °C | 0.06 °C | 0.09 °C |
| corner shape through the fixed conversion | corner | 0.47 °C for the delay, 0.1 °C for rppd | 0.51 °C | 1.11 °C | 0.65 °C |
| each supply end at 27 °C, from the block runs | corner | 0.3 °C | 0.49 °C | 0.39 °C | 0.65 °C |
| total, systematic lines added and random lines in root-sum-square | | 2.0 °C | 2.13 °C | 2.59 °C | 2.51 °C |

Other benches measure the lines that the model bench takes from the plan.

| line | measured | run |
|---|---|---|
| op-amp offset sigma over 20 samples | 0.328 to 0.342 mV at the three corners, and 0.284 and 0.293 mV at tt with the seeds 2 and 3 | core_offset_sigma in the CI run of commit 5c3ee83, extracted core, and `signoff sim signoff/core.toml offset --corner tt --seed 2` (and 3) on commit c6852f5 |
| each supply end at 27 °C on transistors, code 128 | low end -0.08, -0.14 and -0.07 °C, high end -0.02, -0.01 and -0.02 °C at tt, slow and fast | supply bench in the CI run of commit 5c3ee83 |
| trim switches, drift of R between 27 °C and the corner | 0.011 % at slow, 0.030 % at fast | `signoff sim signoff/thermo.toml ladder --corner CORNER` on the core of commit c00ceec, which is unchanged |
| fixed conversion against its own table | 0.119 K at 100 °C | `make conversion` on the cells of commit 229d2a8, not run again since |

The model's supply line from the block runs is 0.39 to 0.65 °C, while the supply bench on transistors reads at most 0.14 °C at either end. The ramp bench's C, which holds the share of the pair's switching charge that reaches the ramp, moves from sample to sample and carries that difference (`make model-mismatch`, design failures). The error after trim on transistors stays within 1.90 °C at every corner.

## Layout

The drawn core takes 78614 µm² (ptat_core.area_um2 in the CI run of commit 5c3ee83). The kit's DRC deck finds no error, LVS matches the schematic, and `make rules` measures the latch-up (LU.b) and wide-metal spacing rules that the kit's deck leaves out. `scripts/plot_layout.py` draws the picture below from `build/layout/ptat_core.gds`.

![ptat_core layout](doc/ptat_core_layout.png)

The array puts Q1 at the centre of a 7 × 7 common centroid with a ring of dummies. The op-amp pair is a common centroid, the mirror legs are interleaved with end dummies, and the resistor segments are interleaved with end dummies. The Miller capacitor is drawn as two plates, since one MIM device may hold at most 5625 µm², with its top plates on x. Its zero resistor runs in ten units from the bottom plates to amp_out.

## Resistor material

The specification names rppd in series with rsil, sized so that their coefficients cancel. In this kit both coefficients are positive, so no series mix cancels them, and the resistor is rppd alone. `make resistors` prints both materials at the typical corner.

| material | -20 °C | 27 °C | 125 °C | coefficient, -20 to 125 °C |
|---|---|---|---|---|
| rppd | 1037.35 Ω | 1042.95 Ω | 1060.36 Ω | +152 ppm/K |
| rsil | 26.96 Ω | 31.53 Ω | 41.20 Ω | +3115 ppm/K |

The fixed conversion removes rppd's coefficient together with the typical comparator delay.

## Crossings

`make crossings` runs the loop, startup and supply benches at the slow process at 125 °C and the fast process at -20 °C, at both supply ends, outside CI. Its run on the cells of commit c00ceec, before the oscillator took the steering pair, gave the figures below on the extracted core, and all 10 runs gave figures. It was not run again on the current cells.

| crossing | loop margin, 1.08 / 1.32 V | settling at 40 µs, 1.08 / 1.32 V | supply shift (low end, high end against 1.2 V) |
|---|---|---|---|
| slow process, 125 °C | 73.0° / 72.8° | 0.00041 % / 0.0031 % | 0.59 °C (+0.51, -0.08 °C) |
| fast process, -20 °C | 60.1° / 59.0° | 0.0026 % / 0.00054 % | 0.07 °C (-0.02, +0.04 °C) |

Every row's limit holds at both crossings. The low supply end at the slow process reads 0.51 °C high, like the slow corner at 27 °C.

## CI time

The CI run of commit 5c3ee83 took 2393 s (39.9 minutes) on 8 cores, from the start of `.ci/run` to its end, and its benches used 12885 CPU-s. Its longest single run was the top bench at the fast corner, 731 CPU-s, and the startup bench at the fast corner took 728 CPU-s. It ended with SIGNOFF PASS for both configurations, and all four planted faults were caught. `scripts/bench_cpu.py` printed the table below at the end of `make check`. The trim bench's slow samples take about 280 CPU-s each, most of it in the start from a supply ramp, and the startup bench runs a 40 µs transient at steps of at most 0.2 ns.

| configuration | bench | runs | CPU-s |
|---|---|---|---|
| thermo | trim | 60 | 7615.5 |
| thermo | startup | 3 | 1854.9 |
| thermo | top | 3 | 1811.6 |
| thermo | flow | 1 | 657.0 |
| thermo | model | 3 | 398.1 |
| thermo | restart | 15 | 220.7 |
| thermo | supply | 3 | 129.9 |
| thermo | logic | 1 | 41.0 |
| thermo | current | 1 | 31.5 |
| thermo | loop | 3 | 15.0 |
| core | offset | 60 | 109.8 |

On the 8-core 2.0 GHz machines that CI runs on now, the same runs take about twice the CPU time. Runs with `signoff sim` of the benches of commit 445742f, several side by side on such a machine, took the CPU times below. The top and startup benches have time-outs of 45 minutes. A run of the flow bench of the same commit took 14.7 minutes (1524 CPU-s on two threads), and the flow script gives its make 40 minutes. Both the 30 minutes that CI aims at and the 10 minutes that a single run may take stay listed in `signoff/pending`.

| bench | tt | slow | fast |
|---|---|---|---|
| top | 1079 CPU-s | 858 CPU-s | 1418 CPU-s |
| startup | 1349 CPU-s | 1184 CPU-s | 1701 CPU-s |

## Tools

You need the tools below on your PATH. `.ci/run` installs the Python packages and the system packages that are not part of the machine's tool set.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off; only its verdict SIGNOFF PASS is signed off |
| ngspice 45 | every analog bench |
| Icarus Verilog 13 | the logic testbench and the counter's co-simulation in ngspice (d_cosim) |
| Yosys | synthesis in the flow |
| OpenROAD-flow-scripts in `$FLOW_HOME` | the kit's stock flow for the sensor logic |
| KLayout's Python module `klayout` | the layout script, the rules script and the layout picture |
| Python 3.11 with NumPy and pytest, and matplotlib for `make plots` | the trim, conversion and measurement code in `thermo/` and the bench scripts |
| IHP SG13G2 PDK in `$PDK_ROOT` | device models, the kit's PCells and DRC deck, and the standard cell that loads the buffer |

`signoff` is a tool that the project needs, and it is not part of the project. Its last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends with SIGNOFF OPEN.

## Use

Run the whole sensor at the typical corner for four periods, and print its frequency, count and temperature (8.2 s in its last run on this machine):

```
make sim
```

Run every test and the sign-off. This is the project's test command, and `.ci/run` calls it:

```
make check
```

`make check` builds the counter for co-simulation, draws and extracts the core, runs pytest, the counter's testbench and the rules script, runs `signoff run` on every configuration in `signoff/` side by side, and prints the CPU time of each bench.

While you design, run one bench at one corner, for example:

```
signoff sim signoff/thermo.toml loop --corner slow
```

These targets run outside CI and record figures that the README and the design review quote:

| target | what it runs |
|---|---|
| `make layout`, `make extracted`, `make rules` | draws the core, extracts it, and checks the latch-up and wide-metal rules |
| `make resistors` | rppd and rsil at -20, 27 and 125 °C |
| `make trim-measurement` | the trim bench's frequency measurement against a run ten times longer |
| `make comparator-mismatch` | the comparator bench on 20 mismatch samples at each corner |
| `make crossings` | the loop, startup and supply benches at the crossings of process and temperature |
| `make conversion` | the conversion sweep and fit on transistors |
| `make model CORNER=slow` | the model bench at one corner |
| `make model-mismatch` | the model bench on 8 mismatch samples at the slow corner, for its supply line by block |
| `make tone-dither-off` | the tone rows' sweep with the dither off, on the model figures of a `make check` run |
| `make plots BUILD=... RUN=...` | the datasheet's plots from a CI run's build folder, named by RUN (needs matplotlib) |
| `python3 bench/flow.py` | the stock OpenROAD flow on the sensor logic, in `build/flow` |

## Files

| folder | content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `layout/` | the layout script of ptat_core, its extraction set-up, the rules script and the netlist writer |
| `bench/` | ngspice decks, one per row, and the bench scripts |
| `rtl/` | the counter, the test-mode logic and their top in SystemVerilog |
| `flow/` | the flow's configuration and constraints for the sensor logic |
| `thermo/` | frequency extraction, trim computation, count-to-temperature conversion, the model, the jitter estimate and tone recovery |
| `scripts/` | the conversion sweep and fit, the crossings, the tone sweep, the datasheet plots, the layout picture and the CPU time report |
| `tests/` | pytest cases and the planted faults |
| `signoff/` | the configurations, the locked limits, the restart rows and the pending list |
| `doc/` | the datasheet and its plots, the design review table and the design failures |
