"""Runs of the real-number DAC model in Icarus"""

import dataclasses
import math
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .records import RecordError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "mersteer_dac.sv", ROOT / "model" / "run.sv", ROOT / "rtl" / "sequencer.sv"]


class ModelError(RuntimeError):
    """Icarus is missing or the model stopped."""


@dataclasses.dataclass
class Waveform:
    time_ns: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    ready: np.ndarray

    def at(self, instants_ns):
        """Indices of the written points that fall on the instants (within 1 ps)."""
        instants_ns = np.asarray(instants_ns, dtype=float)
        index = np.clip(np.searchsorted(self.time_ns, instants_ns), 1, len(self.time_ns) - 1)
        nearer = np.where(np.abs(self.time_ns[index - 1] - instants_ns) < np.abs(self.time_ns[index] - instants_ns), index - 1, index)
        miss = np.abs(self.time_ns[nearer] - instants_ns)
        if np.any(miss > 1e-3):
            raise RecordError(f"no written point within 1 ps of {instants_ns[np.argmax(miss)]:.4f} ns")
        return nearer


def tool(name):
    path = shutil.which(name)
    if not path:
        raise ModelError(f"{name} is not on PATH")
    return path


def compile_model(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "mersteer_run.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(target), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return target


def read_output(path, expected=None):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such model output")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 4 or not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: expected four finite numbers")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: the model output is empty")
    if expected is not None and len(rows) != expected:
        raise RecordError(f"{path}: {len(rows)} points, expected {expected}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not rise")
    return Waveform(table[:, 0], table[:, 1], table[:, 2], table[:, 3])


def run(folder, codes, params, period_ns=1e3 / 300, start_ns=5.0, en_ns=None, points=8, offset_ns=0.0, extra=3):
    """Run the model on codes launched on successive ph3 rises from start_ns; return its waveform and CPU seconds."""
    folder = Path(folder).resolve()
    executable = compile_model(folder)
    codes_path = folder / "model_codes.txt"
    codes_path.write_text("".join(f"{code:02x}\n" for code in codes))
    out_path = folder / "model_out.txt"
    if out_path.exists():
        out_path.unlink()
    en_ns = start_ns + 0.1 if en_ns is None else en_ns
    arguments = [tool("vvp"), "-n", str(executable), f"+mersteer_dac_params={Path(params).resolve()}", f"+codes={codes_path}",
                 f"+out={out_path}", f"+period_ns={period_ns:.9f}", f"+start_ns={start_ns:.9f}", f"+en_ns={en_ns:.9f}",
                 f"+points={points}", f"+offset_ns={offset_ns:.9f}", f"+extra={extra}"]
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = ended.ru_utime + ended.ru_stime - began.ru_utime - began.ru_stime
    text = done.stdout + done.stderr
    if done.returncode or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"vvp failed (exit {done.returncode}): {text.strip()[:400]}")
    return read_output(out_path, (len(codes) + extra) * points), seconds
