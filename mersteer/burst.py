"""Command of the burst bench: power-down, wake-up and the 64-code pattern on the whole macro"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import edges, fit, model, settling, spice
from .pattern import Schedule
from .records import RecordError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_A = 502e-6
PHASE_GAP_NS = 0.1
PHASE_EDGE_NS = 0.05
DATA_EDGE_NS = 0.1
VECTORS = ["v(ready)", "i(vmp)", "i(vmn)", "i(vsa)", "i(vsd)"]
RECORD_MARGIN_NS = 0.5
STEP_PS = 40
LARGEST_STEP_PS = 80
TRUNCATION_TOLERANCE = 14


def phase_source(name, first_ns, period_ns, inverted=False):
    """A phase through 50 ohm with tanh edges, rising at first_ns and falling T/3 less the gap later.

    Smooth edges set no breakpoints, so ngspice does not cut its step at each of the 12 corners a
    period that pulse() sources would give.
    """
    width = period_ns / 3 - PHASE_GAP_NS
    lines = edges.periodic(name, f"{name}_s", first_ns, width, period_ns, PHASE_EDGE_NS, inverted)
    return "\n".join(lines + [f"r{name} {name}_s {name} 50"])


def data_source(name, levels, times_ns, edge_ns=DATA_EDGE_NS):
    """A 50 ohm source that moves between logic levels, each change a tanh edge centred on its time."""
    lines = edges.steps(name, f"{name}_s", [bool(level) for level in levels], times_ns, edge_ns)
    return "\n".join(lines + [f"r{name} {name}_s {name} 50"])


def held_source(name, level):
    """A 50 ohm source held at a logic level."""
    return f"v{name} {name}_s 0 {'{vdd}' if level else 0}\nr{name} {name}_s {name} 50"


def stimulus(schedule, held=False):
    """The bench around the macro: supplies, reference, phases, en, data and output loads.

    held gives every logic source its level at time zero, for the operating point.
    """
    period = schedule.period_ns
    first = schedule.start_ns
    lines = ["vsa vdda 0 {vdd}", "vsd vddd 0 {vdd}",
             "* Reference with its source impedance",
             f"iref 0 iref {REFERENCE_A}", "rref iref 0 100k", "cref iref 0 1p",
             "* Phases restart with en; ph3 rises first"]
    for index, offset in ((1, 1 / 3), (2, 2 / 3), (3, 0)):
        for name, inverted in ((f"ph{index}", False), (f"ph{index}b", True)):
            lines.append(held_source(name, inverted) if held else phase_source(name, first + offset * period, period, inverted))
    lines.append("* Enable just after the first ph3 rise")
    lines.append(held_source("en", 0) if held else data_source("en", [0, 1], [schedule.en_ns]))
    codes = schedule.codes()
    launches = [schedule.launch_ns(index) for index in range(1, len(codes))]
    lines.append("* Data launched on the rise of ph3")
    for bit in range(8):
        levels = [code >> bit & 1 for code in codes]
        lines.append(held_source(f"d{bit}", levels[0]) if held else data_source(f"d{bit}", levels, launches))
    lines.append("* Output loads: pad, bond wire, 50 ohm with board capacitance to vdda")
    for side in ("p", "n"):
        lines += [f"cpad{side} out{side} 0 0.5p", f"lbond{side} out{side} out{side}_b 1n",
                  f"rload{side} out{side}_b out{side}_r 50", f"vm{side} vdda out{side}_r 0", f"cboard{side} out{side}_b vdda 0.5p"]
    pins = "vdda vddd 0 0 iref en ph1 ph2 ph3 ph1b ph2b ph3b " + " ".join(f"d{bit}" for bit in range(7, -1, -1)) + " ready outp outn"
    lines += ["* Macro", f"xdut {pins} mersteer"]
    return lines


def end_ns(schedule):
    """End of the run, just past the last settled sample."""
    return settling.sample_ns(schedule, len(schedule.codes()) - 1) + RECORD_MARGIN_NS


def includes(header, netlist):
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/netlist/mersteer.spice"']


def op_deck(schedule, header, netlist):
    """The operating point of the bench with every logic source held at its starting level."""
    lines = ["* mersteer burst operating point", *includes(header, netlist), *stimulus(schedule, held=True)]
    lines += [".control", "save all", "set filetype=ascii", "op", "write burst_op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(schedule, header, netlist, start=None):
    stop = end_ns(schedule)
    lines = ["* mersteer burst", *includes(header, netlist)]
    lines += stimulus(schedule)

    # Start Newton from the operating point of the held sources
    # With the tanh sources plain Newton does not converge on the powered-down latches, and gmin
    # and source stepping took 3,493 iterations (44 s at tt) and left the drivers' latches near
    # mid-rail. From these node voltages it converges in 7 iterations to the held sources' point.
    if start:
        values = [f"v({node})={value:.6g}" for node, value in sorted(start.items()) if not node.startswith("i(")]
        lines += [".nodeset " + " ".join(values[index:index + 8]) for index in range(0, len(values), 8)]

    # Bound the step to 80 ps rather than the 40 ps print step. Against a 40 ps bound it saves
    # 16 % of the CPU at tt and reads the wake-up 0.39 ns later, because the overshoot just after
    # the release peaks at the 0.5 LSB band. A 160 ps bound moved the wake-up by 2.9 ns. The run
    # stops half a nanosecond after the last sample, because nothing is read later.
    # Loosen the truncation tolerance from 7 to 14. At 7 about one step in five was rejected and
    # taken again shorter. The settled samples fall where the 80 ps bound sets the step, and no
    # figure moved by more than 0.0011 LSB, 0.09 ns or 0.14 %.
    lines += [f".option trtol={TRUNCATION_TOLERANCE}", ".save " + " ".join(VECTORS), ".control",
              f"tran {STEP_PS}p {stop:.3f}n 0 {LARGEST_STEP_PS}p", f"wrdata burst.dat {' '.join(VECTORS)}",
              "rusage traniter accept rejected", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def power_mw(time_ns, supply_a, analog_a, vdd, start_ns, stop_ns):
    """Average power of both supplies over a window, the reference counted at vdda."""
    window = (time_ns >= start_ns) & (time_ns <= stop_ns)
    if window.sum() < 2:
        raise RecordError("the power window holds no points")
    span = time_ns[window][-1] - time_ns[window][0]
    drawn = -(np.trapezoid(supply_a[window], time_ns[window]) + np.trapezoid(analog_a[window], time_ns[window])) / span
    return (drawn + REFERENCE_A) * vdd * 1e3


def simulate(schedule, folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"burst: operating point in {folder}", flush=True)
    cpu = spice.run(folder, op_deck(schedule, header, netlist), "burst_op")
    start = fit.read_operating_point(folder / "burst_op.raw")
    print(f"burst: simulating {end_ns(schedule):.1f} ns from {len(start)} node voltages", flush=True)
    return cpu + spice.run(folder, deck(schedule, header, netlist, start), "burst")


def measure(folder, schedule, vdd):
    time, (ready, outp, outn, analog, digital) = read_wrdata(folder / "burst.dat", len(VECTORS))
    time_ns = time * 1e9
    keep = np.concatenate([[True], np.diff(time_ns) > 0])
    time_ns, ready, outp, outn, analog, digital = (array[keep] for array in (time_ns, ready, outp, outn, analog, digital))
    burst = settling.Burst(time_ns, outp, outn, ready, vdd)
    result = settling.analyse(burst, schedule)
    pattern = schedule.spans()["pattern"]
    start = settling.sample_ns(schedule, pattern[0]) - schedule.period_ns
    power = power_mw(time_ns, digital, analog, vdd, start, settling.sample_ns(schedule, pattern[-1]))
    return result, power, burst


def whole_periods(schedule, wave, burst, lsb_a):
    """Model against transistors at every written point of the pattern's periods, in LSB."""
    pattern = schedule.spans()["pattern"]
    start = settling.sample_ns(schedule, pattern[0]) - schedule.period_ns
    stop = settling.sample_ns(schedule, pattern[-1])
    inside = (wave.time_ns > start) & (wave.time_ns <= stop + 1e-6)
    if inside.sum() < len(pattern):
        raise RecordError("the model output does not cover the pattern")
    model_a = (wave.outp - wave.outn)[inside]
    return (model_a - burst.differential(wave.time_ns[inside])) / lsb_a


def model_errors(folder, schedule, result, burst, params=None):
    """Model against transistors at the settled samples of the pattern and over its whole periods, in LSB of the transistor record."""
    work = folder / "model"
    if params is None:
        header = os.environ.get("SIGNOFF_HEADER", str(folder / "header.spice"))
        netlist = os.environ.get("SIGNOFF_NETLIST", str(folder / "cells.spice"))
        params, _, _, cpu = fit.run(work, header, netlist)
        print(f"fit_cpu_s = {cpu:.1f}")
    period = schedule.period_ns
    points = 8
    offset = (settling.SAMPLE_AFTER_PERIODS * period - settling.SAMPLE_EARLY_NS) % (period / points)
    print(f"burst: model run of {len(schedule.codes())} codes", flush=True)
    wave, cpu = model.run(work, schedule.codes(), params, period_ns=period, start_ns=schedule.start_ns, en_ns=schedule.en_ns,
                          points=points, offset_ns=offset)
    print(f"model_cpu_s = {cpu:.1f}")
    pattern = np.array(schedule.spans()["pattern"])
    index = wave.at([settling.sample_ns(schedule, sample) for sample in pattern])
    settled = ((wave.outp - wave.outn)[index] - result.samples[pattern]) / result.lsb_a
    return settled, whole_periods(schedule, wave, burst, result.lsb_a)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="analyse an existing run folder instead of simulating")
    parser.add_argument("--params", help="model parameter file to use in place of the fit's block runs")
    args = parser.parse_args(argv)
    schedule = Schedule()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        if args.record:
            folder = Path(args.record)
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            cpu = simulate(schedule, folder)
            print(f"cpu_s = {cpu:.1f}")
        result, power, burst = measure(folder, schedule, vdd)
        errors, periods = model_errors(folder, schedule, result, burst, args.params)
    except (RecordError, KeyError, fit.FitError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for reason in result.reasons[:20]:
        print(f"burst: {reason}")
    print(f"code_errors = {result.code_errors}")
    print(f"settle_lsb = {result.settle_lsb:.4f}")
    print(f"t_wake_ns = {result.t_wake_ns:.3f}")
    print(f"power_mw = {power:.3f}")
    print(f"lsb_ua = {result.lsb_a / 2 * 1e6:.4f}")
    print(f"model_rms_lsb = {np.sqrt(np.mean(errors ** 2)):.4f}")
    print(f"model_max_lsb = {np.max(np.abs(errors)):.4f}")
    print(f"model_periods_rms_lsb = {np.sqrt(np.mean(periods ** 2)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
