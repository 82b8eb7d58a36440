"""Plot a burst run: differential output, settled samples and ready"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import settling  # noqa: E402
from .burst import VECTORS  # noqa: E402
from .pattern import Schedule  # noqa: E402
from .records import read_wrdata  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder, target = Path(argv[0]), Path(argv[1])
    schedule = Schedule()
    time, (ready, outp, outn, _, _) = read_wrdata(folder / "burst.dat", len(VECTORS))
    time_ns = time * 1e9
    keep = np.concatenate([[True], np.diff(time_ns) > 0])
    burst = settling.Burst(time_ns[keep], outp[keep], outn[keep], ready[keep], float(np.max(ready)))
    result = settling.analyse(burst, schedule)
    times = [settling.sample_ns(schedule, index) for index in range(len(schedule.codes()))]

    # Draw output and samples
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, height_ratios=[3, 1])
    top.plot(burst.time_ns, (burst.outp - burst.outn) * 1e3, lw=0.6, label="outp - outn")
    top.plot(times, result.samples * 1e3, ".", ms=3, label="settled samples")
    top.set_ylabel("differential current (mA)")
    top.legend(loc="lower right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(burst.time_ns, burst.ready, lw=0.8, color="k")
    bottom.set_ylabel("ready (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title(f"burst, {folder.name}: code_errors {result.code_errors}, settle {result.settle_lsb:.3f} LSB, "
                  f"wake {result.t_wake_ns:.1f} ns", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"plot: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
