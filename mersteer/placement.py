"""Placement of the current cells in the array"""

import dataclasses

ROWS = 8
COLUMNS = 16
UNITS_PER_SLOT = 2
CENTRE_SLOT = (3, 7)
UNARY_CELLS = 63


@dataclasses.dataclass(frozen=True)
class Unit:
    """One LSB source device: its cell, its half of that cell, and where it sits."""

    cell: str
    half: str
    row: int
    column: int
    unit: int

    @property
    def slot(self):
        return f"r{self.row}c{self.column}"

    @property
    def x(self):
        """Centre in unit pitches from the array's left edge."""
        return UNITS_PER_SLOT * self.column + self.unit + 0.5

    @property
    def y(self):
        """Centre in slot pitches from the array's bottom edge."""
        return self.row + 0.5


def mirror(row, column):
    """The slot point-symmetric to this one about the array centre."""
    return ROWS - 1 - row, COLUMNS - 1 - column


def centred(row, column):
    """Centre of a slot relative to the array centre, in unit and slot pitches."""
    return UNITS_PER_SLOT * (column + 0.5) - UNITS_PER_SLOT * COLUMNS / 2, row + 0.5 - ROWS / 2


def unary_order():
    """Lower-half slots in the order that cells 1 to 63 take them.

    Every pair of mirrored slots cancels a linear gradient, so the order only has to keep the
    running quadratic error small. Each step takes the slot that keeps the largest running sum of
    x^2 - mean, y^2 - mean and x*y smallest, so cells near and far from the centre alternate.
    """
    slots = [(row, column) for row in range(ROWS // 2) for column in range(COLUMNS)
             if (row, column) != CENTRE_SLOT]
    terms = {slot: _quadratic_terms(*slot) for slot in slots}
    means = [sum(term[index] for term in terms.values()) / len(slots) for index in range(3)]
    scales = [max(abs(term[index] - means[index]) for term in terms.values()) or 1 for index in range(3)]
    running = [0.0, 0.0, 0.0]
    order = []
    remaining = list(slots)
    while remaining:
        def cost(slot):
            return max(abs(running[index] + terms[slot][index] - means[index]) / scales[index] for index in range(3))
        best = min(remaining, key=lambda slot: (round(cost(slot), 9), slot))
        remaining.remove(best)
        order.append(best)
        running = [running[index] + terms[best][index] - means[index] for index in range(3)]
    return order


def _quadratic_terms(row, column):
    x, y = centred(row, column)
    return (x * x, y * y, x * y)


def units():
    """Every LSB source device of the array, unary halves first, then the centre slots."""
    placed = []
    for k, (row, column) in enumerate(unary_order(), start=1):
        for half, (slot_row, slot_column) in (("a", (row, column)), ("b", mirror(row, column))):
            placed += [Unit(str(k), half, slot_row, slot_column, unit) for unit in range(UNITS_PER_SLOT)]

    # Binary cells at the centre; b1's units mirror each other, as do b0 and the dummy
    low_row, low_column = CENTRE_SLOT
    high_row, high_column = mirror(*CENTRE_SLOT)
    placed += [Unit("b1", "a", low_row, low_column, 0), Unit("b0", "a", low_row, low_column, 1),
               Unit("dummy", "a", high_row, high_column, 0), Unit("b1", "b", high_row, high_column, 1)]
    return placed


def row_by_row():
    """The plain arrangement for comparison: each cell's four units side by side, row by row."""
    cells = [str(k) for k in range(1, UNARY_CELLS + 1)] + ["b1", "b1", "b0", "dummy"]
    placed = []
    position = 0
    for cell in cells:
        for _ in range(4 if cell not in ("b1", "b0", "dummy") else 1):
            row, rest = divmod(position, COLUMNS * UNITS_PER_SLOT)
            column, unit = divmod(rest, UNITS_PER_SLOT)
            placed.append(Unit(cell, "a", row, column, unit))
            position += 1
    return placed


def slots():
    """Each slot with the units it holds, by slot name."""
    table = {}
    for unit in units():
        table.setdefault((unit.row, unit.column), []).append(unit)
    return {key: sorted(value, key=lambda unit: unit.unit) for key, value in sorted(table.items())}
