"""CPU table of a sign-off run, bench by bench, from the CPU figures in each run's log"""

import argparse
import re
import sys
from pathlib import Path

from . import reference as reference_deck

FIGURE = re.compile(r"^\s*(\w*cpu_s)\s*=\s*(\S+)\s*$", re.M)


class CostError(RuntimeError):
    """A run folder without a log, or a CPU figure that is not a number."""


def run_cpu(folder):
    """Sum of the CPU figures (cpu_s, fit_cpu_s, model_cpu_s) in a run's log, or None if it prints none."""
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise CostError(f"{folder}: no run.log or command.log")
    figures = FIGURE.findall("".join(log.read_text(errors="replace") for log in logs))
    if not figures:
        return None
    try:
        return sum(float(value) for _, value in figures)
    except ValueError:
        raise CostError(f"{folder}: a CPU figure is not a number: {figures}") from None


def collect(output):
    """Runs and CPU seconds of each bench, keyed by (part, bench): part is 'rows' or the fault's name."""
    output = Path(output)
    if not (output / "report.json").is_file():
        raise CostError(f"{output}: no report.json, so no finished sign-off run")
    table = {}
    for log_folder in sorted(output.glob("**/spec/*/*")):
        if not log_folder.is_dir():
            continue
        relative = log_folder.relative_to(output).parts
        part = relative[1] if relative[0] == "faults" else "rows"
        entry = table.setdefault((part, relative[-2]), {"runs": 0, "cpu_s": 0.0, "largest_s": 0.0, "unmeasured": 0})
        cpu = run_cpu(log_folder)
        entry["runs"] += 1
        if cpu is None:
            entry["unmeasured"] += 1
        else:
            entry["cpu_s"] += cpu
            entry["largest_s"] = max(entry["largest_s"], cpu)
    if not table:
        raise CostError(f"{output}: no bench run found")
    return table


def render(name, table, unit_s):
    """The table in CPU seconds and in units of the reference deck's CPU seconds (unit_s)."""
    lines = [f"{name}:", "| Part | Bench | Runs | CPU s | CPU, reference units | Largest run s | Runs without a CPU figure |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for (part, bench), entry in sorted(table.items()):
        total += entry["cpu_s"]
        lines.append(f"| {part} | {bench} | {entry['runs']} | {entry['cpu_s']:.0f} | {entry['cpu_s'] / unit_s:.1f} | "
                     f"{entry['largest_s']:.0f} | {entry['unmeasured']} |")
    lines.append(f"| all | | {sum(entry['runs'] for entry in table.values())} | {total:.0f} | {total / unit_s:.1f} | | "
                 f"{sum(entry['unmeasured'] for entry in table.values())} |")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outputs", nargs="+", help="sign-off output folders, such as build/signoff/mersteer")
    parser.add_argument("--reference", default="build/reference.txt", help="figure of python3 -m mersteer.reference")
    args = parser.parse_args(argv)
    grand = 0.0
    try:
        unit_s = reference_deck.read(args.reference)
        print(f"cost: one reference unit is {unit_s:.3f} CPU seconds ({args.reference})")
        for output in args.outputs:
            text, total = render(Path(output).name, collect(output), unit_s)
            print(text)
            grand += total
    except (CostError, reference_deck.ReferenceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cost: {grand:.0f} CPU seconds ({grand / 60:.1f} CPU-minutes), {grand / unit_s:.0f} reference units, "
          "of simulation in the runs above")
    return 0


if __name__ == "__main__":
    sys.exit(main())
