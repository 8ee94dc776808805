# ----------------------------------------------------------------------------
# test_dac_gradient.py  gradient over the DAC array, known answers and refusals
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SCRIPT = ROOT / "scripts" / "dac_gradient.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import dac_gradient as dg  # noqa: E402
import dsm                 # noqa: E402

A = dg.GRADIENT / 14
X = np.arange(dsm.LEVELS) - 7.5

FAKE_LAYOUT = """
RES_GAP = 1000
RES_MODELS = {"sky130_fd_pr__res_high_po_0p35": 350}
UNIT_SEGMENTS = 16


def resistor_array_plan():
    return PLAN
"""


@pytest.fixture(scope="module")
def layout():
    return dg.load_layout(dg.LAYOUT)


@pytest.fixture(scope="module")
def drawn(layout):
    return layout.resistor_array_plan()


def positions(plan, layout):
    return dg.unit_positions(plan, layout.UNIT_SEGMENTS, dg.segment_pitch(layout))


def unit_sums(errors):
    return np.array(errors[0]) + np.array(errors[1])


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_unit_row_error_is_the_review_parabola():
    error, even = dg.dac_error(dg.row_errors())
    units = error * dg.LSB * dsm.LEVELS
    assert units == pytest.approx(A * (X ** 2 - 56.25), rel=1e-9, abs=1e-15)
    assert even == pytest.approx(error, abs=1e-15)
    assert np.max(np.abs(error)) == pytest.approx(28 * A, rel=1e-9)


def test_unit_row_second_harmonic():
    # the bow 4 a y^2 of a 0.5 Vr tone gives HD2 = 2 a (0.5) = a, -68.9 dBc
    hd2, sndr, _ = dg.tone_figures(dg.row_errors(), phases=1)
    assert hd2 == pytest.approx(20 * np.log10(A), abs=1.5)
    assert sndr < 66.0


def test_segment_pitch_from_the_layout_script(layout):
    assert dg.segment_pitch(layout) == pytest.approx(1.35)


def test_drawn_plan_keeps_unit_sums_constant(layout, drawn):
    places = positions(drawn, layout)
    for axis in (0, 1):
        errors = dg.planted_errors(places, axis)
        sums = unit_sums(errors)
        assert np.ptp(sums) < 1e-12 * dg.GRADIENT
        assert np.max(np.abs(dg.dac_error(errors)[0])) < 1e-12
        # each side alone still sees the gradient
        assert np.ptp(errors[0]) > 0.5 * dg.GRADIENT


def test_old_pairing_leaves_the_gradient(layout, drawn):
    places = positions(dg.old_pairing(drawn), layout)
    for axis in (0, 1):
        errors = dg.planted_errors(places, axis)
        assert np.ptp(unit_sums(errors)) > 0.5 * dg.GRADIENT
        assert np.max(np.abs(dg.dac_error(errors)[1])) > 1e-3


def test_old_pairing_puts_unit_s_beside_unit_s(drawn):
    pairs = set()
    for row in dg.old_pairing(drawn):
        names = [entry[0] for entry in row if entry and dg.UNIT_NAME.match(entry[0])]
        for k in range(0, len(names), 32):
            pairs.add((names[k], names[k + 16]))
    assert pairs == {(f"xrup{s}", f"xrun{s}") for s in range(15)}


def test_zero_errors_leave_the_tone_run_unchanged():
    zeros = ((0.0,) * dsm.UNITS, (0.0,) * dsm.UNITS)
    params = dg.dataclasses.replace(dg.model_bench.ideal_params(), unit_error_p=zeros[0],
                                    unit_error_n=zeros[1])
    u = dg.tone(0.3)[:4096 * 8]
    assert np.array_equal(dsm.run(u, params, oversample=8)[0],
                          dsm.run(u, dg.model_bench.ideal_params(), oversample=8)[0])


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

def garbled(drawn, row, column, entry):
    plan = [list(line) for line in drawn]
    plan[row][column] = entry
    return plan


def test_garbled_plans_fail(layout, drawn):
    unit = next(k for k, entry in enumerate(drawn[1]) if entry == ("xrup0", 0))
    cases = {
        "not 0 to 15": garbled(drawn, 1, unit, None),
        "placed twice": garbled(drawn, 1, unit + 1, ("xrup0", 0)),
        "not \\(instance, segment\\)": garbled(drawn, 1, unit, ["xrup0", 0]),
        "unknown": garbled(drawn, 0, 0, ("xrup15", 0)),
        "differ in length": [drawn[0][:-1]] + drawn[1:],
    }
    for message, plan in cases.items():
        with pytest.raises(dg.GradientError, match=message):
            positions(plan, layout)


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True,
                          text=True, cwd=ROOT, timeout=120)


def test_missing_layout_script_fails(tmp_path):
    result = run_script("--layout", str(tmp_path / "lf_core.py"))
    assert result.returncode == 1
    assert "missing layout script" in result.stderr
    assert "placement" not in result.stdout


def test_layout_script_with_a_garbled_plan_fails(tmp_path):
    script = tmp_path / "lf_core.py"
    script.write_text("PLAN = [[('xrup0', 0), None], [None]]\n" + FAKE_LAYOUT)
    result = run_script("--layout", str(script))
    assert result.returncode == 1
    assert "differ in length" in result.stderr


def test_layout_script_that_does_not_load_fails(tmp_path):
    script = tmp_path / "lf_core.py"
    script.write_text("PLAN = [[\n" + FAKE_LAYOUT)
    result = run_script("--layout", str(script))
    assert result.returncode == 1
    assert "does not load" in result.stderr


def test_no_tone_phases_fail():
    result = run_script("--phases", "0")
    assert result.returncode == 1
    assert "tone phases" in result.stderr
