# ----------------------------------------------------------------------------
# test_logic_tb.py  summary parsing and run errors of the logic bench
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic_tb  # noqa: E402

CASES = HERE / "cases"
STUB = "tests/cases/logic_tb_stub.sv"


def stub(monkeypatch, top, source=STUB):
    monkeypatch.setattr(logic_tb, "SOURCES", [source])
    monkeypatch.setattr(logic_tb, "TOP", top)


def figures(text):
    return [line for line in text.splitlines() if " = " in line]


def test_summary_known_answer():
    text = (CASES / "logic_tb_summary.txt").read_text()
    assert logic_tb.parse_summary(text) == (15705, 3, 2)


def test_garbled_summary_fails():
    with pytest.raises(logic_tb.BenchError, match="no summary"):
        logic_tb.parse_summary((CASES / "logic_tb_garbled.txt").read_text())


def test_missing_summary_fails():
    with pytest.raises(logic_tb.BenchError, match="no summary"):
        logic_tb.parse_summary("")


def test_two_summaries_fail():
    text = (CASES / "logic_tb_summary.txt").read_text()
    with pytest.raises(logic_tb.BenchError, match="2 summary lines"):
        logic_tb.parse_summary(text + text)


def test_summary_without_checks_fails():
    with pytest.raises(logic_tb.BenchError, match="no checks"):
        logic_tb.parse_summary("logic_tb summary: checks=0 failures=0 unknown_outputs=0\n")


def test_stub_run_known_answer(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stub(monkeypatch, "stub_known")
    assert logic_tb.main([]) == 0
    assert figures(capsys.readouterr().out) == [
        "checks = 120", "failures = 7", "unknown_outputs = 2"]
    assert (tmp_path / "logic_tb.log").is_file()


@pytest.mark.parametrize("top, message", [
    ("stub_silent", "no summary"),
    ("stub_fatal", "vvp exited with 1"),
])
def test_run_without_summary_fails(monkeypatch, capsys, top, message):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    stub(monkeypatch, top)
    assert logic_tb.main([]) == 1
    output = capsys.readouterr()
    assert figures(output.out) == []
    assert message in output.err


def test_compile_error_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    stub(monkeypatch, "stub_broken", "tests/cases/logic_tb_broken.sv")
    assert logic_tb.main([]) == 1
    output = capsys.readouterr()
    assert figures(output.out) == []
    assert "iverilog exited" in output.err


def test_time_out_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic_tb, "RUN_SECONDS", 1)
    stub(monkeypatch, "stub_hang")
    assert logic_tb.main([]) == 1
    assert "longer than 1 s" in capsys.readouterr().err


def test_missing_simulator_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert logic_tb.main([]) == 1
    assert "iverilog not found" in capsys.readouterr().err


def test_bench_runs_on_the_rtl(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_tb.main([]) == 0
    names = [line.split(" = ")[0] for line in figures(capsys.readouterr().out)]
    assert names == ["checks", "failures", "unknown_outputs"]
