"""Post script of the lin bench: DNL and INL from the DC sweep of all codes"""

import os
import sys
from pathlib import Path

from . import linearity
from .records import RecordError, read_wrdata


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "lin.dat"
    try:
        codes, (outp, outn) = read_wrdata(path, 2)
        levels = linearity.transfer(codes, outp, outn)
        swing = linearity.full_scale(outp)
        dnl, inl, lsb = linearity.endpoint(levels)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"full_scale_ma = {swing * 1e3:.4f}")
    print(f"lsb_ua = {lsb / 2 * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
