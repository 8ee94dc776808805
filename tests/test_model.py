# ----------------------------------------------------------------------------
# test_model.py  known answers for the model and its bench
# ----------------------------------------------------------------------------
import hashlib
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "scripts", "model_bench.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import dsm           # noqa: E402
import lf_coeff      # noqa: E402
import model_bench   # noqa: E402
from lf_coeff import BenchError  # noqa: E402

# Quantization alone at -6 dBFS, second order, 16 levels, OSR 16.
SNDR_QUANTIZATION = 67.1
# CIFB input path at 4 MHz - 125 kHz, and the plain resonator's.
ALIAS_CIFB  = 59.7
ALIAS_PLAIN = 38.3
# the lag deck's sweep, ten points a decade from 100 kHz to 4 MHz
LAG_FREQ = np.logspace(5, 6.6, 17)
# Codes (sha256 of int64, first 16 digits) and peak of run() and simulate()
# as they were before the DAC unit errors, on the cases of
# test_zero_unit_errors_leave_the_loop_unchanged.
FINGERPRINT_IDEAL    = ("221978c079619f9c", "0x1.3f6739da3e96ep+0")
FINGERPRINT_MEASURED = ("591d01f16e64dbdc", "0x1.3f35ae7e7cfc2p+0")
FINGERPRINT_EULER    = "44b4cec849fafe84"


# ----------------------------------------------------------------------------
# loop
# ----------------------------------------------------------------------------

def test_ideal_ntf_is_second_difference():
    freq = np.array([0.01, 0.05, 0.2, 0.5])
    z = np.exp(2j * np.pi * freq)
    assert np.abs(dsm.ntf(model_bench.ideal_params(), freq)) == \
        pytest.approx(np.abs((1 - 1 / z) ** 2), rel=0.01)


def test_ideal_sndr_matches_quantization_noise():
    sndr, peak = model_bench.model_sndr(model_bench.ideal_params())
    assert sndr == pytest.approx(SNDR_QUANTIZATION, abs=2.0)
    # the network's output is half of v, 0.25 Vr a side at -6 dBFS
    assert 1.0 < peak < 1.4


def test_half_amplitude_loses_six_db(monkeypatch):
    full, _ = model_bench.model_sndr(model_bench.ideal_params())
    monkeypatch.setattr(model_bench, "AMPLITUDE", model_bench.AMPLITUDE / 2)
    half, _ = model_bench.model_sndr(model_bench.ideal_params())
    assert full - half == pytest.approx(6.0, abs=2.5)


def test_plan_one_k1_diverges():
    # k1 = 3.12 puts the NTF poles outside the unit circle
    params = dsm.LoopParams(k1=3.12, stf_zero=0.0)
    codes, _ = dsm.run(np.full(400, 0.1), params)
    assert np.count_nonzero((codes == 0) | (codes == 15)) > 100
    sndr, _ = model_bench.model_sndr(params)
    assert sndr < 40


def test_added_noise_lowers_sndr():
    # 0.08 V^2 of signal over 4e-8 V^2 of noise in band is 63 dB alone
    sigma = np.sqrt(4e-8 * model_bench.OSR) / 0.8
    sndr, _ = model_bench.model_sndr(model_bench.ideal_params(), model_bench.white(sigma))
    assert 58.5 < sndr < 62.5


def test_exact_steps_agree_with_euler_on_dc():
    for dc in (0.25, -0.25):
        euler = dsm.simulate(np.full(1000, dc))
        exact, _ = dsm.run(np.full(1000, dc))
        assert dsm.code_to_level(exact[50:]).mean() == pytest.approx(dc, abs=0.01)
        assert dsm.code_to_level(exact[50:]).mean() == \
            pytest.approx(dsm.code_to_level(euler[50:]).mean(), abs=0.01)


def test_alias_of_cifb_and_plain_resonator():
    assert dsm.alias_rejection_db(model_bench.ideal_params()) == pytest.approx(ALIAS_CIFB, abs=0.3)
    assert dsm.alias_rejection_db(dsm.LoopParams()) == pytest.approx(ALIAS_PLAIN, abs=0.5)


def test_alias_falls_with_stf_zero_of_either_sign():
    ideal = dsm.alias_rejection_db(model_bench.ideal_params())
    for zero in (0.3, -0.3):
        assert dsm.alias_rejection_db(dsm.LoopParams(stf_zero=zero)) < ideal - 5


def test_run_rejects_bad_input():
    with pytest.raises(ValueError):
        dsm.run(np.array([0.1, np.nan]))
    with pytest.raises(ValueError):
        dsm.run(np.zeros(10), oversample=3)
    with pytest.raises(ValueError):
        dsm.run(np.zeros(10), dsm.LoopParams(delay=1.2))


def fingerprint(codes):
    return hashlib.sha256(np.asarray(codes, dtype=np.int64).tobytes()).hexdigest()[:16]


def test_zero_unit_errors_leave_the_loop_unchanged():
    zeros = {"unit_error_p": (0.0,) * dsm.UNITS, "unit_error_n": (0.0,) * dsm.UNITS}
    measured = {"k1": 0.95, "k2": 2.1, "delay": 0.6, "leak_c1": 1e-3, "leak_c2": 2e-4,
                "stf_gain": 0.98, "stf_zero": 0.1, "swing": 1.2}
    for extra in ({}, zeros):
        codes, peak = dsm.run(model_bench.tone(), dsm.LoopParams(stf_zero=0.0, **extra),
                              oversample=model_bench.OVERSAMPLE)
        assert (fingerprint(codes), peak.hex()) == FINGERPRINT_IDEAL
        codes, peak = dsm.run(model_bench.tone() + model_bench.white(0.01),
                              dsm.LoopParams(**measured, **extra),
                              oversample=model_bench.OVERSAMPLE, start_code=5)
        assert (fingerprint(codes), peak.hex()) == FINGERPRINT_MEASURED
        codes = dsm.simulate(np.full(500, 0.3), dsm.LoopParams(**extra), hold=3)
        assert fingerprint(codes) == FINGERPRINT_EULER


def test_dac_levels_without_errors_are_the_code_levels():
    codes = np.arange(dsm.LEVELS)
    assert np.array_equal(dsm.dac_levels(dsm.LoopParams()), dsm.code_to_level(codes))


def test_one_high_unit_moves_the_codes_that_select_it():
    # xrup3 1% high: codes above 3 put it on VREFN and read 0.01/32 high
    params = dsm.LoopParams(unit_error_p=tuple(0.01 if i == 3 else 0.0 for i in range(15)))
    error = dsm.dac_levels(params) - dsm.code_to_level(np.arange(dsm.LEVELS))
    assert error == pytest.approx(np.where(np.arange(dsm.LEVELS) > 3, 1, -1) * 0.01 / 32,
                                  rel=1e-9, abs=1e-15)


def test_bad_unit_errors_fail():
    for errors in ((0.01,) * 14, (0.01,) * 14 + (np.nan,), (0.0,) * 14 + (-1.0,)):
        with pytest.raises(ValueError, match="unit errors"):
            dsm.run(np.zeros(16), dsm.LoopParams(unit_error_n=errors))


# ----------------------------------------------------------------------------
# block figures
# ----------------------------------------------------------------------------

def delayed_unit(delay, freq=LAG_FREQ):
    return np.exp(-2j * np.pi * freq * model_bench.TS * delay) / 640e3


def rc_line(delay, freq=LAG_FREQ):
    # transfer admittance of a uniform RC line, whose low-frequency delay is RC/6
    x = np.sqrt(2j * np.pi * freq * 6 * delay * model_bench.TS)
    return x / np.sinh(x) / 640e3


def test_dac_lag_known_delay():
    assert model_bench.fit_delay(LAG_FREQ, delayed_unit(0.02)) == pytest.approx(0.02, rel=0.1)
    for delay in (0.01, 0.02, 0.04):
        assert model_bench.fit_delay(LAG_FREQ, delayed_unit(delay)) == pytest.approx(delay, rel=1e-3)
    assert model_bench.fit_delay(LAG_FREQ, -delayed_unit(0.02)) == pytest.approx(0.02, rel=1e-3)


def test_dac_lag_of_rc_line():
    # 0.04 Ts is the unit's lag with the perimeter capacitance that the kit leaves out
    for delay in (0.0097, 0.04):
        assert model_bench.fit_delay(LAG_FREQ, rc_line(delay)) == pytest.approx(delay, rel=0.01)


def test_dac_lag_of_recorded_run():
    # one unit reads 2.43 ns at tt in an AC run of res_unit alone (review finding 23)
    freq, h = lf_coeff.read_response(os.path.join(CASES, "model_lag_tt.txt"))
    assert model_bench.fit_delay(freq, h) == pytest.approx(2.43e-9 / model_bench.TS, rel=0.02)
    assert 1 / abs(h[0]) == pytest.approx(640e3, rel=0.02)


def test_dac_lag_rejects_phase_lead():
    with pytest.raises(BenchError, match="outside 0 to"):
        model_bench.fit_delay(LAG_FREQ, delayed_unit(-0.02))


def test_dac_lag_rejects_long_delay():
    with pytest.raises(BenchError, match="outside 0 to"):
        model_bench.fit_delay(LAG_FREQ, delayed_unit(1.2 * model_bench.LAG_MAX))


def test_dac_lag_rejects_too_few_points():
    with pytest.raises(BenchError, match="at least"):
        model_bench.fit_delay(LAG_FREQ[:3], delayed_unit(0.02)[:3])
    with pytest.raises(BenchError, match="frequencies against"):
        model_bench.fit_delay(LAG_FREQ, delayed_unit(0.02)[:-1])


def test_dac_lag_rejects_non_finite_values():
    h = delayed_unit(0.02)
    h[5] = np.nan
    with pytest.raises(BenchError, match="non-finite"):
        model_bench.fit_delay(LAG_FREQ, h)
    freq = LAG_FREQ.copy()
    freq[-1] = np.inf
    with pytest.raises(BenchError, match="non-finite"):
        model_bench.fit_delay(freq, delayed_unit(0.02))


def test_dac_lag_rejects_unsorted_sweep():
    with pytest.raises(BenchError, match="rising"):
        model_bench.fit_delay(LAG_FREQ[::-1], delayed_unit(0.02)[::-1])


def test_dac_lag_rejects_curved_phase():
    # all-pass section at 1 MHz, flat in magnitude
    s = 2j * np.pi * LAG_FREQ / (2 * np.pi * 1e6)
    with pytest.raises(BenchError, match="not linear in frequency"):
        model_bench.fit_delay(LAG_FREQ, (1 - s) / (1 + s))


def test_dac_lag_rejects_sloped_magnitude():
    s = 2j * np.pi * LAG_FREQ / (2 * np.pi * 1e6)
    with pytest.raises(BenchError, match="magnitude"):
        model_bench.fit_delay(LAG_FREQ, 1 / (1 + s))
    with pytest.raises(BenchError, match="magnitude"):
        model_bench.fit_delay(LAG_FREQ, rc_line(0.2))


def test_lag_deck_stays_at_ports(tmp_path):
    held = {node: 0.9 for node in model_bench.HELD}
    deck = model_bench.lag_netlist(tmp_path / "header.spice", tmp_path / "cells.spice", held)
    deck += model_bench.control_block(model_bench.lag_lines(6, 1.8, tmp_path))
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert "set num_threads=1" in deck
    assert "xnet." not in deck and "xota" not in deck
    for node in model_bench.HELD:
        assert f"vh{node}" in deck
    assert "alter vtr1 dc = 1.8" in deck and "alter vtr0 dc = 0" in deck


def test_held_voltages_need_every_node():
    values = {f"v({node})": 0.9 for node in model_bench.HELD if node != "inn"}
    with pytest.raises(BenchError, match="inn"):
        model_bench.held_voltages(values)


def test_input_noise_of_white_density():
    # 10 nV/rtHz at the output over a gain of 2 is 5 nV/rtHz at the input
    freq = np.logspace(2, np.log10(200e3), 67)
    gain = np.column_stack([freq, np.full_like(freq, 2.0), np.zeros_like(freq)])
    noise = np.column_stack([freq, np.full_like(freq, 10e-9)])
    power = model_bench.input_noise(gain, noise)
    assert power == pytest.approx(25e-18 * (125e3 - 100), rel=1e-3)


def test_input_noise_needs_the_whole_band():
    freq = np.logspace(2, 5, 31)
    gain = np.column_stack([freq, np.ones_like(freq), np.zeros_like(freq)])
    noise = np.column_stack([freq, np.full_like(freq, 1e-8)])
    with pytest.raises(BenchError):
        model_bench.input_noise(gain, noise)


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(BenchError, match="unparsed"):
        model_bench.read_table(os.path.join(CASES, "model_noise_garbled.txt"), 2)
    with pytest.raises(BenchError, match="missing"):
        model_bench.read_table(tmp_path / "noise.txt", 2)


def test_bench_without_signoff_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=env, cwd=ROOT)
    assert result.returncode != 0
    assert "environment lacks" in result.stderr
    assert " = " not in result.stdout
