"""CPU reference of a machine: the frozen deck run as many times at once as the benches' jobs"""

import argparse
import os
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "reference.sp"
ROUNDS = 3

# The kit's typical corner, read from PDK_ROOT as the sign-off's own header reads it
KIT_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             "corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
KIT_PARAMETERS = {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0, "corner_factor": 1, "process_mc_factor": 1, "mismatch_factor": 1}


class ReferenceError(RuntimeError):
    """The kit is missing or a copy of the deck failed."""


def kit_header(pdk_root):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in KIT_FILES if not (combined / name).is_file()]
    if missing:
        raise ReferenceError(f"{combined}: missing {', '.join(missing)}")
    lines = [f".param {name}={value}" for name, value in KIT_PARAMETERS.items()]
    lines += [f".include {combined / name}" for name in KIT_FILES]
    return "\n".join(lines) + "\n"


def prepare(folder, header):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit.spice").write_text(header)
    (folder / "run.sp").write_text(DECK.read_text())
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")


def one_round(folders):
    """Start one copy in each folder at once; return each copy's CPU seconds."""
    running = {}
    for folder in folders:
        log = open(folder / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        running[process.pid] = (folder, log)
    seconds = {}
    while running:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        folder, log = running.pop(pid)
        log.close()
        text = (folder / "run.log").read_text(errors="replace")
        if os.waitstatus_to_exitcode(status) or "period" not in text or "rror" in text:
            raise ReferenceError(f"the reference deck failed in {folder}; see its run.log")
        seconds[folder] = usage.ru_utime + usage.ru_stime
    return [seconds[folder] for folder in folders]


def measure(copies, pdk_root, rounds=ROUNDS, work=None):
    """Median over the rounds of the median copy's CPU seconds, and every copy's figure."""
    header = kit_header(pdk_root)
    with tempfile.TemporaryDirectory(prefix="mersteer-reference-", dir=work) as scratch:
        folders = [Path(scratch) / f"copy_{index}" for index in range(copies)]
        for folder in folders:
            prepare(folder, header)
        figures = []
        for number in range(1, rounds + 1):
            began = time.monotonic()
            figures.append(one_round(folders))
            print(f"reference: round {number} of {rounds}, {copies} copies, {time.monotonic() - began:.1f} s, "
                  f"CPU {min(figures[-1]):.2f} to {max(figures[-1]):.2f} s a copy", flush=True)
    return statistics.median(statistics.median(round_) for round_ in figures), figures


def read(path):
    """The reference CPU seconds written by main."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"{path}: no reference figure; run python3 -m mersteer.reference first")
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "reference_cpu_s":
            try:
                seconds = float(value)
            except ValueError:
                break
            if seconds > 0:
                return seconds
    raise ReferenceError(f"{path}: no positive reference_cpu_s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--copies", type=int, default=os.cpu_count(), help="copies at once, the benches' job count")
    parser.add_argument("--out", default="build/reference.txt", help="file for the figure")
    args = parser.parse_args(argv)
    if args.copies < 1:
        print("error: at least one copy", file=sys.stderr)
        return 1
    try:
        seconds, _ = measure(args.copies, os.environ.get("PDK_ROOT", "/opt/pdk"))
    except ReferenceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"reference_cpu_s = {seconds:.3f}\ncopies = {args.copies}\n")
    print(f"reference_cpu_s = {seconds:.3f} (median of {ROUNDS} rounds of {args.copies} copies at once)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
