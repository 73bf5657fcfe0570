"""CPU table of the signoff logs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_table


def write_log(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_last_figure_of_each_run(tmp_path):
    write_log(tmp_path, "loop", "typ", "cpu_minutes = 3\nnoise\ncpu_minutes = 12.5\n")
    write_log(tmp_path, "loop", "slow", "cpu_minutes = 20.25\n")
    table = cpu_table.collect(tmp_path)
    assert table == {"loop": {"slow": 20.25, "typ": 12.5}}


def test_samples_summed_and_largest_in_both_orders(tmp_path):
    write_log(tmp_path, "pump", "typ_sample_1", "cpu_minutes = 1.0\n")
    write_log(tmp_path, "pump", "typ_sample_2", "cpu_minutes = 4.0\n")
    write_log(tmp_path, "quad", "typ_sample_1", "cpu_minutes = 4.0\n")
    write_log(tmp_path, "quad", "typ_sample_2", "cpu_minutes = 1.0\n")
    lines = cpu_table.rows(cpu_table.collect(tmp_path))
    assert "| pump | samples | 2 samples, largest 4.0, sum 5.0 |" in lines
    assert "| quad | samples | 2 samples, largest 4.0, sum 5.0 |" in lines


def test_garbled_figure_reads_as_missing(tmp_path):
    write_log(tmp_path, "blocks", "fast", "cpu_minutes = lots\ncpu_minutes: 3\n")
    lines = cpu_table.rows(cpu_table.collect(tmp_path))
    assert "| blocks | fast | no figure |" in lines


def test_deck_run_without_figure(tmp_path):
    folder = tmp_path / "spec" / "bank" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("cap_spread_ff = 0.2\n")
    lines = cpu_table.rows(cpu_table.collect(tmp_path))
    assert "| bank | typ | no figure |" in lines


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_table.collect(tmp_path / "absent")
    (tmp_path / "spec").mkdir()
    with pytest.raises(FileNotFoundError):
        cpu_table.collect(tmp_path)


def test_total_of_every_run(tmp_path):
    write_log(tmp_path, "pump", "typ", "cpu_minutes = 0.5\n")
    write_log(tmp_path, "pump", "typ_sample_1", "cpu_minutes = 2.0\n")
    write_log(tmp_path, "loop", "slow", "cpu_minutes = 10.25\n")
    write_log(tmp_path, "blocks", "fast", "cpu_minutes = none\n")
    lines = cpu_table.rows(cpu_table.collect(tmp_path))
    assert lines[-1] == "| all | every run | 12.8 |"
