"""Tests of the CPU table of a sign-off run"""

import pytest

from mersteer import cost


def write(root, relative, text):
    path = root / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def output(tmp_path):
    root = tmp_path / "mersteer"
    write(root, "report.json", "{}")
    write(root, "spec/lin/tt_sample_1/run.log", "dnl_lsb = 0.1\ncpu_s = 12.5\n")
    write(root, "spec/lin/tt_sample_2/run.log", "dnl_lsb = 0.2\ncpu_s = 30.0\n")
    write(root, "spec/burst/tt/command.log", "burst: simulating\ncpu_s = 700.0\nfit_cpu_s = 55.0\nmodel_cpu_s = 2.5\ncode_errors = 0\n")
    write(root, "spec/pd/ff/run.log", "idd_ua = 1.0\n")
    write(root, "faults/binary_gates_swapped/run/spec/sfdr/tt/command.log", "cpu_s = 48.0\nmodel_cpu_s = 3.0\n")
    return root


def test_known_sums(output):
    table = cost.collect(output)
    assert table[("rows", "lin")] == {"runs": 2, "cpu_s": 42.5, "largest_s": 30.0, "unmeasured": 0}
    assert table[("rows", "burst")]["cpu_s"] == pytest.approx(757.5)
    assert table[("binary_gates_swapped", "sfdr")]["cpu_s"] == pytest.approx(51.0)
    assert table[("rows", "pd")] == {"runs": 1, "cpu_s": 0.0, "largest_s": 0.0, "unmeasured": 1}
    text, total = cost.render("mersteer", table, 2.5)
    print(text)
    assert total == pytest.approx(42.5 + 757.5 + 51.0)
    assert "| rows | pd | 1 | 0 | 0.0 | 0 | 1 |" in text
    assert "| rows | lin | 2 | 42 | 17.0 | 30 | 0 |" in text
    assert "| all | | 5 | 851 | 340.4 | | 1 |" in text


def test_largest_run_in_both_orders(tmp_path):
    for first, second in ((12.5, 30.0), (30.0, 12.5)):
        root = tmp_path / f"order_{first}"
        write(root, "report.json", "{}")
        write(root, "spec/lin/a/run.log", f"cpu_s = {first}\n")
        write(root, "spec/lin/b/run.log", f"cpu_s = {second}\n")
        assert cost.collect(root)[("rows", "lin")]["largest_s"] == 30.0


def test_garbled_figure_fails(output):
    write(output, "spec/lin/tt_sample_2/run.log", "cpu_s = 3O.0\n")
    with pytest.raises(cost.CostError, match="not a number"):
        cost.collect(output)


def test_missing_log_fails(output):
    (output / "spec/cell/ss").mkdir(parents=True)
    with pytest.raises(cost.CostError, match="no run.log"):
        cost.collect(output)


def test_unfinished_run_fails(output, tmp_path):
    reference = tmp_path / "reference.txt"
    reference.write_text("reference_cpu_s = 5.0\n")
    assert cost.main([str(output), "--reference", str(reference)]) == 0
    (output / "report.json").unlink()
    with pytest.raises(cost.CostError, match="report.json"):
        cost.collect(output)
    assert cost.main([str(output), "--reference", str(reference)]) == 1


def test_reference_units(output, tmp_path, capsys):
    reference = tmp_path / "reference.txt"
    for seconds, units in (("4.0", "213 reference units"), ("10.0", "85 reference units")):
        reference.write_text(f"reference_cpu_s = {seconds}\ncopies = 8\n")
        assert cost.main([str(output), "--reference", str(reference)]) == 0
        assert units in capsys.readouterr().out


def test_missing_or_garbled_reference_fails(output, tmp_path):
    reference = tmp_path / "reference.txt"
    assert cost.main([str(output), "--reference", str(reference)]) == 1
    for text in ("reference_cpu_s = 5,0\n", "reference_cpu_s = 0\n", "copies = 8\n"):
        reference.write_text(text)
        assert cost.main([str(output), "--reference", str(reference)]) == 1
