"""Tests of the tone bench's residue analysis"""

import math

import numpy as np
import pytest

from mersteer import tone
from mersteer.records import RecordError
from mersteer.sfdr import tone_codes

PERIOD = 1e3 / 300
CODES = np.array(tone_codes(tone.PERIODS, tone.CYCLES))
EDGES = 6.0 + PERIOD * np.arange(tone.PERIODS + 1)
LSB = 15.625e-6

# Graded currents with p and n apart, so a swapped side or a cell out of order shows
CELL_P = np.r_[4 * LSB * (1 + 0.004 * np.arange(63)), 2.02 * LSB, 0.99 * LSB]
CELL_N = np.r_[4 * LSB * (1 - 0.003 * np.arange(63)), 1.97 * LSB, 1.03 * LSB]
BASE_P, BASE_N = 1.5e-6, 0.7e-6


def levels(codes=CODES):
    return tone.static_levels(codes, BASE_P, BASE_N, CELL_P, CELL_N)


def by_hand(code):
    """Differential level of one code, cell by cell."""
    outp, outn = BASE_P, BASE_N
    for k in range(1, 64):
        if code >> 2 >= k:
            outp += CELL_P[k - 1]
        else:
            outn += CELL_N[k - 1]
    for position, bit in ((63, 1), (64, 0)):
        if code >> bit & 1:
            outp += CELL_P[position]
        else:
            outn += CELL_N[position]
    return outp - outn


def amplitude(record, bin_number):
    return 2 * abs(np.fft.rfft(record)[bin_number]) / len(record)


def with_harmonics(static, harmonics, gain=1.0):
    """Static levels scaled by gain plus cosines given as {bin: dBc of the static tone}."""
    reference = amplitude(static, tone.CYCLES)
    index = np.arange(len(static))
    record = gain * static
    for bin_number, dbc in harmonics.items():
        record = record + reference * 10 ** (dbc / 20) * np.cos(2 * np.pi * bin_number * index / len(static) + 0.4)
    return record


def staircase(levels_a, delay_ns, glitch_fc=None, step_ns=0.04):
    """A record that jumps to each period's level delay_ns after its edge, on an uneven grid.

    The jump is written as two samples at one instant, as ngspice does at a breakpoint. A glitch,
    a triangle 40 ps wide with the given area in fC, may follow each jump.
    """
    rng = np.random.default_rng(7)
    grid = np.cumsum(rng.uniform(0.2, 1.0, int((EDGES[-1] - EDGES[0] + 2) / (0.6 * step_ns)) + 100) * step_ns)
    time = EDGES[0] - 1.0 + grid[grid < EDGES[-1] - EDGES[0] + 2.0]
    jumps = EDGES[:-1] + delay_ns
    corners = [jumps + 0.02, jumps + 0.04] if glitch_fc is not None else []
    time = np.sort(np.r_[time, jumps, jumps, *corners])
    previous = np.r_[levels_a[-1], levels_a[:-1]]
    period = np.clip(np.searchsorted(jumps, time, side="right") - 1, -1, len(jumps) - 1)
    current = np.where(period >= 0, np.asarray(levels_a)[period], previous[0])
    first = np.searchsorted(time, jumps)
    current[first] = np.r_[previous[0], levels_a[:-1]]
    if glitch_fc is not None:
        peak = glitch_fc * 1e-15 / 0.02e-9
        local = time - jumps[np.clip(period, 0, None)]
        current = current + np.where((period >= 0) & (local > 0) & (local < 0.04), peak * (1 - abs(local - 0.02) / 0.02), 0)
    return time, current


def test_static_levels_cell_by_cell():
    print("static levels of all 256 codes against a cell-by-cell sum")
    codes = np.arange(256)
    found = tone.static_levels(codes, BASE_P, BASE_N, CELL_P, CELL_N)
    assert np.allclose(found, [by_hand(code) for code in codes], rtol=0, atol=1e-12)
    assert found[0] == pytest.approx(BASE_P - BASE_N - CELL_N.sum(), abs=1e-12)
    assert found[255] == pytest.approx(BASE_P + CELL_P.sum() - BASE_N, abs=1e-12)

    # Sides swapped give other levels
    swapped = tone.static_levels(codes, BASE_N, BASE_P, CELL_N, CELL_P)
    assert np.max(np.abs(swapped - found)) > 10 * LSB


def test_period_averages_of_a_staircase():
    print("staircase that jumps 0.3 ns after each edge, on an uneven grid")
    target = levels()
    time, current = staircase(target, 0.3)
    found = tone.period_averages(time, current, EDGES)
    previous = np.r_[target[-1], target[:-1]]
    expected = (0.3 * previous + (PERIOD - 0.3) * target) / PERIOD
    assert np.allclose(found, expected, rtol=0, atol=1e-12)

    # Windows that open 0.5 ns later take 0.2 ns of the next level, and the record holds the last
    following = np.r_[target[1:], target[-1]]
    later = tone.period_averages(time, current, EDGES + 0.5)
    assert np.allclose(later, ((PERIOD - 0.2) * target + 0.2 * following) / PERIOD, rtol=0, atol=1e-12)


def test_ramp_reads_its_mid_period_value():
    print("a ramp on an uneven grid whose samples miss the edges")
    time, _ = staircase(levels(), 0.3)
    inside = ~np.isin(time, EDGES)
    found = tone.period_averages(time[inside], 1e-3 * (time[inside] - 100.0), EDGES)
    assert np.allclose(found, 1e-3 * ((EDGES[:-1] + EDGES[1:]) / 2 - 100.0), rtol=0, atol=1e-12)


def test_glitch_moves_its_period_by_area_over_period():
    print("a 2 fC glitch after every jump adds 2 fC / 3.333 ns to each period's mean")
    target = levels()
    plain = tone.period_averages(*staircase(target, 0.3), EDGES)
    glitched = tone.period_averages(*staircase(target, 0.3, glitch_fc=2.0), EDGES)
    assert np.allclose(glitched - plain, 2e-15 / (PERIOD * 1e-9), rtol=1e-6, atol=0)


def test_ideal_eight_bit_tone():
    print("ideal 8-bit levels less nothing read the quantisation at 55.0 dBc")
    ideal = (2 * CODES - 255) * LSB
    dbc, bin_number = tone.largest_harmonic(ideal, np.zeros(tone.PERIODS))
    assert dbc == pytest.approx(-54.97, abs=0.05)
    print(f"largest harmonic {dbc:.2f} dBc in bin {bin_number}")

    # Exact levels leave no residue, far below the floor
    dbc, _ = tone.largest_harmonic(ideal, ideal)
    assert dbc < -200


def test_known_residue_harmonic():
    print("static levels with a second harmonic at -60 dBc")
    static = levels()
    dbc, bin_number = tone.largest_harmonic(with_harmonics(static, {18: -60.0}), static)
    assert dbc == pytest.approx(-60.0, abs=0.1)
    assert bin_number == 18 and tone.harmonic_order(bin_number) == 2


@pytest.mark.parametrize("harmonics, worst", [({18: -60.0, 27: -66.0}, 18), ({18: -66.0, 27: -60.0}, 27)])
def test_larger_of_two_harmonics(harmonics, worst):
    print(f"harmonics {harmonics}")
    static = levels()
    dbc, bin_number = tone.largest_harmonic(with_harmonics(static, harmonics), static)
    assert dbc == pytest.approx(-60.0, abs=0.1)
    assert bin_number == worst


def test_gain_and_offset_do_not_count():
    print("a 1% gain error (the tone's own bin) and an offset beside a harmonic at -70 dBc")
    static = levels()
    record = with_harmonics(static, {28: -70.0}, gain=1.01) + 3e-6
    dbc, bin_number = tone.largest_harmonic(record, static)
    assert bin_number == 28
    assert dbc == pytest.approx(-70.0, abs=0.1)


def test_sign_and_scale_of_the_residue():
    print("a static level added instead of subtracted, or a halved record, is seen")
    static = levels()
    record = with_harmonics(static, {18: -60.0})
    right, _ = tone.largest_harmonic(record, static)
    added, _ = tone.largest_harmonic(record, -static)
    halved, _ = tone.largest_harmonic(record / 2, static / 2)
    assert right == pytest.approx(-60.0, abs=0.1)
    assert added > -56.0
    assert halved == pytest.approx(-60.0, abs=0.1)
    with pytest.raises(RecordError, match="tone's bin"):
        tone.largest_harmonic(-static + static, static)


def test_whole_chain_from_a_time_record():
    print("a time record of the static levels plus a third harmonic at -65 dBc, through all steps")
    static = levels()
    time, current = staircase(with_harmonics(static, {27: -65.0}), 0.0)
    averages = tone.period_averages(time, current, EDGES)
    dbc, bin_number = tone.largest_harmonic(averages, levels(CODES))
    assert bin_number == 27
    assert dbc == pytest.approx(-65.0, abs=0.1)


@pytest.mark.parametrize("model, transistors, expected", [
    (-60.0, -62.0, 2.0),
    (-62.0, -60.0, -2.0),
    (-80.0, -90.0, 0.0),
    (-90.0, -80.0, 0.0),
    (-90.0, -70.0, -20.0),
    (-70.0, -90.0, 20.0),
    (-75.0, -80.0, 5.0),
])
def test_residue_difference(model, transistors, expected):
    print(f"model {model} dBc, transistors {transistors} dBc")
    assert tone.residue_difference(model, transistors) == pytest.approx(expected, abs=1e-12)


def test_missing_inputs_fail():
    with pytest.raises(RecordError):
        tone.period_averages(None, None, EDGES)
    with pytest.raises(RecordError, match="non-empty"):
        tone.period_averages([], [], EDGES)
    with pytest.raises(RecordError):
        tone.largest_harmonic(None, levels())
    with pytest.raises(RecordError):
        tone.static_levels(CODES, BASE_P, None, CELL_P, CELL_N)
    with pytest.raises(RecordError, match="not finite"):
        tone.residue_difference(float("nan"), -60.0)


def test_truncated_inputs_fail():
    time, current = staircase(levels(), 0.3)
    short = time < EDGES[-1] - 1.0
    with pytest.raises(RecordError, match="truncated"):
        tone.period_averages(time[short], current[short], EDGES)
    with pytest.raises(RecordError, match="latch edges"):
        tone.period_averages(time, current, EDGES[:-1])
    with pytest.raises(RecordError, match="instants"):
        tone.period_averages(time, current[:-1], EDGES)
    with pytest.raises(RecordError, match="truncated"):
        tone.largest_harmonic(levels()[:-1], levels()[:-1])
    with pytest.raises(RecordError, match="cell currents"):
        tone.static_levels(CODES, BASE_P, BASE_N, CELL_P[:-1], CELL_N)


def test_garbled_inputs_fail():
    time, current = staircase(levels(), 0.3)
    broken = current.copy()
    broken[500] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        tone.period_averages(time, broken, EDGES)
    with pytest.raises(RecordError, match="does not rise"):
        tone.period_averages(time[::-1], current, EDGES)
    with pytest.raises(RecordError, match="not a column"):
        tone.period_averages(["0.0", "x"], [1.0, 2.0], EDGES)
    with pytest.raises(RecordError, match="fewer than"):
        tone.period_averages(time[::20], current[::20], EDGES)
    with pytest.raises(RecordError, match="whole number"):
        tone.static_levels([0, 255, 256], BASE_P, BASE_N, CELL_P, CELL_N)
    with pytest.raises(RecordError, match="whole number"):
        tone.static_levels([0, 3.5], BASE_P, BASE_N, CELL_P, CELL_N)
    other = np.array(tone_codes(tone.PERIODS, 7))
    with pytest.raises(RecordError, match="tone's bin"):
        tone.largest_harmonic(levels(other), levels())
    assert math.isfinite(tone.largest_harmonic(levels(), levels())[0])
