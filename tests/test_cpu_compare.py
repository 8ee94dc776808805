# ----------------------------------------------------------------------------
# test_cpu_compare.py  side-by-side CPU comparison helpers
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import cpu_compare  # noqa: E402

SIM = HERE / "cases" / "cpu" / "sim"


def test_counts_of_a_sim_folder():
    assert cpu_compare.run_counts(SIM) == {"accepted": 8447, "rejected": 1020, "iterations": 31500}


def test_figures_come_from_the_bench_log_only():
    assert cpu_compare.figures(SIM) == ["trim_code = 7", "codes: 15 15 7 8", "wake_us = 1.15533"]


def test_sim_command():
    argv = cpu_compare.command("wake", "tt", "build/cpu/wake")
    assert argv[:4] == ["signoff", "sim", "signoff/adc.toml", "wake"]
    assert argv[argv.index("--corner") + 1] == "tt"
    assert argv[argv.index("--samples") + 1] == "0"
    assert argv[argv.index("-j") + 1] == "1"


def test_unknown_commit_fails():
    with pytest.raises(cpu_compare.CompareError):
        cpu_compare.resolve("0000000000000000000000000000000000000000")


def test_zero_jobs_fail(capsys):
    assert cpu_compare.main(["HEAD", "HEAD", "--jobs", "0"]) == 1
    assert "--jobs" in capsys.readouterr().err
