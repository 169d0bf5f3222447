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

## Results

Every figure below comes from the schematic (transistor level, estimated wire loads) at the corner named, in the run named, on the cells of this commit. Nothing is drawn or extracted yet. The CI run of the commit (`.ci/run`) repeats each of them at every corner of the specification. It prints the rows that are not met, and you find every row's figure in `build/signoff/thermo/report.json` and in each run's log under `build/signoff/thermo/spec`.

| row | limit | figure | corner | run |
|---|---|---|---|---|
| count_centre | 490 to 510 counts | 497 counts | tt | `make sim` (`signoff sim signoff/thermo.toml top --corner tt`) |
| count_agreement | at most 1 count | 0 counts | tt | the same run |
| supply_shift | at most 1 °C | 0.50 °C, 0.98 °C, 0.14 °C | tt, slow, fast | `signoff sim signoff/thermo.toml supply --corner CORNER` |
| ramp_settling | at most 1 % | 0.027 %, 0.035 %, 0.0093 % | tt, slow, fast | `signoff sim signoff/thermo.toml startup --corner CORNER` |
| loop_phase_margin | at least 50° | 62.6°, 67.4°, 57.4° | tt, slow, fast | `signoff sim signoff/thermo.toml loop --corner CORNER` |
| supply_current | at most 40 µA | 33.7 µA | tt | `signoff sim signoff/thermo.toml current --corner tt` |
| error_after_trim | at most 2.5 °C | 3.06 °C, 2.85 °C, 3.68 °C (not met, 19 of 20 samples gave a value at fast) | tt, slow, fast | trim bench, 20 samples a corner, in the CI run of commit 16f0ef9 |
| error_after_trim_stretch | stretch goal, at most 1.5 °C | the same figures (not met) | tt, slow, fast | the same run |
| cold_start_yield | at least 0.95 | 18 of 20 samples, 0.90 (not met) | slow | the same run |
| logic_bench | 0 failures | 0 | none | `signoff sim signoff/thermo.toml logic` |
| logic_reset | 0 unknown outputs | 0 | none | the same run |

Rows that are not met, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`.

## Tools

You need the tools below on your PATH. `.ci/run` installs the Python packages and the system packages that are not part of the machine's tool set.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off; only its verdict SIGNOFF PASS is signed off |
| ngspice 45 | every analog bench |
| Icarus Verilog 13 | the counter's testbench and its co-simulation in ngspice (d_cosim) |
| Yosys | synthesis check of the counter |
| Python 3.11 with NumPy and pytest | the trim, conversion and measurement code in `thermo/` and the bench scripts |
| IHP SG13G2 PDK in `$PDK_ROOT` | device models and the standard cell that loads the buffer |

`signoff` is a tool that the project needs, and it is not part of the project. Its last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends with SIGNOFF OPEN.

## Use

Run the whole sensor at the typical corner, and print its count and the temperature that it reads:

```
make sim
```

Run every test and the sign-off. This is the project's test command, and `.ci/run` calls it:

```
make check
```

`make check` builds the counter for co-simulation, runs pytest and the counter's testbench, runs `signoff run` on every configuration in `signoff/`, and prints the CPU time of each bench.

While you design, run one bench at one corner, for example:

```
signoff sim signoff/thermo.toml loop --corner slow
```

## Files

| folder | content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `bench/` | ngspice decks, one per row, and the bench scripts |
| `rtl/` | the counter in SystemVerilog |
| `thermo/` | frequency extraction, trim computation and count-to-temperature conversion |
| `scripts/` | the conversion sweep and fit, and the CPU time report |
| `tests/` | pytest cases and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures |
