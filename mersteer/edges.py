"""Smooth source edges for the benches"""

import math

# A tanh edge passes 10 to 90 % in 2 atanh(0.8) = 2.197 time constants. It matches the 10 to 90 %
# time of the straight ramp that it replaces, 0.8 of the ramp's full length.
TANH_SPAN = 2 * math.atanh(0.8)
TERMS_A_LINE = 6


def constant_ps(ramp_ns):
    """Time constant of the tanh edge that matches a straight ramp of ramp_ns, in ps."""
    return 0.8 * ramp_ns / TANH_SPAN * 1e3


def minus(time_ns):
    """time less time_ns, written with one sign."""
    return f"time-{time_ns:.6f}n" if time_ns >= 0 else f"time+{-time_ns:.6f}n"


def level(value):
    return "{vdd}" if value is True else "0" if value is False else str(value)


def periodic(name, node, first_ns, width_ns, period_ns, ramp_ns, inverted=False):
    """A pulse train of tanh edges: rises centred on first_ns + k period_ns, falls width_ns later.

    The source sits at its idle level before the stretch of idle level that precedes the first
    rise, like a delayed pulse. Each period is folded about the middle of its idle stretch, where
    both tanh terms are flat, so the fold leaves no step.
    """
    a = constant_ps(ramp_ns)
    fold = first_ns - (period_ns - width_ns) / 2
    rise, fall = (period_ns - width_ns) / 2, (period_ns + width_ns) / 2
    phase = f"({minus(fold)}-{period_ns:.6f}n*floor(({minus(fold)})/{period_ns:.6f}n))"
    pulse = f"(tanh(({phase}-{rise:.6f}n)/{a:.3f}p)-tanh(({phase}-{fall:.6f}n)/{a:.3f}p))/2"
    shape = f"(1-{pulse})" if inverted else pulse
    return [f"b{name} {node} 0 V = time < {fold:.6f}n ? {0 if not inverted else 1}*{{vdd}} : {{vdd}}*{shape}"]


def steps(name, node, levels, times_ns, ramp_ns):
    """A source that moves between levels (True for vdd, False for 0, or numbers), each change a tanh edge centred on its time."""
    a = constant_ps(ramp_ns)
    terms = []
    for time, before, after in zip(times_ns, levels, levels[1:]):
        if after == before:
            continue
        change = f"({level(after)}-{level(before)})" if not isinstance(after, bool) else ("{vdd}" if after else "-{vdd}")
        terms.append(f"{change}/2*(1+tanh(({minus(time)})/{a:.3f}p))")
    if not terms:
        return [f"v{name} {node} 0 {level(levels[0])}"]
    lines = [f"b{name} {node} 0 V = {level(levels[0])}"]
    for start in range(0, len(terms), TERMS_A_LINE):
        lines.append("+ " + " ".join(f"+{term}" for term in terms[start:start + TERMS_A_LINE]))
    return lines
