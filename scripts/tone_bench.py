#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tone_bench.py  transistor-level tone run beside the model
# ----------------------------------------------------------------------------
"""Whole circuit with a -6 dBFS in-band sine, and the model on the same input.

Run by `signoff sim` (benches/tone.toml) at one corner. The trim code is the
one that lf_coeff's search picks at 27 C and 1.8 V; the model's parameters
come from the same block decks as the model bench at that code. The deck
benches/tone.sp runs with the record length and tone frequency given here,
then tone_spectrum prints the tone, HD2, HD3 and SNDR of the circuit's codes
and of the model's codes on the same sampled input and window. The model is
linear: its harmonics are those of its quantization pattern alone, which sets
the floor against which the circuit's harmonics are read.

--check writes the same deck at the deck's own trim code, and ngspice reads
it and finds its operating point (the transient's starting point) in place of
the transient; the trim search and the model are left out. It prints the
trim code and the number of node voltages ngspice solved, for tone_run --check.
"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import adc_measure  # noqa: E402
import lf_coeff  # noqa: E402
import model_bench  # noqa: E402
import run_whole  # noqa: E402
import tone_spectrum  # noqa: E402

ROOT = HERE.parent
DECK = "benches/tone.sp"
AMPLITUDE = 0.5             # -6 dBFS in Vr, as u_amp in the deck
CONTROL = re.compile(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n")
CHECK_CONTROL = """.control
set num_threads=1
op
echo check_op_done
print all
.endc
"""


def set_param(text, name, value):
    """Deck text with `.param name = value`; exactly one such line must exist."""
    pattern = re.compile(rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$")
    text, count = pattern.subn(f".param {name} = {value}", text)
    if count != 1:
        raise run_whole.DeckError(f"expected one '.param {name}' line, found {count}")
    return text


def deck_trim_code(text):
    match = run_whole.TRIM_LINE.search(text)
    if not match:
        raise run_whole.DeckError("the deck has no '.param trim_code' line")
    return int(match.group(0).split("=")[1])


def check_deck(text):
    """The deck with its control block replaced by an operating point and a print of it."""
    text, count = CONTROL.subn(CHECK_CONTROL, text)
    if count != 1:
        raise run_whole.DeckError(f"expected one .control block in the deck, found {count}")
    return text


def check(text, header, cells, directory):
    """ngspice reads the whole-circuit deck and finds its operating point.

    Returns the trim code and the number of node voltages solved.
    """
    code = deck_trim_code(text)
    deck = directory / "tone_check.sp"
    deck.write_text(check_deck(run_whole.whole_deck(text, header, cells, code, ROOT)))
    cwd = os.getcwd()
    os.chdir(directory)
    try:
        lf_coeff.run_ngspice(deck, directory / "tone_check.log")
    finally:
        os.chdir(cwd)
    log = (directory / "tone_check.log").read_text()
    if "check_op_done" not in log:
        raise lf_coeff.BenchError(f"ngspice found no operating point ({directory / 'tone_check.log'})")
    # print all gives node voltages by name, and device nodes and branch
    # currents with a '#' in theirs
    names = re.findall(r"(?m)^(\S+) = \S+$", log.split("check_op_done", 1)[1])
    nodes = [name for name in names if "#" not in name]
    if not nodes:
        raise lf_coeff.BenchError(f"ngspice printed no node voltage ({directory / 'tone_check.log'})")
    return code, len(nodes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=512, help="codes kept")
    parser.add_argument("--freq", type=float, default=39.0625e3, help="tone in Hz")
    parser.add_argument("--skip", type=int, default=16, help="live codes dropped first")
    parser.add_argument("--check", action="store_true",
                        help="only the deck's operating point, at the deck's own trim code")
    args = parser.parse_args(argv)
    try:
        k = tone_spectrum.tone_bin(args.freq, args.samples)
        header, cells, directory, vdd = lf_coeff.environment()
        text = (ROOT / DECK).read_text()
        text = set_param(text, "n_live", args.samples)
        text = set_param(text, "n_lead", args.skip + 8)
        text = set_param(text, "f_tone", f"{args.freq:.9g}")
        if args.check:
            code, nodes = check(text, header, cells, directory)
            print(f"trim_code = {code}")
            print(f"deck_nodes = {nodes}")
            return 0

        vrefp, vrefn = model_bench.reference_span()
        code, _ = lf_coeff.trim_search(header, cells, directory)
        params, noise_power, _ = model_bench.corner_model(header, cells, directory, vdd, code)
        deck = directory / "tone.sp"
        deck.write_text(run_whole.whole_deck(text, header, cells, code, ROOT))
        cwd = os.getcwd()
        os.chdir(directory)
        try:
            lf_coeff.run_ngspice(deck, directory / "tone.log")
        finally:
            os.chdir(cwd)

        wave = adc_measure.read_wrdata(str(directory / "waves.txt"), tone_spectrum.WAVE_NAMES)
        instants, codes = tone_spectrum.live_record(wave, vdd, args.samples, args.skip)
        kept = slice(args.skip, args.skip + args.samples)
        circuit = tone_spectrum.figures(tone_spectrum.code_levels(codes[kept]), k)

        sigma = np.sqrt(noise_power * model_bench.OSR) / (vrefp - vrefn)
        model, peak = tone_spectrum.model_codes(params, instants, AMPLITUDE, args.freq, 0.0,
                                                noise_sigma=sigma)
        modelled = tone_spectrum.figures(tone_spectrum.code_levels(model[kept]), k)
        (directory / "codes.txt").write_text(
            "# tone run codes: sampling instant (s), circuit code, model code\n"
            + "".join(f"{t:.12e} {c} {m}\n" for t, c, m in zip(instants, codes, model)))
    except (run_whole.DeckError, lf_coeff.BenchError, adc_measure.MeasureError,
            tone_spectrum.SpectrumError, ValueError) as error:
        print(f"tone_bench: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"samples = {args.samples}")
    print(f"tone_bin = {k}")
    print("note: the model is linear; its harmonics come from its quantization pattern, "
          "with the noise estimate of the model bench added")
    try:
        tone_spectrum.print_figures("", circuit)
        tone_spectrum.print_figures("model_", modelled)
    except tone_spectrum.SpectrumError as error:
        print(f"tone_bench: {error}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(str(c) for c in codes[kept]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
