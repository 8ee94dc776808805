# ----------------------------------------------------------------------------
# test_run_whole.py  deck assembly of the whole-circuit runs
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))

import run_whole  # noqa: E402

DECK = (HERE / "cases" / "whole" / "deck.sp").read_text()


def test_deck_known_answer():
    text = run_whole.whole_deck(DECK, "/kit/header.spice", "/run/cells.spice", 13, ROOT)
    lines = text.splitlines()
    assert lines[0].startswith("small:")
    assert lines[1] == ".include /kit/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".param trim_code = 13" in lines
    assert ".param trim_code = 6" not in text
    assert "part_vvp" in text
    assert '"%s/build/rtl/adc_ctrl.vvp"' % ROOT in text
    assert "$ROOT" not in text


def test_deck_without_title_fails():
    with pytest.raises(run_whole.DeckError):
        run_whole.whole_deck(".param trim_code = 6\n", "h", "c", 1, ROOT)


def test_deck_with_two_trim_lines_fails():
    with pytest.raises(run_whole.DeckError):
        run_whole.whole_deck(DECK + ".param trim_code = 7\n", "h", "c", 1, ROOT)


def test_deck_without_trim_line_fails():
    with pytest.raises(run_whole.DeckError):
        run_whole.whole_deck("title\n.end\n", "h", "c", 1, ROOT)


def test_missing_include_fails():
    with pytest.raises(run_whole.DeckError):
        run_whole.whole_deck(DECK.replace("part.spice", "absent.spice"), "h", "c", 1, ROOT)


def test_command_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert run_whole.main(["benches/wake.sp", "wake"]) == 1
    assert "run_whole:" in capsys.readouterr().err


def test_command_with_missing_deck_fails(capsys):
    assert run_whole.main(["benches/absent.sp", "wake"]) == 1
    assert "missing deck" in capsys.readouterr().err


def test_deck_figures_keeps_echoed_numbers_only():
    log = "Note: setup\nout_diff_max = 0.2775\n  trim = 3\nvalue = abc def\n"
    assert run_whole.deck_figures(log) == ["out_diff_max = 0.2775", "trim = 3"]


def test_deck_figures_garbled_number_fails():
    with pytest.raises(run_whole.DeckError):
        run_whole.deck_figures("out_diff_max = 0.27x\n")
