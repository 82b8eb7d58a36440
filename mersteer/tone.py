"""Command of the tone bench: the model's dynamics against the transistors on a short coherent tone"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import fit, model, spice
from .fit import CELLS, cell_on
from .pattern import MID, Schedule
from .records import RecordError, read_wrdata
from .sfdr import PREROLL, tone_codes
from .spectrum import one_sided_power

PERIODS = 64
CYCLES = 9

# Both residues below this count as equal
FLOOR_DBC = -75.0

# Fewest samples a period may hold for its average
MIN_POINTS = 32

# Model points a period; the grid falls on every latch edge
POINTS = 128
PHASE_GAP_NS = 0.1


def finite_column(values, name):
    """A 1-D array of finite floats, or RecordError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"{name} is not a column of numbers") from None
    if array.ndim != 1 or len(array) == 0:
        raise RecordError(f"{name} must be one non-empty column, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise RecordError(f"{name} holds a value that is not finite")
    return array


def period_averages(time_ns, current, edges_ns, periods=PERIODS, min_points=MIN_POINTS):
    """Mean current over each period, from one latch edge to the next.

    time_ns and current are the samples of the differential output current (ns and A), with time
    rising; repeated instants, such as ngspice writes at a breakpoint, are taken as a jump.
    edges_ns holds the periods + 1 latch edges that bound the periods. The mean is that of the
    straight lines between samples, so every period must hold at least min_points samples.
    Returns one mean a period, in A.
    """
    time_ns = finite_column(time_ns, "the time axis")
    current = finite_column(current, "the current")
    edges_ns = finite_column(edges_ns, "the latch edges")
    if len(current) != len(time_ns):
        raise RecordError(f"{len(time_ns)} instants but {len(current)} currents")
    if len(time_ns) < 2 or np.any(np.diff(time_ns) < 0):
        raise RecordError("the record's time does not rise")
    if len(edges_ns) != periods + 1:
        raise RecordError(f"{len(edges_ns)} latch edges, expected {periods + 1} around {periods} periods")
    if np.any(np.diff(edges_ns) <= 0):
        raise RecordError("the latch edges do not rise")
    if edges_ns[0] < time_ns[0] or edges_ns[-1] > time_ns[-1]:
        raise RecordError(f"the record covers {time_ns[0]:.3f} to {time_ns[-1]:.3f} ns, "
                          f"not the periods from {edges_ns[0]:.3f} to {edges_ns[-1]:.3f} ns: it is truncated")
    held = np.diff(np.searchsorted(time_ns, edges_ns))
    if np.any(held < min_points):
        sparse = int(np.argmin(held))
        raise RecordError(f"period {sparse} holds {held[sparse]} samples, fewer than {min_points} to average")

    # Integrate the straight lines between samples up to each edge
    area = np.concatenate([[0.0], np.cumsum(np.diff(time_ns) * (current[1:] + current[:-1]) / 2)])
    last = len(time_ns) - 1
    index = np.searchsorted(time_ns, edges_ns, side="right") - 1
    inside = index < last
    index = np.minimum(index, last - 1)
    width = time_ns[index + 1] - time_ns[index]
    into = np.where(inside, edges_ns - time_ns[index], 0.0)
    at_edge = current[index] + into * (current[index + 1] - current[index]) / np.where(inside, width, 1.0)
    running = np.where(inside, area[index] + into * (current[index] + at_edge) / 2, area[last])
    return np.diff(running) / np.diff(edges_ns)


def static_levels(codes, base_p, base_n, cell_p, cell_n):
    """Static differential level, static_p(code) - static_n(code), of each code in A.

    The currents are those of the static sweep as fit.cell_currents returns them: the leftover
    bases and, for each cell in the order of fit.CELLS (unary 1 to 63, then b1 and b0), its
    current on outp when on and on outn when off.
    """
    codes = finite_column(codes, "the codes")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > 255):
        raise RecordError("a code is not a whole number from 0 to 255")
    cell_p = finite_column(cell_p, "the outp cell currents")
    cell_n = finite_column(cell_n, "the outn cell currents")
    for name, column in (("outp", cell_p), ("outn", cell_n)):
        if len(column) != len(CELLS):
            raise RecordError(f"{len(column)} {name} cell currents, expected {len(CELLS)}")
    bases = finite_column([base_p, base_n], "the base currents")

    on = np.array([[cell_on(int(code), cell) for cell in CELLS] for code in codes])
    outp = bases[0] + on @ cell_p
    outn = bases[1] + (~on) @ cell_n
    return outp - outn


def largest_harmonic(averages, static, cycles=CYCLES, periods=PERIODS):
    """Largest bin of the residue (averages less static) in dBc of the tone, and that bin.

    averages holds the period means of one record and static the static level of each period's
    code, both in A. Every bin up to half the rate counts except DC and the tone's own bin, whose
    residue is the linear part. The reference is the tone's bin of averages itself. Returns
    (dbc, bin).
    """
    averages = finite_column(averages, "the period averages")
    static = finite_column(static, "the static levels")
    for name, column in (("period averages", averages), ("static levels", static)):
        if len(column) != periods:
            raise RecordError(f"{len(column)} {name}, expected {periods}: the record is truncated or padded")
    if not 0 < cycles < periods / 2:
        raise RecordError(f"{cycles} cycles in {periods} periods is no tone below half the rate")

    # Check the tone leads the record
    tone = one_sided_power(averages)
    tone[0] = 0.0
    if int(np.argmax(tone)) != cycles:
        raise RecordError(f"the largest bin of the record is {int(np.argmax(tone))}, not the tone's bin {cycles}")

    residue = one_sided_power(averages - static)
    residue[[0, cycles]] = -1.0
    worst = int(np.argmax(residue))
    ratio = max(residue[worst] / tone[cycles], 1e-30)
    return 10 * math.log10(ratio), worst


def harmonic_order(bin_number, cycles=CYCLES, periods=PERIODS):
    """Lowest harmonic of the tone that folds into a bin."""
    for order in range(2, periods + 1):
        if (order * cycles) % periods in (bin_number, periods - bin_number):
            return order
    raise RecordError(f"bin {bin_number} holds no harmonic of {cycles} cycles in {periods} periods")


def residue_difference(model_dbc, transistor_dbc, floor_dbc=FLOOR_DBC):
    """Model's largest residue harmonic less the transistors', in dB; zero when both are below the floor.

    Where only one lies below the floor, the plain difference counts.
    """
    figures = finite_column([model_dbc, transistor_dbc], "the residue figures")
    if np.all(figures < floor_dbc):
        return 0.0
    return float(figures[0] - figures[1])


# Bench

def tone_with_preroll():
    """The tone's last codes, then the tone, as the sfdr bench plays them to the model."""
    codes = tone_codes(PERIODS, CYCLES)
    return codes[-PREROLL:] + codes


def transistor_averages(folder, header, netlist):
    """Period averages of the fit's block through the tone, started at the zero code; returns them and the CPU seconds."""
    sequence = [0x00] + tone_with_preroll()
    start = fit.read_operating_point(folder / "fit_op.raw")
    # An 80 ps step bound read the transistors' residue within 0.06 dB of a 40 ps one (-57.98
    # against -57.91 dBc at tt) on 23 % fewer time points.
    deck = fit.tran_deck(header, netlist, start, sequence, largest_ps=80, title="coherent tone through drivers and output loads",
                         name="tone_tran")
    print(f"tone: transistor run of {len(sequence)} latch edges, {len(fit.groups(sequence))} L3 groups", flush=True)
    cpu = spice.run(folder, deck, "tone_tran")
    time, (outp, outn) = read_wrdata(folder / "tone_tran.dat", 2)
    time_ns = time * 1e9
    first = 1 + PREROLL
    edges = [fit.ck_ns(first + index) for index in range(PERIODS + 1)]
    return period_averages(time_ns, outp - outn, edges), cpu


def model_averages(folder, params):
    """Period averages of the model on the same codes after its wake-up; returns them and the CPU seconds."""
    schedule = Schedule()
    preamble = [MID] * schedule.wake_periods
    codes = preamble + tone_with_preroll()

    # Latch edge of the code launched at index k: 4T/3 after its launch, less the phase gap
    period = schedule.period_ns
    latch = 4 * period / 3 - PHASE_GAP_NS
    offset = latch % (period / POINTS)
    wave, cpu = model.run(folder / "model", codes, params, period_ns=period, start_ns=schedule.start_ns, en_ns=schedule.en_ns,
                          points=POINTS, offset_ns=offset)
    first = len(preamble) + PREROLL
    edges = [schedule.launch_ns(first + index) + latch for index in range(PERIODS + 1)]
    return period_averages(wave.time_ns, wave.outp - wave.outn, edges), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="analyse the block runs of an existing folder instead of simulating")
    args = parser.parse_args(argv)
    try:
        if args.record:
            folder = Path(args.record)
            statics, dynamics = fit.analyse(folder)
            params = folder / "mersteer_dac.params"
            fit.write_parameters(params, statics, dynamics)
            time, (outp, outn) = read_wrdata(folder / "tone_tran.dat", 2)
            edges = [fit.ck_ns(1 + PREROLL + index) for index in range(PERIODS + 1)]
            transistors, cpu = period_averages(time * 1e9, outp - outn, edges), 0.0
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            params, statics, dynamics, cpu = fit.run(folder, header, netlist)
            print("\n".join(fit.handover_lines(dynamics)))
            transistors, tone_cpu = transistor_averages(folder, header, netlist)
            cpu += tone_cpu
        averages, model_cpu = model_averages(folder, params)
        static = static_levels(tone_codes(PERIODS, CYCLES), **statics)
        transistor_dbc, transistor_bin = largest_harmonic(transistors, static)
        model_dbc, model_bin = largest_harmonic(averages, static)
        difference = residue_difference(model_dbc, transistor_dbc)
    except (RecordError, fit.FitError, model.ModelError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"tone: transistors' largest residue harmonic H{harmonic_order(transistor_bin)} in bin {transistor_bin}, "
          f"model's H{harmonic_order(model_bin)} in bin {model_bin}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"transistor_dbc = {transistor_dbc:.3f}")
    print(f"model_dbc = {model_dbc:.3f}")
    print(f"difference_db = {difference:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
