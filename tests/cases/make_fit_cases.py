"""Write the fit and model records used by the tests (run from the project root)"""

import sys
from pathlib import Path

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent.parent))

from mersteer import fit  # noqa: E402


def write(name, text):
    (HERE / name).write_text(text)
    print(f"wrote {HERE / name}")


# Transient record that stops halfway through the steps
rows = []
for number in range(0, 1000):
    time = number * 1e-11
    rows.append(f"{time:.9e} {2e-3:.9e} {time:.9e} {2e-3:.9e}\n")
write("fit_tran_truncated.dat", "".join(rows))

# Transient record with a broken line
write("fit_tran_garbled.dat", "".join(rows[:100]) + "2.0e-10 1.0e-3 2.0e-10\n" + "".join(rows[100:200]).replace("e-03", "e-0x", 1))

# Model output with a short and a garbled file
write("model_out_short.txt", "5.000000 1.0e-03 3.0e-03 0\n5.416667 1.0e-03 3.0e-03 0\n")
write("model_out_garbled.txt", "5.000000 1.0e-03 3.0e-03 0\n5.416667 1.0e-03 x 0\n")

print(f"make_fit_cases: the fit's record stops at {rows[-1].split()[0]} s, before {fit.stop_ns():.2f} ns")

# Model parameters with a known answer: every cell a little different, so the thermometer order
# shows, a quick settle with no ring, and glitch areas of distinct size and sign
KNOWN_TERMS = {"t_delay_ns": 0.3, "tau_ns": 0.05, "ring_ghz": 9.0, "ring_damping_per_ns": 6.0, "ring_rel": 0.0,
               "ring_phase_rad": 0.0, "glitch_t0_ns": 0.05, "glitch_in_fc": 20.0, "glitch_out_fc": -5.0,
               "boundary_rise_fc": 70.0, "boundary_fall_fc": -30.0, "clock_p_fc": 2.5, "clock_n_fc": 1.25}
lines = ["# Known-answer model parameters, written by tests/cases/make_fit_cases.py"]
lines += [f"{name} {value:.9e}" for name, value in KNOWN_TERMS.items()]
lines += ["base_p 1.0e-06", "base_n 2.0e-06"]
for k in range(1, 64):
    lines += [f"unary_{k}_p {62.5e-6 * (1 + 0.001 * k):.9e}", f"unary_{k}_n {62.0e-6 * (1 + 0.002 * k):.9e}"]
lines += ["binary_1_p 3.1e-05", "binary_1_n 3.2e-05", "binary_0_p 1.55e-05", "binary_0_n 1.6e-05"]
lines += [f"{name} 0.0" for name in fit.HANDOVER_TERMS]
write("model_known.params", "\n".join(lines) + "\n")
write("model_missing_cell.params", "\n".join(line for line in lines if not line.startswith("unary_17_n")) + "\n")
