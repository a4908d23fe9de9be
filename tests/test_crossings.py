import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweep"))

import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
NAMES = crossings.spec_rows(crossings.CONFIG)


def place(tmp_path, monkeypatch, case, bench, corner):
    """A run folder as the sweep leaves it, from a stored case."""
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    folder = tmp_path / f"{bench}_{corner}"
    (folder / "spec").mkdir(parents=True)
    for name in ("table.md", "values.csv"):
        shutil.copy(CASES / case / name, folder / "spec" / name)
    shutil.copy(CASES / case / "signoff.log", folder.with_suffix(".log"))
    return crossings.Run(bench, corner, code=1)


def test_gate_rows_and_figures(tmp_path, monkeypatch):
    run = place(tmp_path, monkeypatch, "gate_ss_lowrc", "gate", "ss_lowrc")
    crossings.read_run(run, NAMES)
    assert run.problems == []
    rows = {row.name: row for row in run.rows}
    assert set(rows) == {"gated_output_pulse", "driver_swing"}
    assert rows["driver_swing"].value == pytest.approx(297.419)
    assert rows["driver_swing"].limit == "at least 300"
    assert rows["driver_swing"].status == "missed"
    assert rows["gated_output_pulse"].value == pytest.approx(49.8635)
    assert rows["gated_output_pulse"].status == "met"
    assert run.figures["swing_mv"] == pytest.approx(297.42)
    assert run.figures["supply_ungated_ma"] == pytest.approx(4.604)
    found = crossings.failures([run])
    assert len(found) == 1 and "driver_swing missed" in found[0]


def test_crashed_run_is_a_failure(tmp_path, monkeypatch):
    run = place(tmp_path, monkeypatch, "pump_ss_cold", "pump", "ss_cold")
    crossings.read_run(run, NAMES)
    assert run.figures == {}
    assert any("exited with 1" in problem for problem in run.problems)
    assert sum("not measured" in problem for problem in run.problems) == 4
    record = crossings.record([run], "0123456789ab")
    assert "pump at ss_cold could not run" in record
    assert "Every run finished" not in record


def test_missing_table_is_a_failure(tmp_path, monkeypatch):
    run = place(tmp_path, monkeypatch, "gate_ss_lowrc", "gate", "ss_lowrc")
    (run.folder / "spec" / "table.md").unlink()
    crossings.read_run(run, NAMES)
    assert any("no table" in problem for problem in run.problems)


def test_missing_log_is_a_failure(tmp_path, monkeypatch):
    run = place(tmp_path, monkeypatch, "gate_ss_lowrc", "gate", "ss_lowrc")
    run.log.unlink()
    crossings.read_run(run, NAMES)
    assert run.problems


def test_garbled_table_lines_fail(tmp_path):
    text = (CASES / "gate_ss_lowrc" / "table.md").read_text()
    cut = tmp_path / "cut.md"
    cut.write_text(text.replace(" | met on the schematic |", " |"))
    with pytest.raises(crossings.SweepError, match="cells"):
        crossings.read_table(cut)
    header = tmp_path / "header.md"
    header.write_text(text.replace("| Worst |", "| Best |"))
    with pytest.raises(crossings.SweepError, match="header"):
        crossings.read_table(header)


def test_table_and_values_must_agree():
    table = crossings.read_table(CASES / "gate_ss_lowrc" / "table.md")
    values = crossings.read_values(CASES / "gate_ss_lowrc" / "values.csv")
    swapped = [(name, where, 49.8635 if name == "driver_swing" else 297.419, unit)
               for name, where, _, unit in values]
    with pytest.raises(crossings.SweepError, match="disagree"):
        crossings.judged_rows(table, swapped, NAMES, "ss_lowrc")
    with pytest.raises(crossings.SweepError, match="no value"):
        crossings.judged_rows(table, values, NAMES, "ff_hot")
    with pytest.raises(crossings.SweepError, match="no row"):
        crossings.judged_rows(table, values, {}, "ss_lowrc")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndriver_swing,ss_lowrc,2x7,mV,schematic\n")
    with pytest.raises(crossings.SweepError, match="not a number"):
        crossings.read_values(path)
    path.write_text("row,where,value\ndriver_swing,ss_lowrc,297\n")
    with pytest.raises(crossings.SweepError, match="header"):
        crossings.read_values(path)


def test_figure_line():
    log = "gate ff_hot: swing_mv=282.1, supply_ungated_ma=4.7\nrow driver_swing, missed\n"
    assert crossings.read_figures(log, "gate", "ff_hot") == {"swing_mv": 282.1, "supply_ungated_ma": 4.7}
    assert crossings.read_figures(log, "gate", "ss_cold") == {}
    with pytest.raises(crossings.SweepError, match="not a number"):
        crossings.read_figures("gate ff_hot: swing_mv=lots", "gate", "ff_hot")


def test_rows_with_their_own_conditions_are_left_out(tmp_path, monkeypatch):
    run = place(tmp_path, monkeypatch, "gate_ss_cold", "gate", "ss_cold")
    crossings.read_run(run, NAMES)
    assert run.problems == []
    assert [row.name for row in run.rows] == ["gated_output_pulse", "driver_swing"]
    assert run.rows[1].value == pytest.approx(411.953)
    assert run.figures["swing_mv"] == pytest.approx(411.95)
