"""Tests of the lin bench's post script"""

from pathlib import Path

import pytest

from mersteer import lin, linearity
from mersteer.records import RecordError, read_wrdata

CASES = Path(__file__).parent / "cases"


def figures(capsys, name):
    assert lin.main([str(CASES / name)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return {key: float(value) for key, value in printed.items()}


@pytest.mark.parametrize("name", ["lin_ramp.dat", "lin_ramp_reversed.dat"])
def test_known_ramp(capsys, name):
    print(f"checking {name}")
    found = figures(capsys, name)
    assert found["dnl_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert found["inl_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert found["full_scale_ma"] == pytest.approx(4.0, abs=1e-6)
    assert found["lsb_ua"] == pytest.approx(4e3 / 255, abs=1e-3)


def test_worst_picked_whatever_its_sign():
    levels = [2.0 * code for code in range(256)]
    levels[50] += 0.6
    levels[150] -= 1.2
    dnl, inl, _ = linearity.endpoint(levels)
    assert inl == pytest.approx(0.6)
    assert dnl == pytest.approx(0.6)
    levels[50], levels[150] = 100.0 - 1.2, 300.0 + 0.6
    assert linearity.endpoint(levels)[:2] == pytest.approx((0.6, 0.6))


@pytest.mark.parametrize("name, says", [
    ("lin_swapped.dat", "polarity"),
    ("lin_half_gain.dat", "10 %"),
    ("lin_truncated.dat", "codes 0 to 255"),
    ("lin_garbled.dat", "columns"),
    ("no_such_record.dat", "no such record"),
])
def test_bad_records_fail(capsys, name, says):
    assert lin.main([str(CASES / name)]) == 1
    assert says in capsys.readouterr().err


def test_empty_record(tmp_path):
    (tmp_path / "empty.dat").write_text("\n")
    with pytest.raises(RecordError, match="empty"):
        read_wrdata(tmp_path / "empty.dat", 2)


def test_text_in_record(tmp_path):
    (tmp_path / "text.dat").write_text("0 1e-3 0 2e-3\nError: timestep too small\n")
    with pytest.raises(RecordError, match="not a row of numbers"):
        read_wrdata(tmp_path / "text.dat", 2)
