# ----------------------------------------------------------------------------
# dsm.py  behavioural model of the second-order CT modulator
# ----------------------------------------------------------------------------
"""Continuous-time loop in normalized units (full scale = Vr, time = Ts).

The loop filter is the CIFB double integration of the single-amplifier
resonator,

    dw1/dt = (u - y(t)) / Ts
    dw2/dt = w1 / Ts
    v      = k2 w1 + k1 w2

and the quantizer sees q[n] = v(n Ts) - k0 y[n-1] with thresholds at
(j - 8)/8 for j = 1..15. Code c stands for y = (2c - 15)/16. The DAC applies
y[n] from n Ts + delay Ts (NRZ), and the delay includes the DAC's own lag.

The DAC's level of code c carries the static conductance errors e_Pi and
e_Ni of the unit resistors xrup_i and xrun_i,

    y_dac(c) = sum_i s_i(c) (2 + e_Pi + e_Ni) / 32,   s_i = +1 for i < c, else -1

since T_i = (c > i) puts DPi on VREFN and DNi on VREFP, taking current from
VGP and giving it to VGN, which count alike in the differential feedback.
Only e_Pi + e_Ni enters, and e_Pi - e_Ni is common mode. The k0 term comes
from the quantizer's CDAC and keeps the ideal level.

simulate() integrates these equations by Euler steps. run() takes the loop
as measured on the circuit, with x = 1/(s Ts),

    v = (g k1 x^2 + r k2 x) u - (k1 x^2 + k2 x) y
        -----------------------------------------
                  1 + c1 x + c2 x^2

in observer form,

    dz1/dt = (-c1 z1 + z2 + k2 (r u - y)) / Ts
    dz2/dt = (-c2 z1      + k1 (g u - y)) / Ts
    v      = z1, held within +-swing

and steps it exactly between the input's sub-samples and the DAC update.
The leak terms c1 and c2 come from the op-amp's finite gain, g is the
input path's in-band gain and r the share of the input's s-term that the
cross-coupled resistor leaves. r = 1 and g = 1 give simulate()'s input,
which enters like the DAC, and r = 0 the CIFB input path.

The model holds no noise of its own. The caller adds the circuit's noise to
u. ngspice has no periodic noise analysis and its devices are silent in
transient, so that noise is an estimate from a .noise run of the loop filter.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

LEVELS = 16
UNITS = LEVELS - 1
MID_CODE = 8


@dataclass
class LoopParams:
    k1: float = 1.0
    k2: float = 2.06
    k0: float = 1.0
    delay: float = 9.0 / 16.0      # DAC update after the sampling instant, in Ts
    steps: int = 64                # Euler steps per sample period
    leak_c1: float = 0.0
    leak_c2: float = 0.0
    stf_gain: float = 1.0          # g
    stf_zero: float = 1.0          # r
    swing: float = math.inf        # limit of |v|
    unit_error_p: tuple = ()       # relative conductance errors of xrup0..14
    unit_error_n: tuple = ()       # relative conductance errors of xrun0..14


def code_to_level(code):
    return (2.0 * np.asarray(code, dtype=float) - (LEVELS - 1)) / LEVELS


def dac_levels(params):
    """DAC level of each code with the units' conductance errors."""
    errors = np.zeros(UNITS)
    for side in (params.unit_error_p, params.unit_error_n):
        side = np.asarray(side, dtype=float)
        if side.size == 0:
            continue
        if side.shape != (UNITS,) or not np.all(np.isfinite(side)) or np.any(side <= -1):
            raise ValueError(f"unit errors must be {UNITS} finite values above -1")
        errors += side
    selected = np.arange(LEVELS)[:, None] > np.arange(UNITS)[None, :]
    return np.where(selected, 1.0, -1.0) @ (2.0 + errors) / (2 * LEVELS)


def quantize(q):
    """Number of thresholds (j - 8)/8, j = 1..15, that q exceeds."""
    thresholds = (np.arange(1, LEVELS) - MID_CODE) / (LEVELS / 2)
    return int(np.count_nonzero(q > thresholds))


def simulate(u, params=LoopParams(), hold=0, start_code=MID_CODE):
    """Codes for the input sequence u (one value per sample, held over it).

    The logic's first edge after reset is edge 9, so the first code is the
    code register's reset value and no conversion. The first `hold` samples
    run with both integrators shorted, and the reset is released at the DAC
    update of the last of them, as the logic does on edge 9.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or len(u) == 0:
        raise ValueError("input must be a non-empty 1-D sequence")
    if params.steps < 4 or not 0.0 <= params.delay < 1.0:
        raise ValueError("steps must be >= 4 and the delay within one sample")
    if not 0 <= start_code < LEVELS:
        raise ValueError("start code outside 0..15")

    h = 1.0 / params.steps
    switch_step = int(round(params.delay * params.steps))
    levels = dac_levels(params)
    w1 = w2 = 0.0
    y_now = levels[start_code]
    code_prev = start_code
    codes = []

    for n, un in enumerate(u):
        if n < hold:
            w1 = w2 = 0.0

        # sample and convert
        if n == 0:
            code = start_code
        else:
            v = params.k2 * w1 + params.k1 * w2
            code = quantize(v - params.k0 * code_to_level(code_prev))
        codes.append(code)

        # integrate over the sample, DAC moves at the loop delay
        for step in range(params.steps):
            if step == switch_step:
                y_now = levels[code]
            if n < hold - 1 or (n == hold - 1 and step < switch_step):
                continue
            w2 += h * w1
            w1 += h * (un - y_now)
        code_prev = code

    return np.array(codes, dtype=int)


# ----------------------------------------------------------------------------
# Measured loop, exact steps
# ----------------------------------------------------------------------------
def state_space(params):
    """A, input column and DAC column of the observer form, time in Ts."""
    a = np.array([[-params.leak_c1, 1.0], [-params.leak_c2, 0.0]])
    b_input = np.array([params.k2 * params.stf_zero, params.k1 * params.stf_gain])
    b_dac = np.array([-params.k2, -params.k1])
    return a, b_input, b_dac


def discrete(a, b, h):
    """Phi = exp(A h) and Gamma = integral of exp(A t) B over [0, h]."""
    order, inputs = b.shape
    block = np.zeros((order + inputs, order + inputs))
    block[:order, :order] = a * h
    block[:order, order:] = b * h
    step = expm(block)
    return step[:order, :order], step[:order, order:]


def _check(params):
    if not 0.0 < params.delay < 1.0:
        raise ValueError("the delay must lie within one sample")
    values = [params.k0, params.k1, params.k2, params.delay, params.leak_c1,
              params.leak_c2, params.stf_gain, params.stf_zero]
    if not all(math.isfinite(value) for value in values) or not params.swing > 0:
        raise ValueError("loop parameters must be finite and the swing positive")


def segments(params, oversample):
    """Steps of one sample: (Phi, Gamma, input sub-sample, DAC holds the new code)."""
    edges = sorted(set([m / oversample for m in range(oversample + 1)] + [params.delay]))
    a, b_input, b_dac = state_space(params)
    b = np.column_stack([b_input, b_dac])
    steps = []
    for start, stop in zip(edges[:-1], edges[1:]):
        phi, gamma = discrete(a, b, stop - start)
        steps.append((phi, gamma, min(int(start * oversample + 1e-9), oversample - 1),
                      start >= params.delay - 1e-12))
    return steps


def run(u, params=LoopParams(), oversample=1, start_code=MID_CODE):
    """Codes and the peak |v| for the input u, given `oversample` values per sample.

    Each value of u is held over its sub-sample. The state is stepped
    exactly, so the result does not depend on a step size.
    """
    u = np.asarray(u, dtype=float)
    _check(params)
    if oversample < 1 or u.ndim != 1 or len(u) == 0 or len(u) % oversample:
        raise ValueError("input must be a non-empty 1-D sequence of whole samples")
    if not np.all(np.isfinite(u)):
        raise ValueError("input holds a non-finite value")

    steps = [(phi[0, 0], phi[0, 1], phi[1, 0], phi[1, 1],
              gamma[0, 0], gamma[1, 0], gamma[0, 1], gamma[1, 1], sub, late)
             for phi, gamma, sub, late in segments(params, oversample)]
    limit = params.swing
    levels = dac_levels(params).tolist()
    ideal = code_to_level(np.arange(LEVELS)).tolist()
    z1 = z2 = 0.0
    peak = 0.0
    y_old = levels[start_code]
    k0_old = ideal[start_code]
    codes = np.empty(len(u) // oversample, dtype=int)
    samples = u.reshape(-1, oversample).tolist()

    for n, values in enumerate(samples):
        code = quantize(z1 - params.k0 * k0_old)
        y_new = levels[code]
        codes[n] = code
        for p11, p12, p21, p22, g1u, g2u, g1y, g2y, sub, late in steps:
            un = values[sub]
            y = y_new if late else y_old
            z1, z2 = (p11 * z1 + p12 * z2 + g1u * un + g1y * y,
                      p21 * z1 + p22 * z2 + g2u * un + g2y * y)
            peak = max(peak, abs(z1))
            if z1 > limit:
                z1 = limit
            elif z1 < -limit:
                z1 = -limit
        y_old = y_new
        k0_old = ideal[code]
    return codes, peak


# ----------------------------------------------------------------------------
# Transfer functions
# ----------------------------------------------------------------------------
def input_response(params, freq):
    """v over u for a continuous tone, freq in units of the sample rate."""
    a, b_input, _ = state_space(params)
    out = []
    for f in np.atleast_1d(freq):
        s = 2j * np.pi * f
        out.append(np.linalg.solve(s * np.eye(2) - a, b_input)[0])
    return np.array(out)


def ntf(params, freq):
    """Noise transfer function of the sampled loop at freq (in units of fs).

    Over one sample, z[n+1] = Phi z[n] + E_old y[n-1] + E_new y[n], and the
    quantizer gives y[n] = v[n] - k0 y[n-1] + e[n].
    """
    _check(params)
    a, _, b_dac = state_space(params)
    b = b_dac[:, None]
    phi_early, gamma_early = discrete(a, b, params.delay)
    phi_late, gamma_late = discrete(a, b, 1.0 - params.delay)
    phi = phi_late @ phi_early
    e_old = (phi_late @ gamma_early)[:, 0]
    e_new = gamma_late[:, 0]
    out = []
    for f in np.atleast_1d(freq):
        z = np.exp(2j * np.pi * f)
        state = np.linalg.solve(z * np.eye(2) - phi, e_old / z + e_new)
        out.append(1.0 / (1.0 - state[0] + params.k0 / z))
    return np.array(out)


def stf(params, freq):
    return input_response(params, freq) * ntf(params, freq)


def alias_rejection_db(params, band=1.0 / 32, points=64):
    """Worst ratio of a tone at f to its alias from 1 - f or 1 + f, f up to the band."""
    freq = np.linspace(band / points, band, points)
    wanted = np.abs(stf(params, freq))
    worst = np.inf
    for image in (1.0 - freq, 1.0 + freq):
        worst = min(worst, float(np.min(20 * np.log10(wanted / np.abs(stf(params, image))))))
    return worst


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def sndr_db(codes, signal_bin, band_bin, guard=3, skip=3):
    """SNDR of a coherent tone in bin signal_bin, noise up to band_bin, Hann window.

    The tone takes signal_bin +- guard, and the first `skip` bins are dropped
    because the window spreads any offset over them.
    """
    levels = code_to_level(codes)
    count = len(levels)
    if not skip + guard < signal_bin < band_bin - guard or band_bin > count // 2:
        raise ValueError("tone or band outside the spectrum")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    tone = power[signal_bin - guard:signal_bin + guard + 1].sum()
    noise = power[skip:band_bin + 1].sum() - tone
    if not tone > 0 or not noise > 0:
        raise ValueError("no tone or no noise in the spectrum")
    return 10 * np.log10(tone / noise)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the behavioural loop on a DC input")
    parser.add_argument("--dc", type=float, required=True, help="input in units of Vr")
    parser.add_argument("--samples", type=int, default=22)
    parser.add_argument("--hold", type=int, default=3)
    parser.add_argument("--delay", type=float, default=9.0 / 16.0)
    args = parser.parse_args(argv)
    codes = simulate(np.full(args.samples, args.dc),
                     LoopParams(delay=args.delay), hold=args.hold)
    print("codes =", " ".join(str(c) for c in codes))
    print("mean_code = %.4f" % codes.mean())
    return 0


if __name__ == "__main__":
    sys.exit(main())
