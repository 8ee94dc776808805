#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_gradient.py  DAC error of a linear gradient over the resistor array
# ----------------------------------------------------------------------------
"""DAC error and distortion of a linear conductance gradient over the array.

The placement is read from resistor_array_plan() in the layout script: rows
of vertical res_high_po segments from the bottom up, one segment pitch apart
along x and one row pitch apart along y. A unit's conductance error is the
gradient at the mean position of its 16 segments. The gradient runs 0.5% from
the first to the last DAC segment along x, or from the lowest to the highest
DAC row along y, and is zero midway. The segments are in series, so a
gradient in sheet resistance gives the unit's resistance exactly at its mean
position and its conductance within the square of the gradient (6e-6).

Three placements are run. The drawn plan puts N unit 14 - s beside P unit s
in slot s. The old pairing keeps the same slots with N unit s beside P unit
s. The row of review finding 24 has both sides at g_i = g (1 + a (i - 7))
with a = 0.5%/14, whose differential DAC error is a (x^2 - 56.25) unit
elements, x = code - 7.5.

The DAC error of a code is its level in model/dsm.py less the ideal
(2c - 15)/16, in LSB (one code step, Vr/8 or two unit elements). Its even
part is the mean of the errors of codes c and 15 - c. HD2 and SNDR come from
the ideal loop of the model bench on its -6 dBFS tone, record and SNDR, over
PHASES fixed tone phases. HD2 is the mean harmonic power, SNDR the mean in dB
with its standard error.
"""

import argparse
import dataclasses
import importlib.util
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import dsm            # noqa: E402
import model_bench    # noqa: E402
import tone_spectrum  # noqa: E402

# ----------------------------------------------------------------------------
# Run constants
# ----------------------------------------------------------------------------
LAYOUT       = ROOT / "layout" / "lf_core.py"
RES_MODEL    = "sky130_fd_pr__res_high_po_0p35"
ROW_PITCH    = 50.0          # um, assumed: a 39.23 um body, its contact ends and gap
GRADIENT     = 0.005         # end to end
PHASES       = 8
LSB          = 2.0 / dsm.LEVELS
UNIT_NAME    = re.compile(r"xru([pn])(\d+)$")


class GradientError(Exception):
    pass


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
def load_layout(path):
    """The layout script as a module; it needs klayout.db."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GradientError(f"missing layout script {path}")
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise GradientError(f"{path}: does not load ({error})") from None
    for name in ("resistor_array_plan", "RES_GAP", "RES_MODELS", "UNIT_SEGMENTS"):
        if not hasattr(module, name):
            raise GradientError(f"{path}: lacks {name}")
    return module


def segment_pitch(layout):
    """Segment pitch along x in um: the fixed width and the gap, both in nm."""
    width = layout.RES_MODELS.get(RES_MODEL)
    if not isinstance(width, int) or not isinstance(layout.RES_GAP, int) \
       or width <= 0 or layout.RES_GAP <= 0:
        raise GradientError(f"no positive width of {RES_MODEL} or RES_GAP in the layout script")
    return (width + layout.RES_GAP) / 1000.0


def unit_positions(plan, segments, pitch_x, pitch_y=ROW_PITCH):
    """(x, y) in um of every segment of each DAC unit, checked for a whole plan."""
    if not isinstance(plan, list) or not plan or not all(isinstance(row, list) for row in plan):
        raise GradientError("plan is not a list of segment rows")
    width = len(plan[0])
    if width == 0 or any(len(row) != width for row in plan):
        raise GradientError("plan rows differ in length or are empty")

    positions = {}
    for row_index, row in enumerate(plan):
        for column, entry in enumerate(row):
            if entry is None:
                continue
            if not (isinstance(entry, tuple) and len(entry) == 2 and isinstance(entry[0], str)
                    and isinstance(entry[1], int)):
                raise GradientError(f"row {row_index}, segment {column}: entry {entry!r} is "
                                    "not (instance, segment) or None")
            name, index = entry
            if not UNIT_NAME.match(name):
                continue
            place = positions.setdefault(name, {})
            if index in place:
                raise GradientError(f"{name} segment {index} placed twice")
            place[index] = (column * pitch_x, row_index * pitch_y)

    expected = {f"xru{side}{i}" for side in "pn" for i in range(dsm.UNITS)}
    if set(positions) != expected:
        missing = sorted(expected - set(positions))
        extra = sorted(set(positions) - expected)
        raise GradientError(f"DAC units missing {missing} or unknown {extra} in the plan")
    for name, place in positions.items():
        if sorted(place) != list(range(segments)):
            raise GradientError(f"{name} holds segments {sorted(place)}, not 0 to {segments - 1}")
    return {name: np.array([place[k] for k in range(segments)]) for name, place in positions.items()}


def old_pairing(plan):
    """The drawn plan with N unit s moved beside P unit s."""
    def swap(entry):
        if entry is None:
            return None
        match = UNIT_NAME.match(entry[0])
        if not match or match.group(1) != "n":
            return entry
        return (f"xrun{dsm.UNITS - 1 - int(match.group(2))}", entry[1])
    return [[swap(entry) for entry in row] for row in plan]


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
def planted_errors(positions, axis, gradient=GRADIENT):
    """Relative conductance errors of the P and N units under a linear gradient."""
    every = np.concatenate([place[:, axis] for place in positions.values()])
    low, high = every.min(), every.max()
    if not high > low:
        raise GradientError("the DAC segments do not spread along the gradient")

    def error(name):
        return gradient * (positions[name][:, axis].mean() - (low + high) / 2) / (high - low)
    return (tuple(error(f"xrup{i}") for i in range(dsm.UNITS)),
            tuple(error(f"xrun{i}") for i in range(dsm.UNITS)))


def row_errors(gradient=GRADIENT):
    """Review finding 24: g_i = g (1 + a (i - 7)) on both sides."""
    a = gradient / (dsm.UNITS - 1)
    errors = tuple(a * (i - (dsm.UNITS - 1) / 2) for i in range(dsm.UNITS))
    return errors, errors


def dac_error(errors):
    """Error of each code's DAC level in LSB, and its even part."""
    params = dsm.LoopParams(unit_error_p=errors[0], unit_error_n=errors[1])
    error = (dsm.dac_levels(params) - dsm.code_to_level(np.arange(dsm.LEVELS))) / LSB
    return error, (error + error[::-1]) / 2


# ----------------------------------------------------------------------------
# Tone runs
# ----------------------------------------------------------------------------
def tone(phase):
    total = (model_bench.SETTLE + model_bench.SAMPLES) * model_bench.OVERSAMPLE
    time = np.arange(total) / model_bench.OVERSAMPLE
    cycles = model_bench.SIGNAL_BIN / model_bench.SAMPLES
    return model_bench.AMPLITUDE * np.sin(2 * np.pi * cycles * time + phase)


def tone_figures(errors, phases=PHASES):
    """HD2 (dBc, mean power) and SNDR (dB, mean and standard error) of the ideal loop."""
    params = dataclasses.replace(model_bench.ideal_params(), unit_error_p=errors[0],
                                 unit_error_n=errors[1])
    band = model_bench.SAMPLES // (2 * model_bench.OSR)
    second, sndr = [], []
    for m in range(phases):
        codes, _ = dsm.run(tone(2 * np.pi * m / phases), params,
                           oversample=model_bench.OVERSAMPLE)
        codes = codes[model_bench.SETTLE:]
        figures = tone_spectrum.figures(dsm.code_to_level(codes), model_bench.SIGNAL_BIN)
        second.append(10 ** (figures["hd2_dbc"] / 10))
        sndr.append(dsm.sndr_db(codes, model_bench.SIGNAL_BIN, band))
    spread = np.std(sndr, ddof=1) / np.sqrt(phases) if phases > 1 else float("nan")
    return 10 * np.log10(np.mean(second)), float(np.mean(sndr)), float(spread)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def gradient_rows(layout):
    segments = layout.UNIT_SEGMENTS
    pitch = segment_pitch(layout)
    try:
        drawn = layout.resistor_array_plan()
    except Exception as error:
        raise GradientError(f"resistor_array_plan() fails ({error})") from None
    placements = [("drawn", unit_positions(drawn, segments, pitch)),
                  ("old_pairing", unit_positions(old_pairing(drawn), segments, pitch))]
    rows = [("any", "none", ((0.0,) * dsm.UNITS, (0.0,) * dsm.UNITS)),
            ("finding_24", "unit_row", row_errors())]
    for name, positions in placements:
        for axis, direction in enumerate("xy"):
            rows.append((name, direction, planted_errors(positions, axis)))
    return pitch, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="DAC error of a linear gradient over the "
                                                 "resistor array, read by the model")
    parser.add_argument("--layout", default=str(LAYOUT), help="layout script with the plan")
    parser.add_argument("--phases", type=int, default=PHASES, help="tone phases a row")
    args = parser.parse_args(argv)
    if args.phases < 1:
        raise GradientError(f"{args.phases} tone phases, at least 1 needed")

    pitch, rows = gradient_rows(load_layout(args.layout))
    print(f"note: segment pitch {pitch:.2f} um, row pitch {ROW_PITCH:.0f} um (assumed), "
          f"gradient {100 * GRADIENT:.1f}% end to end")
    print(f"note: figures come from the model (model/dsm.py, ideal loop), "
          f"{model_bench.SAMPLES} codes, tone bin {model_bench.SIGNAL_BIN}, "
          f"amplitude {model_bench.AMPLITUDE} Vr, mean over {args.phases} tone phases")
    header = ("placement", "gradient", "dac_error_lsb", "even_error_lsb", "hd2_dbc", "sndr_db")
    print(f"{header[0]:<13} {header[1]:<9} {header[2]:>14} {header[3]:>15} "
          f"{header[4]:>8} {header[5]:>15}")
    for placement, direction, errors in rows:
        error, even = dac_error(errors)
        hd2, sndr, spread = tone_figures(errors, args.phases)
        print(f"{placement:<13} {direction:<9} {np.max(np.abs(error)):>14.2e} "
              f"{np.max(np.abs(even)):>15.2e} {hd2:>8.2f} {sndr:>8.2f} +- {spread:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (GradientError, tone_spectrum.SpectrumError, ValueError) as error:
        print(f"dac_gradient: {error}", file=sys.stderr)
        sys.exit(1)
