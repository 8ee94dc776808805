#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  modulator model fed by block simulations
# ----------------------------------------------------------------------------
"""SNDR and alias rejection of the behavioural model at one corner.

The loop filter, op-amp, bias and DAC are simulated at the corner with the
trim code that lf_coeff's search picks at 27 C and 1.8 V. The fitted
coefficients, leak terms, input path, DAC lag, op-amp lag and input-referred
noise then set the model in model/dsm.py. The model does not clip the
op-amp output. out_peak_v is the largest differential output of the run, to
be held against the op-amp's swing.

The DAC lag is the distributed RC delay of the unit resistors, taken at the
ports of lf_net and fb_dac so that it reads the same on an extracted cell. A
separate AC deck holds VGP, VGN, OUTP, OUTN, INP and INN with sources at the
corner's operating point, in place of the op-amp, and drives the DAC
references. The current into the virtual-ground sources per volt at the DP
and DN pins is the units' transfer admittance. Its phase against the lowest
frequency is fitted by a pure delay, and the fit fails when the magnitude is
not flat or the phase is not linear in frequency.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is an estimate from .noise of the loop filter at its
operating point. It is integrated from 100 Hz to 125 kHz, referred to the
input by the simulated input gain and added to the model's input as a seeded
white sequence of the same in-band power. Clocked noise (switch kT/C,
comparator) is left out because the loop shapes it.

The alias rejection is computed from the model's transfer functions with the
measured coefficients (continuous input path times the sampled loop's NTF),
not from a simulated tone.

The model is linear and holds no distortion: its SNDR has no harmonic of the
circuit's own. The circuit's harmonics are read from the transistor-level tone
runs of `make tone` (scripts/tone_bench.py), which print the model's figures
beside the circuit's on the same input; doc/failures.rst, entry 31, holds the
runs that bound them and traces the second harmonic to its block.
"""

import os
import pathlib
import sys

import numpy as np
from scipy.optimize import minimize_scalar

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import dsm       # noqa: E402
import lf_coeff  # noqa: E402
from lf_coeff import BenchError  # noqa: E402

# ----------------------------------------------------------------------------
# Run constants
# ----------------------------------------------------------------------------
TS           = lf_coeff.TS
OSR          = 16
LOOP_DELAY   = 9.0 / 16.0     # DAC update edge, in Ts
SAMPLES      = 16384
SETTLE       = 1024
OVERSAMPLE   = 8              # input values per sample
SIGNAL_BIN   = 171            # 41.7 kHz, odd so the tone is coherent
AMPLITUDE    = 0.5            # -6 dBFS, in Vr
NOISE_SEED   = 1
NOISE_FMIN   = 100.0
NOISE_FMAX   = 200e3          # past the band, so the band edge is interpolated
BAND         = 125e3
LAG_FMIN     = 100e3
LAG_FMAX     = 4e6
LAG_MAX      = 0.3            # Ts, a larger DAC lag means a broken unit
LAG_POINTS   = 4
LAG_RESIDUAL = 0.005          # rad rms, phase left after the delay fit
LAG_FLATNESS = 0.1            # largest change of |h| against the lowest point
HELD         = ["inp", "inn", "vgp", "vgn", "outp", "outn"]
OPAMP_LAG    = (-0.05, 0.2)   # Ts, search range of the op-amp's excess delay


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def operating_point_lines():
    return ["op",
            "echo operating point begins",
            "print " + " ".join(f"v({node})" for node in HELD),
            "destroy all"]


def corner_lines(code, vdd, directory):
    return (lf_coeff.trim_lines(code, vdd) + operating_point_lines()
            + lf_coeff.dac_lines("dac", directory) + lf_coeff.input_lines(directory))


def lag_netlist(header, cells, held):
    """lf_net and fb_dac alone, every op-amp and input node held by a source."""
    sources = "\n".join(f"vh{node:<5} {node:<5} 0   dc {held[node]:.9g}" for node in HELD)
    return f"""model_bench DAC path of lf_net and fb_dac at ports
.include {header}
.include {cells}

* supplies and pins
vdd   vdd    0   {{vdd}}
vrst  rst    0   0
ven   en     0   {{vdd}}
vtlo  tlo    0   0
vtr0  trim0  0   0
vtr1  trim1  0   0
vtr2  trim2  0   0
vtr3  trim3  0   0

* DAC references carry the AC stimulus; code 0 puts every DP on VREFP
vdrp  sdrefp 0   dc {{vrefp}} ac 0.5
vdrn  sdrefn 0   dc {{vrefn}} ac 0.5 180
rdrp  sdrefp drefp 50
rdrn  sdrefn drefn 50

* op-amp and input nodes at the corner's operating point
{sources}

* blocks
{lf_coeff.network_and_dac()}"""


def lag_lines(code, vdd, directory):
    units = range(lf_coeff.UNITS)
    return lf_coeff.trim_lines(code, vdd) + [
        f"ac dec 10 {LAG_FMIN:g} {LAG_FMAX:g}",
        "let vdp = " + " + ".join(f"v(dp{i})" for i in units),
        "let vdn = " + " + ".join(f"v(dn{i})" for i in units),
        "let hl = (vhvgp#branch - vhvgn#branch) / (vdp - vdn)",
        "let hr = real(hl)",
        "let hi = imag(hl)",
        f"wrdata {directory}/lag.txt hr hi",
        "destroy all"]


def noise_lines(code, vdd, directory):
    return lf_coeff.trim_lines(code, vdd) + [
        "alter vinp acmag = 0.5",
        "alter vinn acmag = 0.5",
        f"ac dec 20 {NOISE_FMIN:g} {NOISE_FMAX:g}",
        "let hs = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        "let hr = real(hs)",
        "let hi = imag(hs)",
        f"wrdata {directory}/gain.txt hr hi",
        "destroy all",
        f"noise v(outp,outn) vinp dec 20 {NOISE_FMIN:g} {NOISE_FMAX:g}",
        "setplot noise1",
        f"wrdata {directory}/noise.txt onoise_spectrum",
        "destroy all"]


def control_block(lines, saves=None):
    # A save list stops .noise from storing its spectrum, so the noise deck
    # passes none.
    keep = ["save " + " ".join(saves)] if saves else []
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option noinit", *keep, *lines, ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_table(path, columns):
    """Numeric wrdata table with a header line, `columns` columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"missing ngspice output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or len(lines[0]) != columns:
        raise BenchError(f"{path}: no data or unexpected header")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise BenchError(f"{path}, line {number}: unparsed line '{' '.join(row)}'") from None
        if len(values) != columns:
            raise BenchError(f"{path}, line {number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: non-finite value")
    return table


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------
def fit_delay(freq, h):
    """Pure delay in Ts that fits the phase of h against its lowest frequency."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise BenchError(f"DAC lag: {freq.size} frequencies against {h.size} values")
    if freq.size < LAG_POINTS:
        raise BenchError(f"DAC lag: {freq.size} points, at least {LAG_POINTS} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise BenchError("DAC lag: response holds a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0) or np.any(h == 0):
        raise BenchError("DAC lag: frequencies not positive and rising, or a zero response")

    ratio = h / h[0]
    flatness = float(np.max(np.abs(np.abs(ratio) - 1)))
    if flatness > LAG_FLATNESS:
        raise BenchError(f"DAC lag: magnitude moves by {flatness:.3f} of its lowest point, "
                         f"above {LAG_FLATNESS}, so the path is not a pure delay")

    # A step above pi between neighbours would unwrap wrongly. The sweep's
    # spacing keeps it below 0.5 rad up to LAG_MAX.
    phase = np.unwrap(np.angle(ratio))
    omega = 2 * np.pi * (freq - freq[0])
    delay = -np.sum(phase * omega) / np.sum(omega ** 2)
    residual = float(np.sqrt(np.mean((phase + omega * delay) ** 2)))
    if residual > LAG_RESIDUAL:
        raise BenchError(f"DAC lag: phase is {residual:.3g} rad rms from a pure delay, above "
                         f"{LAG_RESIDUAL}, so it is not linear in frequency")
    delay /= TS
    if not 0 <= delay < LAG_MAX:
        raise BenchError(f"DAC lag of {delay:.3f} Ts outside 0 to {LAG_MAX} Ts")
    return float(delay)


def delayed(freq, h, delay):
    """h with a delay of `delay` Ts taken out."""
    return h * np.exp(2j * np.pi * freq * TS * delay)


def opamp_lag(freq, h, dac_delay):
    """Excess delay in Ts, beyond the DAC lag, that best fits the DAC path.

    The op-amp's finite bandwidth adds phase that a rational fit without a
    delay would fold into k2.
    """
    def residual(extra):
        return lf_coeff.fit_dac_path(freq, delayed(freq, h, dac_delay + extra))[4]

    best = minimize_scalar(residual, bounds=OPAMP_LAG, method="bounded",
                           options={"xatol": 1e-4})
    if not best.success:
        raise BenchError("op-amp lag search failed")
    return float(best.x)


def input_noise(gain_table, noise_table):
    """Input-referred noise power (V^2, differential) from NOISE_FMIN to BAND."""
    gain_freq = gain_table[:, 0]
    gain = np.abs(gain_table[:, 1] + 1j * gain_table[:, 2])
    freq, density = noise_table[:, 0], noise_table[:, 1]
    if np.any(gain <= 0) or np.any(density < 0):
        raise BenchError("input gain not positive or noise density negative")
    if freq[0] > NOISE_FMIN * 1.01 or freq[-1] < BAND or \
       gain_freq[0] > NOISE_FMIN * 1.01 or gain_freq[-1] < BAND:
        raise BenchError("noise or gain sweep does not cover the band")
    referred = density ** 2 / np.interp(np.log(freq), np.log(gain_freq), gain) ** 2
    band = np.append(freq[freq < BAND], BAND)
    log_density = np.interp(np.log(band), np.log(freq), np.log(referred))
    return float(np.trapezoid(np.exp(log_density), band))


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def tone():
    total = (SETTLE + SAMPLES) * OVERSAMPLE
    time = np.arange(total) / OVERSAMPLE
    return AMPLITUDE * np.sin(2 * np.pi * SIGNAL_BIN / SAMPLES * time)


def white(sigma, seed=NOISE_SEED):
    """Seeded white sequence, one value a sample held over its sub-samples."""
    samples = np.random.default_rng(seed).normal(0.0, sigma, SETTLE + SAMPLES)
    return np.repeat(samples, OVERSAMPLE)


def model_sndr(params, extra=None):
    u = tone() if extra is None else tone() + extra
    codes, peak = dsm.run(u, params, oversample=OVERSAMPLE)
    return dsm.sndr_db(codes[SETTLE:], SIGNAL_BIN, SAMPLES // (2 * OSR)), peak


def ideal_params():
    return dsm.LoopParams(stf_zero=0.0)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def held_voltages(values):
    """Operating-point voltage of every node that the lag deck holds."""
    missing = [node for node in HELD if f"v({node})" not in values]
    if missing:
        raise BenchError("operating point lacks " + ", ".join(missing))
    return {node: values[f"v({node})"] for node in HELD}


def reference_span():
    try:
        vrefp = float(os.environ["SIGNOFF_VREFP"])
        vrefn = float(os.environ["SIGNOFF_VREFN"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VREFP and SIGNOFF_VREFN must be numbers") from None
    if not vrefp > vrefn:
        raise BenchError(f"VREFP {vrefp:g} V not above VREFN {vrefn:g} V")
    return vrefp, vrefn


def corner_model(header, cells, directory, vdd, code):
    """Loop parameters, input-referred noise power (V^2) and the fitted figures.

    Runs the block decks at the corner with the given trim code.
    """
    # coefficients and operating point at the corner
    saves = ["outp", "outn", "vgp", "vgn", "drefp", "drefn", "inp", "inn"]
    deck = directory / "model_corner.sp"
    deck.write_text(lf_coeff.netlist(header, cells)
                    + control_block(corner_lines(code, vdd, directory), saves))
    log = directory / "model_corner.log"
    lf_coeff.run_ngspice(deck, log)
    values = lf_coeff.read_operating_point(log)
    lf_coeff.check_operating_point(values, vdd)
    held = held_voltages(values)

    # DAC lag at ports
    units = range(lf_coeff.UNITS)
    saves = ["vhvgp#branch", "vhvgn#branch"] + [f"dp{i}" for i in units] + [f"dn{i}" for i in units]
    deck = directory / "model_lag.sp"
    deck.write_text(lag_netlist(header, cells, held)
                    + control_block(lag_lines(code, vdd, directory), saves))
    lf_coeff.run_ngspice(deck, directory / "model_lag.log")

    # KLU breaks .noise, so this deck asks for the sparse solver.
    deck = directory / "model_noise.sp"
    deck.write_text(lf_coeff.netlist(header, cells) + ".option sparse\n"
                    + control_block(noise_lines(code, vdd, directory)))
    lf_coeff.run_ngspice(deck, directory / "model_noise.log")

    # loop parameters
    delay_dac = fit_delay(*lf_coeff.read_response(directory / "lag.txt"))
    freq, h = lf_coeff.dac_response(directory / "dac.txt")
    delay_opamp = opamp_lag(freq, h, delay_dac)
    k1, k2, c1, c2, residual = lf_coeff.fit_dac_path(freq, delayed(freq, h, delay_dac + delay_opamp))
    if residual > lf_coeff.MAX_RESIDUAL:
        raise BenchError(f"DAC path fit residual {residual:.3g} above {lf_coeff.MAX_RESIDUAL}")
    freq, h = lf_coeff.read_response(directory / "input.txt")
    a2, a1, input_residual = lf_coeff.fit_input_path(freq, delayed(freq, h, delay_opamp))
    if input_residual > lf_coeff.MAX_RESIDUAL:
        raise BenchError(f"input path fit residual {input_residual:.3g} above {lf_coeff.MAX_RESIDUAL}")
    noise_power = input_noise(read_table(directory / "gain.txt", 3),
                              read_table(directory / "noise.txt", 2))

    params = dsm.LoopParams(k1=k1, k2=k2, delay=LOOP_DELAY + delay_dac + delay_opamp,
                            leak_c1=c1, leak_c2=c2, stf_gain=a2 / (k1 / 2),
                            stf_zero=a1 / (k2 / 2))
    return params, noise_power, {"delay_dac": delay_dac, "delay_opamp": delay_opamp}


def main():
    header, cells, directory, vdd = lf_coeff.environment()
    vrefp, vrefn = reference_span()
    code, _ = lf_coeff.trim_search(header, cells, directory)
    params, noise_power, lags = corner_model(header, cells, directory, vdd, code)
    k1, k2, c1, c2 = params.k1, params.k2, params.leak_c1, params.leak_c2
    delay_dac, delay_opamp = lags["delay_dac"], lags["delay_opamp"]
    span = vrefp - vrefn

    # model runs
    try:
        sndr_ideal, _ = model_sndr(ideal_params())
        sndr, peak = model_sndr(params, white(np.sqrt(noise_power * OSR) / span))
        alias = dsm.alias_rejection_db(params)
    except ValueError as error:
        raise BenchError(f"model: {error}") from None
    figures = [("trim_code", f"{code}"),
               ("k1", f"{k1:.4f}"),
               ("k2", f"{k2:.4f}"),
               ("leak_c1", f"{c1:.4g}"),
               ("leak_c2", f"{c2:.4g}"),
               ("stf_gain", f"{params.stf_gain:.4f}"),
               ("stf_zero_residual", f"{params.stf_zero:.4f}"),
               ("delay_dac_ts", f"{delay_dac:.4f}"),
               ("delay_opamp_ts", f"{delay_opamp:.4f}"),
               ("delay_ts", f"{params.delay:.4f}"),
               ("out_peak_v", f"{peak * span / 2:.3f}"),
               ("noise_vrms", f"{np.sqrt(noise_power):.4g}"),
               ("sndr_ideal_db", f"{sndr_ideal:.2f}"),
               ("sndr_db", f"{sndr:.2f}"),
               ("alias_db", f"{alias:.2f}")]
    for name, value in figures:
        if not np.isfinite(float(value)):
            raise BenchError(f"{name} is not finite")
    print("note: noise_vrms is an estimate from .noise of the loop filter, because ngspice "
          "has no periodic noise analysis and its devices are silent in transient")
    print("note: alias_db is computed from the model's transfer functions with the measured "
          "coefficients")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
