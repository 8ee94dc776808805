#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_measure.py  codes, wake-up and DC figures from transients
# ----------------------------------------------------------------------------
"""Post-processing of the whole-circuit decks.

The decks write their waveforms with ngspice's wrdata into $SIGNOFF_DIR and
this script prints the figures as `name = value` lines. Every missing file,
short record or unparsed line ends the run with a message and exit code 1.
"""

import argparse
import math
import os
import sys

import numpy as np

TS = 250e-9                 # sample period
SAMPLE_TO_STROBE = 9 / 16   # edge 0 (sampling) to edge 9 (STROBE), in Ts
MID_SCALE = 7.5
SETTLED_BAND = 1.5          # codes 6 to 9
BIAS_TOLERANCE = 0.01

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a wrdata file, which holds (time, value) pairs per vector."""
    if not os.path.isfile(path):
        raise MeasureError("no waveform file %s" % path)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise MeasureError("%s:%d: unparsed line %r" % (path, number, line.strip()[:60]))
            if len(values) != 2 * len(names):
                raise MeasureError("%s:%d: %d columns, expected %d"
                                   % (path, number, len(values), 2 * len(names)))
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError("%s holds no waveform" % path)
    data = np.array(rows)
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError("%s: time is not monotonic" % path)
    return columns


# ----------------------------------------------------------------------------
# edges and codes
# ----------------------------------------------------------------------------

def crossings(time, signal, threshold, rising=True):
    """Interpolated times at which the signal crosses the threshold."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (threshold - s0) * (t1 - t0) / (s1 - s0)


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def strobe_codes(wave, vdd, bits=("dout0", "dout1", "dout2", "dout3")):
    """(strobe time, code) for every STROBE pulse, DOUT read mid-pulse."""
    threshold = vdd / 2
    rises = crossings(wave["time"], wave["strobe"], threshold, rising=True)
    falls = crossings(wave["time"], wave["strobe"], threshold, rising=False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        middle = 0.5 * (rise + later[0])
        code = 0
        for weight, name in enumerate(bits):
            if value_at(wave["time"], wave[name], middle) > threshold:
                code |= 1 << weight
        result.append((float(rise), code))
    return result


def release_time(wave, name, vdd, rising=False, after=0.0):
    """First crossing of a control signal after `after`, or None."""
    edges = crossings(wave["time"], wave[name], vdd / 2, rising=rising)
    edges = edges[edges > after]
    return float(edges[0]) if len(edges) else None


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def bias_settle_time(time, traces, start):
    """Last time after `start` at which any trace lies outside its 1% band.

    traces is a list of (name, samples, expected). Each expected value is a
    fixed design value, never the end of the run.
    """
    settle = start
    for name, samples, expected in traces:
        if expected == 0:
            raise MeasureError("bias %s has a zero expected value" % name)
        outside = np.abs(samples - expected) > BIAS_TOLERANCE * abs(expected)
        window = time >= start
        if outside[window][-1]:
            raise MeasureError("bias %s ends at %.4g, outside 1%% of %.4g"
                               % (name, samples[-1], expected))
        late = time[window & outside]
        if len(late):
            settle = max(settle, float(late[-1]))
    return settle


def windowed_targets(wave, windows):
    """Expected values of biases that vary over corners.

    windows maps a name to (low, high). Such a bias settles to 1% of its own
    end value, which must lie inside the fixed window, so a dead bias fails.
    """
    targets = {}
    for name, (low, high) in windows.items():
        final = float(wave[name][-1])
        if not low <= final <= high:
            raise MeasureError("bias %s ends at %.4g, outside its window %.4g to %.4g"
                               % (name, final, low, high))
        targets[name] = final
    return targets


def live_codes(codes, reset_release):
    """Codes sampled after the integrator reset was released."""
    return [(t, c) for t, c in codes if t - SAMPLE_TO_STROBE * TS > reset_release]


def code_settle_time(live):
    """Strobe time of the first live code after which all lie in codes 6 to 9."""
    if not live:
        raise MeasureError("no live code: the integrator reset was never released in time")
    settled_from = None
    for index in range(len(live) - 1, -1, -1):
        if abs(live[index][1] - MID_SCALE) <= SETTLED_BAND:
            settled_from = index
        else:
            break
    if settled_from is None:
        raise MeasureError("the last code %d is outside codes 6 to 9" % live[-1][1])
    return live[settled_from][0]


def idle_code_error(codes, count=4):
    if len(codes) < count:
        raise MeasureError("only %d live codes, %d needed" % (len(codes), count))
    return max(abs(c - MID_SCALE) for _, c in codes[-count:])


def window_mean(codes, first, last):
    """Mean of samples first..last, counted from 1."""
    if len(codes) < last:
        raise MeasureError("only %d samples, %d needed" % (len(codes), last))
    return float(np.mean([c for _, c in codes[first - 1:last]]))


# ----------------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------------

WAVE_NAMES = ("pd", "bias_ok", "rst_int", "strobe", "dout0", "dout1", "dout2", "dout3")


def env_float(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError("%s is not set" % name)
    try:
        return float(value)
    except ValueError:
        raise MeasureError("%s=%r is not a number" % (name, value))


def reset_release_times(wave, vdd, after, when):
    """BIAS_OK rise after `after`, then the integrator reset's release."""
    bias_ok = release_time(wave, "bias_ok", vdd, rising=True, after=after)
    if bias_ok is None:
        raise MeasureError("BIAS_OK never rises %s" % when)
    reset_release = release_time(wave, "rst_int", vdd, rising=False, after=bias_ok)
    if reset_release is None:
        raise MeasureError("the integrator reset is never released")
    return bias_ok, reset_release


def wake_figures(wave, bias_names, expected, vdd, samples=12, windows=None):
    pd_release = release_time(wave, "pd", vdd, rising=False)
    if pd_release is None:
        raise MeasureError("PD never falls")
    bias_ok, reset_release = reset_release_times(wave, vdd, pd_release, "after PD release")

    end = pd_release + samples * TS
    if wave["time"][-1] < end:
        raise MeasureError("the run ends %.3g us before the twelfth sample"
                           % ((end - wave["time"][-1]) * 1e6))
    codes = [(t, c) for t, c in strobe_codes(wave, vdd) if pd_release < t <= end]
    live = live_codes(codes, reset_release)

    targets = dict(expected)
    targets.update(windowed_targets(wave, windows or {}))
    traces = [(name, wave[name], targets[name]) for name in list(bias_names) + list(windows or {})]
    bias_time = bias_settle_time(wave["time"], traces, pd_release)
    code_time = code_settle_time(live)
    return {
        "wake_us": (max(bias_time, code_time) - pd_release) * 1e6,
        "idle_code_error": idle_code_error(live),
        "bias_settle_us": (bias_time - pd_release) * 1e6,
        "bias_ok_us": (bias_ok - pd_release) * 1e6,
        "first_live_code_us": (live[0][0] - pd_release) * 1e6,
        "live_codes": len(live),
    }, codes


def dc_figures(wave, vdd, dc_input, first=6, last=21, delay=None, start_code=8):
    import dsm

    pd_release = release_time(wave, "pd", vdd, rising=False)
    if pd_release is None:
        raise MeasureError("PD never falls")
    bias_ok, reset_release = reset_release_times(wave, vdd, pd_release, "after PD release")

    codes = [(t, c) for t, c in strobe_codes(wave, vdd) if t > pd_release]
    held = len(codes) - len(live_codes(codes, reset_release))
    if held >= first:
        raise MeasureError("sample %d is not live (%d samples held in reset)" % (first, held))

    params = dsm.LoopParams() if delay is None else dsm.LoopParams(delay=delay)
    model = dsm.simulate(np.full(last, dc_input), params, hold=held, start_code=start_code)
    mean = window_mean(codes, first, last)
    model_mean = float(np.mean(model[first - 1:last]))
    return {
        "mean_code": mean,
        "mean_code_first16": window_mean(codes, 1, 16),
        "model_mean_code": model_mean,
        "model_error": abs(mean - model_mean),
        "model_error_signed": mean - model_mean,
        "held_samples": held,
    }, codes


def ramp_figures(wave, vdd, samples=12):
    """Idle codes after a supply ramp with PD held low."""
    bias_ok, reset_release = reset_release_times(wave, vdd, 0.0, "after the supply ramp")
    codes = [(t, c) for t, c in strobe_codes(wave, vdd) if t > bias_ok][:samples]
    if len(codes) < samples:
        raise MeasureError("only %d codes after BIAS_OK, %d needed" % (len(codes), samples))
    live = live_codes(codes, reset_release)
    return {
        "ramp_idle_code_error": idle_code_error(live),
        "bias_ok_us": bias_ok * 1e6,
        "live_codes": len(live),
    }, codes


def print_figures(figures, codes):
    print("codes: " + " ".join(str(c) for _, c in codes))
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeasureError("figure %s is not finite" % name)
        print("%s = %.6g" % (name, value))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["wake", "dc_quarter", "supply_ramp"])
    parser.add_argument("--file", default="waves.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--bias", action="append", default=[],
                        help="NAME=EXPRESSION, a bias column and its fixed expected value")
    parser.add_argument("--window", action="append", default=[],
                        help="NAME=LOW:HIGH, a bias column settling to its end value, "
                             "which must lie in the window")
    parser.add_argument("--dc", type=float, default=0.25, help="input in units of Vr")
    parser.add_argument("--delay", type=float, default=None, help="model loop delay in Ts")
    parser.add_argument("--start-code", type=int, default=8, help="code register after reset")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        vdd = env_float("SIGNOFF_VDD")
        bias_names, expected = [], {}
        scope = {"vdd": vdd,
                 "vrefp": float(os.environ.get("SIGNOFF_VREFP", "nan")),
                 "vrefn": float(os.environ.get("SIGNOFF_VREFN", "nan"))}
        for item in args.bias:
            name, _, expression = item.partition("=")
            if not expression:
                raise MeasureError("bias %r has no expected value" % item)
            value = float(eval(expression, {"__builtins__": {}}, scope))
            if not math.isfinite(value):
                raise MeasureError("expected value of %s is not finite" % name)
            bias_names.append(name)
            expected[name] = value
        windows = {}
        for item in args.window:
            name, _, bounds = item.partition("=")
            try:
                low, high = (float(value) for value in bounds.split(":"))
            except ValueError:
                raise MeasureError("window %r is not NAME=LOW:HIGH" % item)
            if not low < high:
                raise MeasureError("window of %s is empty" % name)
            windows[name] = (low, high)
        names = list(WAVE_NAMES) + bias_names + list(windows)
        if args.bench == "supply_ramp":
            names[0] = "vdd"
        wave = read_wrdata(os.path.join(folder, args.file), names)
        if args.bench == "supply_ramp":
            figures, codes = ramp_figures(wave, vdd)
        elif args.bench == "wake":
            figures, codes = wake_figures(wave, bias_names, expected, vdd, windows=windows)
        else:
            figures, codes = dc_figures(wave, vdd, args.dc, delay=args.delay,
                                        start_code=args.start_code)
        print_figures(figures, codes)
    except MeasureError as error:
        print("adc_measure: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
