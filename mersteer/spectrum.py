"""Spectrum of a coherent DAC record"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .records import RecordError

RATE_HZ = 300e6
PERIODS = 4096
CYCLES = 509

# Bins on each side of the carrier that must hold no leakage
LEAKAGE_BINS = 3
LEAKAGE_MAX_DBC = -50.0

# Time steps may carry the writer's rounding
STEP_TOLERANCE = 1e-3


def read_record(path):
    """Return (time, differential current) from rows of time and outp - outn, or time, outp and outn."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    width = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if width is None:
            if len(values) not in (2, 3):
                raise RecordError(f"{path}:{number}: {len(values)} columns, expected time and current, "
                                  "or time, outp and outn")
            width = len(values)
        elif len(values) != width:
            raise RecordError(f"{path}:{number}: {len(values)} columns, expected {width}")
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: the record is empty")
    table = np.array(rows)
    current = table[:, 1] if width == 2 else table[:, 1] - table[:, 2]
    return table[:, 0], current


def points_per_period(time, rate_hz=RATE_HZ):
    """Samples per DAC period, from an evenly spaced time axis."""
    if len(time) < 2:
        raise RecordError(f"the record holds {len(time)} sample, too few for a spectrum")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise RecordError("the time axis is not evenly spaced and rising")
    points = 1 / (rate_hz * step)
    if abs(points - round(points)) > STEP_TOLERANCE * points or round(points) < 1:
        raise RecordError(f"the time step {step * 1e12:.3f} ps is not a whole fraction of the DAC period")
    return int(round(points))


def one_sided_power(current):
    """One-sided power of each bin of a real record, from DC to half its sample rate."""
    power = np.abs(np.fft.rfft(current)) ** 2
    power[1:] *= 2
    if len(current) % 2 == 0:
        power[-1] /= 2
    return power


def measure(current, points, rate_hz=RATE_HZ, periods=PERIODS, cycles=CYCLES):
    """SFDR in dBc, SNDR in dB and the worst spur's frequency in Hz, from DC (excluded) to fs/2."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or not np.all(np.isfinite(current)):
        raise RecordError("the record must be one column of finite numbers")
    expected = periods * points
    if len(current) != expected:
        raise RecordError(f"the record holds {len(current)} samples, expected {periods} periods of {points} points "
                          f"({expected}): it is truncated or padded")
    if not LEAKAGE_BINS < cycles < periods // 2 - LEAKAGE_BINS:
        raise RecordError(f"{cycles} tone cycles in {periods} periods leave no room for the leakage check below fs/2")

    # Take the one-sided power per bin up to fs/2
    band = one_sided_power(current)[: periods // 2 + 1]
    band[0] = 0.0

    # Check the carrier sits alone in its bin
    peak = int(np.argmax(band))
    if peak != cycles:
        raise RecordError(f"the largest tone is in bin {peak}, not in the carrier's bin {cycles}: "
                          "the record is not the expected coherent tone")
    carrier = band[cycles]
    near = np.r_[band[cycles - LEAKAGE_BINS: cycles], band[cycles + 1: cycles + LEAKAGE_BINS + 1]]
    leakage_dbc = 10 * np.log10(max(near.sum(), 1e-300) / carrier)
    if leakage_dbc > LEAKAGE_MAX_DBC:
        raise RecordError(f"{leakage_dbc:.1f} dBc leaks into the {LEAKAGE_BINS} bins each side of the carrier: "
                          "the record is not coherent")

    # Find the worst spur and the total of everything but the carrier
    others = band.copy()
    others[cycles] = 0.0
    spur = int(np.argmax(others))
    if others[spur] <= 0:
        raise RecordError("the band holds nothing but the carrier, so SFDR is unbounded")
    sfdr_dbc = 10 * np.log10(carrier / others[spur])
    sndr_db = 10 * np.log10(carrier / others.sum())
    return sfdr_dbc, sndr_db, spur * rate_hz / periods


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mersteer.spectrum",
                                     description="SFDR and SNDR of a coherent DAC record")
    parser.add_argument("record", help="rows of time and outp - outn, or of time, outp and outn (A)")
    parser.add_argument("--rate", type=float, default=RATE_HZ, help="DAC sample rate in Hz")
    parser.add_argument("--periods", type=int, default=PERIODS, help="DAC periods in the record")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="tone cycles in the record")
    parser.add_argument("--points", type=int, help="required samples per DAC period")
    args = parser.parse_args(argv)

    print(f"spectrum: reading {args.record}", file=sys.stderr)
    try:
        time, current = read_record(args.record)
        points = points_per_period(time, args.rate)
        if args.points is not None and points != args.points:
            raise RecordError(f"the record has {points} points per period, expected {args.points}")
        sfdr_dbc, sndr_db, spur_hz = measure(current, points, args.rate, args.periods, args.cycles)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_dbc = {sfdr_dbc:.3f}")
    print(f"sndr_db = {sndr_db:.3f}")
    print(f"spur_mhz = {spur_hz / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
