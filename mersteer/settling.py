"""Settled samples, code errors and wake-up time of a burst record"""

import dataclasses

import numpy as np

from .linearity import FULL_SCALE_A, FULL_SCALE_TOLERANCE
from .pattern import FULL, MID
from .records import RecordError

# The code launched on a ph3 rise is latched at the ph3 fall of the next period and stays on
# the output for one period, so its settled sample is taken just before the following latch edge.
SAMPLE_AFTER_PERIODS = 7 / 3
SAMPLE_EARLY_NS = 0.1
ERROR_LSB = 1.0
WAKE_LSB = 0.5


@dataclasses.dataclass
class Burst:
    """A transient record of the burst bench: load currents and the ready pin."""

    time_ns: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    ready: np.ndarray
    vdd: float

    def __post_init__(self):
        if len(self.time_ns) < 2 or np.any(np.diff(self.time_ns) <= 0):
            raise RecordError("the record's time does not rise")

    def differential(self, at_ns):
        return np.interp(at_ns, self.time_ns, self.outp - self.outn)

    def single(self, at_ns):
        return np.interp(at_ns, self.time_ns, self.outp)

    def ready_ns(self):
        """First rise of ready through half the supply, or None."""
        high = self.ready > self.vdd / 2
        rises = np.flatnonzero(high[1:] & ~high[:-1])
        if high[0] or not len(rises):
            return None
        index = rises[0]
        return float(np.interp(self.vdd / 2, self.ready[index:index + 2], self.time_ns[index:index + 2]))


@dataclasses.dataclass
class Result:
    code_errors: int
    settle_lsb: float
    t_wake_ns: float
    lsb_a: float
    samples: np.ndarray
    errors_lsb: np.ndarray
    reasons: list


def sample_ns(schedule, index):
    return schedule.launch_ns(index) + SAMPLE_AFTER_PERIODS * schedule.period_ns - SAMPLE_EARLY_NS


def analyse(burst, schedule):
    """Judge a burst record against the schedule that made it."""
    codes = np.array(schedule.codes())
    spans = schedule.spans()
    last = len(codes) - 1
    if sample_ns(schedule, last) > burst.time_ns[-1]:
        raise RecordError(f"the record ends at {burst.time_ns[-1]:.2f} ns, before the last sample at {sample_ns(schedule, last):.2f} ns")
    times = np.array([sample_ns(schedule, index) for index in range(len(codes))])
    samples = burst.differential(times)

    # Levels from the zero hold and the closing full-scale hold
    zero = samples[spans["zero"][-1]]
    full = samples[spans["end"][-1]]
    lsb = (full - zero) / 255
    ideal = zero + lsb * codes
    errors = (samples - ideal) / lsb if lsb > 0 else np.full(len(codes), np.inf)
    reasons = []

    # Whole record void on a missing ready or a wrong full scale
    ready = burst.ready_ns()
    swing = burst.single(times[spans["end"][-1]]) - burst.single(times[spans["zero"][-1]])
    if ready is None:
        reasons.append("ready never rose")
    if swing <= 0 or abs(swing - FULL_SCALE_A) > FULL_SCALE_TOLERANCE * FULL_SCALE_A:
        reasons.append(f"full scale on outp is {swing * 1e3:.3f} mA, not positive and within 10 % of 4 mA")
    pattern = np.array(spans["pattern"])
    settle = float(np.max(np.abs(errors[pattern])))
    if reasons:
        return Result(len(codes), settle, float("nan"), lsb, samples, errors, reasons)

    # Samples launched on or after the ph3 rise that raised ready are released
    released = np.array([schedule.launch_ns(index) >= ready - schedule.period_ns / 3 for index in range(len(codes))])
    wrong = set(pattern[np.abs(errors[pattern]) >= ERROR_LSB])
    reasons += [f"pattern sample {index - pattern[0]} (code 0x{codes[index]:02x}) is {errors[index]:+.2f} LSB off" for index in sorted(wrong)]
    if not released[pattern[0]]:
        wrong |= set(pattern)
        reasons.append("the pattern began before ready")

    # Forced zero code before ready
    forced = np.flatnonzero(~released)
    mid = (samples - (zero + lsb * MID)) / lsb
    inside = np.abs(mid) < ERROR_LSB
    for index in forced[-4:]:
        if not inside[index]:
            wrong.add(index)
            reasons.append(f"sample {index}, {len(forced) - index} periods before ready, is {mid[index]:+.2f} LSB from 0x80")
    entered = forced[inside[forced]]
    if len(entered):
        for index in forced[(forced > entered[0]) & ~inside[forced]]:
            if index not in forced[-4:]:
                wrong.add(index)
                reasons.append(f"sample {index} left the 0x80 level before ready ({mid[index]:+.2f} LSB)")

    # Full-scale samples after ready against the closing hold
    for index in np.flatnonzero(released & (codes == FULL)):
        if abs(errors[index]) > WAKE_LSB:
            wrong.add(index)
            reasons.append(f"full-scale sample {index} after ready is {errors[index]:+.2f} LSB off")

    return Result(len(wrong), settle, wake_ns(burst, schedule, full, lsb), lsb, samples, errors, reasons)


def wake_ns(burst, schedule, full, lsb):
    """From en to the output's last entry into 0.5 LSB of the held full-scale level.

    The latch clock couples a short spike into the output every period, whatever the code, so
    the entry is sought in the period of the first settled sample from which every later sample
    of the first full-scale hold stays within the band, between its latch edge and its sample.
    """
    wake = np.array(schedule.spans()["wake"])
    times = np.array([sample_ns(schedule, index) for index in wake])
    inside = np.abs(burst.differential(times) - full) <= WAKE_LSB * lsb
    if not inside[-1]:
        return float("nan")
    first = wake[len(inside) - np.argmin(inside[::-1])] if not inside.all() else wake[0]
    stop = sample_ns(schedule, first)
    window = (burst.time_ns >= stop - schedule.period_ns) & (burst.time_ns <= stop)
    time, level = burst.time_ns[window], (burst.outp - burst.outn)[window]
    outside = np.abs(level - full) > WAKE_LSB * lsb
    if not outside.any():
        return float(time[0] - schedule.en_ns)
    index = np.flatnonzero(outside)[-1]
    band = full + np.sign(level[index] - full) * WAKE_LSB * lsb
    fraction = (band - level[index]) / (level[index + 1] - level[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]) - schedule.en_ns)
