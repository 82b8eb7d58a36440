"""Tests of the CPU reference deck's runner"""

import pytest

from mersteer import reference


def test_kit_header_reads_the_typical_corner(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in reference.KIT_FILES:
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text("* kit file\n")
    header = reference.kit_header(tmp_path)
    assert ".param MC_MM_SWITCH=0" in header
    assert f".include {combined / 'corners/tt.spice'}" in header
    assert header.count(".include") == len(reference.KIT_FILES)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(reference.ReferenceError, match="missing"):
        reference.kit_header(tmp_path / "nokit")


def test_deck_holds_no_project_netlist():
    text = reference.DECK.read_text()
    assert text.startswith("* CPU reference")
    includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes == [".include kit.spice"]


def test_read_known_and_garbled(tmp_path):
    path = tmp_path / "reference.txt"
    path.write_text("reference_cpu_s = 4.633\ncopies = 8\n")
    assert reference.read(path) == pytest.approx(4.633)
    for text in ("reference_cpu_s = 4,633\n", "reference_cpu_s = -1\n", "", "cpu = 4\n"):
        path.write_text(text)
        with pytest.raises(reference.ReferenceError):
            reference.read(path)
    with pytest.raises(reference.ReferenceError, match="no reference figure"):
        reference.read(tmp_path / "absent.txt")
