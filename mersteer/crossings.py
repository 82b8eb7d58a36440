"""Table of the crossings run for doc/crossings.rst"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from .records import RecordError

CROSSINGS = {
    "slow_cold": "ss devices, 1.98 V, -40 C, high res and cap",
    "slow_hot": "ss devices, 1.62 V, 85 C, high res and cap",
    "fast_hot_low": "ff devices, 1.62 V, 85 C, low res and cap",
    "ss_passives_low": "ss devices, 1.62 V, -40 C, low res and cap",
    "ff_passives_high": "ff devices, 1.98 V, 85 C, high res and cap",
}


def read_values(paths):
    """Row figures of every run folder, by row and crossing; sampled rows keep their worst."""
    figures = {}
    for path in paths:
        if not path.exists():
            raise RecordError(f"{path} is missing")
        with open(path) as stream:
            for record in csv.DictReader(stream):
                try:
                    where = record["where"].split(" sample ")[0]
                    value = float(record["value"])
                except (KeyError, ValueError) as error:
                    raise RecordError(f"{path}: unreadable line {record}") from error
                key = (record["row"], where)
                figures.setdefault(key, []).append((value, record["unit"]))
    return figures


def read_limits(paths):
    """Limit of every row of the configurations, as text."""
    limits = {}
    for path in paths:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            unit = f" {spec['unit']}" if "unit" in spec else ""
            bounds = [f"at least {spec['min']}{unit}"] if "min" in spec else []
            bounds += [f"at most {spec['max']}{unit}"] if "max" in spec else []
            limits[spec["name"]] = " and ".join(bounds)
    return limits


def table(figures, limits):
    rows = sorted({row for row, _ in figures})
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {name}" for name in CROSSINGS]
    for row in rows:
        lines.append(f"   * - {row}")
        lines.append(f"     - {limits.get(row, '')}")
        for crossing in CROSSINGS:
            values = figures.get((row, crossing))
            if not values:
                lines.append("     - not run")
                continue
            numbers = [value for value, _ in values]
            unit = values[0][1]
            text = f"{numbers[0]:.4g}" if len(numbers) == 1 else f"{min(numbers):.4g} to {max(numbers):.4g}"
            lines.append(f"     - {text} {unit}".rstrip())
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="output folders of signoff sim")
    parser.add_argument("--config", nargs="+", type=Path, default=[Path("signoff/mersteer.toml"), Path("signoff/mersteer.limits.toml")])
    args = parser.parse_args(argv)
    try:
        figures = read_values([folder / "spec" / "values.csv" for folder in args.folders])
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(figures, read_limits(args.config))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
