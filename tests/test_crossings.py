import pytest

from cutrail import crossings
from cutrail.tables import BenchError


def write_run(runs, bench, corner, text):
    folder = runs / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    return folder


def test_table_lists_every_crossing_per_bench(tmp_path):
    write_run(tmp_path, "psrr", "slow_hot", "psrr_10k_db = 47.9\npsrr_1m_db = 36.4\n")
    write_run(tmp_path, "psrr", "fast_cold", "cutrail.post psrr: run.log: the operating point converged only through ngspice's transient fallback\n")
    lines = crossings.table(tmp_path).splitlines()
    assert len(lines) == 2 + len(crossings.CORNERS)
    assert "| ss, 125 C, 2.7 V, worst-case passives and bipolars | psrr | psrr_10k_db 47.9, psrr_1m_db 36.4 | measured |" in lines[2]
    assert "failed: cutrail.post psrr: run.log: the operating point" in lines[3] and "| failed |" in lines[3]
    assert lines[4].endswith("| not run |  |")


def test_a_log_with_figures_and_an_error_is_a_failure(tmp_path):
    folder = write_run(tmp_path, "bgloop", "fast_cold", "pm_ptat_deg = 60\nTraceback: boom\n")
    assert crossings.read_run(folder) == ([], "Traceback: boom")


def test_no_runs_fail(tmp_path, capsys):
    with pytest.raises(BenchError, match="no bench runs"):
        crossings.table(tmp_path)
    assert crossings.main([str(tmp_path)]) == 1
    assert "no bench runs" in capsys.readouterr().err


def test_a_simulation_that_stopped_is_a_failure_with_its_error(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("Circuit: x\nError: Transient op failed, timestep too small\nmore\n")
    assert crossings.read_run(folder) == ([], "Error: Transient op failed, timestep too small")


def test_a_run_without_logs_or_error_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(BenchError, match="no run.log"):
        crossings.read_run(folder)
    (folder / "run.log").write_text("Circuit: x\nall fine\n")
    with pytest.raises(BenchError, match="names no error"):
        crossings.read_run(folder)
