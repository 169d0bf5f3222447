# pepper-thermo temperature-to-frequency sensor

pepper-thermo is an on-die temperature sensor for class-D audio amplifier chips in IHP SG13G2. It sits beside the amplifier's current-sense shunt and reports the shunt's temperature 48000 times a second, so that the chip's DSP can cancel the third-harmonic distortion that the shunt's self-heating adds. A 1:24 array of npn13G2 units sets a PTAT current, a relaxation oscillator turns it into about 12 MHz at 27 °C, and a counter in the digital core counts both oscillator edges in windows of 256 system clock cycles.

Every figure in this datasheet comes from the CI run named in its table or plot. The PTAT core is simulated as extracted from its layout. The oscillator, the buffer and the logic are schematics with estimated wire loads.

## Features

- Temperature error after a one-point trim at 27 °C within ±1.90 °C from -20 to 125 °C and 1.08 to 1.32 V, worst of 60 mismatch samples over three corners
- 48 kS/s count of about 500 half-periods a window, with the oscillator's phase carried across windows
- 0.32 °C rms tones at 400 Hz and 12 kHz recovered within 3.81 % and 2.11° from 200 ms of counts, with a subtractive dither whose number goes out with each count
- 8-bit trim of the PTAT resistor over ±20 %, stored in fuses and reloaded after every reset
- Serial test port with a window of 8192 tester clock periods and a raw 20-bit count
- 36.7 µA from 1.2 V at 27 °C
- Starts by itself, and returns to its operating point after losing its current with the supply up, from -20 to 125 °C
- Core area 78614 µm²

## Block diagram

```
            vdd
             |
   +---------+-------------------------------------------+
   |  PMOS mirror: core pair, oscillator leg, bias legs  |
   +--+-----------+-------------------+-----------+------+
      |a          |b                  |iosc       |ibias
   [Q1 x1]    [24 units]        +-----+-----------+------+     +--------+     +--------------+
      |           |             | relax_osc              |---->| buffer |---->| thermo_logic |--> count, valid
     vss      [trimmed rppd     | C1, C2, steering pair, |     +--------+     |              |--> dither[7:0]
               ladder, 8 bits]  | 2 comparators, latch,  |<-- dith -----------|              |--> tdo
                  |             | vref 0.4 V, dither leg |                    |              |--> trim[7:0]
                 vss            +------------------------+                    +--------------+
   op-amp: + on b, - on a, output drives the PMOS gate line                       ^ sys_clk, tck, tdi,
                                                                                  test_mode, rst_n,
                                                                                  dither_en,
                                                                                  stored_code[7:0]
```

## Pins

The analog part, thermo_top:

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| vref | input | 0.4 V threshold from the chip's reference, through at most 10 kΩ |
| trim7 to trim0 | input | resistor code from thermo_logic, most significant bit first |
| dith | input | dither leg from thermo_logic, high for the first d[n] system clock cycles of window n |
| clk_out | output | oscillator clock, rail to rail, drives one standard-cell input |

The digital part, thermo_logic:

| pin | direction | width | clock | description |
|---|---|---|---|---|
| osc_clk | input | 1 | | clk_out of the analog part |
| sys_clk | input | 1 | | 12.288 MHz system clock |
| tck | input | 1 | | tester clock, 0.47 to 12.288 MHz |
| rst_n | input | 1 | asynchronous | asserted at once, released on each clock |
| test_mode | input | 1 | asynchronous | starts a test frame at its rise, and holds the dither numbers at 127 and 128 |
| dither_en | input | 1 | asynchronous | dither numbers from the LFSR (1), or 127 and 128 in turn (0) |
| tdi | input | 1 | tck | trim code and load enable |
| stored_code | input | 8 | static | trim code from the fuses |
| count | output | 11 | sys_clk | half-periods of the last window, at most 2047 |
| valid | output | 1 | sys_clk | one-cycle strobe for each new count |
| dither | output | 8 | sys_clk | dither number d[n] of the window on count, loaded with it |
| dith | output | 1 | sys_clk | drives the analog part's dith |
| tdo | output | 1 | tck | window flag, raw count and code |
| trim | output | 8 | sys_clk | resistor code, 128 in reset |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 125 | °C |
| vref | | 0.4 | | V |
| sys_clk | | 12.288 | | MHz |
| tck | 0.47 | | 12.288 | MHz |
| osc_clk, as constrained in the flow | | | 30 | MHz |

## Electrical characteristics

The table gives every row of the specification from the CI run of commit 5c3ee83 (`.ci/run` on a clean clone). A row with samples gives the worst of 20 mismatch samples at each corner. The corners are tt (typical, 1.2 V, 27 °C), slow (ss with worst-case resistor, capacitor and HBT, 1.08 V, -20 °C) and fast (ff with best-case passives, 1.32 V, 125 °C). "Transistors" means the whole circuit with the PTAT core extracted from its layout.

| parameter | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| error after trim, -20 to 125 °C, 1.08 to 1.32 V, worst of 20 samples | ±2.5 °C | 1.03 °C | 1.90 °C | 1.70 °C | transistors |
| the same, stretch goal | ±1.5 °C | met | not met (4 of 20) | not met (1 of 20) | transistors |
| cold start yield at 1.08 V and -20 °C, 20 samples | at least 0.95 | | 1.00 (20 of 20) | | transistors |
| frequency shift from 1.08 to 1.32 V at 27 °C | at most 1 °C | 0.053 °C | 0.132 °C | 0.055 °C | transistors |
| frequency error 40 µs after a 10 µs supply ramp | at most 1 % | 0.0071 % | 0.00039 % | 0.136 % | transistors |
| PTAT loop phase margin, worst of codes 0, 128, 255 | at least 50° | 67.4° | 73.5° | 60.5° | transistors |
| supply current at 1.2 V and 27 °C | at most 40 µA | 36.7 µA | | | transistors |
| count at 27 °C and code 128 | 490 to 510 | 500 | | | transistors and counter |
| counter count against half-periods in the same window | at most 1 | 0 | 0 | 0 | transistors and counter |
| model against transistors, as temperature | at most 0.5 °C | 0.27 °C | 0.22 °C | 0.45 °C | model |
| 0.32 °C rms tone at 400 Hz and 12 kHz, amplitude error, whole sweep | at most 5 % | 3.59 % | 3.81 % | 3.55 % | model |
| the same tones, phase error | at most 3° | 2.11° | 2.02° | 2.09° | model |
| op-amp offset sigma, 20 samples | at most 0.35 mV | 0.331 mV | 0.328 mV | 0.342 mV | extracted core |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus |
| flow violations, setup slack, hold slack | 0, at least 0 ns, at least 0 ns | 0, 28.157 ns, 0.103 ns | | | stock flow at the slow and fast Liberty corners |

The top bench's runs with `signoff sim` of commit 445742f, whose fast clock stops after the discarded window, count 501 at 27 °C and code 128, with a count error of 0 at every corner.

The core takes 78614 µm², with no DRC error and an LVS match. The sensor logic takes 57219 µm² of standard cells (3313 cells).

## Normal operation

After every reset the trim register holds the middle code 128 and then loads stored_code on the third system clock edge after release. The counter discards its first window after release and every window in which the trim code changed, so valid first rises two windows (41.7 µs) after release, at the stored code. Each valid count is the number of oscillator half-periods in the last 256 system clock cycles. No half-period is lost or counted twice between windows.

Each count comes with its dither number d[n] on the dither output. The oscillator ran a step s faster for each of the first d[n] system clock cycles of the window, so the count holds d[n]·s extra half-periods. For the tone that cancels HD3, fit the record as a mean, s·d[n], a term for windows with d[n] > 0, and the tone, together by least squares (`thermo.tone.demodulate_dithered`), and divide by the window's response. The step is 1/100 to 1/220 of a half-period. The mean number is 127.5 in every mode, so the trim read and the reading see the same mean frequency.

The DSP turns a count N into temperature with the fixed second-order conversion in N / N_verify, where N_verify is the verify count stored at trim. The conversion was fitted once at the typical corner and is used unchanged at every corner and sample.

## Start-up

The core starts by itself when the supply rises. rdy, which presets the oscillator while it is low, rises once the core current passes the start-up's trip, a tenth of its running value or less. If the core loses its current while the supply stays up, for example in a fast fall of the supply, the op-amp's second stage holds the core at a floor of a fifth to a half of its running current, and the loop climbs back to its operating point without a new kick. The trip and the floor come from DC sweeps of the gate line over process, temperature and supply, run outside the project while the start-up was designed.

The table gives the worst supply-current error of the core over the last fifth of each run against its running point, from the CI run of commit 5c3ee83, on the extracted core with its loads in the sensor. The zero-current state is reached by lifting the gate line to vdd for 200 µs, and each run lasts at least 500 µs after its start. rdy was above 0.9 of vdd over the last fifth of every run.

| start | condition | tt | slow | fast |
|---|---|---|---|---|
| zero-current state, and every node at 0 V | -20 °C, 1.08 and 1.32 V | 0.00019 % | 0.00014 % | 0.00023 % |
| the same | the corner's own temperature and supply | 0.000054 % | 0.00014 % | 0.0018 % |
| supply falling from 1.32 to 1.08 V in 100 ns | -20 °C | 0.00019 % | 0.00014 % | 0.00023 % |
| the same | the corner's own temperature | 0.000055 % | 0.00014 % | 0.000076 % |

## Trim procedure

You trim each part once, in test mode, at a known chuck temperature near 27 °C.

1. Raise test_mode and shift the middle code 128 with its load enable into the first window.
2. Read the raw count of a window at code 128 (about 16000 half-periods).
3. Compute the code from f ∝ 1/R with the project's `thermo.trim.trim_code`, and shift it in with its load enable.
4. Skip the window that the load starts, and read the next window as the verify count.
5. Store the code and the verify count in the fuses.

The trim bench runs this procedure on transistors at every corner and on 20 mismatch samples each.

## Test mode

The tester port counts both oscillator edges in windows of 8192 tck periods. Raise test_mode at least two tck periods after reset release, before a rising edge of tck. The frame begins on the third rising edge after that, and its windows follow each other without a gap. In period p of a window, drive the tdi bit of position p before the rising edge that ends the period, and sample tdo on the same edge.

| position | tdi | tdo |
|---|---|---|
| 0 | trim code bit 7 | valid flag of the last window (1 valid, 0 discarded) |
| 1 to 7 | code bits 6 to 0 | count bits 19 to 13 |
| 8 | load enable | count bit 12 |
| 9 to 20 | ignored | count bits 11 to 0 |
| 21 to 28 | ignored | trim code bits 7 to 0 that held through the last window |
| 29 to 8191 | ignored | 0 |

The count is the raw 20-bit sum over the window, saturating at 2^20 - 1. A tck of at least 0.47 MHz keeps a 30 MHz oscillator below that. With load enable set, the code is loaded at the end of the window. The trim register takes it within three system clock cycles, and the counter discards the system window in which it lands. The tester port discards the first window of every frame, the window that a load starts, and any window during which a load is still pending.

## Error budget

The model bench breaks the error after trim into lines at each corner, as the reading error at -20 and 125 °C after the trim at 27 °C, from the block runs of that corner. The offset line takes the specification's sigma as the worst of 20 samples, the mirror and ladder lines the plan's allowances, and the other lines come from the bench's own runs. The corner line is the model read through the fixed conversion, which holds the corner's delay, capacitor and resistor shape. The table gives the larger end of each line from the CI run of commit 5c3ee83.

| line | kind | tt | slow | fast |
|---|---|---|---|---|
| op-amp offset, 2 × 0.35 mV | random | 0.84 °C | 0.84 °C | 0.85 °C |
| mirror and unit mismatch, 0.05 % at 27 °C | random | 0.05 °C | 0.05 °C | 0.05 °C |
| trim switches, 0.05 % of R at 125 °C | corner | 0.20 °C | 0.20 °C | 0.20 °C |
| leakage of the ramp's off discharge switch | systematic | 0.01 °C | 0.00 °C | 0.06 °C |
| mean dither leg | systematic | 0.07 °C | 0.06 °C | 0.09 °C |
| corner shape through the fixed conversion | corner | 0.51 °C | 1.11 °C | 0.65 °C |
| supply ends at 27 °C, from the block runs | corner | 0.49 °C | 0.39 °C | 0.65 °C |
| total, systematic lines added and random lines in root-sum-square | | 2.13 °C | 2.59 °C | 2.51 °C |

The model's supply line differs from the supply bench's figures on transistors (low end -0.08, -0.14 and -0.07 °C), because the ramp bench's C moves with the supply and from sample to sample, and the error after trim on transistors stays within 1.90 °C at every corner.

## Typical curves

![Frequency against temperature](frequency_vs_temperature.png)

![Error after trim](error_after_trim.png)

![Supply and start-up](supply_and_startup.png)

![Loop gain](loop_gain.png)

![Recovered tones](tones.png)

![Layout of the PTAT core](ptat_core_layout.png)

## Deviations from the specification

| specification | this design | reason |
|---|---|---|
| resistor of rppd in series with rsil, sized so that their coefficients cancel | rppd alone | Both materials have positive coefficients in this kit (+152 and +3115 ppm/K in `make resistors`), so no series mix cancels them. The fixed conversion removes rppd's coefficient. |
| stretch row, ±1.5 °C | 1.90 °C worst, 4 of 20 samples at the slow corner and 1 of 20 at the fast corner above 1.5 °C | At 1.08 V and 125 °C the oscillator leg loses part of its current against 1.32 V, since the steering pair holds iosc above node a and the leg's drain follows it. |
| tone design target of 0.3 % rms at 400 Hz | 0.30 % at tt and 0.36 % at fast, at 125 °C with the jitter estimate | The jitter estimate, flicker included, is largest at 125 °C. The worst case of 4 % and 2.4° and the 12 kHz rms are met, as are the specification's 5 % and 3°. |
| the oscillator, buffer and logic drawn | schematics with estimated wire loads | Only the PTAT core is drawn and extracted. |

Every unmet figure also stands in `signoff/pending` with its reason.
