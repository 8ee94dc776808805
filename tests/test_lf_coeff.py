# ----------------------------------------------------------------------------
# test_lf_coeff.py  known answers for the loop filter trim and fit
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import types

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "scripts", "lf_coeff.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lf_coeff as lc  # noqa: E402

# Network values of the loop plan, which give k1 = 1.00 and k2 = 2.06.
R_DAC = 40e3
R_P   = 18.9e3
C1    = 9.1e-12
C2    = 18.2e-12
K1    = 2 * lc.TS ** 2 / (R_DAC * R_P * C1 * C2)
K2    = 2 * lc.TS * (C1 + C2) / (R_DAC * C1 * C2)


# ----------------------------------------------------------------------------
# synthetic responses
# ----------------------------------------------------------------------------

def frequencies(points=18):
    return np.logspace(np.log10(lc.FIT_FMIN), np.log10(lc.FIT_FMAX), points)


def network_response(freq, leak=(0.016, 2e-4)):
    """Differential output over the reference step with every unit on VREFP.

    The 15 units stand for (15/16) Vr through R_dac into the T-network, whose
    transimpedance is 1/(s C2) + 1/(s C1) + 1/(s^2 Rp C1 C2). The leak terms
    stand in for the op-amp's finite gain.
    """
    s = 2j * np.pi * freq
    transimpedance = 1 / (s * C2) + 1 / (s * C1) + 1 / (s ** 2 * R_P * C1 * C2)
    x = 1 / (s * lc.TS)
    return (lc.UNITS / 16) * transimpedance / R_DAC / (1 + leak[0] * x + leak[1] * x ** 2)


def write_response(path, freq, h, header="frequency hr hi"):
    rows = np.column_stack([freq, h.real, h.imag])
    np.savetxt(path, rows, fmt="%.10e", header=header, comments=" ")
    return path


# ----------------------------------------------------------------------------
# fit
# ----------------------------------------------------------------------------

def test_plan_values_give_the_plan_coefficients():
    assert K1 == pytest.approx(1.00, abs=0.005)
    assert K2 == pytest.approx(2.06, abs=0.005)


def test_dac_fit_recovers_k1_and_k2(tmp_path):
    freq = frequencies()
    path = write_response(tmp_path / "dac.txt", freq, network_response(freq))
    k1, k2, c1, c2, residual = lc.fit_dac_path(*lc.dac_response(path))
    assert k1 == pytest.approx(K1, rel=1e-3)
    assert k2 == pytest.approx(K2, rel=1e-3)
    assert c1 == pytest.approx(0.016, rel=1e-2)
    assert c2 == pytest.approx(2e-4, rel=1e-2)
    assert residual < 1e-6


def test_dac_fit_sign_follows_the_feedback():
    # A response that grows instead of opposing y gives negative coefficients,
    # which every k1 and k2 row rejects.
    freq = frequencies()
    h = network_response(freq) / (-lc.UNITS / 16)
    k1, k2, *_ = lc.fit_dac_path(freq, -h)
    assert k1 == pytest.approx(-K1, rel=1e-3)
    assert k2 == pytest.approx(-K2, rel=1e-3)


def test_dac_fit_scale_is_the_quantizer_view():
    # The network's own coefficients are k/2. Halving the response halves both.
    freq = frequencies()
    h = network_response(freq) / (-lc.UNITS / 16)
    k1, k2, *_ = lc.fit_dac_path(freq, h / 2)
    assert k1 == pytest.approx(K1 / 2, rel=1e-3)
    assert k2 == pytest.approx(K2 / 2, rel=1e-3)


def test_input_fit_recovers_a_pure_double_integration():
    freq = frequencies()
    x = 1 / (2j * np.pi * freq * lc.TS)
    a2, a1, residual = lc.fit_input_path(freq, 0.5 * x ** 2 / (1 + 0.01 * x))
    assert a2 == pytest.approx(0.5, rel=1e-3)
    assert abs(a1) < 1e-3
    assert residual < 1e-6


def test_fit_rejects_too_few_points():
    freq = frequencies(5)
    with pytest.raises(lc.BenchError):
        lc.fit_dac_path(freq, network_response(freq))


def test_fit_rejects_a_non_finite_point():
    freq = frequencies()
    h = network_response(freq)
    h[3] = np.nan
    with pytest.raises(lc.BenchError):
        lc.fit_dac_path(freq, h)


# ----------------------------------------------------------------------------
# trim pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pairs, code", [
    ([(5, 1.050), (6, 0.970)], 6),
    ([(6, 0.970), (5, 1.050)], 6),
    ([(5, 1.020), (6, 0.950)], 5),
    ([(6, 0.950), (5, 1.020)], 5),
])
def test_trim_pick_takes_the_nearest_in_either_order(pairs, code):
    assert lc.pick_trim_code(pairs) == code


def test_trim_pick_over_a_whole_bank():
    table = [(code, 1.7 / (1 + 0.045 * code) ** 2) for code in range(16)]
    best = min(table, key=lambda pair: abs(pair[1] - lc.K1_TARGET))[0]
    assert lc.pick_trim_code(table) == best
    assert lc.pick_trim_code(table[::-1]) == best


def test_trim_pick_tie_takes_the_lower_code():
    assert lc.pick_trim_code([(9, 1.007 - 0.01), (8, 1.007 + 0.01)]) == 8


def test_trim_pick_rejects_empty_and_non_finite():
    with pytest.raises(lc.BenchError):
        lc.pick_trim_code([])
    with pytest.raises(lc.BenchError):
        lc.pick_trim_code([(0, 1.1), (1, float("nan"))])


# ----------------------------------------------------------------------------
# largest k1 step
# ----------------------------------------------------------------------------

def geometric_bank(step=1.0733):
    return [(code, 1.6 / step ** code) for code in range(lc.TRIM_CODES)]


def test_step_of_a_geometric_bank():
    assert lc.largest_step_pct(geometric_bank()) == pytest.approx(7.33, abs=0.01)
    assert lc.largest_step_pct(geometric_bank()[::-1]) == pytest.approx(7.33, abs=0.01)


def test_step_of_a_binary_bank():
    # C1 = 6.72 pF + 0.327 pF x code, k1 going as 1/C^2: 9.9% at code 0, 5.6% at 15
    table = [(code, 1.0 / (6.72 + 0.327 * code) ** 2) for code in range(lc.TRIM_CODES)]
    assert lc.largest_step_pct(table) == pytest.approx(100 * ((6.72 + 0.327) ** 2 / 6.72 ** 2 - 1), rel=1e-9)


@pytest.mark.parametrize("where", [0, 7, 14])
def test_largest_step_is_found_anywhere_in_either_order(where):
    table = geometric_bank()
    wide = [(code, k1 * (1.12 if code <= where else 1.0)) for code, k1 in table]
    assert lc.largest_step_pct(wide) == pytest.approx(100 * (1.0733 * 1.12 - 1), rel=1e-6)
    assert lc.largest_step_pct(wide[::-1]) == pytest.approx(100 * (1.0733 * 1.12 - 1), rel=1e-6)


def test_step_counts_a_rising_k1_too():
    table = geometric_bank()
    table[3] = (3, table[4][1] * 0.9)
    # k1(2)/k1(3) = 1.0733^2/0.9, the largest of the two disturbed steps
    assert lc.largest_step_pct(table) == pytest.approx(100 * (1.0733 ** 2 / 0.9 - 1), rel=1e-6)


@pytest.mark.parametrize("table", [
    [],
    geometric_bank()[:-1],
    geometric_bank() + [(3, 1.0)],
    [(code, k1 if code != 6 else float("nan")) for code, k1 in geometric_bank()],
    [(code, k1 if code != 6 else -1.0) for code, k1 in geometric_bank()],
    [(code + 1, k1) for code, k1 in geometric_bank()],
])
def test_step_rejects_a_short_or_broken_table(table):
    with pytest.raises(lc.BenchError):
        lc.largest_step_pct(table)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_read_response_round_trip(tmp_path):
    freq = frequencies()
    h = network_response(freq)
    read_freq, read_h = lc.read_response(write_response(tmp_path / "dac.txt", freq, h))
    assert read_freq == pytest.approx(freq)
    assert np.allclose(read_h, h, rtol=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(lc.BenchError, match="missing"):
        lc.read_response(tmp_path / "absent.txt")


def test_garbled_line_fails():
    with pytest.raises(lc.BenchError, match="line 4"):
        lc.read_response(os.path.join(CASES, "lf_coeff_garbled.txt"))


def test_wrong_header_fails():
    with pytest.raises(lc.BenchError, match="header"):
        lc.read_response(os.path.join(CASES, "lf_coeff_header.txt"))


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("frequency hr hi\n2e4 1.0 2.0\n3e4 1.0\n")
    with pytest.raises(lc.BenchError, match="columns"):
        lc.read_response(path)


def test_operating_point_is_read_and_checked(tmp_path):
    log = tmp_path / "good.log"
    log.write_text("operating point begins\nv(outp) = 9.45e-01\nv(outn) = 8.73e-01\n"
                   "v(vgp) = 9.02e-01\nv(vgn) = 9.01e-01\n")
    lc.check_operating_point(lc.read_operating_point(log), 1.8)

    railed = tmp_path / "railed.log"
    railed.write_text("operating point begins\nv(outp) = 3.1e-03\nv(outn) = 3.8e-03\n"
                      "v(vgp) = 5.6e-02\nv(vgn) = 3.8e-02\n")
    with pytest.raises(lc.BenchError, match="operating point off"):
        lc.check_operating_point(lc.read_operating_point(railed), 1.8)


def test_operating_point_missing_fails(tmp_path):
    log = tmp_path / "none.log"
    log.write_text("v(outp) = 9.45e-01\n")
    with pytest.raises(lc.BenchError, match="not printed"):
        lc.read_operating_point(log)


def test_header_rewrite_once():
    text = "* tt\n.temp -20\n.param vdd=1.62\n.param vrefp=1.3\n"
    out = lc.header_at(text, 27, 1.8)
    assert ".temp 27\n" in out and ".param vdd=1.8\n" in out and ".param vrefp=1.3" in out
    with pytest.raises(lc.BenchError):
        lc.header_at(".param vdd=1.62\n", 27, 1.8)


# ----------------------------------------------------------------------------
# failed simulations and the command itself
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, output", [
    (1, "Error: no such vector hr\n"),
    (0, "Error: RHS \"imag(hd)\" invalid\n"),
    (0, "Note: Transient op started\nNote: Transient op finished successfully\n"),
    (0, "ac simulation(s) aborted\n"),
])
def test_failed_simulation_raises(tmp_path, monkeypatch, code, output):
    def fake_run(*args, **kwargs):
        return types.SimpleNamespace(returncode=code, stdout=output, stderr="")
    monkeypatch.setattr(lc.subprocess, "run", fake_run)
    with pytest.raises(lc.BenchError):
        lc.run_ngspice(tmp_path / "deck.sp", tmp_path / "deck.log")
    text = (tmp_path / "deck.log").read_text()
    assert text.startswith(output)
    assert re.search(r"\nngspice cpu: \d+\.\d\d s \(user \S+ s, system \S+ s\)\n$", text)


def run_script(tmp_path, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env,
                          cwd=tmp_path)


def test_script_without_environment_exits_non_zero(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "lf_coeff: environment lacks SIGNOFF_HEADER" in result.stderr
    assert "k1 =" not in result.stdout


def test_script_with_missing_header_exits_non_zero(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* empty\n")
    result = run_script(tmp_path, SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
                        SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(tmp_path / "run"),
                        SIGNOFF_VDD="1.8")
    assert result.returncode != 0
    assert "missing file" in result.stderr
    assert "k1 =" not in result.stdout


# ----------------------------------------------------------------------------
# Trim search over a part of the bank
# ----------------------------------------------------------------------------
def table_tt():
    """(code, k1) of every code, from a trim sweep of the extracted network at tt."""
    with open(os.path.join(HERE, "cases", "lf_coeff_trim_tt.txt")) as handle:
        rows = handle.read().split("\n")
    return [(int(row.split()[1]), float(row.split()[3])) for row in rows if row.strip()]


def search_on(table, monkeypatch, tmp_path):
    asked = []

    def fake_deck(header, cells, directory, codes, name, operating_point=True):
        codes = list(codes)
        asked.append(codes)
        return [(code, dict(table)[code]) for code in codes]

    monkeypatch.setattr(lc, "trim_deck", fake_deck)
    return lc.trim_search(tmp_path / "h", tmp_path / "c", tmp_path), asked


def test_search_known_answer_at_tt(monkeypatch, tmp_path):
    (code, k1), asked = search_on(table_tt(), monkeypatch, tmp_path)
    assert (code, k1) == (7, 0.9922)
    assert asked == [[0, 5, 10, 15], [6, 7, 8]]


@pytest.mark.parametrize("scale", [0.52, 0.62, 0.70, 0.80, 0.93, 1.0, 1.07, 1.2, 1.4, 1.55, 1.75, 1.8, 2.2])
def test_search_equals_full_table(monkeypatch, tmp_path, scale):
    table = [(code, k1 * scale) for code, k1 in table_tt()]
    (code, k1), asked = search_on(table, monkeypatch, tmp_path)
    assert code == lc.pick_trim_code(table)
    assert sum(len(codes) for codes in asked) <= 7


def test_search_falls_back_where_k1_rises(monkeypatch, tmp_path):
    table = dict(table_tt())
    table[8] = 1.2
    table = sorted(table.items())
    (code, _), asked = search_on(table, monkeypatch, tmp_path)
    assert code == lc.pick_trim_code(table) == 7
    assert sorted(sum(asked, [])) == list(range(16))


def test_prediction_is_log_linear():
    assert lc.predicted_code([(0, 2.0), (10, 0.5)], target=1.0) == pytest.approx(5.0)
    assert lc.predicted_code([(0, 2.0), (10, 0.5)], target=3.0) == 0
    assert lc.predicted_code([(0, 2.0), (10, 0.5)], target=0.1) == 10
    with pytest.raises(lc.BenchError):
        lc.predicted_code([(0, 0.5), (10, 2.0)], target=1.0)


def test_settled_needs_both_neighbours():
    assert lc.search_settled([(5, 1.2), (6, 1.0), (7, 0.9)], target=1.0) == 6
    assert lc.search_settled([(5, 1.2), (6, 1.0)], target=1.0) is None
    assert lc.search_settled([(0, 1.0), (1, 0.9)], target=1.0) == 0
    assert lc.search_settled([(5, 1.2), (6, 1.0), (7, 1.1)], target=1.0) is None
