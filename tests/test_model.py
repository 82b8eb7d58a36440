"""Tests of the real-number model in Icarus"""

from pathlib import Path

import numpy as np
import pytest

from mersteer import fit, model, sfdr, spectrum
from mersteer.pattern import MID, Schedule, wake_count
from mersteer.records import RecordError

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "model_known.params"
PERIOD = 1e3 / 300
START = 5.0
TERMS = fit.read_parameters(KNOWN)


def static(code):
    """Differential level of a code from the known cell currents."""
    outp, outn = TERMS["base_p"], TERMS["base_n"]
    for k in range(1, 64):
        if code >> 2 >= k:
            outp += TERMS[f"unary_{k}_p"]
        else:
            outn += TERMS[f"unary_{k}_n"]
    for bit in (1, 0):
        if code >> bit & 1:
            outp += TERMS[f"binary_{bit}_p"]
        else:
            outn += TERMS[f"binary_{bit}_n"]
    return outp, outn


def settled_ns(index):
    return START + index * PERIOD + 7 * PERIOD / 3 - 0.1


@pytest.fixture(scope="module")
def burst(tmp_path_factory):
    """Wake-up at full scale, then codes that show the thermometer order and the boundary."""
    wake = [0xFF] * (wake_count() + 6)
    tail = [0x00, 0x04, 0x08, 0xFC, 0x7F, 0x80, 0x01, 0x02, 0xFF, 0x00]
    codes = wake + tail
    points = 8
    offset = (7 * PERIOD / 3 - 0.1) % (PERIOD / points)
    wave, seconds = model.run(tmp_path_factory.mktemp("model"), codes, KNOWN, points=points, offset_ns=offset)
    print(f"model: {len(codes)} periods in {seconds:.2f} s of CPU")
    return codes, len(wake), wave


def test_settled_levels(burst):
    codes, first, wave = burst
    for index in range(first, len(codes)):
        at = wave.at([settled_ns(index)])[0]
        outp, outn = static(codes[index])
        print(f"code 0x{codes[index]:02x}: outp {wave.outp[at] * 1e6:.3f} uA, outn {wave.outn[at] * 1e6:.3f} uA")
        assert wave.outp[at] == pytest.approx(outp, abs=1e-9)
        assert wave.outn[at] == pytest.approx(outn, abs=1e-9)


def test_latency_is_one_period(burst):
    codes, first, wave = burst
    index = codes.index(0x04, first)
    before = wave.at([settled_ns(index) - PERIOD])[0]
    after = wave.at([settled_ns(index)])[0]
    assert wave.outp[before] == pytest.approx(static(0x00)[0], abs=1e-9)
    assert wave.outp[after] == pytest.approx(static(0x04)[0], abs=1e-9)


def test_power_down_and_force(burst):
    codes, first, wave = burst
    off = wave.time_ns < START
    assert np.all(wave.outp[off] == 0) and np.all(wave.outn[off] == 0)
    # Before ready the code is forced to 0x80 although 0xFF is applied
    early = wave.at([settled_ns(2)])[0]
    assert wave.ready[early] == 0
    assert wave.outp[early] == pytest.approx(static(0x80)[0], abs=1e-9)
    assert wave.ready[-1] == 1
    ready_at = wave.time_ns[np.argmax(wave.ready > 0)]
    print(f"ready at {ready_at:.2f} ns")
    assert START + (wake_count() + 1) * PERIOD < ready_at < START + (wake_count() + 3) * PERIOD


def glitch_area(tmp_path, codes, side):
    """Area of the last step's transient on one side, in fC, from a finely sampled run.

    The sum runs from the onset of the step to the next latch edge, and its step of 8.3 ps leaves
    about 0.1 fC of error on a unit step.
    """
    points = 400
    wave, _ = model.run(tmp_path, codes, KNOWN, points=points, offset_ns=0.0)
    index = len(codes) - 2
    onset = START + (index + 1) * PERIOD + PERIOD / 3 - 0.1 + TERMS["t_delay_ns"]
    span = (wave.time_ns >= onset) & (wave.time_ns < onset + PERIOD - 0.2)
    current = wave.outp if side == "p" else wave.outn
    final = current[span][-1]
    return np.sum(current[span] - final) * (PERIOD / points) * 1e6


def test_glitch_areas(tmp_path):
    # Settling leaves -delta * tau, and the rest is the clock term and one cell in on outp and out on outn
    codes = [0xFF] * (wake_count() + 6) + [0x00, 0x00, 0x04, 0x04]
    delta = TERMS["unary_1_p"]
    area_p = glitch_area(tmp_path, codes, "p")
    area_n = glitch_area(tmp_path, codes, "n")
    expected_p = TERMS["clock_p_fc"] + TERMS["glitch_in_fc"] - delta * TERMS["tau_ns"] * 1e6
    expected_n = TERMS["clock_n_fc"] + TERMS["glitch_out_fc"] + TERMS["unary_1_n"] * TERMS["tau_ns"] * 1e6
    print(f"glitch areas: outp {area_p:.3f} fC (expected {expected_p:.3f}), outn {area_n:.3f} fC (expected {expected_n:.3f})")
    assert area_p == pytest.approx(expected_p, abs=0.6)
    assert area_n == pytest.approx(expected_n, abs=0.6)


def test_boundary_glitch(tmp_path):
    codes = [0xFF] * (wake_count() + 6) + [0x7F, 0x7F, 0x80, 0x80]
    area_p = glitch_area(tmp_path, codes, "p")
    delta = static(0x80)[0] - static(0x7F)[0]
    expected = TERMS["clock_p_fc"] + TERMS["glitch_in_fc"] + 2 * TERMS["glitch_out_fc"] + TERMS["boundary_rise_fc"] - delta * TERMS["tau_ns"] * 1e6
    print(f"boundary crossing on outp: {area_p:.3f} fC (expected {expected:.3f})")
    assert area_p == pytest.approx(expected, abs=0.6)


def ideal_parameters(path, delay_ns):
    """Equal cells of 4, 2 and 1 LSB on both sides, a near-instant settle and no other dynamic term."""
    terms = dict(fit.read_parameters(KNOWN), t_delay_ns=delay_ns, tau_ns=1e-4, ring_rel=0.0)
    for name in ("glitch_in_fc", "glitch_out_fc", "boundary_rise_fc", "boundary_fall_fc", "clock_p_fc", "clock_n_fc",
                 "base_p", "base_n"):
        terms[name] = 0.0
    lsb = 15.625e-6
    for side in "pn":
        terms.update({f"unary_{k}_{side}": 4 * lsb for k in range(1, 64)})
        terms.update({f"binary_1_{side}": 2 * lsb, f"binary_0_{side}": lsb})
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in terms.items()))
    return path


def test_tone_near_a_third_of_the_rate(tmp_path):
    # Each onset falls 5 ps before a read instant, where an output held on a 10 ps step would
    # still show the old code in one period of three.
    cycles = 1363
    delay = 3 * PERIOD / sfdr.POINTS - (PERIOD / 3 - 0.1) - 0.005
    params = ideal_parameters(tmp_path / "ideal.params", delay)
    schedule = Schedule()
    tone = sfdr.tone_codes(spectrum.PERIODS, cycles)
    preamble = [MID] * schedule.wake_periods + tone[-sfdr.PREROLL:]
    print(f"model: ideal cells, {cycles} cycles in {spectrum.PERIODS} periods, onset {delay:.4f} ns after the latch edge")
    wave, seconds = model.run(tmp_path, preamble + tone, params, period_ns=schedule.period_ns, start_ns=schedule.start_ns,
                              en_ns=schedule.en_ns, points=sfdr.POINTS)
    found, _, spur = spectrum.measure(sfdr.record(wave, schedule, len(preamble)), sfdr.POINTS, cycles=cycles)
    held = np.repeat(2 * np.array(tone, dtype=float) - 255, sfdr.POINTS)
    ideal, _, _ = spectrum.measure(held, sfdr.POINTS, cycles=cycles)
    print(f"model {found:.2f} dBc (spur at {spur / 1e6:.2f} MHz), ideal 8-bit DAC {ideal:.2f} dBc, {seconds:.1f} s of CPU")
    assert found == pytest.approx(ideal, abs=0.5)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(model.ModelError, match="lacks 1 cells"):
        model.run(tmp_path, [0x00] * 4, CASES / "model_missing_cell.params")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.run(tmp_path, [0x00] * 4, tmp_path / "none.params")


def test_short_output_fails():
    with pytest.raises(RecordError, match="points"):
        model.read_output(CASES / "model_out_short.txt", expected=8)


def test_garbled_output_fails():
    with pytest.raises(RecordError, match="not a row of numbers"):
        model.read_output(CASES / "model_out_garbled.txt")


def handover_parameters(path, offsets, shift_on=0.0, shift_off=0.0):
    """The known terms with a handover for every cell in both directions."""
    terms = dict(fit.read_parameters(KNOWN), ring_rel=0.2, ring_phase_rad=0.4)
    for index, cell in enumerate(fit.CELLS):
        terms[f"handover_on_{cell}"] = offsets[index]
        terms[f"handover_off_{cell}"] = -0.5 * offsets[index]
    terms["step_shift_on_ns"] = shift_on
    terms["step_shift_off_ns"] = shift_off
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in terms.items()))
    return terms


def expected_edge(terms, before, after, local_ns):
    """One edge's output on outp from eqs. 1, 2 and 4, each moved cell at its own onset, without the clock term."""
    moved = fit.moved_cells(before, after)
    total = np.full_like(local_ns, static(after)[0])
    for cell, turns_on in moved.items():
        name = f"unary_{cell}_p" if cell.isdigit() else f"binary_{cell[1]}_p"
        step = terms[name] if turns_on else -terms[name]
        direction = "on" if turns_on else "off"
        shift = terms[f"handover_{direction}_{cell}"] + terms[f"step_shift_{direction}_ns"] * (65 - len(moved))
        local = local_ns - terms["t_delay_ns"] - shift
        ring = terms["ring_rel"] * np.exp(-terms["ring_damping_per_ns"] * local) * np.sin(2 * np.pi * terms["ring_ghz"] * local + terms["ring_phase_rad"])
        remainder = np.where(local < 0, 1.0, np.exp(-np.clip(local, 0, None) / terms["tau_ns"]) - ring)
        area = terms["glitch_in_fc"] if turns_on else terms["glitch_out_fc"]
        total += -step * remainder + area * 1e-6 * fit.triangle(local, terms["glitch_t0_ns"])
    return total


@pytest.mark.parametrize("before, after, shift_on, shift_off", [(0x00, 0xFF, 0.0, 0.0), (0xFF, 0x00, 0.0, 0.0),
                                                                (0x40, 0x7C, 0.004, 0.0), (0x7C, 0x40, 0.0, 0.004)])
def test_cells_start_at_their_handover(tmp_path, before, after, shift_on, shift_off):
    rng = np.random.default_rng(7)
    offsets = rng.uniform(-0.15, 0.15, 65)
    terms = handover_parameters(tmp_path / "handover.params", offsets, shift_on, shift_off)
    codes = [0xFF] * (wake_count() + 6) + [before, before, after, after]
    points = 400
    wave, _ = model.run(tmp_path, codes, tmp_path / "handover.params", points=points, offset_ns=0.0)
    edge = START + (len(codes) - 2 + 1) * PERIOD + PERIOD / 3 - 0.1
    span = (wave.time_ns > edge + 0.01) & (wave.time_ns < edge + PERIOD - 0.05)
    local = wave.time_ns[span] - edge
    expected = expected_edge(terms, before, after, local) + terms["clock_p_fc"] * 1e-6 * fit.triangle(local - terms["t_delay_ns"], terms["glitch_t0_ns"])
    # The written instants are rounded to 1 fs, so the difference may reach the slope times a few fs
    allowed = 5e-6 * np.abs(np.gradient(expected, local)) + 2e-9
    error = np.abs(wave.outp[span] - expected)
    print(f"0x{before:02x} to 0x{after:02x}: largest difference from the equations {error.max() * 1e9:.3f} nA "
          f"over {span.sum()} points, {np.max(error / allowed):.2f} of the allowance")
    assert np.all(error < allowed)


def test_late_handover_moves_the_area(tmp_path):
    # A unit step whose cell hands over 0.2 ns late carries 0.2 ns of its current less on outp
    codes = [0xFF] * (wake_count() + 6) + [0x00, 0x00, 0x04, 0x04]
    areas = []
    for late in (0.0, 0.2):
        offsets = np.zeros(65)
        offsets[0] = late
        handover_parameters(tmp_path / "late.params", offsets)
        wave, _ = model.run(tmp_path, codes, tmp_path / "late.params", points=400, offset_ns=0.0)
        onset = START + (len(codes) - 1) * PERIOD + PERIOD / 3 - 0.1
        span = (wave.time_ns >= onset) & (wave.time_ns < onset + PERIOD - 0.2)
        areas.append(np.sum(wave.outp[span] - wave.outp[span][-1]) * (PERIOD / 400) * 1e6)
    print(f"unit step area: {areas[0]:.2f} fC on time, {areas[1]:.2f} fC 0.2 ns late")
    assert areas[1] - areas[0] == pytest.approx(-TERMS["unary_1_p"] * 0.2e-9 * 1e15, abs=0.5)
