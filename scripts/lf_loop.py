#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lf_loop.py  phase margins and DC gains of the op-amp loops
# ----------------------------------------------------------------------------
"""Phase margin, unity crossing and DC gain of the op-amp's DM and CM loops.

Reads the AC results that benches/lf_loop.sp writes with wrdata.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import stress  # noqa: E402

COLUMNS = ("frequency", "dm_loop_re", "dm_loop_im", "cm_loop_re", "cm_loop_im",
           "dm_gain_re", "dm_gain_im")
MIN_POINTS  = 20
MIN_GAIN_DB = 40.0


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# AC file
# ----------------------------------------------------------------------------

def read_ac(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise LoopError("no AC file %s" % path)
    try:
        columns = stress.read_waves(path)
    except stress.StressError as error:
        raise LoopError(str(error)) from None
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise LoopError("%s: no column %s" % (path, ", ".join(missing)))
    points = len(columns["frequency"])
    if points < MIN_POINTS:
        raise LoopError("%s holds %d points, at least %d needed" % (path, points, MIN_POINTS))
    frequency = columns["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("%s: frequencies are not positive and rising" % path)
    return {
        "frequency": frequency,
        "dm_loop": columns["dm_loop_re"] + 1j * columns["dm_loop_im"],
        "cm_loop": columns["cm_loop_re"] + 1j * columns["cm_loop_im"],
        "dm_gain": columns["dm_gain_re"] + 1j * columns["dm_gain_im"],
    }


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def margin_at(phase_deg):
    """Phase margin for a loop phase read as a lag from 0 up to 360 deg."""
    return 180.0 - float(np.mod(-phase_deg, 360.0))


def unity_crossings(frequency, loop):
    """Every fall of |T| through 1 as (frequency, phase margin).

    The crossing is interpolated linearly in dB over log frequency. A rise
    through 1 is not a margin: the DM loop rises through it at low frequency,
    where C1 and C2 feed little back.
    """
    level = 20.0 * np.log10(np.maximum(np.abs(loop), 1e-300))
    phase = np.angle(loop, deg=True)
    found = []
    for index in np.nonzero((level[:-1] >= 0.0) & (level[1:] < 0.0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
        step = (phase[index + 1] - phase[index] + 180.0) % 360.0 - 180.0
        found.append((10.0 ** (low + share * (high - low)),
                      margin_at(phase[index] + share * step)))
    return found


def loop_margin(frequency, loop, label):
    """Smallest margin over the falling crossings, and the last crossing."""
    if abs(loop[-1]) >= 1.0:
        raise LoopError("%s loop gain is still %.3g at %.4g Hz, the last frequency"
                        % (label, abs(loop[-1]), frequency[-1]))
    found = unity_crossings(frequency, loop)
    if not found:
        raise LoopError("%s loop gain has no unity crossing (largest %.3g)"
                        % (label, float(np.max(np.abs(loop)))))
    worst = min(found, key=lambda item: item[1])
    return worst[1], found[-1][0], worst[0], len(found)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(data):
    """Printed lines, refused margins and error messages for both loops."""
    frequency = data["frequency"]
    lines = []
    refused = []
    errors = []
    loops = (
        ("dm", "DM", data["dm_loop"], data["dm_gain"][0], "op-amp DM gain"),
        ("cm", "CM", data["cm_loop"], data["cm_loop"][0], "CM loop gain"),
    )
    for key, label, loop, low_gain, what in loops:
        if abs(low_gain) == 0:
            errors.append("%s is zero at %.4g Hz: no %s margin" % (what, frequency[0], label))
            continue
        dc_db = 20.0 * math.log10(abs(low_gain))
        lines.append("dc_gain_%s_db = %.3f" % (key, dc_db))

        # A loop closed around the probe or a false operating point reads low
        # here. The gain is still printed, so its own row fails on the value.
        if dc_db < MIN_GAIN_DB:
            refused.append("%s at %.4g Hz is %.2f dB, below %.0f dB: no %s margin"
                          % (what, frequency[0], dc_db, MIN_GAIN_DB, label))
            continue

        try:
            pm, ugf, worst_at, count = loop_margin(frequency, loop, label)
        except LoopError as error:
            errors.append(str(error))
            continue
        lines.append("pm_%s_deg = %.3f" % (key, pm))
        lines.append("ugf_%s_mhz = %.4f" % (key, ugf / 1e6))
        lines.append("%s loop: smallest margin at %.4g MHz, falling crossings: %d"
                     % (label, worst_at / 1e6, count))
    return lines, refused, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default="lf_loop.txt", help="wrdata file in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        data = read_ac(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file))
    except LoopError as error:
        print("lf_loop: %s" % error, file=sys.stderr)
        return 1

    lines, refused, errors = figures(data)
    for line in lines:
        print(line)
    for message in refused + errors:
        print("lf_loop: %s" % message, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
