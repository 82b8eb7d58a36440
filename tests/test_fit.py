"""Tests of the model fit"""

import math
from pathlib import Path

import numpy as np
import pytest

from mersteer import fit
from mersteer.records import RecordError

CASES = Path(__file__).parent / "cases"

# Known answer: one 62.5 uA cell, 80 ps settling, 9 GHz ring damped at 6/ns, glitches of 2 and -1.2 fC
KNOWN = {"t_delay_ns": 0.35, "tau_ns": 0.08, "ring_ghz": 9.0, "ring_damping_per_ns": 6.0, "ring_rel": 0.3,
         "ring_phase_rad": 0.6, "glitch_t0_ns": 0.04, "glitch_in_fc": 2.0, "glitch_out_fc": -1.2}
UNIT_A = 62.5e-6


def synthetic(delta, cells_in, cells_out, known=KNOWN):
    """A step written out from eqs. 1, 2 and 4 directly."""
    time = np.arange(fit.WINDOW_NS[0], fit.WINDOW_NS[1], fit.RESAMPLE_NS)
    local = time - known["t_delay_ns"]
    on = local >= 0
    settle = np.where(on, 1 - np.exp(-local / known["tau_ns"]), 0)
    ring = np.where(on, known["ring_rel"] * np.exp(-known["ring_damping_per_ns"] * local)
                    * np.sin(2 * math.pi * known["ring_ghz"] * local + known["ring_phase_rad"]), 0)
    width = known["glitch_t0_ns"]
    height = np.where((local > 0) & (local < width), local, np.where((local >= width) & (local < 2 * width), 2 * width - local, 0))
    glitch = (cells_in * known["glitch_in_fc"] + cells_out * known["glitch_out_fc"]) * 1e-6 * height / width ** 2
    return fit.Step(time, delta * (settle + ring) + glitch, delta, cells_in, cells_out)


def records(scale=1.0, known=KNOWN):
    """Unit and full-scale steps on both sides, as the block run cuts them."""
    full = 255 * UNIT_A / 4
    steps = [(UNIT_A, 1, 0), (-UNIT_A, 0, 1), (-UNIT_A, 0, 1), (UNIT_A, 1, 0),
             (full, 65, 0), (-full, 0, 65), (-full, 0, 65), (full, 65, 0)]
    result = []
    for delta, into, out in steps:
        step = synthetic(delta, into, out, known)
        result.append(fit.Step(step.time_ns, step.current * scale, step.delta * scale, into, out))
    return result


def test_known_step_is_recovered():
    found = fit.fit_units(records())
    print("fit of the synthetic steps:", {name: round(value, 4) for name, value in found.items()})
    for name in ("t_delay_ns", "tau_ns", "ring_ghz", "ring_damping_per_ns", "ring_rel", "glitch_t0_ns", "glitch_in_fc", "glitch_out_fc"):
        assert found[name] == pytest.approx(KNOWN[name], rel=0.05), name
    assert found["ring_phase_rad"] == pytest.approx(KNOWN["ring_phase_rad"], abs=0.05)
    assert found["fit_residual_pct"] < 0.5


def test_doubled_step_is_seen():
    found = fit.fit_units(records(scale=2.0))
    print("fit of the doubled steps:", found["glitch_in_fc"], found["glitch_out_fc"])
    assert found["glitch_in_fc"] == pytest.approx(2 * KNOWN["glitch_in_fc"], rel=0.05)
    assert found["glitch_out_fc"] == pytest.approx(2 * KNOWN["glitch_out_fc"], rel=0.05)


def test_inverted_step_is_seen():
    found = fit.fit_units(records(scale=-1.0))
    print("fit of the inverted steps:", found["glitch_in_fc"], found["glitch_out_fc"])
    assert found["glitch_in_fc"] == pytest.approx(-KNOWN["glitch_in_fc"], rel=0.05)
    assert found["glitch_out_fc"] == pytest.approx(-KNOWN["glitch_out_fc"], rel=0.05)


def test_slower_step_is_seen():
    found = fit.fit_units(records(known=dict(KNOWN, tau_ns=2 * KNOWN["tau_ns"], ring_ghz=KNOWN["ring_ghz"] / 1.5)))
    assert found["tau_ns"] == pytest.approx(2 * KNOWN["tau_ns"], rel=0.05)
    assert found["ring_ghz"] == pytest.approx(KNOWN["ring_ghz"] / 1.5, rel=0.05)


def test_swapped_glitch_sign_is_seen():
    swapped = dict(KNOWN, glitch_in_fc=-KNOWN["glitch_in_fc"])
    found = fit.fit_units(records(known=swapped))
    assert found["glitch_in_fc"] == pytest.approx(-KNOWN["glitch_in_fc"], rel=0.05)


def test_boundary_glitch_is_recovered():
    units = fit.fit_units(records())
    steps = []
    for delta, into, out, extra in ((15.6e-6, 1, 2, 3.0), (-15.6e-6, 2, 1, -1.0), (-15.6e-6, 2, 1, -1.0), (15.6e-6, 1, 2, 3.0)):
        step = synthetic(delta, into, out)
        glitch = fit.triangle(step.time_ns - KNOWN["t_delay_ns"], KNOWN["glitch_t0_ns"]) * extra * 1e-6
        steps.append(fit.Step(step.time_ns, step.current + glitch, delta, into, out))
    found = fit.fit_boundary(steps, units)
    print("boundary glitch:", found)
    assert found["boundary_rise_fc"] == pytest.approx(3.0, rel=0.05)
    assert found["boundary_fall_fc"] == pytest.approx(-1.0, rel=0.05)


def test_cell_currents_in_both_orders():
    currents = np.array([62.5e-6 * (1 + 0.01 * k) for k in range(63)] + [31e-6, 15.5e-6])
    outp = 1e-6 + np.concatenate([[0], np.cumsum(currents)])
    outn = 2e-6 + currents.sum() - np.concatenate([[0], np.cumsum(currents)])
    found = fit.cell_currents(np.arange(66.0), outp, outn)
    assert np.allclose(found["cell_p"], currents)
    assert np.allclose(found["cell_n"], currents)
    assert found["base_p"] == pytest.approx(1e-6)
    assert found["base_n"] == pytest.approx(2e-6)

    # One cell steering the wrong way is carried with its sign
    flipped = currents.copy()
    flipped[63] = -flipped[63]
    outp = 1e-6 + currents[63] + np.concatenate([[0], np.cumsum(flipped)])
    outn = 2e-6 + flipped.sum() - np.concatenate([[0], np.cumsum(flipped)])
    found = fit.cell_currents(np.arange(66.0), outp, outn)
    assert found["cell_p"][63] == pytest.approx(-31e-6)
    assert found["cell_n"][63] == pytest.approx(-31e-6)
    assert np.allclose(found["cell_p"][:63], currents[:63])

    # A current on one side alone is no record of the sweep
    with pytest.raises(RecordError, match="one side only"):
        fit.cell_currents(np.arange(66.0), outp, np.full(66, 2e-6))


def test_short_static_sweep_fails():
    with pytest.raises(RecordError, match="points"):
        fit.cell_currents(np.arange(40.0), np.arange(40.0), -np.arange(40.0))


def test_truncated_transient_fails():
    time, (outp, outn) = fit.read_wrdata(CASES / "fit_tran_truncated.dat", 2)
    with pytest.raises(RecordError, match="ends at"):
        fit.steps(time * 1e9, outp, outn)


def test_garbled_transient_fails():
    with pytest.raises(RecordError, match="columns|not a row of numbers"):
        fit.read_wrdata(CASES / "fit_tran_garbled.dat", 2)


def test_empty_step_fails():
    step = fit.Step(np.arange(10.0), np.full(10, np.nan), 1e-3, 1, 0)
    with pytest.raises(RecordError):
        fit.fit_units([step])


def test_parameter_file_round_trip(tmp_path):
    statics = {"base_p": 1e-6, "base_n": 2e-6, "cell_p": np.full(65, 62.5e-6), "cell_n": np.full(65, 62.4e-6)}
    path = tmp_path / "params"
    fit.write_parameters(path, statics, dict(KNOWN, boundary_rise_fc=1.0, boundary_fall_fc=-1.0, clock_p_fc=0.1, clock_n_fc=0.2))
    values = fit.read_parameters(path)
    assert values["unary_63_n"] == pytest.approx(62.4e-6)
    assert values["binary_0_p"] == pytest.approx(62.5e-6)
    assert values["tau_ns"] == pytest.approx(KNOWN["tau_ns"])
    assert len(values) == 19 + 2 * 63 + len(fit.HANDOVER_TERMS)
    assert values["handover_on_b0"] == 0.0


def gate_record(times, codes=fit.CODES, vdd=1.8, fall_ns=0.4):
    """Gate voltages whose off-going gate falls linearly through the supply, crossing the handover level at the given times."""
    time_ns = np.arange(0.0, fit.stop_ns(codes), 0.005)
    gates = {}
    for cell in fit.CELLS:
        on = fit.cell_on(codes[0], cell)
        p_gate, n_gate = np.full(len(time_ns), vdd if on else 0.0), np.full(len(time_ns), 0.0 if on else vdd)
        for index in range(1, len(codes)):
            now = fit.cell_on(codes[index], cell)
            if now == on:
                continue
            edge = fit.ck_ns(index)
            cross = edge + times[(index, cell)]
            fall = np.clip(vdd * (fit.HANDOVER_LEVEL + (cross - time_ns) / fall_ns), 0.0, vdd)
            rise = np.clip(vdd * (time_ns - edge) / 0.1, 0.0, vdd)
            later = time_ns >= edge
            falling, rising = (n_gate, p_gate) if now else (p_gate, n_gate)
            falling[later] = fall[later]
            rising[later] = rise[later]
            on = now
        gates[cell] = (p_gate, n_gate)
    return time_ns, gates


def known_times(trend_ps=-24.0, spread_ps=10.0, shift_ps=60.0):
    """Handover times with a known trend, a known spread about it and a known shift in smaller steps."""
    rng = np.random.default_rng(3)
    wobble = rng.standard_normal(63)
    order = np.arange(1, 64)
    wobble -= np.polyval(np.polyfit(order, wobble, 1), order)
    wobble *= spread_ps / np.sqrt(np.mean(wobble ** 2))
    times = {}
    for index in range(1, len(fit.CODES)):
        moved = fit.moved_cells(fit.CODES[index - 1], fit.CODES[index])
        for cell in moved:
            base = 0.6 if cell.startswith("b") else 0.6 + (trend_ps * (int(cell) - 1) / 62 + wobble[int(cell) - 1]) * 1e-3
            times[(index, cell)] = base + shift_ps * 1e-3 * (65 - len(moved)) / 64
    return times


def test_handover_times_are_read():
    times = known_times()
    time_ns, gates = gate_record(times)
    found = fit.handover_times(time_ns, gates, 1.8)
    assert set(found) == set(times)
    worst = max(abs(found[key] - times[key]) for key in times)
    print(f"handover times read within {worst * 1e3:.4f} ps")
    assert worst < 1e-4


def test_missing_fall_fails():
    times = known_times()
    time_ns, gates = gate_record(times)
    p_gate, n_gate = gates["17"]
    gates["17"] = (p_gate, np.full(len(time_ns), 1.8))
    with pytest.raises(RecordError, match="cell 17"):
        fit.handover_times(time_ns, gates, 1.8)


@pytest.mark.parametrize("trend_ps, shift_ps", [(-24.0, 60.0), (30.0, -20.0)])
def test_handover_figures(trend_ps, shift_ps):
    times = known_times(trend_ps, 10.0, shift_ps)
    terms, figures = fit.handover_terms(times)
    print("handover figures:", {name: round(value, 3) for name, value in figures.items()})
    for direction in ("on", "off"):
        assert figures[f"handover_trend_{direction}_ps"] == pytest.approx(trend_ps, abs=1e-6)
        assert figures[f"handover_spread_{direction}_ps"] == pytest.approx(10.0, abs=1e-6)
        assert terms[f"step_shift_{direction}_ns"] == pytest.approx(shift_ps * 1e-3 / 64, rel=1e-6)
    # Unit steps (1 cell), half steps (33) and boundary steps (3) hold the smaller steps' unary cells
    half = shift_ps * 32 / 64
    unit, boundary = shift_ps, shift_ps * 62 / 64
    assert figures["handover_shift_on_ps"] == pytest.approx((unit + 31 * half + boundary) / 33, rel=1e-6)
    assert terms["handover_on_1"] - terms["handover_off_63"] == pytest.approx(times[(4, "1")] - times[(5, "63")], abs=1e-12)
    mean = np.mean([times[(index, str(k))] for index in (4, 5) for k in range(1, 64)])
    assert terms["handover_on_b1"] == pytest.approx(times[(4, "b1")] - mean, abs=1e-12)


def test_onsets_add_single_cells():
    # Two cells at offsets of -40 and +60 ps sum to the two single-cell responses
    # The second cell's 0.08 ns shift counts at the share of 0.5
    nonlinear = (KNOWN["t_delay_ns"], KNOWN["tau_ns"], KNOWN["ring_ghz"], KNOWN["ring_damping_per_ns"], KNOWN["glitch_t0_ns"], 0.5)
    time = np.arange(fit.WINDOW_NS[0], fit.WINDOW_NS[1], fit.RESAMPLE_NS)
    record = fit.Step(time, np.zeros(len(time)), 2 * UNIT_A, 2, 0,
                      [fit.Onset(-0.04, UNIT_A, True), fit.Onset(0.02, UNIT_A, True, shift_ns=0.08)])
    known, columns = fit.unit_design(record, nonlinear)
    expected_known, expected_columns = 0.0, 0.0
    for shift in (-0.04, 0.06):
        single = fit.Step(time, np.zeros(len(time)), UNIT_A, 1, 0)
        part_known, part_columns = fit.unit_design(single, (nonlinear[0] + shift, *nonlinear[1:]))
        expected_known, expected_columns = expected_known + part_known, expected_columns + part_columns
    print(f"onsets against single cells: {np.max(np.abs(known - expected_known)) * 1e9:.4f} nA")
    assert np.allclose(known, expected_known, atol=UNIT_A * 1e-3)
    assert np.allclose(columns, expected_columns, atol=np.max(np.abs(expected_columns)) * 1e-2)


def test_static_parameters_zero_every_dynamic_term(tmp_path):
    source = CASES / "model_known.params"
    static = fit.read_parameters(fit.static_parameters(source, tmp_path / "static.params"))
    known = fit.read_parameters(source)
    assert set(static) == set(known)
    for name, value in static.items():
        if name in fit.DYNAMIC_TERMS:
            assert value == 0.0, name
        else:
            assert value == known[name], name
    assert known["glitch_in_fc"] != 0 and known["unary_5_p"] != 0
    with pytest.raises(FileNotFoundError):
        fit.static_parameters(tmp_path / "absent.params", tmp_path / "out.params")


def spread_onsets(record, count, seed):
    """Give a synthetic record count onsets spread over 0.2 ns, with unequal currents."""
    generator = np.random.default_rng(seed)
    record.onsets = [fit.Onset(float(offset), record.delta / count * float(weight), bool(into), float(shift))
                     for offset, weight, into, shift in zip(generator.uniform(-0.1, 0.1, count), generator.uniform(0.5, 1.5, count),
                                                          generator.integers(0, 2, count), generator.uniform(0, 0.09, count))]
    return record


def test_kernels_add_onsets_in_order():
    record = spread_onsets(records()[4], 65, 3)
    first, weights = fit.kernels(record, 0.37)
    spacing = record.time_ns[1] - record.time_ns[0]
    expected = np.zeros_like(weights)
    for onset in record.onsets:
        place = onset.start_ns(0.37) / spacing
        slot = int(np.floor(place))
        fraction = place - slot
        for row, value in enumerate((onset.current, float(onset.into), float(not onset.into))):
            expected[row, slot - first] += (1 - fraction) * value
            expected[row, slot - first + 1] += fraction * value
    assert np.array_equal(weights, expected)


def test_shared_shapes_match_each_record():
    steps = [spread_onsets(record, count, seed) for seed, (record, count) in enumerate(zip(records(), (1, 1, 1, 1, 65, 65, 33, 33)))]
    nonlinear = fit.unpack(fit.pack(0.31, 0.07, 8.0, 5.0, 0.05, 0.4))
    for record, (known, columns) in zip(steps, fit.unit_designs(steps, nonlinear)):
        alone, alone_columns = fit.unit_design(record, nonlinear)
        assert np.array_equal(known, alone) and np.array_equal(columns, alone_columns)


NETLIST = """* two blocks and an unused one
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer x y
xin x y inner
.ends outer
.subckt spare p q
r2 p q 2k
.ends spare
"""


def test_subcircuits_follow_instances(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    text = fit.subcircuits(path, ["outer"])
    assert ".subckt inner" in text and ".subckt outer" in text and "spare" not in text
    with pytest.raises(RecordError):
        fit.subcircuits(path, ["missing"])


def test_block_runs_are_shared(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* nokit corner\n")
    netlist.write_text(NETLIST.replace("outer", "csarray").replace("spare", "bias") + ".subckt swdrv l\n.ends\n.subckt clkbuf c\n.ends\n")
    monkeypatch.setattr(fit, "SHARED", tmp_path / "shared")
    runs = []

    def simulate_here(folder, header, netlist):
        runs.append(folder)
        for name in fit.OUTPUTS:
            (folder / name).write_text(f"{name} of {len(runs)}\n")
        return 12.5

    monkeypatch.setattr(fit, "simulate_here", simulate_here)
    assert fit.simulate(tmp_path / "first", header, netlist) == 12.5
    assert fit.simulate(tmp_path / "second", header, netlist) == 0.0
    assert runs == [tmp_path / "first"]
    assert (tmp_path / "second" / "fit_tran.dat").read_text() == "fit_tran.dat of 1\n"

    # Another corner simulates again
    header.write_text("* nokit other corner\n")
    assert fit.simulate(tmp_path / "third", header, netlist) == 12.5
    assert len(runs) == 2
