"""Model block runs."""

import math
from pathlib import Path

import numpy as np

from thermo.frequency import FrequencyError, crossing_times

# Slope fit over the middle half of the ramp, clear of the switch steps at both ends
RAMP_FIT = (0.25, 0.75)

# Time steps of every block run
TIME_STEP = "0.1n"
MAX_STEP = "0.2n"

# System-clock cycle, the unit of the dither leg's pulse
SYSTEM_CYCLE_S = 1.0 / 12.288e6

BENCH_LEGS = """* charging leg from the bench, a PMOS mirror of the core's oscillator-leg size
* Its cascode has the size and drain of the core's, with its gate held where the core's
* follower puts it, so that iosc sees the drain that it sees in the sensor.
IREFLEG legref 0 {{leg_current}}
XLEGD legref legref vdd vdd sg13_lv_pmos w=64u l=16u ng=8 as=21.8p ad=21.8p ps=133u pd=133u
XLEG legdrain legref vdd vdd sg13_lv_pmos w=64u l=16u ng=8 as=21.8p ad=21.8p ps=133u pd=133u
* steady the reference diodes, which only set the bench's currents
CLEGREF legref vdd 1p
XLEGC iosc_probe follow legdrain vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
VFOLLOW followsrc 0 {{follow_v}}
RFOLLOW followsrc follow 10k
VIOSC iosc_probe iosc 0
CWI iosc 0 10f

* comparator bias leg from the bench, a PMOS mirror of the core's bias-leg size
IREFBIAS biasref 0 {{bias_current}}
XBIASD biasref biasref vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u
XBIAS ibias biasref vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u
CBIASREF biasref vdd 1p
CWB ibias 0 10f

* supply, threshold and ready line, each through its source resistance
VSUP supply 0 {{vdd}}
RSUP supply vdd 2
VREFS refsrc 0 {{vref}}
RREF refsrc vref 10k
VRDY rdysrc 0 {{vdd}}
RRDY rdysrc rdy 1k

* dither line, held or toggled once a system-clock cycle, through its driver's resistance
VPULSE pulse 0 PULSE(0 1 20n 100p 100p {half_cycle} {cycle})
BDITH dithsrc 0 V={{vdd*(dith_level + dith_toggle*v(pulse))}}
RDITH dithsrc dith 1k
"""

DELAY_DECK = """Model block run, the oscillator on a bench current
.include "{header}"
.include "{netlist}"
.include "{relax_osc}"
{standard_cells}
.param celsius=27 leg_current=4u bias_current=2u follow_v=0.7 dith_level=0 dith_toggle=0

{legs}
* oscillator with the buffer and one standard-cell input as its load
XOSC iosc ibias vref rdy dith clk vdd 0 relax_osc
XBUF clk clk_out vdd 0 osc_buffer
XLOAD load_out clk_out vdd 0 sg13g2_buf_1
CWL clk_out 0 20f

.ic v(xosc.q)={{vdd}} v(xosc.qb)=0 v(xosc.ramp1)=0 v(xosc.ramp2)=0
.end
"""

RAMP_DECK = """Model block run, the ramps on a bench clock
.include "{header}"
.include "{netlist}"
{standard_cells}
.param celsius=27 leg_current=4u bias_current=2u follow_v=0.7 dith_level=0 dith_toggle=0 clock_half=40n

{legs}
* bias diode and vref decoupling of relax_osc, the same devices
XMB0 ibias ibias 0 0 sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
XCB ibias 0 cap_cmim w=18u l=18u
XCV vref 0 cap_cmim w=30u l=30u

* latch set and reset from the bench clock, through a driver's resistance
* Short pulses stand in for the comparator outputs, so q and qb keep the latch's own edges.
* q starts high, so C2 charges first.
VSET setsrc 0 PULSE(0 {{vdd}} {{2*clock_half}} 100p 100p 3n {{2*clock_half}})
VRESET resetsrc 0 PULSE(0 {{vdd}} {{clock_half}} 100p 100p 3n {{2*clock_half}})
RSET setsrc set 1k
RRESET resetsrc reset 1k
XLATCH set reset q qb vdd 0 osc_latch
CWQ q 0 2f
CWQB qb 0 2f

* ramps and steering
XRAMP iosc ibias vref rdy q qb dith ramp1 ramp2 vdd 0 osc_ramp

* comparators on the ramps, loaded by a latch that drives nothing
XA1 ramp1 vref above1 ibias vdd 0 osc_comparator
XA2 ramp2 vref above2 ibias vdd 0 osc_comparator
XLOADLATCH above1 above2 spare_q spare_qb vdd 0 osc_latch

.ic v(ramp1)=0 v(ramp2)=0 v(q)={{vdd}} v(qb)=0
.end
"""

DELAY_SAVED = ("v(clk_out)", "v(xosc.ramp1)", "v(xosc.ramp2)", "v(xosc.xramp.steer1)",
               "v(xosc.xramp.steer2)", "v(vref)", "i(viosc)")
RAMP_SAVED = ("v(ramp1)", "v(ramp2)", "v(xramp.steer1)", "v(xramp.steer2)", "v(vref)",
              "i(viosc)")


class BlockError(RuntimeError):
    """Raised when a block run gives no figure."""


def standard_cells_line(header, pdk_root, cells_file):
    if "sg13g2_stdcell" in Path(header).read_text(errors="replace"):
        return ""
    return f'.include "{Path(pdk_root) / cells_file}"\n'


def legs_text():
    return BENCH_LEGS.format(half_cycle=f"{SYSTEM_CYCLE_S / 2 - 100e-12:.6e}",
                             cycle=f"{SYSTEM_CYCLE_S:.6e}")


def write_delay_deck(path, header, netlist, relax_osc, standard_cells):
    Path(path).write_text(DELAY_DECK.format(header=header, netlist=netlist, relax_osc=relax_osc,
                                            standard_cells=standard_cells, legs=legs_text()))


def write_ramp_deck(path, header, netlist, standard_cells):
    Path(path).write_text(RAMP_DECK.format(header=header, netlist=netlist,
                                           standard_cells=standard_cells, legs=legs_text()))


def crossings_after(time, voltage, threshold, edge, start):
    found = crossing_times(time, voltage, threshold, edge)
    return found[found > start]


def measure_charge(time, ramp, steer, other, vref, current, supply_v, start):
    """Measure the last complete charge of one ramp after start.

    The ramp charges while its steering line is high. A line fitted over the middle half of
    the threshold gives the slope, and its value when the steering line rises through half
    the supply is V_start. V_fire is the line's value when the ramp crosses vref, the threshold
    that a straight ramp would need, so that it holds the comparator's load on the ramp and the
    kick on vref. The delay runs from that crossing to the rise of the other steering line,
    when there is one.
    """
    half = supply_v / 2.0
    ons = crossings_after(time, steer, half, "rising", start)
    offs = crossings_after(time, steer, half, "falling", start)
    charges = [(on, off) for on in ons for off in offs[offs > on][:1]]
    if not charges:
        raise FrequencyError("no complete ramp charge after the start")

    # Keep the charges after which the other ramp starts within the record
    # A record can end between one steering line's fall and the other's rise.
    if other is not None:
        charges = [(on, off) for on, off in charges
                   if crossings_after(time, other, half, "rising", on).size]
        if not charges:
            raise FrequencyError("the other ramp does not start after any complete charge")
    on, off = charges[-1]
    inside = (time > on) & (time < off)

    # Fit the middle half
    threshold = float(np.interp(off, time, vref))
    fit = inside & (ramp > RAMP_FIT[0] * threshold) & (ramp < RAMP_FIT[1] * threshold)
    if np.count_nonzero(fit) < 5:
        raise FrequencyError(f"only {np.count_nonzero(fit)} samples on the ramp's middle half")
    slope, intercept = np.polyfit(time[fit], ramp[fit], 1)
    span = time[fit]
    mean_current = np.trapezoid(current[fit], span) / (span[-1] - span[0])

    # Find the crossing of vref
    crossed = crossing_times(time[inside], ramp[inside] - vref[inside], 0.0, "rising")
    if crossed.size != 1:
        raise FrequencyError(f"the ramp crosses vref {crossed.size} times in one charge")
    result = {"slope": float(slope), "current": float(mean_current),
              "start_v": float(intercept + slope * on),
              "fire_v": float(intercept + slope * crossed[0]),
              "vref_v": float(np.interp(crossed[0], time, vref)),
              "on": float(on), "cross": float(crossed[0]), "delay": math.nan}

    # Time the other ramp's start
    if other is not None:
        next_on = crossings_after(time, other, half, "rising", crossed[0])
        if next_on.size == 0:
            raise FrequencyError("the other ramp does not start after the crossing")
        result["delay"] = float(next_on[0] - crossed[0])
    return result


def mean_of(charges, name):
    return float(np.mean([charge[name] for charge in charges]))


def period_current(time, steer, current, supply_v, start):
    """Return the mean current over the last whole period after start, from one steering rise
    to the next, the current that a DC source delivers to the ramps."""
    rises = crossings_after(time, steer, supply_v / 2.0, "rising", start)
    if rises.size < 2:
        raise FrequencyError(f"{rises.size} steering rises after the start, and 2 are needed")
    span = (time >= rises[-2]) & (time <= rises[-1])
    return float(np.trapezoid(current[span], time[span]) / (rises[-1] - rises[-2]))
