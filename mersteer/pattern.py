"""Code schedule of the burst bench"""

import dataclasses
import re
from pathlib import Path

SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv"
PERIOD_NS = 1e3 / 300
FULL, ZERO, MID = 0xFF, 0x00, 0x80

# Periods of 0xFF past the expected release of force in the model benches' wake-up
HOLD = 8

# Periods of the burst's holds: 0xFF past the expected release of force, 0x00 ahead of the
# pattern, and 0xFF after it
# A full-scale step leaves at most 0.0022 LSB at the third sample and 0.0007 LSB at the fourth,
# at every corner, so three periods settle the levels well inside the pattern's own 0.015 LSB.
WAKE_HOLD = 3
ZERO_HOLD = 3
END_HOLD = 3


def pattern_codes():
    """64 codes, each value of d[7:2] once, alternating upper and lower halves of the range.

    It opens with 0x80 after the zero hold (a non-complementary step), carries 0x00 next to
    0xFF and then 0x7F (a second non-complementary step), and uses every value of d[1:0].
    """
    upper = {0: MID >> 2, 2: FULL >> 2}
    lower = {1: ZERO >> 2, 3: 0x7F >> 2}
    spare_upper = iter(range(62, 32, -1))
    spare_lower = iter(range(1, 31))
    codes = []
    for position in range(64):
        if position in upper or position in lower:
            top = {**upper, **lower}[position]
            low = {0: 0, 1: 0, 2: 3, 3: 3}[position]
        else:
            top = next(spare_upper) if position % 2 == 0 else next(spare_lower)
            low = position // 2 % 4
        codes.append(top << 2 | low)
    return codes


def wake_count(path=SEQUENCER):
    """The pinned count N of the sequencer, read from its RTL."""
    match = re.search(r"localparam\s+int\s+N\s*=\s*(\d+)\s*;", path.read_text())
    if not match:
        raise ValueError(f"no localparam N in {path}")
    return int(match.group(1))


@dataclasses.dataclass
class Schedule:
    """Codes launched on successive ph3 rises, from the first rise after power-down."""

    count: int = dataclasses.field(default_factory=wake_count)
    start_ns: float = 5.0
    period_ns: float = PERIOD_NS
    en_delay_ns: float = 0.1
    wake_hold: int = WAKE_HOLD
    zero_hold: int = ZERO_HOLD
    end_hold: int = END_HOLD

    @property
    def wake_periods(self):
        """Periods from the enable to eight past the expected release of force, which the model benches play first."""
        return 2 + self.count + HOLD

    def hold_lengths(self):
        """Lengths of the burst's stretches: 0xFF from the enable, 0x00, the pattern and the closing 0xFF."""
        return 2 + self.count + self.wake_hold, self.zero_hold, 64, self.end_hold

    def codes(self):
        wake, zero, _, end = self.hold_lengths()
        return [FULL] * wake + [ZERO] * zero + pattern_codes() + [FULL] * end

    def launch_ns(self, index):
        return self.start_ns + index * self.period_ns

    @property
    def en_ns(self):
        return self.start_ns + self.en_delay_ns

    def spans(self):
        """Index ranges of the first full-scale hold, the zero hold, the pattern and the end hold."""
        bounds = [0]
        for length in self.hold_lengths():
            bounds.append(bounds[-1] + length)
        return {name: range(start, stop) for name, start, stop in zip(("wake", "zero", "pattern", "end"), bounds, bounds[1:])}

    def stop_ns(self):
        return self.launch_ns(len(self.codes()) + 3)
