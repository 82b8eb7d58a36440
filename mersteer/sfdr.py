"""Command of the sfdr bench: block runs and fit at this sample, then the model with a coherent tone"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import fit, model, spectrum
from .pattern import MID, Schedule
from .records import RecordError

PERIODS = spectrum.PERIODS
CYCLES = spectrum.CYCLES
POINTS = 8
# The tone's last codes are played ahead of it, so the record's first step comes from its own
# last code and the record is exactly periodic.
PREROLL = 16


def tone_codes(periods=PERIODS, cycles=CYCLES):
    """Full-scale coherent sine in offset binary."""
    index = np.arange(periods)
    return [int(code) for code in np.clip(np.round(127.5 + 127.5 * np.sin(2 * math.pi * cycles * index / periods)), 0, 255)]


def record(waveform, schedule, first, periods=PERIODS, points=POINTS):
    """Differential output over the periods whose codes were launched from index first on."""
    latency = 4 * schedule.period_ns / 3
    start = schedule.launch_ns(first) + latency
    begin = int(np.searchsorted(waveform.time_ns, start - 1e-6))
    stop = begin + periods * points
    if stop > len(waveform.time_ns):
        raise RecordError(f"the model output ends {stop - len(waveform.time_ns)} points short of the record")
    if not np.all(waveform.ready[begin:stop] > 0.5):
        raise RecordError("ready is low inside the tone record")
    return waveform.outp[begin:stop] - waveform.outn[begin:stop]


def play(folder, params):
    """Run the model on the wake-up and the tone; return the tone record."""
    schedule = Schedule()
    tone = tone_codes()
    preamble = [MID] * schedule.wake_periods + tone[-PREROLL:]
    codes = preamble + tone
    print(f"sfdr: model on {len(codes)} periods at {POINTS} points a period with {Path(params).name}", flush=True)
    waveform, seconds = model.run(folder, codes, params, period_ns=schedule.period_ns, start_ns=schedule.start_ns,
                                  en_ns=schedule.en_ns, points=POINTS)
    print(f"model_cpu_s = {seconds:.1f}", flush=True)
    return record(waveform, schedule, len(preamble))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="take the block runs of an existing folder instead of simulating")
    args = parser.parse_args(argv)
    try:
        if args.record:
            folder = Path(args.record)
            statics, dynamics = fit.analyse(folder)
            params = folder / "mersteer_dac.params"
            fit.write_parameters(params, statics, dynamics)
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            params, _, dynamics, cpu = fit.run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
            print(f"cpu_s = {cpu:.1f}")
            print("\n".join(fit.handover_lines(dynamics)))
        current = play(folder, params)
        sfdr, sndr, spur = spectrum.measure(current, POINTS)
        np.save(folder / "tone.npy", current)

        # The same tone on the static levels alone shows what the dynamic terms take away
        static, _, _ = spectrum.measure(play(folder / "static", fit.static_parameters(params, folder / "static.params")), POINTS)
    except (RecordError, fit.FitError, model.ModelError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_static_dbc = {static:.3f}")
    print(f"sfdr_dbc = {sfdr:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"spur_mhz = {spur / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
