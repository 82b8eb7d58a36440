"""INL of the current array under systematic gradients of the unit current"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import placement
from .linearity import endpoint
from .records import RecordError

CODES = 256

# Gradients, each as the unit current's error over the array: linear ones are 1 % from edge to
# edge, the quadratic one is 1 % from the centre to a corner.
GRADIENT_PERCENT = 1.0


def unit_errors(units, kind, width, height, pitch=(1.0, 1.0)):
    """Relative error of every unit for a named gradient over a width by height array.

    Positions are the placement's unit and slot pitches times the drawn pitch in each direction.
    """
    width, height = width * pitch[0], height * pitch[1]
    x = np.array([unit.x for unit in units]) * pitch[0] - width / 2
    y = np.array([unit.y for unit in units]) * pitch[1] - height / 2
    scale = GRADIENT_PERCENT / 100
    if kind == "x":
        return scale * x / width
    if kind == "y":
        return scale * y / height
    if kind == "diagonal":
        return scale * (x / width + y / height) / 2
    if kind == "quadratic":
        return scale * ((x / (width / 2)) ** 2 + (y / (height / 2)) ** 2) / 2
    raise ValueError(f"unknown gradient {kind}")


def cell_currents(units, errors):
    """Current of every cell in LSB, the sum of its units' currents."""
    if len(units) != len(errors):
        raise RecordError(f"{len(units)} units but {len(errors)} errors")
    currents = {}
    for unit, error in zip(units, errors):
        currents[unit.cell] = currents.get(unit.cell, 0.0) + 1.0 + error
    return currents


def transfer(currents):
    """Output level of every code: thermometer cells for d[7:2], binary cells for d[1:0]."""
    missing = [name for name in [str(k) for k in range(1, placement.UNARY_CELLS + 1)] + ["b1", "b0"] if name not in currents]
    if missing:
        raise RecordError(f"cells without units: {', '.join(missing[:5])}")
    unary = np.cumsum([0.0] + [currents[str(k)] for k in range(1, placement.UNARY_CELLS + 1)])
    codes = np.arange(CODES)
    return unary[codes >> 2] + currents["b1"] * (codes >> 1 & 1) + currents["b0"] * (codes & 1)


def inl_lsb(units, kind, pitch=(1.0, 1.0)):
    """Largest |INL| in LSB for one gradient over one arrangement."""
    width, height = placement.COLUMNS * placement.UNITS_PER_SLOT, placement.ROWS
    levels = transfer(cell_currents(units, unit_errors(units, kind, width, height, pitch)))
    return endpoint(levels)[1]


def drawn_pitch():
    """Unit and row pitch of the drawn array in um."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from layout import csarray
    return csarray.UNIT / 1000, csarray.ROW / 1000


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    pitch = drawn_pitch()
    print(f"unit pitch {pitch[0]:g} um across, row pitch {pitch[1]:g} um, from layout/csarray.py")
    arrangements = {"common centroid (drawn)": placement.units(), "row by row": placement.row_by_row()}
    kinds = ["x", "y", "diagonal", "quadratic"]
    print(f"INL in LSB for a {GRADIENT_PERCENT:g} % gradient of the unit current (linear: edge to edge; quadratic: centre to corner)")
    print(f"{'arrangement':28s}" + "".join(f"{kind:>12s}" for kind in kinds))
    for name, units in arrangements.items():
        print(f"{name:28s}" + "".join(f"{inl_lsb(units, kind, pitch):12.4f}" for kind in kinds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
