#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tone_spectrum.py  tone, harmonics and SNDR of a coherent tone run
# ----------------------------------------------------------------------------
"""Spectrum of the codes of a tone run, and of the model on the same input.

The codes are read from the wrdata file of benches/tone.sp at the STROBE
pulses, counted from the integrator reset's release; the first `skip` are
dropped and the next `samples` kept. Code c stands for y = (2c - 15)/16.

The spectrum is the Hann-windowed DFT of y. A coherent tone (a whole number
of periods in the record) falls in bins k - 1, k and k + 1 under the Hann
window, and so do its harmonics at 2k and 3k, so each takes three bins:

    tone  = P[k-1] + P[k] + P[k+1]
    HD2   = (P[2k-1] + P[2k] + P[2k+1]) / tone
    HD3   = (P[3k-1] + P[3k] + P[3k+1]) / tone
    SNDR  = tone / (sum of P[skip .. band] - tone)

The first `skip` bins hold the window's spread of the DC level and are left
out. The tone's level in dBFS follows from the Hann window's three bins,
P[k-1] + P[k] + P[k+1] = 3/32 (A N)^2 for a sine of amplitude A.

The model takes the same input at the circuit's own sampling instants: for
sample n, sampled at t_n, it holds the sine's value at the middle of each of
`oversample` sub-samples of [t_n, t_n + Ts).
"""

import argparse
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import adc_measure  # noqa: E402

TS = adc_measure.TS
BAND = 125e3
SKIP_BINS = 2               # DC spread of the Hann window
HANN_TONE_SHARE = 3.0 / 32  # tone bins' power over (A N)^2
COHERENCE_TOLERANCE = 1e-6  # bins
OVERSAMPLE = 8              # model input values per sample
WAVE_NAMES = adc_measure.WAVE_NAMES


class SpectrumError(Exception):
    pass


def tone_bin(freq, samples, ts=TS):
    """Bin of a tone that is coherent with the record; fails otherwise."""
    if samples < 16:
        raise SpectrumError(f"record of {samples} samples is too short")
    if not freq > 0:
        raise SpectrumError(f"tone frequency {freq:g} Hz is not positive")
    cycles = freq * samples * ts
    k = round(cycles)
    if abs(cycles - k) > COHERENCE_TOLERANCE or k < 1:
        raise SpectrumError(f"tone at {freq:g} Hz is {cycles:.6g} periods of the "
                            f"{samples}-sample record, not a whole number")
    return int(k)


def band_bin(samples, ts=TS, band=BAND):
    return int(math.floor(band * samples * ts + 1e-9))


def power_spectrum(levels):
    levels = np.asarray(levels, dtype=float)
    window = np.hanning(len(levels) + 1)[:-1]   # periodic Hann
    return np.abs(np.fft.rfft(levels * window)) ** 2


def figures(levels, k, ts=TS):
    """Tone in dBFS, HD2 and HD3 in dBc and the in-band SNDR in dB."""
    levels = np.asarray(levels, dtype=float)
    n = len(levels)
    top = band_bin(n, ts)
    if k - 1 < SKIP_BINS:
        raise SpectrumError(f"tone bin {k} overlaps the DC bins")
    if 2 * k + 1 > top:
        raise SpectrumError(f"second harmonic (bin {2 * k}) outside the band (bin {top})")
    if 3 * k + 1 >= n // 2:
        raise SpectrumError(f"third harmonic (bin {3 * k}) beyond half the sample rate")
    power = power_spectrum(levels)

    def three(centre):
        return float(power[centre - 1:centre + 2].sum())

    tone = three(k)
    noise = float(power[SKIP_BINS:top + 1].sum()) - tone
    if not tone > 0 or not noise > 0:
        raise SpectrumError("no tone or no noise in the spectrum")
    return {
        "tone_dbfs": 10 * math.log10(tone / (HANN_TONE_SHARE * n * n)),
        "hd2_dbc": 10 * math.log10(three(2 * k) / tone),
        "hd3_dbc": 10 * math.log10(three(3 * k) / tone),
        "sndr_db": 10 * math.log10(tone / noise),
    }


def code_levels(codes):
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() > 15):
        raise SpectrumError("a code lies outside 0 to 15")
    return (2.0 * codes - 15.0) / 16.0


def live_record(wave, vdd, samples, skip):
    """(sampling instants, codes) of the kept record after the reset's release."""
    pd_release = adc_measure.release_time(wave, "pd", vdd, rising=False)
    if pd_release is None:
        raise SpectrumError("PD never falls")
    _, reset_release = adc_measure.reset_release_times(wave, vdd, pd_release,
                                                       "after PD release")
    codes = [(t, c) for t, c in adc_measure.strobe_codes(wave, vdd) if t > pd_release]
    live = adc_measure.live_codes(codes, reset_release)
    if len(live) < skip + samples:
        raise SpectrumError(f"only {len(live)} live codes, {skip + samples} needed "
                            f"({skip} dropped and {samples} kept)")
    instants = np.array([t for t, _ in live]) - adc_measure.SAMPLE_TO_STROBE * TS
    values = np.array([c for _, c in live])
    return instants, values


def model_input(instants, amplitude, freq, t_tone, oversample=OVERSAMPLE, ts=TS):
    """Sine (in Vr) at the middle of each sub-sample after each sampling instant."""
    offsets = (np.arange(oversample) + 0.5) / oversample * ts
    times = (np.asarray(instants)[:, None] + offsets[None, :]).ravel()
    return amplitude * np.sin(2 * np.pi * freq * (times - t_tone))


def model_codes(params, instants, amplitude, freq, t_tone, noise_sigma=0.0, seed=1):
    """Model codes on the circuit's input, with a seeded white noise in Vr."""
    import dsm

    u = model_input(instants, amplitude, freq, t_tone)
    if noise_sigma > 0:
        noise = np.random.default_rng(seed).normal(0.0, noise_sigma, len(instants))
        u = u + np.repeat(noise, OVERSAMPLE)
    codes, peak = dsm.run(u, params, oversample=OVERSAMPLE)
    return codes, peak


def print_figures(prefix, values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise SpectrumError(f"{prefix}{name} is not finite")
        print(f"{prefix}{name} = {value:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waves", help="wrdata file of benches/tone.sp")
    parser.add_argument("--samples", type=int, required=True, help="codes kept")
    parser.add_argument("--skip", type=int, default=16, help="live codes dropped first")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        k = tone_bin(args.freq, args.samples)
        wave = adc_measure.read_wrdata(args.waves, WAVE_NAMES)
        _, codes = live_record(wave, args.vdd, args.samples, args.skip)
        kept = codes[args.skip:args.skip + args.samples]
        print(f"tone_bin = {k}")
        print_figures("", figures(code_levels(kept), k))
    except (SpectrumError, adc_measure.MeasureError) as error:
        print(f"tone_spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
