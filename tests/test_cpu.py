import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from cpu import CpuError, bench_cpu, run_cpu  # noqa: E402


def write(folder, text, name="command.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_samples_add_up_and_decks_read_as_not_printed(tmp_path):
    write(tmp_path / "quad" / "tt_sample_1", "error_deg = 0.1\ncpu_seconds = 40.0\n")
    write(tmp_path / "quad" / "tt_sample_2", "cpu_seconds = 35.5\n")
    write(tmp_path / "loop" / "ss_hot", "tran_cpu_seconds = 500.0\ncpu_seconds = 800.0\n")
    write(tmp_path / "model" / "tt", "cpu_s = 250.0\n")
    write(tmp_path / "gate" / "tt", "swing_mv = 370\n", name="run.log")
    table = bench_cpu(tmp_path)
    assert table["quad"] == {"tt": pytest.approx(75.5)}
    assert table["loop"] == {"ss_hot": pytest.approx(800.0)}
    assert table["model"] == {"tt": pytest.approx(250.0)}
    assert table["gate"] == {"tt": None}


def test_the_last_whole_figure_counts(tmp_path):
    write(tmp_path, "cpu_seconds = 10.0\nstage line, 3 s cpu\ncpu_seconds = 12.5\n")
    assert run_cpu(tmp_path / "command.log") == pytest.approx(12.5)


def test_garbled_or_missing_input_fails(tmp_path):
    write(tmp_path / "a", "cpu_seconds = lots\n")
    with pytest.raises(CpuError):
        run_cpu(tmp_path / "a" / "command.log")
    write(tmp_path / "b", "cpu_seconds = -3\n")
    with pytest.raises(CpuError):
        run_cpu(tmp_path / "b" / "command.log")
    with pytest.raises(CpuError):
        bench_cpu(tmp_path / "absent")
    write(tmp_path / "spec" / "vco" / "tt", "code = 7\n")
    with pytest.raises(CpuError):
        bench_cpu(tmp_path / "spec")
    (tmp_path / "empty").mkdir()
    with pytest.raises(CpuError):
        bench_cpu(tmp_path / "empty")
