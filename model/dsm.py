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
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

LEVELS = 16
MID_CODE = 8


@dataclass
class LoopParams:
    k1: float = 1.0
    k2: float = 2.06
    k0: float = 1.0
    delay: float = 9.0 / 16.0      # DAC update after the sampling instant, in Ts
    steps: int = 64                # Euler steps per sample period


def code_to_level(code):
    return (2.0 * np.asarray(code, dtype=float) - (LEVELS - 1)) / LEVELS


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
    w1 = w2 = 0.0
    y_now = code_to_level(start_code)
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
                y_now = code_to_level(code)
            if n < hold - 1 or (n == hold - 1 and step < switch_step):
                continue
            w2 += h * w1
            w1 += h * (un - y_now)
        code_prev = code

    return np.array(codes, dtype=int)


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
