#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lf_coeff.py  loop filter trim search and coefficient extraction
# ----------------------------------------------------------------------------
"""Trim the loop filter at 27 C and 1.8 V, then extract k1 and k2 at the corner.

The trim deck is the corner's own header with its `.temp` and `.param vdd` lines
rewritten to 27 C and 1.8 V. The corner deck uses the header unchanged. Both
decks carry the same netlist and seed, so a mismatch sample draws the same
devices in both.
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

# ----------------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------------
TS           = 250e-9
K1_TARGET    = 1.007
TRIM_TEMP    = 27.0
TRIM_VDD     = 1.8
TRIM_CODES   = 16
UNITS        = 15
FIT_FMIN     = 20e3
FIT_FMAX     = 1e6
FIT_POINTS   = 10          # per decade
MAX_RESIDUAL = 0.05        # rms of the relative fit error
OUT_WINDOW   = 0.2         # V, output common mode about VDD/2
OUT_OFFSET   = 0.1         # V, differential output at the operating point


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------
def _solve(freq, h, numerator):
    """Levy's linearized least squares for h = N(x) / (1 + c1 x + c2 x^2).

    N is a sum of the given numerator terms with real weights. Each point is
    weighted by 1/|h|, and real and imaginary parts are fitted together.
    Returns the numerator weights, c1, c2 and the rms relative error.
    """
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.size < 6 or freq.size != h.size:
        raise BenchError(f"need at least 6 matching points, got {freq.size} and {h.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise BenchError("response holds a non-finite value")
    if np.any(np.abs(h) == 0) or np.any(freq <= 0):
        raise BenchError("response is zero, or a frequency is not positive")
    x = 1 / (2j * np.pi * freq * TS)
    basis = [term(x) for term in numerator] + [-x * h, -x ** 2 * h]
    weight = 1 / np.abs(h)
    columns = [b * weight for b in basis]
    matrix = np.vstack([np.column_stack([c.real for c in columns]),
                        np.column_stack([c.imag for c in columns])])
    target = np.concatenate([(h * weight).real, (h * weight).imag])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    weights, (c1, c2) = solution[:-2], solution[-2:]
    model = sum(value * term(x) for value, term in zip(weights, numerator))
    model = model / (1 + c1 * x + c2 * x ** 2)
    residual = float(np.sqrt(np.mean(np.abs(model - h) ** 2 / np.abs(h) ** 2)))
    return [float(value) for value in weights], float(c1), float(c2), residual


def fit_dac_path(freq, h):
    """Fit H = -(k2/2 x + k1/2 x^2) / (1 + c1 x + c2 x^2), x = 1/(s Ts).

    H runs from the DAC level y to the quantizer's view of the filter output,
    which is twice the network's differential output. The denominator holds
    the op-amp's finite DC gain, which flattens the double integration at the
    bottom of the band. Returns k1, k2, c1, c2 and the residual.
    """
    (k1, k2), c1, c2, residual = _solve(freq, h, [lambda x: -0.5 * x ** 2, lambda x: -0.5 * x])
    return k1, k2, c1, c2, residual


def fit_input_path(freq, h):
    """Fit H = (a2 x^2 + a1 x) / (1 + c1 x + c2 x^2). Returns a2, a1 and the residual."""
    (a2, a1), _, _, residual = _solve(freq, h, [lambda x: x ** 2, lambda x: x])
    return a2, a1, residual


def pick_trim_code(results, target=K1_TARGET):
    """Code whose k1 lies closest to the target, the lower code on a tie.

    results holds (code, k1) pairs in any order. k1 need not be monotonic in
    the code, so every code is compared.
    """
    pairs = [(int(code), float(k1)) for code, k1 in results]
    if not pairs:
        raise BenchError("no trim results")
    for code, k1 in pairs:
        if not math.isfinite(k1):
            raise BenchError(f"k1 of code {code} is not finite")
    return min(pairs, key=lambda pair: (abs(pair[1] - target), pair[0]))[0]


def largest_step_pct(results):
    """Largest change of k1 between adjacent trim codes, in percent of the upper code's k1.

    results holds (code, k1) pairs in any order and must cover every code of
    the bank once.
    """
    table = {}
    for code, k1 in results:
        code, k1 = int(code), float(k1)
        if code in table:
            raise BenchError(f"trim code {code} appears twice")
        if not math.isfinite(k1) or k1 <= 0:
            raise BenchError(f"k1 of code {code} is {k1}, not a positive number")
        table[code] = k1
    missing = sorted(set(range(TRIM_CODES)) - set(table))
    if missing or len(table) != TRIM_CODES:
        raise BenchError(f"trim table lacks codes {missing} or holds codes outside 0 to {TRIM_CODES - 1}")
    steps = [abs(table[code] / table[code + 1] - 1) for code in range(TRIM_CODES - 1)]
    return 100 * max(steps)


def dac_response(path):
    """Response from the DAC level y, read from a run with every unit on VREFP.

    Code 0 drives all 15 DP pins to VREFP, which stands for y = -(15/16) Vr.
    The AC stimulus is Vr itself, so the measured ratio is divided by -15/16.
    """
    freq, h = read_response(path)
    return freq, h / (-UNITS / 16)


# ----------------------------------------------------------------------------
# ngspice files
# ----------------------------------------------------------------------------
def read_response(path):
    """Read a wrdata file with columns frequency, real, imaginary."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"missing ngspice output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    if len(header) != 3 or header[0].lower() != "frequency":
        raise BenchError(f"{path}: unexpected header {' '.join(header)}")
    table = []
    for number, row in enumerate(rows, start=2):
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise BenchError(f"{path}, line {number}: unparsed line '{' '.join(row)}'") from None
        if len(values) != 3:
            raise BenchError(f"{path}, line {number}: {len(values)} columns, expected 3")
        table.append(values)
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: non-finite value")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_operating_point(log):
    """Values of the `print` lines that follow the marker in an ngspice log."""
    text = pathlib.Path(log).read_text()
    if "operating point begins" not in text:
        raise BenchError(f"{log}: operating point not printed")
    values = {}
    for name, value in re.findall(r"^\s*(v\(\w+\))\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{log}: unparsed value {name} = {value}") from None
    needed = ["v(outp)", "v(outn)", "v(vgp)", "v(vgn)"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"{log}: operating point lacks {', '.join(missing)}")
    return values


def check_operating_point(values, vdd):
    """The op-amp must hold its outputs near VDD/2 with little offset."""
    common = (values["v(outp)"] + values["v(outn)"]) / 2
    offset = values["v(outp)"] - values["v(outn)"]
    if abs(common - vdd / 2) > OUT_WINDOW or abs(offset) > OUT_OFFSET:
        raise BenchError(f"operating point off: outputs {values['v(outp)']:.3f} V and "
                         f"{values['v(outn)']:.3f} V at VDD {vdd:g} V")


def header_at(text, temp, vdd):
    """Rewrite the header's .temp and .param vdd lines, each exactly once."""
    rules = [(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}"),
             (r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}")]
    for pattern, line in rules:
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise BenchError(f"header: expected one line for '{line.split()[0]} ...', found {count}")
    return text


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime, usage.ru_stime


def cpu_line(before, after):
    user, system = after[0] - before[0], after[1] - before[1]
    return f"ngspice cpu: {user + system:.2f} s (user {user:.2f} s, system {system:.2f} s)"


def run_ngspice(deck, log):
    before = child_cpu()
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    output = result.stdout + result.stderr
    pathlib.Path(log).write_text(output + "\n" + cpu_line(before, child_cpu()) + "\n")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    for line in output.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line.lower():
            raise BenchError(f"ngspice: {line.strip()} ({log})")

    # A failed operating point falls back to a transient one, which the 1 MH
    # chokes leave far from DC.
    if re.search(r"transient op started|operating point failed", output, re.IGNORECASE):
        raise BenchError(f"operating point did not converge on {deck}, see {log}")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def network_and_dac():
    """lf_net and fb_dac on the bench's net names, every DAC unit on VREFP."""
    dp = " ".join(f"dp{i}" for i in range(UNITS))
    dn = " ".join(f"dn{i}" for i in range(UNITS))
    low = " ".join("tlo" for _ in range(UNITS))
    return f"""xnet  vdd 0 inp inn vgp vgn outp outn trim0 trim1 trim2 trim3 rst
+     {dp}
+     {dn} lf_net
xdac  vdd 0 drefp drefn en {low}
+     {dp}
+     {dn} fb_dac
"""


def netlist(header, cells):
    return f"""lf_coeff loop filter with op-amp, bias and DAC
.include {header}
.include {cells}

* supplies and references
vdd   vdd    0   {{vdd}}
vpd   pd     0   0
vrst  rst    0   0
vbp   brefp  0   {{vrefp}}
vbn   brefn  0   {{vrefn}}
rbp   brefp  bvrefp 50
rbn   brefn  bvrefn 50

* trim pins, set by the control block
vtr0  trim0  0   0
vtr1  trim1  0   0
vtr2  trim2  0   0
vtr3  trim3  0   0

* inputs at the reference common mode, 100 ohm a side
vinp  sinp   0   dc {{(vrefp + vrefn) / 2}} ac 0
vinn  sinn   0   dc {{(vrefp + vrefn) / 2}} ac 0 180
rinp  sinp   inp 100
rinn  sinn   inn 100

* DAC references carry the AC stimulus; code 0 puts every DP on VREFP
vdrp  sdrefp 0   dc {{vrefp}} ac 0.5
vdrn  sdrefn 0   dc {{vrefn}} ac 0.5 180
rdrp  sdrefp drefp 50
rdrn  sdrefn drefn 50
ven   en     0   {{vdd}}
vtlo  tlo    0   0

* blocks
xbias vdd 0 pd bvrefp bvrefn vcm vhalf ibota biasok bias_gen
xota  vdd 0 pd ibota vhalf vgp vgn outp outn cms cmg ota
xrb   cms   cmg  0   sky130_fd_pr__res_high_po_1p41 l=1.85
{network_and_dac()}
* quantizer load stand-in, about 1 pF of sampling array a side
xlp   outp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xln   outn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* DC hold
* The integrators have no DC path, so each output feeds its virtual ground
* through 1 MH chokes, open at every fitted frequency. A divider hands VG a
* fifth of the output, shifted down to the input common mode, and four fifths
* of that common mode. It carries only the DAC's differential current. A
* plain choke from output to VG would tie the common modes, and the operating
* point could then latch with both outputs and VG near ground.
lhp   outn   hpo 1meg
vhpo  hpo    hpr {{vdd / 2 - (vrefp + vrefn) / 2}}
rhpo  hpr    hp  2k
rhps  hp     hs  500
lhg   hp     vgp 1meg
lhn   outp   hno 1meg
vhno  hno    hnr {{vdd / 2 - (vrefp + vrefn) / 2}}
rhno  hnr    hn  2k
rhns  hn     hs  500
lhng  hn     vgn 1meg
vhs   hs     0   {{(vrefp + vrefn) / 2}}
.nodeset v(outp)={{vdd / 2}} v(outn)={{vdd / 2}}
.nodeset v(vgp)={{(vrefp + vrefn) / 2}} v(vgn)={{(vrefp + vrefn) / 2}}
"""


def control_block(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option noinit", "save outp outn vgp vgn drefp drefn inp inn", *lines,
                      ".endc", ".end", ""])


def trim_lines(code, vdd):
    return [f"alter vtr{bit} dc = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(4)]


def operating_point_lines():
    return ["op",
            "echo operating point begins",
            "print v(outp) v(outn) v(vgp) v(vgn)",
            "destroy all"]


def dac_lines(name, directory):
    return [f"ac dec {FIT_POINTS} {FIT_FMIN:g} {FIT_FMAX:g}",
            "let hd = (v(outp) - v(outn)) / (v(drefp) - v(drefn))",
            "let hr = real(hd)",
            "let hi = imag(hd)",
            f"wrdata {directory}/{name}.txt hr hi",
            "destroy all"]


def input_lines(directory):
    return ["alter vdrp acmag = 0",
            "alter vdrn acmag = 0",
            "alter vinp acmag = 0.5",
            "alter vinn acmag = 0.5",
            f"ac dec {FIT_POINTS} {FIT_FMIN:g} {FIT_FMAX:g}",
            "let hs = (v(outp) - v(outn)) / (v(inp) - v(inn))",
            "let hr = real(hs)",
            "let hi = imag(hs)",
            f"wrdata {directory}/input.txt hr hi",
            "destroy all"]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    return header, cells, directory, vdd


def fitted(path, label):
    k1, k2, c1, c2, residual = fit_dac_path(*dac_response(path))
    if residual > MAX_RESIDUAL:
        raise BenchError(f"{label}: fit residual {residual:.3g} above {MAX_RESIDUAL}")
    return k1, k2, c1, c2, residual


def trim_deck(header, cells, directory, codes, name, operating_point=True):
    """k1 of the given trim codes at 27 C and 1.8 V, from one deck, as (code, k1) pairs."""
    trim_header = directory / "header_trim.spice"
    trim_header.write_text(header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
    lines = operating_point_lines() if operating_point else []
    for code in codes:
        lines += trim_lines(code, TRIM_VDD) + dac_lines(f"trim{code:02d}", directory)
    deck = directory / f"{name}.sp"
    deck.write_text(netlist(trim_header, cells) + control_block(lines))
    log = directory / f"{name}.log"
    run_ngspice(deck, log)
    if operating_point:
        check_operating_point(read_operating_point(log), TRIM_VDD)
    trim = []
    for code in codes:
        k1, k2, _, _, residual = fitted(directory / f"trim{code:02d}.txt", f"trim code {code}")
        trim.append((code, k1))
        print(f"  code {code:2d}  k1 {k1:.4f}  k2 {k2:.4f}  residual {residual:.4f}", file=sys.stderr)
    return trim


def trim_table(header, cells, directory):
    """k1 of every trim code at 27 C and 1.8 V, as (code, k1) pairs."""
    # Every code goes into one deck. Parsing costs about 3 s and each code's
    # operating point and sweep about 0.5 s, so a bisection over separate
    # decks would take longer.
    return trim_deck(header, cells, directory, range(TRIM_CODES), "lf_coeff_trim")


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
COARSE_CODES = (0, 5, 10, 15)


def falling(results):
    """The (code, k1) pairs sorted by code, or None where k1 does not fall strictly with the code."""
    pairs = sorted((int(code), float(k1)) for code, k1 in results)
    if any(later >= earlier for (_, earlier), (_, later) in zip(pairs, pairs[1:])):
        return None
    return pairs


def predicted_code(results, target=K1_TARGET):
    """Code at which k1 meets the target, interpolated in log k1 between measured codes."""
    pairs = falling(results)
    if pairs is None or len(pairs) < 2:
        raise BenchError("k1 does not fall with the trim code")
    if target >= pairs[0][1]:
        return float(pairs[0][0])
    for (code0, k0), (code1, k1) in zip(pairs, pairs[1:]):
        if k0 >= target >= k1:
            return code0 + (code1 - code0) * math.log(k0 / target) / math.log(k0 / k1)
    return float(pairs[-1][0])


def window_codes(results, target=K1_TARGET):
    """Codes next to the predicted one that are not yet measured."""
    centre = int(round(predicted_code(results, target)))
    measured = {int(code) for code, _ in results}
    return [code for code in (centre - 1, centre, centre + 1)
            if 0 <= code < TRIM_CODES and code not in measured]


def search_settled(results, target=K1_TARGET):
    """The picked code, where k1 falls over every measured code and both its neighbours are measured."""
    if falling(results) is None:
        return None
    code = pick_trim_code(results, target)
    measured = {int(done) for done, _ in results}
    if any(0 <= other < TRIM_CODES and other not in measured for other in (code - 1, code + 1)):
        return None
    return code


def trim_search(header, cells, directory):
    """Trim code chosen at 27 C and 1.8 V, and its k1.

    k1 falls with the code, since each unit adds capacitance, so four coarse
    codes place the target and a second deck measures the codes around it.
    Where k1 does not fall over the measured codes, or the pick's neighbours
    are not both measured, every other code is measured too.
    """
    trim = trim_deck(header, cells, directory, COARSE_CODES, "trim_coarse")
    if falling(trim) is not None:
        window = window_codes(trim)
        if window:
            trim += trim_deck(header, cells, directory, window, "trim_fine", operating_point=False)
    code = search_settled(trim)
    if code is None:
        rest = [code for code in range(TRIM_CODES) if code not in dict(trim)]
        trim += trim_deck(header, cells, directory, rest, "trim_rest", operating_point=False)
        code = pick_trim_code(trim)
    return code, dict(trim)[code]


def main():
    header, cells, directory, vdd = environment()
    trim = trim_table(header, cells, directory)
    code = pick_trim_code(trim)
    k1_trim = dict(trim)[code]
    step = largest_step_pct(trim)

    # coefficients at the corner with the code held
    lines = trim_lines(code, vdd) + operating_point_lines() + dac_lines("dac", directory)
    lines += input_lines(directory)
    deck = directory / "lf_coeff_corner.sp"
    deck.write_text(netlist(header, cells) + control_block(lines))
    log = directory / "lf_coeff_corner.log"
    run_ngspice(deck, log)
    check_operating_point(read_operating_point(log), vdd)
    k1, k2, c1, c2, residual = fitted(directory / "dac.txt", "corner")
    a2, a1, input_residual = fit_input_path(*read_response(directory / "input.txt"))
    if input_residual > MAX_RESIDUAL:
        raise BenchError(f"input path fit residual {input_residual:.3g} above {MAX_RESIDUAL}")

    # The s-term left on the input path, as a share of the plain resonator's k2/2.
    stf_zero_residual = a1 / (k2 / 2)
    stf_gain = a2 / (k1 / 2)

    print(f"trim_code = {code}")
    print(f"k1_trim = {k1_trim:.4f}")
    print(f"k1_step_max_pct = {step:.3f}")
    print(f"k1 = {k1:.4f}")
    print(f"k2 = {k2:.4f}")
    print(f"leak_c1 = {c1:.4g}")
    print(f"leak_c2 = {c2:.4g}")
    print(f"fit_residual = {residual:.4f}")
    print(f"stf_zero_residual = {stf_zero_residual:.4f}")
    print(f"stf_gain = {stf_gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"lf_coeff: {error}", file=sys.stderr)
        sys.exit(1)
