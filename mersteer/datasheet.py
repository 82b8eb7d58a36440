"""Datasheet table and curves from a sign-off run"""

import argparse
import csv
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import linearity, plot, settling, spectrum  # noqa: E402
from .burst import PHASE_GAP_NS  # noqa: E402
from .pattern import FULL, ZERO  # noqa: E402
from .records import RecordError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "mersteer.toml"
GENERATOR = "mersteer/datasheet.py"
NOT_MEASURED = "not measured"
NOT_RUN = "–"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# Benches whose figures do not come from transistors
BENCH_SOURCES = {"sfdr": "model", "tone": "model against transistors", "logic": "RTL and model", "flow": "routed layout"}
ROW_SOURCES = {"model_agree": "model against transistors"}

# Figures of the lin and sfdr benches are printed to four and three decimals
LIN_TOLERANCE_LSB = 1e-3
SFDR_TOLERANCE_DB = 0.01

TONE_POINTS = 8
STEP_WINDOW_NS = (-0.5, 4.0)
STEP_ZOOM_LSB = 4.0
SETTLE_LSB = 0.5
FIGURE_DPI = 80


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    samples: int
    stretch: bool


@dataclasses.dataclass
class Value:
    corner: str
    sample: int | None
    value: float
    unit: str


@dataclasses.dataclass
class Line:
    """One row of the generated table."""

    row: Row
    figures: dict
    source: str
    status: str


# Configuration

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    """Corners, benches and rows of a configuration and its includes, included rows first."""
    top = read_toml(path)
    includes = top.get("include", [])
    parts = [read_toml(root / name) for name in ([includes] if isinstance(includes, str) else includes)] + [top]
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    if not corners:
        raise RecordError(f"{path}: no corners in the configuration or its includes")
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    rows = []
    for part in parts:
        for spec in part.get("spec", []):
            try:
                bench, figure = spec["figure"].split(".", 1)
                rows.append(Row(spec["name"], bench, figure, spec.get("about", spec["name"]), spec.get("unit", ""),
                                spec.get("min"), spec.get("max"), list(spec.get("corners", corners)),
                                int(spec.get("samples", 0)), bool(spec.get("stretch", False))))
            except (KeyError, ValueError, TypeError):
                raise RecordError(f"{path}: row {spec.get('name', '?')} lacks a name or a BENCH.FIGURE figure") from None
    return corners, benches, rows


# Sign-off output

def read_values(path):
    """Figures of values.csv by row name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = fields
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: {text!r} is not a number") from None
        if not match or not math.isfinite(value):
            raise RecordError(f"{path}:{number}: unreadable place {where!r} or value {text!r}")
        sample = int(match.group(2)) if match.group(2) else None
        values.setdefault(name, []).append(Value(match.group(1), sample, value, unit))
    return values


def split_cells(line):
    """Cells of a Markdown table line, with escaped bars kept inside their cell."""
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """Rows of table.md as (about, limit, status)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise RecordError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise RecordError(f"{path}:{number}: not a row of {len(TABLE_HEADER)} cells")
        rows.append((cells[0], cells[1], cells[-1]))
    return rows


def limit_numbers(text):
    return sorted(float(word) for word in re.findall(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", text))


def statuses(rows, table, path):
    """Status of each row from table.md, after checking that the table belongs to these rows."""
    if len(table) != len(rows):
        raise RecordError(f"{path}: {len(table)} rows, but the configuration has {len(rows)}; "
                          "the run was made with another configuration")
    found = {}
    for row, (about, limit, status) in zip(rows, table):
        expected = sorted(bound for bound in (row.low, row.high) if bound is not None)
        printed = limit_numbers(limit)
        if about != row.about or len(printed) != len(expected) or not np.allclose(printed, expected):
            raise RecordError(f"{path}: the row {about[:50]!r} with limit {limit!r} does not match row {row.name} "
                              f"of the configuration")
        found[row.name] = re.sub(r" \(stretch\)$", "", status).split(" on the ")[0]
    return found


def worst(row, values):
    """The figure nearest its limit: the largest against a maximum, the smallest against a minimum."""
    numbers = [value.value for value in values]
    if row.high is not None and row.low is not None:
        return min(numbers, key=lambda number: min(number - row.low, row.high - number))
    if row.low is not None:
        return min(numbers)
    return max(numbers)


def run_folders(bench_folder, corner=None):
    folders = sorted(path for path in bench_folder.iterdir() if path.is_dir())
    if corner is not None:
        folders = [path for path in folders if re.fullmatch(rf"{re.escape(corner)}(_sample_\d+)?", path.name)]
    return folders


def array_source(bench_folder):
    """extracted array or schematic, from the cells that sign-off gave every run of a bench."""
    sources = set()
    for folder in run_folders(bench_folder):
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise RecordError(f"{cells}: no such file")
        text = cells.read_text()
        if not text.startswith("* The cells of bench"):
            raise RecordError(f"{cells}: not a cell list written by signoff")
        sources.add("extracted array" if re.search(r"^\* csarray, extracted", text, re.M) else "schematic")
    if not sources:
        raise RecordError(f"{bench_folder}: the bench folder holds no run")
    if len(sources) > 1:
        raise RecordError(f"{bench_folder}: some runs hold the extracted array and some do not")
    return sources.pop()


def source_of(row, benches, spec_folder, cache):
    if row.name in ROW_SOURCES:
        return ROW_SOURCES[row.name]
    if row.bench in BENCH_SOURCES:
        return BENCH_SOURCES[row.bench]
    folder = spec_folder / row.bench
    if folder.is_dir():
        if row.bench not in cache:
            cache[row.bench] = array_source(folder)
        return cache[row.bench]
    cells = benches.get(row.bench, {}).get("cell", [])
    return "extracted array" if "csarray" in ([cells] if isinstance(cells, str) else cells) else "schematic"


def collect(run, config=CONFIG, root=ROOT):
    """Corners, lines of the results table and figures by row, from a sign-off output folder."""
    run = Path(run)
    spec_folder = run / "spec"
    corners, benches, rows = read_config(config, root)
    values = read_values(spec_folder / "values.csv")
    table_path = spec_folder / "table.md"
    status = statuses(rows, read_table(table_path), table_path)
    unknown = sorted(set(values) - {row.name for row in rows})
    if unknown:
        raise RecordError(f"{spec_folder / 'values.csv'}: rows {', '.join(unknown)} are not in the configuration")

    lines, cache = [], {}
    for row in rows:
        found = values.get(row.name, [])
        measured = (spec_folder / row.bench).is_dir() and bool(found)
        if not measured and not status[row.name].startswith(NOT_MEASURED):
            raise RecordError(f"{table_path}: row {row.name} is {status[row.name]!r}, but the run has no figure or no bench folder for it")
        if measured and status[row.name].startswith(NOT_MEASURED):
            raise RecordError(f"{table_path}: row {row.name} is not measured, but values.csv holds its figures")
        figures = {}
        for corner in corners:
            at = [value for value in found if value.corner == corner]
            if corner not in row.corners:
                figures[corner] = NOT_RUN
                if at:
                    raise RecordError(f"row {row.name} holds figures at {corner}, which it does not list")
                continue
            if not measured:
                figures[corner] = NOT_MEASURED
                continue
            expected = list(range(1, row.samples + 1)) if row.samples else [None]
            if sorted(value.sample or 0 for value in at) != [sample or 0 for sample in expected]:
                raise RecordError(f"row {row.name} at {corner}: values.csv holds {len(at)} figures, "
                                  f"expected {'samples 1 to ' + str(row.samples) if row.samples else 'one nominal run'}")
            if any(value.unit != row.unit for value in at):
                raise RecordError(f"row {row.name} at {corner}: the unit in values.csv is not {row.unit!r}")
            figures[corner] = worst(row, at)
        lines.append(Line(row, figures, source_of(row, benches, spec_folder, cache), status[row.name]))
    return corners, lines, values


# Table

def escape(text):
    return re.sub(r"([\\|*`_])", r"\\\1", text)


def number(value):
    if isinstance(value, str):
        return value
    if value == 0:
        return "0"
    return f"{value:.3g}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    return f"≥ {number(row.low)}" if row.low is not None else f"≤ {number(row.high)}"


def table_rst(corners, lines):
    header = ["Row", "Limit", "Unit", *corners, "Samples", "Source", "Status"]
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + [[f"``{line.row.name}``" + (" (stretch)" if line.row.stretch else ""),
                              limit_text(line.row), escape(line.row.unit) or "count",
                              *(number(line.figures[corner]) for corner in corners),
                              str(line.row.samples) if line.row.samples else NOT_RUN,
                              line.source, escape(line.status)] for line in lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text)


def definitions_rst(lines):
    return "\n\n".join(f"``{line.row.name}``\n   {escape(line.row.about[:1].upper() + line.row.about[1:])}." for line in lines)


# Curves

def lin_curves(path):
    """Per-code DNL and INL in LSB of the endpoint line, from one lin.dat."""
    codes, (outp, outn) = read_wrdata(path, 2)
    levels = linearity.transfer(codes, outp, outn)
    linearity.full_scale(outp)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise RecordError(f"{path}: the transfer curve does not rise from code 0 to full scale")
    inl = (levels - (levels[0] + lsb * np.arange(len(levels)))) / lsb
    dnl = np.diff(levels) / lsb - 1
    return dnl, inl


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    return int(match.group(1)) if match else None


def worst_lin(bench_folder, corner, values=None):
    """The sample of a corner with the largest |DNL|, and the one with the largest |INL|."""
    folders = run_folders(bench_folder, corner)
    if not folders:
        raise RecordError(f"{bench_folder}: no run at {corner}")
    curves = {}
    for folder in folders:
        dnl, inl = lin_curves(folder / "lin.dat")
        number = sample_number(folder)
        for name, curve in (("dnl", dnl), ("inl", inl)):
            printed = [value.value for value in (values or {}).get(name, []) if value.corner == corner and value.sample == number]
            if printed and abs(printed[0] - np.max(np.abs(curve))) > LIN_TOLERANCE_LSB:
                raise RecordError(f"{folder / 'lin.dat'}: |{name.upper()}| is {np.max(np.abs(curve)):.4f} LSB, "
                                  f"but values.csv gives {printed[0]}")
        curves[folder.name] = (dnl, inl)
    dnl_name = max(curves, key=lambda name: np.max(np.abs(curves[name][0])))
    inl_name = max(curves, key=lambda name: np.max(np.abs(curves[name][1])))
    return (dnl_name, curves[dnl_name][0]), (inl_name, curves[inl_name][1])


def plot_linearity(bench_folder, corners, target, values=None):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5), sharex=True)
    for corner in corners:
        (dnl_name, dnl), (inl_name, inl) = worst_lin(bench_folder, corner, values)
        top.plot(np.arange(1, len(dnl) + 1), dnl, lw=0.7, label=f"{dnl_name.replace('_', ' ')}")
        bottom.plot(np.arange(len(inl)), inl, lw=0.7, label=f"{inl_name.replace('_', ' ')}")
        print(f"datasheet: worst DNL at {corner} in {dnl_name}, worst INL in {inl_name}")
    for axis, name in ((top, "DNL (LSB)"), (bottom, "INL (LSB)")):
        axis.axhline(0.5, color="r", lw=0.6, ls="--")
        axis.axhline(-0.5, color="r", lw=0.6, ls="--")
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 255)
    save(figure, target)


def full_step(schedule):
    """Index of the first pattern code 0xFF that follows 0x00."""
    codes = schedule.codes()
    for index in schedule.spans()["pattern"]:
        if codes[index - 1] == ZERO and codes[index] == FULL:
            return index
    raise RecordError("the burst pattern holds no step from 0x00 to 0xFF")


def step_settling(burst, schedule, result, index):
    """Time, error in LSB and settling time from the latch edge of one step, within 0.5 LSB of ideal."""
    edge = schedule.launch_ns(index) + 4 * schedule.period_ns / 3 - PHASE_GAP_NS
    sample = settling.sample_ns(schedule, index)
    zero = result.samples[schedule.spans()["zero"][-1]]
    level = zero + result.lsb_a * schedule.codes()[index]
    window = (burst.time_ns >= edge + STEP_WINDOW_NS[0]) & (burst.time_ns <= edge + STEP_WINDOW_NS[1])
    time = burst.time_ns[window]
    error = ((burst.outp - burst.outn)[window] - level) / result.lsb_a
    inside = (time >= edge) & (time <= sample)
    outside = np.flatnonzero(inside & (np.abs(error) > SETTLE_LSB))
    if not len(outside) or outside[-1] + 1 >= len(time) or time[outside[-1] + 1] > sample:
        raise RecordError(f"the step into sample {index} does not settle within {SETTLE_LSB} LSB before its sample")
    last = outside[-1]
    band = math.copysign(SETTLE_LSB, error[last])
    fraction = (band - error[last]) / (error[last + 1] - error[last])
    return time - edge, error, float(time[last] + fraction * (time[last + 1] - time[last]) - edge), sample - edge


def plot_step(burst, schedule, result, target):
    index = full_step(schedule)
    time, error, settle_ns, sample_ns = step_settling(burst, schedule, result, index)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    left.plot(time, error, lw=0.8)
    left.set_ylabel("error from the 0xFF level (LSB)")
    right.plot(time, error, lw=0.8)
    right.axhspan(-SETTLE_LSB, SETTLE_LSB, color="g", alpha=0.2, label="±0.5 LSB")
    right.set_ylim(-STEP_ZOOM_LSB, STEP_ZOOM_LSB)
    right.axvline(settle_ns, color="k", lw=0.6, ls="--", label=f"settled, {settle_ns:.2f} ns")
    for axis in (left, right):
        axis.axvline(sample_ns, color="r", lw=0.6, ls=":", label="sample instant")
        axis.set_xlabel("time from the fall of ph3 (ns)")
        axis.grid(alpha=0.3)
    right.legend(fontsize=7, loc="lower right")
    figure.suptitle("0x00 to 0xFF step of the burst pattern", fontsize=9)
    save(figure, target)
    print(f"datasheet: the 0x00 to 0xFF step settles within {SETTLE_LSB} LSB {settle_ns:.3f} ns after the fall of ph3")
    return settle_ns


def read_tone(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    try:
        current = np.load(path, allow_pickle=False)
    except (ValueError, OSError, EOFError) as error:
        raise RecordError(f"{path}: not a numpy array ({error})") from None
    if current.ndim != 1 or not np.issubdtype(current.dtype, np.floating):
        raise RecordError(f"{path}: expected one column of currents, found shape {current.shape} of {current.dtype}")
    return current


def plot_spectrum(current, target, points=TONE_POINTS, label=""):
    """Spectrum in dBc up to fs/2; returns the SFDR that spectrum.measure finds."""
    sfdr, _, spur_hz = spectrum.measure(current, points)
    power = np.abs(np.fft.rfft(current)) ** 2
    band = power[1: spectrum.PERIODS // 2 + 1]
    if len(current) == spectrum.PERIODS:
        band[-1] /= 2
    dbc = 10 * np.log10(np.maximum(band, 1e-30) / power[spectrum.CYCLES])
    frequency = np.arange(1, len(band) + 1) * spectrum.RATE_HZ / spectrum.PERIODS / 1e6
    figure, axis = plt.subplots(figsize=(7.5, 3.6))
    axis.plot(frequency, dbc, lw=0.5)
    axis.axhline(-sfdr, color="r", lw=0.6, ls="--", label=f"SFDR {sfdr:.1f} dBc, spur at {spur_hz / 1e6:.1f} MHz")
    axis.set_ylim(max(-140.0, float(np.min(dbc)) - 5), 5)
    axis.set_xlim(0, spectrum.RATE_HZ / 2e6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(f"model, coherent tone of {spectrum.CYCLES} cycles in {spectrum.PERIODS} periods {label}".strip(),
                   fontsize=9)
    save(figure, target)
    return sfdr


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=FIGURE_DPI, metadata={"Software": GENERATOR, "Description": f"Generated by {GENERATOR}"})
    plt.close(figure)
    print(f"datasheet: wrote {target}")


# Spectral figures by corner

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eEinfa]+)$", re.M)


def log_figures(path):
    """Figures printed as name = number in a command bench's log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    figures = {}
    for name, text in FIGURE_LINE.findall(path.read_text(errors="replace")):
        try:
            figures[name] = float(text)
        except ValueError:
            raise RecordError(f"{path}: {name} = {text!r} is not a number") from None
    return figures


def spectral_rows(spec_folder, corners):
    """Per corner: the model's SFDR with mismatch (worst sample), on the static levels alone, and
    nominal, then the transistors' and the model's largest dynamic-residue harmonic (tone bench)."""
    rows = []
    for corner in corners:
        sfdr_runs = run_folders(spec_folder / "sfdr", corner) if (spec_folder / "sfdr").is_dir() else []
        samples = [log_figures(folder / "command.log") for folder in sfdr_runs if "_sample_" in folder.name]
        nominal = [log_figures(folder / "command.log") for folder in sfdr_runs if "_sample_" not in folder.name]
        tone = spec_folder / "tone" / corner / "command.log"
        tone_figures = log_figures(tone) if tone.is_file() else {}
        if not samples and not tone_figures:
            continue

        def least(figures, name):
            found = [entry[name] for entry in figures if name in entry]
            if len(found) != len(figures):
                raise RecordError(f"{spec_folder / 'sfdr'}: a {corner} run prints no {name}")
            return f"{min(found):.1f}" if found else NOT_RUN

        def tone_value(name):
            return f"{tone_figures[name]:.1f}" if name in tone_figures else NOT_RUN

        rows.append([corner, least(samples, "sfdr_dbc"), least(samples, "sfdr_static_dbc"), least(nominal, "sfdr_dbc"),
                     tone_value("transistor_dbc"), tone_value("model_dbc")])
    return rows


def spectral_rst(rows):
    header = ["Corner", "Model SFDR, mismatch (dBc)", "Static levels alone (dBc)", "Model SFDR, nominal (dBc)",
              "Transistors' dynamic residue (dBc)", "Model's dynamic residue (dBc)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


# Document parts

def part(name, text):
    return f".. begin {name}\n\n{text}\n\n.. end {name}\n"


def figure_rst(image, caption):
    return f".. figure:: {image}\n\n   {escape(caption)}"


def generate(run, out, commit, date, config=CONFIG, root=ROOT, folder_name=None):
    """Write datasheet_results.rst and the PNGs into out; return the table's lines."""
    run, out = Path(run), Path(out)
    spec_folder = run / "spec"
    report = run / "report.json"
    if not report.is_file():
        raise RecordError(f"{report}: no such file")
    verdict = re.search(r'"verdict":\s*"(\w+)"', report.read_text())
    if not verdict:
        raise RecordError(f"{report}: no verdict")
    corners, lines, values = collect(run, config, root)
    name = folder_name or str(run)
    print(f"datasheet: {len(lines)} rows from {run}")

    # Draw linearity
    parts = []
    lin = spec_folder / "lin"
    if lin.is_dir():
        plot_linearity(lin, [corner for corner in corners if run_folders(lin, corner)], out / "datasheet_linearity.png", values)
        parts.append(part("linearity", figure_rst("datasheet_linearity.png",
                                                  "DNL (top) and INL (bottom) against code of the sample with the "
                                                  "largest |DNL| or |INL| at each corner, extracted array.")))
    else:
        (out / "datasheet_linearity.png").unlink(missing_ok=True)
        parts.append(part("linearity", "The lin bench was not run, so no linearity curve is shown."))

    # Draw the burst and its full-scale step
    burst_folder = spec_folder / "burst" / "tt"
    if burst_folder.is_dir():
        plot.draw(burst_folder, out / "datasheet_burst.png", GENERATOR)
        burst, schedule, result = plot.load(burst_folder)
        settle_ns = plot_step(burst, schedule, result, out / "datasheet_step.png")
        parts.append(part("burst", figure_rst("datasheet_burst.png",
                                              "Burst at tt from power-down: wake-up with 0xFF applied, holds of 0xFF "
                                              "and 0x00, the 64-code pattern and the closing 0xFF hold.")))
        parts.append(part("step", figure_rst("datasheet_step.png",
                                             f"Error of the first 0x00 to 0xFF step of the pattern at tt, whole and "
                                             f"zoomed. It stays within 0.5 LSB from {settle_ns:.2f} ns after the "
                                             f"fall of ph3.")))
    else:
        for image in ("datasheet_burst.png", "datasheet_step.png"):
            (out / image).unlink(missing_ok=True)
        parts.append(part("burst", "The burst bench was not run at tt, so no burst is shown."))
        parts.append(part("step", "The burst bench was not run at tt, so no step is shown."))

    # Draw the model's spectrum at tt, worst sample
    sfdr_folder = spec_folder / "sfdr"
    if sfdr_folder.is_dir():
        at = [value for value in values.get("sfdr", []) if value.corner == "tt"]
        if not at:
            raise RecordError(f"{spec_folder / 'values.csv'}: no sfdr figure at tt, though the sfdr bench ran")
        chosen = min(at, key=lambda value: value.value)
        folder = sfdr_folder / (f"tt_sample_{chosen.sample}" if chosen.sample else "tt")
        sample = f"sample {chosen.sample}" if chosen.sample else "nominal"
        sfdr = plot_spectrum(read_tone(folder / "tone.npy"), out / "datasheet_spectrum.png", label=f"(tt, {sample})")
        if abs(sfdr - chosen.value) > SFDR_TOLERANCE_DB:
            raise RecordError(f"{folder / 'tone.npy'}: SFDR is {sfdr:.3f} dBc, but values.csv gives {chosen.value}")
        parts.append(part("spectrum", figure_rst("datasheet_spectrum.png",
                                                 f"Spectrum of the model at tt, {sample}, the lowest SFDR of the tt "
                                                 f"samples.")))
        parts.append(part("dynamics", spectral_rst(spectral_rows(spec_folder, corners))))
    else:
        (out / "datasheet_spectrum.png").unlink(missing_ok=True)
        parts.append(part("spectrum", "The sfdr bench was not run, so no spectrum is shown."))
        parts.append(part("dynamics", "The sfdr bench was not run, so no SFDR figures are shown."))

    # Write the results
    run_text = (f"The figures and curves come from ``signoff run`` in ``{name}``, at commit {commit} on {date}. "
                f"Its verdict was {verdict.group(1)}.")
    text = (f".. Generated by {GENERATOR} from {name} (commit {commit}, {date}); do not edit.\n\n"
            + part("run", run_text) + "\n" + part("table", table_rst(corners, lines)) + "\n"
            + part("definitions", definitions_rst(lines)) + "\n" + "\n".join(parts))
    target = out / "datasheet_results.rst"
    target.write_text(text)
    print(f"datasheet: wrote {target}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mersteer.datasheet", description=__doc__)
    parser.add_argument("run", help="output folder of signoff run, such as build/signoff/mersteer")
    parser.add_argument("--commit", required=True, help="commit the run was made from")
    parser.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    parser.add_argument("--config", default=str(CONFIG), help="configuration the run was made with")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet_results.rst and the PNGs")
    parser.add_argument("--root", default=str(ROOT), help="project root, from which includes are read")
    parser.add_argument("--name", help="folder name printed in the datasheet (default: the run argument)")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit) or not re.fullmatch(r"\d{4}-\d{2}-\d{2}", args.date):
        print("error: give the commit as 7 to 40 hex digits and the date as YYYY-MM-DD", file=sys.stderr)
        return 2
    try:
        generate(args.run, args.out, args.commit, args.date, args.config, Path(args.root), folder_name=args.name)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
