# ----------------------------------------------------------------------------
# test_adc_measure.py  known answers for the transient post-processing
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import adc_measure as am  # noqa: E402
import dsm  # noqa: E402

VDD = 1.8
TS = am.TS
STEP = 1e-9


# ----------------------------------------------------------------------------
# synthetic whole-circuit record
# ----------------------------------------------------------------------------

def record(codes, pd_fall=100e-9, bias_ok=600e-9, reset_samples=3, end=None, biases=None):
    """Waveforms of a run whose strobes start with the first sample after BIAS_OK."""
    first_strobe = bias_ok + TS
    end = end or pd_fall + 13 * TS
    time = np.arange(0.0, end, STEP)
    wave = {"time": time}
    wave["pd"] = np.where(time < pd_fall, VDD, 0.0)
    wave["bias_ok"] = np.where(time >= bias_ok, VDD, 0.0)
    # integrator reset released just before the sampling instant of sample reset_samples + 1
    release = first_strobe + reset_samples * TS - am.SAMPLE_TO_STROBE * TS - 10e-9
    wave["rst_int"] = np.where(time < release, VDD, 0.0)
    strobe = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(4)]
    for index, code in enumerate(codes):
        start = first_strobe + index * TS
        strobe[(time >= start) & (time < start + 15.6e-9)] = VDD
        for weight in range(4):
            if code >> weight & 1:
                bits[weight][(time >= start) & (time < start + TS)] = VDD
    wave["strobe"] = strobe
    for weight in range(4):
        wave["dout%d" % weight] = bits[weight]
    for name, trace in (biases or {}).items():
        wave[name] = trace(time)
    return wave


def write_wrdata(path, wave, names):
    columns = []
    for name in names:
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


# ----------------------------------------------------------------------------
# edges and codes
# ----------------------------------------------------------------------------

def test_crossings_rising_and_falling_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert am.crossings(time, signal, 0.9, rising=True) == pytest.approx([0.5])
    assert am.crossings(time, signal, 0.9, rising=False) == pytest.approx([2.5])


def test_strobe_codes_bit_order():
    wave = record([3, 12, 5, 10])
    codes = [c for _, c in am.strobe_codes(wave, VDD)]
    assert codes[:4] == [3, 12, 5, 10]


# ----------------------------------------------------------------------------
# wake-up
# ----------------------------------------------------------------------------

def live_bias(time):
    return np.where(time < 500e-9, 0.0, 0.9)


def test_wake_known_answer():
    # three held codes, then two unsettled live codes, then settled
    codes = [7, 8, 7, 11, 4, 8, 7, 8, 7, 8, 7]
    wave = record(codes, biases={"vcm": live_bias})
    figures, _ = am.wake_figures(wave, ["vcm"], {"vcm": 0.9}, VDD)
    # first settled live code is index 5, strobed at 600 ns + 6 Ts
    expected = (600e-9 + 6 * TS - 100e-9) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, abs=0.01)
    assert figures["idle_code_error"] == pytest.approx(0.5)


def test_wake_ignores_held_codes():
    # a late bias: every code is in band, but only the last ones are live
    codes = [7, 8, 7, 8, 7, 8, 7, 8]
    wave = record(codes, bias_ok=1.1e-6, biases={"vcm": live_bias})
    figures, _ = am.wake_figures(wave, ["vcm"], {"vcm": 0.9}, VDD)
    first_live = (1.1e-6 + 4 * TS - 100e-9) * 1e6
    assert figures["wake_us"] >= first_live - 1e-6
    assert figures["wake_us"] == pytest.approx(first_live, abs=0.01)


def test_wake_too_late_for_four_live_codes_fails():
    wave = record([7, 8] * 4, bias_ok=1.4e-6, biases={"vcm": live_bias})
    with pytest.raises(am.MeasureError):
        am.wake_figures(wave, ["vcm"], {"vcm": 0.9}, VDD)


def test_wake_dead_bias_fails():
    codes = [7, 8] * 6
    wave = record(codes, biases={"vcm": lambda t: np.zeros_like(t)})
    with pytest.raises(am.MeasureError):
        am.wake_figures(wave, ["vcm"], {"vcm": 0.9}, VDD)


def test_wake_without_bias_ok_fails():
    wave = record([7, 8] * 6, biases={"vcm": live_bias})
    wave["bias_ok"] = np.zeros_like(wave["time"])
    with pytest.raises(am.MeasureError):
        am.wake_figures(wave, ["vcm"], {"vcm": 0.9}, VDD)


@pytest.mark.parametrize("tail", [[7, 8, 7, 12], [12, 7, 8, 7]])
def test_idle_code_error_picks_worst_in_either_order(tail):
    codes = [(float(i), c) for i, c in enumerate([7, 8] + tail)]
    assert am.idle_code_error(codes) == pytest.approx(4.5)


# ----------------------------------------------------------------------------
# DC window and model
# ----------------------------------------------------------------------------

def test_window_mean_counts_from_one():
    codes = [(float(i), i) for i in range(1, 23)]
    assert am.window_mean(codes, 6, 21) == pytest.approx(13.5)
    assert am.window_mean(codes, 1, 16) == pytest.approx(8.5)
    with pytest.raises(am.MeasureError):
        am.window_mean(codes[:20], 6, 21)


def test_quantizer_thresholds():
    assert dsm.quantize(0.01) == 8
    assert dsm.quantize(-0.01) == 7
    assert dsm.quantize(0.26) == 10
    assert dsm.quantize(2.0) == 15
    assert dsm.quantize(-2.0) == 0


@pytest.mark.parametrize("dc", [0.25, -0.25, 0.5])
def test_model_tracks_dc_with_sign(dc):
    codes = dsm.simulate(np.full(2000, dc))
    assert dsm.code_to_level(codes[50:]).mean() == pytest.approx(dc, abs=0.01)


def test_model_diverges_with_plan_one_coefficients():
    # the first plan's k1 = 3.12 puts the NTF poles outside the unit circle
    codes = dsm.simulate(np.full(200, 0.1), dsm.LoopParams(k1=3.12))
    assert np.count_nonzero((codes == 0) | (codes == 15)) > 50


# ----------------------------------------------------------------------------
# files
# ----------------------------------------------------------------------------

def test_wrdata_round_trip(tmp_path):
    wave = record([9, 10, 9], biases={"vcm": live_bias})
    names = list(am.WAVE_NAMES) + ["vcm"]
    path = tmp_path / "waves.txt"
    write_wrdata(path, wave, names)
    read = am.read_wrdata(str(path), names)
    assert read["dout3"] == pytest.approx(wave["dout3"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(am.MeasureError):
        am.read_wrdata(str(tmp_path / "absent.txt"), ["pd"])


def test_garbled_file_fails():
    path = os.path.join(HERE, "cases", "waves_garbled.txt")
    with pytest.raises(am.MeasureError):
        am.read_wrdata(path, ["pd"])


def test_cli_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert am.main(["wake", "--bias", "vcm=0.9"]) == 1


# ----------------------------------------------------------------------------
# biases that vary over corners
# ----------------------------------------------------------------------------

def slow_gate(time):
    return np.where(time < 900e-9, 0.2, 0.6)


def test_window_bias_sets_wake_time():
    codes = [7, 8] * 6
    wave = record(codes, biases={"vcm": live_bias, "ibota": slow_gate})
    figures, _ = am.wake_figures(wave, ["vcm"], {"vcm": 0.9}, VDD,
                                 windows={"ibota": (0.4, 0.8)})
    assert figures["bias_settle_us"] == pytest.approx(0.8, abs=0.01)


def test_window_bias_outside_window_fails():
    wave = record([7, 8] * 6, biases={"vcm": live_bias, "ibota": slow_gate})
    with pytest.raises(am.MeasureError):
        am.wake_figures(wave, ["vcm"], {"vcm": 0.9}, VDD, windows={"ibota": (0.7, 0.8)})


# ----------------------------------------------------------------------------
# supply ramp with PD low
# ----------------------------------------------------------------------------

def test_ramp_known_answer():
    codes = [8, 7, 8, 7, 9, 12, 8, 7, 8, 7, 8, 10, 3]
    wave = record(codes, end=600e-9 + 15 * TS)
    figures, _ = am.ramp_figures(wave, VDD)
    # the thirteenth code is past the twelve samples and does not count
    assert figures["ramp_idle_code_error"] == pytest.approx(2.5)
    assert figures["live_codes"] == 9


def test_ramp_without_bias_ok_fails():
    wave = record([7, 8] * 7, end=600e-9 + 15 * TS)
    wave["bias_ok"] = np.zeros_like(wave["time"])
    with pytest.raises(am.MeasureError):
        am.ramp_figures(wave, VDD)


def test_ramp_short_record_fails():
    with pytest.raises(am.MeasureError):
        am.ramp_figures(record([7, 8] * 5), VDD)
