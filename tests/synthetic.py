"""Synthetic burst records with known answers"""

import numpy as np

from mersteer.pattern import MID
from mersteer.settling import Burst

LSB = 4e-3 / 255
SWITCH_NS = 4 / 3  # latch edge after launch, in periods, less the phase gap
DRIVER_NS = 0.3
VDD = 1.8


def switch_ns(schedule, index):
    return schedule.launch_ns(index) + SWITCH_NS * schedule.period_ns - 0.1 + DRIVER_NS


def record(schedule, tau_ns=0.1, bias_tau_ns=3.0, release=None, gain=1.0, swap=False, force_works=True,
           slow_steps=None, offsets=None, step_ns=0.01, stop_ns=None):
    """The differential output of an ideal macro, with the faults the tests ask for.

    release is the index of the first code launched after ready (default 2 + count);
    slow_steps maps an index to the settling time constant of the step into it;
    offsets maps an index to a static error in LSB held through its period.
    """
    codes = schedule.codes()
    release = 2 + schedule.count if release is None else release
    stop = schedule.stop_ns() if stop_ns is None else stop_ns
    time = np.arange(0, stop, step_ns)
    effective = [code if index >= release or not force_works else MID for index, code in enumerate(codes)]
    edges = np.array([switch_ns(schedule, index) for index in range(len(codes))])
    outp = np.zeros_like(time)
    slow_steps, offsets = slow_steps or {}, offsets or {}
    previous = MID if force_works else codes[0]
    for index, code in enumerate(effective):
        start = edges[index]
        end = edges[index + 1] if index + 1 < len(edges) else stop
        inside = (time >= start) & (time < end)
        tau = slow_steps.get(index, tau_ns)
        level = code + offsets.get(index, 0)
        outp[inside] = level + (previous - level) * np.exp(-(time[inside] - start) / tau)
        previous = outp[inside][-1] if inside.any() else level
    outp[time < edges[0]] = effective[0]
    bias = np.where(time > schedule.en_ns, 1 - np.exp(-(time - schedule.en_ns) / bias_tau_ns), 0.0)
    outp_a = gain * outp * LSB * bias
    outn_a = gain * (255 - outp) * LSB * bias
    if swap:
        outp_a, outn_a = outn_a, outp_a
    ready = np.zeros_like(time)
    if release is not None and release < len(codes):
        ready[time > schedule.launch_ns(release) + 0.5] = VDD
    return Burst(time, outp_a, outn_a, ready, VDD)


def ideal_wake_ns(schedule, tau_ns=0.1):
    """en to the entry into 0.5 LSB (one single-ended LSB of the differential) of full scale."""
    release = 2 + schedule.count
    return switch_ns(schedule, release) + tau_ns * np.log(254 / 1) - schedule.en_ns
