# ----------------------------------------------------------------------------
# test_lf_ratio.py  known answers for the loop filter coefficient ratio
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "lf_ratio.py")
DECK = os.path.join(ROOT, "benches", "lf_ratio.sp")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lf_coeff as lc  # noqa: E402
import lf_ratio  # noqa: E402

# Network at trim code 15: R_x = 80k || 40k, R_T = 40k + R_x, C1 with all 15
# units, C2 = 2 C1, and a T-node capacitance to ground.
R_DAC = 40e3
R_X   = 80e3 * 40e3 / 120e3
R_T   = 40e3 + R_X
R_P   = R_T * R_X / (R_T + R_X)
C1    = 6.72e-12 + 0.2564e-12 * (1.036 ** 15 - 1) / 0.036
C2    = 2 * C1
CP    = 60e-15
RATIO = R_P * (C1 + C2 + CP) ** 2 / (R_DAC * C1 * C2)


# ----------------------------------------------------------------------------
# Synthetic responses
# ----------------------------------------------------------------------------

def dac_path(freq, cp=CP, leak=(2e-5, 1e-7)):
    """Differential output over the reference step with every unit on VREFP.

    The T-network's transimpedance is 1/(s^2 R_p C1 C2) + (C1 + C2 + Cp)/(s C1 C2),
    and the small leak terms stand in for the ideal op-amp's finite gain.
    """
    s = 2j * np.pi * freq
    transimpedance = 1 / (s ** 2 * R_P * C1 * C2) + (C1 + C2 + cp) / (s * C1 * C2)
    x = 1 / (s * lc.TS)
    return (lc.UNITS / 16) * transimpedance / R_DAC / (1 + leak[0] * x + leak[1] * x ** 2)


def write_response(path, h, freq=None):
    """A DAC path file as the deck's wrdata writes it."""
    freq = np.logspace(math.log10(lc.FIT_FMIN), math.log10(lc.FIT_FMAX), 17) if freq is None else freq
    h = h(freq) if callable(h) else h
    rows = np.column_stack([freq, h.real, h.imag])
    np.savetxt(path, rows, fmt="% .10e", header="frequency hr hi", comments=" ")
    return path


def run(directory, monkeypatch, capsys, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = lf_ratio.main(list(argv))
    return code, capsys.readouterr()


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_code_15_network_gives_its_ratio(tmp_path, monkeypatch, capsys):
    write_response(tmp_path / "lf_ratio.txt", dac_path)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    values = figures(output.out)
    k1 = 2 * lc.TS ** 2 / (R_DAC * R_P * C1 * C2)
    k2 = 2 * lc.TS * (C1 + C2 + CP) / (R_DAC * C1 * C2)
    assert values["k1"] == pytest.approx(k1, rel=1e-4)
    assert values["k2"] == pytest.approx(k2, rel=1e-4)
    assert values["ratio"] == pytest.approx(RATIO, rel=1e-4)
    assert values["fit_residual"] < 1e-6


def test_ratio_is_the_network_form_of_k2_squared_over_k1():
    # With C2 = 2 C1 and no T-node capacitance the ratio is 4.5 R_p / R_dac.
    k1 = 2 * lc.TS ** 2 / (R_DAC * R_P * C1 * C2)
    k2 = 2 * lc.TS * (C1 + C2) / (R_DAC * C1 * C2)
    assert lf_ratio.ratio(k1, k2) == pytest.approx(2.142857, rel=1e-6)
    assert lf_ratio.ratio(k1, k2) == pytest.approx(k2 ** 2 / k1 / 2, rel=1e-12)
    assert lf_ratio.ratio(0.6, 1.6) == pytest.approx(0.8 ** 2 / 0.3, rel=1e-12)
    assert lf_ratio.ratio(1.6, 0.6) == pytest.approx(0.3 ** 2 / 0.8, rel=1e-12)


def test_t_node_capacitance_raises_the_ratio(tmp_path, monkeypatch, capsys):
    # 171 fF on each T-node at code 0 (C1 = 6.72 pF) moves the ratio by 2 Cp / (C1 + C2).
    c1 = 6.72e-12
    ratios = []
    for cp in (0.0, 171e-15):
        s = 2j * np.pi * np.logspace(math.log10(lc.FIT_FMIN), math.log10(lc.FIT_FMAX), 17)
        h = (lc.UNITS / 16) * (1 / (s ** 2 * R_P * c1 * 2 * c1) + (3 * c1 + cp) / (s * 2 * c1 ** 2)) / R_DAC
        write_response(tmp_path / "lf_ratio.txt", h)
        code, output = run(tmp_path, monkeypatch, capsys)
        assert code == 0, output.err
        ratios.append(figures(output.out)["ratio"])
    assert ratios[1] / ratios[0] - 1 == pytest.approx((1 + 171e-15 / (3 * c1)) ** 2 - 1, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert output.err.startswith("lf_ratio: missing ngspice output")
    assert output.out == ""


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    path = write_response(tmp_path / "lf_ratio.txt", dac_path)
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-0", "e-0x", 1).replace("e+0", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "line 5: unparsed line" in output.err
    assert output.out == ""


def test_wrong_columns_fail(tmp_path, monkeypatch, capsys):
    path = tmp_path / "lf_ratio.txt"
    path.write_text("frequency hd\n2e4 1.0\n3e4 2.0\n")
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "unexpected header" in output.err


def test_inverted_feedback_fails(tmp_path, monkeypatch, capsys):
    write_response(tmp_path / "lf_ratio.txt", lambda freq: -dac_path(freq))
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "not a positive number" in output.err
    assert "ratio =" not in output.out


def test_response_that_is_no_resonator_fails(tmp_path, monkeypatch, capsys):
    rng = np.random.default_rng(7)
    write_response(tmp_path / "lf_ratio.txt",
                   lambda freq: dac_path(freq) * (1 + 0.5 * rng.standard_normal(freq.size)))
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "fit residual" in output.err


def test_script_without_environment_exits_non_zero(tmp_path):
    write_response(tmp_path / "lf_ratio.txt", dac_path)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert "lf_ratio: environment lacks SIGNOFF_DIR" in result.stderr
    assert "ratio =" not in result.stdout


def test_script_with_missing_file_exits_non_zero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert "lf_ratio: missing ngspice output" in result.stderr
    assert "ratio =" not in result.stdout


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_text():
    with open(DECK) as handle:
        return handle.read()


def test_deck_writes_the_file_read_here():
    text = deck_text()
    lines = re.findall(r"^\s*wrdata\s+(\S+)\s+(.+)$", text, re.MULTILINE)
    assert lines == [("lf_ratio.txt", "hr hi")]
    assert re.search(r"^set wr_singlescale$", text, re.MULTILINE)
    assert re.search(r"^set wr_vecnames$", text, re.MULTILINE)
    assert re.search(r"^ac dec %d %gk? " % (lc.FIT_POINTS, lc.FIT_FMIN / 1e3), text, re.MULTILINE)


def test_deck_trim_pins_decode_every_code():
    text = deck_text()
    assert re.search(r"^\.param code = 15$", text, re.MULTILINE)
    pins = dict(re.findall(r"^vtr(\d)\s+trim\1\s+0\s+\{vdd\*(.+)\}$", text, re.MULTILINE))
    assert sorted(pins) == ["0", "1", "2", "3"]
    for code in range(16):
        bits = [eval(pins[str(bit)], {"floor": math.floor, "code": code}) for bit in range(4)]
        assert bits == [(code >> bit) & 1 for bit in range(4)]


def test_deck_holds_no_inner_net_of_the_network():
    assert "xnet." not in deck_text().lower()
