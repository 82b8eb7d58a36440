"""Code schedule of the burst bench"""

import dataclasses
import re
from pathlib import Path

SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv"
PERIOD_NS = 1e3 / 300
FULL, ZERO, MID = 0xFF, 0x00, 0x80
HOLD = 8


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

    @property
    def wake_periods(self):
        """0xFF from the enable to eight periods past the expected release of force."""
        return 2 + self.count + HOLD

    def codes(self):
        return [FULL] * self.wake_periods + [ZERO] * HOLD + pattern_codes() + [FULL] * HOLD

    def launch_ns(self, index):
        return self.start_ns + index * self.period_ns

    @property
    def en_ns(self):
        return self.start_ns + self.en_delay_ns

    def spans(self):
        """Index ranges of the first full-scale hold, the zero hold, the pattern and the end hold."""
        first = self.wake_periods
        return {"wake": range(0, first), "zero": range(first, first + HOLD),
                "pattern": range(first + HOLD, first + HOLD + 64), "end": range(first + HOLD + 64, first + 2 * HOLD + 64)}

    def stop_ns(self):
        return self.launch_ns(len(self.codes()) + 3)
