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
     vss      [trimmed rppd     | C1, C2, 2 comparators, |     +--------+     +----------------+
               ladder, 8 bits]  | latch, vref 0.4 V      |                        ^ sys_clk, rst_n
                  |             +------------------------+
                 vss
   op-amp: + on b, - on a, output drives the PMOS gate line; start-up pulls the gate line and releases rdy
```

The PTAT core (array, trimmed resistor with its switches, op-amp with its Miller capacitor and zero resistor, mirror and start-up) is drawn by `layout/ptat_core.py`. Every bench simulates the core as extracted from that layout. The oscillator, the buffer and the counter are still schematics.

## Logic

thermo_logic is the sensor's digital part, which the flow synthesises. It joins thermo_counter, which counts the oscillator in windows of the system clock, and thermo_test, which holds the trim register and runs the tester port.

| port | direction | width | clock | function |
|---|---|---|---|---|
| osc_clk | in | 1 | | buffered oscillator |
| sys_clk | in | 1 | | 12.288 MHz system clock |
| tck | in | 1 | | tester clock, 0.47 to 12.288 MHz |
| rst_n | in | 1 | asynchronous | asserted at once, released on each clock |
| test_mode | in | 1 | asynchronous | starts a frame at its rise |
| tdi | in | 1 | tck | code and load enable |
| stored_code | in | 8 | static | fuse code |
| count | out | 11 | sys_clk | half-periods of the last window, at most 2047 |
| valid | out | 1 | sys_clk | one-cycle strobe |
| tdo | out | 1 | tck | flag, count and code |
| trim | out | 8 | sys_clk | resistor code |

### Normal operation

After every reset the trim register holds the middle code 128 and then loads stored_code on the third system clock edge after release. The counter discards its first window after release and every window in which the trim code changed, so valid first rises two windows (41.7 µs) after release, at the stored code.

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

## Results

The table gives every row of the specification that is built, from the CI run of commit 79c2447 (`.ci/run` on a clean clone), whose figures equal those of the runs of c00ceec and 64f0d3e. In that run ptat_core is extracted from its layout, and the oscillator, buffer and counter are schematics with estimated wire loads. A row with samples gives the worst of its 20 mismatch samples at each corner. signoff labels the sensor's rows "schematic", since the oscillator, buffer and counter have no layout, while their ptat_core is the extracted one (the trim bench prints `netlist_extracted = 1` in every sample). core_offset_sigma runs on ptat_core alone, extracted. You find every figure in `build/signoff/*/report.json` and each run's log under `build/signoff/*/spec` after `make check`.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| error_after_trim, worst of 20 samples | at most 2.5 °C | 1.12 °C | 1.85 °C | 1.21 °C |
| error_after_trim_stretch, the same figure | stretch goal, at most 1.5 °C | met | not met (1 of 20) | met |
| cold_start_yield, 20 samples | at least 0.95 | | 1.0 (20 of 20) | |
| supply_shift, 1.08 against 1.32 V at 27 °C | at most 1 °C | 0.13 °C | 0.42 °C | 0.00 °C |
| ramp_settling, 40 µs after a 10 µs ramp | at most 1 % | 0.0032 % | 0.0038 % | 0.0030 % |
| loop_phase_margin, worst of codes 0, 128, 255 | at least 50° | 66.6° | 71.3° | 61.4° |
| supply_current | at most 40 µA | 35.2 µA | | |
| count_centre, middle code | 490 to 510 counts | 502 | | |
| count_agreement | at most 1 count | 0 | 0 | 0 |
| core_offset_sigma, signed v(a) - v(b), 20 samples | at most 0.35 mV | 0.274 mV | 0.272 mV | 0.279 mV |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | |

Rows that are not met, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`.

## Error budget

The plan holds the error after trim at 125 °C to lines of a budget. The table puts the figure measured for each line beside the plan's, as reading error at 125 °C.

| line | plan | measured | run |
|---|---|---|---|
| op-amp offset, sigma over 20 samples | 0.25 mV (0.65 °C as the worst of 20) | 0.274, 0.272 and 0.279 mV at tt, slow and fast | core_offset_sigma in the CI run of commit 79c2447, extracted core |
| comparator and latch delay, change between corners | 0.47 °C (0.15 ns) | +0.23 °C (+0.15 ns) at slow and -0.05 °C (-0.21 ns) at fast, against tt | `make comparator-mismatch`, 20 samples a corner, extracted core |
| comparator and latch delay, mismatch | not budgeted | sigma 0.25, 0.26 and 0.28 °C at tt, slow and fast | the same run |
| each supply end, against 1.2 V at 27 °C | 0.3 °C | low end +0.11, +0.41 and +0.02 °C, high end -0.01, -0.01 and +0.02 °C at tt, slow and fast | supply bench in the CI run of commit 79c2447, code 128, extracted core |
| trim switches, drift of R between 27 °C and the corner | 0.05 % (0.2 °C) | 0.011 % at slow, 0.030 % at fast | `signoff sim signoff/thermo.toml ladder --corner CORNER`, extracted core |
| rppd coefficient between corners | 0.1 °C | 3.4 ppm/K between slow and tt, about 0.13 °C | `python3 scripts/run_deck.py bench/resistors.sp --corner CORNER` |
| fixed conversion against its own table | not budgeted | 0.117 K at 100 °C | `python3 scripts/fit_conversion.py` |
| trim measurement against a run ten times longer | not budgeted | 0.0036 % (about 0.015 °C) | `make trim-measurement` |

## Layout

The drawn core takes 78614 µm² (ptat_core.area_um2 in the CI run of commit 79c2447). The kit's DRC deck finds no error, LVS matches the schematic, and `make rules` measures the latch-up (LU.b) and wide-metal spacing rules that the kit's deck leaves out. `scripts/plot_layout.py` draws the picture below from `build/layout/ptat_core.gds`.

![ptat_core layout](doc/ptat_core_layout.png)

The array puts Q1 at the centre of a 7 × 7 common centroid with a ring of dummies. The op-amp pair is a common centroid, the mirror legs are interleaved with end dummies, and the resistor segments are interleaved with end dummies. The Miller capacitor is drawn as two plates, since one MIM device may hold at most 5625 µm².

## Resistor material

The specification names rppd in series with rsil, sized so that their coefficients cancel. In this kit both coefficients are positive, so no series mix cancels them, and the resistor is rppd alone. `make resistors` prints both materials at the typical corner.

| material | -20 °C | 27 °C | 125 °C | coefficient, -20 to 125 °C |
|---|---|---|---|---|
| rppd | 1037.35 Ω | 1042.95 Ω | 1060.36 Ω | +152 ppm/K |
| rsil | 26.96 Ω | 31.53 Ω | 41.20 Ω | +3115 ppm/K |

The fixed conversion removes rppd's coefficient together with the typical comparator delay.

## Crossings

`make crossings` runs the loop, startup and supply benches at the slow process at 125 °C and the fast process at -20 °C, at both supply ends, outside CI. Its run on the cells of commit c00ceec, which 79c2447 leaves unchanged, gave the figures below, on the extracted core, and all 10 runs gave figures.

| crossing | loop margin, 1.08 / 1.32 V | settling at 40 µs, 1.08 / 1.32 V | supply shift (low end, high end against 1.2 V) |
|---|---|---|---|
| slow process, 125 °C | 73.0° / 72.8° | 0.00041 % / 0.0031 % | 0.59 °C (+0.51, -0.08 °C) |
| fast process, -20 °C | 60.1° / 59.0° | 0.0026 % / 0.00054 % | 0.07 °C (-0.02, +0.04 °C) |

Every row's limit holds at both crossings. The low supply end at the slow process reads 0.51 °C high, like the slow corner at 27 °C.

## CI time

Three CI runs on clean clones ran the same benches on the same cells. The run of commit c00ceec took 1912 s (31.9 minutes) on 8 cores, the run of commit 64f0d3e took 1693 s (28.2 minutes), and the run of commit 79c2447, which moved the start values and the node shunt into two shared files, took 1720 s (28.7 minutes). CI aims at 30 minutes, so the margin is smaller than the spread between runs. `scripts/bench_cpu.py` printed the table below at the end of `make check` in the run of 79c2447.

| configuration | bench | runs | CPU-s |
|---|---|---|---|
| thermo | trim | 60 | 7120.1 |
| thermo | top | 3 | 1544.1 |
| thermo | startup | 3 | 1431.8 |
| thermo | supply | 3 | 131.7 |
| thermo | loop | 3 | 39.0 |
| thermo | current | 1 | 30.6 |
| thermo | logic | 1 | 3.0 |
| core | offset | 60 | 265.8 |

The benches used 10566 CPU-s. The longest run was the top bench at the fast corner, 615 CPU-s, above 10 minutes (593 and 663 CPU-s in the two earlier runs). signoff starts the runs in the order of the specification's rows, so the top and startup runs start after the 60 trim samples and set the end. `signoff/pending` keeps this as ci_time.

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
| Python 3.11 with NumPy and pytest | the trim, conversion and measurement code in `thermo/` and the bench scripts |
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

## Files

| folder | content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `layout/` | the layout script of ptat_core, its extraction set-up, the rules script and the netlist writer |
| `bench/` | ngspice decks, one per row, and the bench scripts |
| `rtl/` | the counter, the test-mode logic and their top in SystemVerilog |
| `flow/` | the flow's configuration and constraints for the sensor logic |
| `thermo/` | frequency extraction, trim computation, count-to-temperature conversion, the model and tone recovery |
| `scripts/` | the conversion sweep and fit, the crossings, the datasheet plots, the layout picture and the CPU time report |
| `tests/` | pytest cases and the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table and the design failures |
