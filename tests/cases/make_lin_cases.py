"""Write the lin bench records used by the tests (run from the project root)"""

from pathlib import Path

LSB = 4e-3 / 255
HERE = Path(__file__).parent


def write(name, rows):
    text = "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    (HERE / name).write_text(text)
    print(f"wrote {HERE / name}")


def ramp(bumps, gain=1.0, swap=False):
    rows = []
    for code in range(256):
        outp = gain * (code * LSB + bumps.get(code, 0) * LSB)
        outn = gain * (255 - code) * LSB
        if swap:
            outp, outn = outn, outp
        rows.append((code, outp, code, outn))
    return rows


# Known answer: bumps of +0.3 and -0.5 LSB give |INL| 0.25 and |DNL| 0.25 differential LSB
write("lin_ramp.dat", ramp({100: 0.3, 200: -0.5}))
write("lin_ramp_reversed.dat", ramp({100: -0.5, 200: 0.3}))
write("lin_swapped.dat", ramp({}, swap=True))
write("lin_half_gain.dat", ramp({}, gain=0.5))
write("lin_truncated.dat", ramp({})[:200])
garbled = ramp({})
(HERE / "lin_garbled.dat").write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in garbled[:50])
                                      + "50 nan 50\n")
print(f"wrote {HERE / 'lin_garbled.dat'}")
