#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lf_ratio.py  loop filter coefficient ratio with an ideal op-amp
# ----------------------------------------------------------------------------
"""k1, k2 and the ratio (k2/2)^2/(k1/2) of lf_net alone.

Reads the DAC path that benches/lf_ratio.sp writes with wrdata and fits it as
scripts/lf_coeff.py does, so k1 and k2 are the loop's normalized coefficients
and k1/2, k2/2 the network's own.
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import lf_coeff  # noqa: E402


def ratio(k1, k2):
    """(k2/2)^2 / (k1/2), which is R_p (C1 + C2 + Cp)^2 / (R_dac C1 C2)."""
    for name, value in (("k1", k1), ("k2", k2)):
        if not math.isfinite(value) or value <= 0:
            raise lf_coeff.BenchError(f"{name} is {value:.4g}, not a positive number")
    return (k2 / 2) ** 2 / (k1 / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default="lf_ratio.txt", help="wrdata file in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise lf_coeff.BenchError("environment lacks SIGNOFF_DIR")
        k1, k2, _, _, residual = lf_coeff.fitted(os.path.join(directory, args.file), "DAC path")
        value = ratio(k1, k2)
    except lf_coeff.BenchError as error:
        print(f"lf_ratio: {error}", file=sys.stderr)
        return 1

    print(f"ratio = {value:.5f}")
    print(f"k1 = {k1:.5f}")
    print(f"k2 = {k2:.5f}")
    print(f"fit_residual = {residual:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
