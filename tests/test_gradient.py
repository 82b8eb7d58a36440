"""Tests of the gradient INL of the array arrangements"""

import dataclasses

import numpy as np
import pytest

from mersteer import gradient, placement
from mersteer.records import RecordError


def test_row_by_row_vertical_gradient():
    # Rows 0 to 3 hold cells 1 to 32, so code 128 sums the lower half of a gradient of 1 % over
    # eight rows: 32 units x 0.01/8 x (-3.5 - 2.5 - 1.5 - 0.5) = -0.32 LSB. The full-scale code
    # leaves out only the dummy (+0.4375 %), which tilts the endpoint line to -0.3178 LSB.
    inl = gradient.inl_lsb(placement.row_by_row(), "y")
    print(f"row by row, vertical gradient: {inl:.4f} LSB")
    assert inl == pytest.approx(0.3178, abs=0.0005)


def test_one_cell_off_by_one_percent():
    # Cell 1 carries 4.04 LSB: INL at code 4 is 0.04 - 4 x 0.04/255 = 0.0394 LSB
    units = placement.units()
    errors = np.array([0.01 if unit.cell == "1" else 0.0 for unit in units])
    levels = gradient.transfer(gradient.cell_currents(units, errors))
    inl = np.max(np.abs((levels - levels[0]) / ((levels[-1] - levels[0]) / 255) - np.arange(256)))
    assert inl == pytest.approx(0.0394, abs=0.0002)
    assert levels[4] - levels[3] == pytest.approx(1.04)


def test_binary_cells_follow_the_low_bits():
    units = placement.units()
    errors = np.array([0.5 if unit.cell == "b0" else 0.0 for unit in units])
    levels = gradient.transfer(gradient.cell_currents(units, errors))
    assert levels[1] == pytest.approx(1.5)
    assert levels[2] == pytest.approx(2.0)
    assert levels[3] == pytest.approx(3.5)


def test_twice_the_gradient_twice_the_inl():
    units = placement.row_by_row()
    single = gradient.inl_lsb(units, "y")
    original = gradient.GRADIENT_PERCENT
    try:
        gradient.GRADIENT_PERCENT = 2 * original
        double = gradient.inl_lsb(units, "y")
    finally:
        gradient.GRADIENT_PERCENT = original
    assert double == pytest.approx(2 * single, rel=0.01)


@pytest.mark.parametrize("kind", ["x", "y", "diagonal"])
def test_drawn_arrangement_cancels_linear_gradients(kind):
    # Only b0 and the dummy sit half a unit off the centre
    inl = gradient.inl_lsb(placement.units(), kind)
    print(f"drawn arrangement, {kind} gradient: {inl:.5f} LSB")
    assert inl < 0.001
    assert gradient.inl_lsb(placement.row_by_row(), kind) > 0.03


def test_drawn_halves_are_mirrored():
    for unit in placement.units():
        if unit.cell in ("b0", "dummy"):
            continue
        partner = [other for other in placement.units() if other.cell == unit.cell and other.half != unit.half]
        mirrored = (placement.ROWS - 1 - unit.row, placement.COLUMNS - 1 - unit.column, 1 - unit.unit)
        assert mirrored in [(other.row, other.column, other.unit) for other in partner]


def test_missing_cell_fails():
    units = [unit for unit in placement.units() if unit.cell != "17"]
    with pytest.raises(RecordError, match="without units"):
        gradient.inl_lsb(units, "x")


def test_garbled_errors_fail():
    units = placement.units()
    with pytest.raises(RecordError):
        gradient.cell_currents(units, np.zeros(len(units) - 3))
    with pytest.raises(ValueError):
        gradient.unit_errors(units, "sideways", 32, 8)


def test_moved_unit_is_seen():
    # One unit of cell 5 moved to the far corner breaks the cancellation
    units = placement.units()
    index = next(i for i, unit in enumerate(units) if unit.cell == "5")
    units[index] = dataclasses.replace(units[index], row=7, column=15, unit=1)
    assert gradient.inl_lsb(units, "x") > 5 * gradient.inl_lsb(placement.units(), "x")
