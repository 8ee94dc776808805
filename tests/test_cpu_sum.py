# ----------------------------------------------------------------------------
# test_cpu_sum.py  CPU sum of a sign-off run folder
# ----------------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import cpu_sum  # noqa: E402

CASES = HERE / "cases" / "cpu"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "adc"
    shutil.copytree(CASES / "good", folder)
    return folder


def test_known_sums():
    result = cpu_sum.summary(CASES / "good")
    assert result["rows"]["power"] == (600.0, 1, 1)
    assert result["rows"]["wake"] == (600.0, 4, 2)
    assert result["rows"]["logic_tb"] == (0.0, 0, 1)
    assert result["faults"] == {"bias_start": (120.0, 1, 1)}


def test_report_totals(capsys):
    assert cpu_sum.main([str(CASES / "good")]) == 0
    out = capsys.readouterr().out
    assert "total_rows_cpu_min = 20.00" in out
    assert "total_faults_cpu_min = 2.00" in out
    assert "total_cpu_min = 22.00" in out


def test_counts_are_summed():
    text = (CASES / "good" / "spec" / "power" / "tt" / "run.log").read_text()
    assert cpu_sum.counts(text + text) == {"accepted": 18000, "rejected": 2000, "iterations": 80000}


def test_garbled_time_fails(run):
    shutil.copy(CASES / "garbled_run.log", run / "spec" / "power" / "tt" / "run.log")
    with pytest.raises(cpu_sum.CpuError, match="unparsed"):
        cpu_sum.summary(run)


def test_deck_without_rusage_fails(run):
    shutil.copy(CASES / "no_rusage_run.log", run / "spec" / "power" / "tt" / "run.log")
    with pytest.raises(cpu_sum.CpuError, match="no 'Total analysis time'"):
        cpu_sum.summary(run)


def test_missing_deck_log_fails(run, capsys):
    (run / "spec" / "wake" / "tt" / "whole.log").unlink()
    assert cpu_sum.main([str(run)]) == 1
    assert "no log whole.log" in capsys.readouterr().err


def test_doubled_cpu_line_fails(run):
    shutil.copy(CASES / "twice_cpu.log", run / "spec" / "wake" / "tt_sample_1" / "whole.log")
    with pytest.raises(cpu_sum.CpuError, match="2 'ngspice cpu' lines"):
        cpu_sum.summary(run)


def test_folder_without_log_fails(run):
    (run / "spec" / "logic_tb" / "tt" / "command.log").unlink()
    with pytest.raises(cpu_sum.CpuError, match="neither run.log nor command.log"):
        cpu_sum.summary(run)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(cpu_sum.CpuError, match="no spec folder"):
        cpu_sum.summary(tmp_path / "absent")


def test_cpu_line_is_read_back():
    import lf_coeff

    line = lf_coeff.cpu_line((1.0, 0.5), (11.5, 1.0))
    assert cpu_sum.CHILD_CPU.match(line).groups() == ("11.00", "10.50", "0.50")
