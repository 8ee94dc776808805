#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lf_loop.py  phase margins and DC gains of the op-amp loops
# ----------------------------------------------------------------------------
"""Phase margin, unity crossing and DC gain of the op-amp's DM and CM loops.

As the bench (no --file): trims the loop filter at 27 C and 1.8 V as lf_coeff
does, on the corner's own header and netlist, solves one operating point at the
trim code, then runs benches/lf_loop.sp once, starting from that point, with its
control loop over the corner's trim code and codes 0 and 15, each distinct code
once. Every code's AC results go to one wrdata file. The printed
margin of each loop is the smallest over the codes, and so is each DC gain;
the code that each came from is printed beside it.

With --file NAME: reads one such file in $SIGNOFF_DIR and prints its figures.

The extra capacitance on each op-amp output (--at reserve_ff=N, N in fF) is
read from $SIGNOFF_RESERVE_FF, which signoff sets from --at, and must agree with
the header's .param reserve_ff; without either it is 0.
"""

import argparse
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import lf_coeff  # noqa: E402
import run_whole  # noqa: E402
import stress  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = "benches/lf_loop.sp"
COLUMNS = ("frequency", "dm_loop_re", "dm_loop_im", "cm_loop_re", "cm_loop_im",
           "dm_gain_re", "dm_gain_im")
MIN_POINTS  = 20
MIN_GAIN_DB = 40.0
EDGE_CODES  = (0, lf_coeff.TRIM_CODES - 1)
SEED_FILE   = "lf_loop_op.txt"
LOOPS       = ("dm", "cm")

CODES_LINE   = re.compile(r"(?im)^set\s+lf_codes\s*=\s*\(.*\)\s*$")
RESERVE_LINE = re.compile(r"(?im)^\.param\s+reserve_ff\s*=\s*\S+\s*$")
HEADER_RESERVE = re.compile(r"(?im)^\.param\s+reserve_ff\s*=\s*(\S+)\s*$")
SWEEPS = ("dm_voltage", "dm_current", "cm_voltage", "cm_current")
OP_LINE = re.compile(r"^code (\d+) (\w+) sweep operating point: "
                     r"idd_ota_ua (\S+) out_cm_v (\S+) in_cm_v (\S+)\s*$", re.MULTILINE)


class LoopError(Exception):
    pass


def code_file(code):
    return "lf_loop_c%d.txt" % code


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
# Figures of one code
# ----------------------------------------------------------------------------

def loop_figures(data):
    """Figures of both loops of one AC file, refused margins and errors.

    The figures hold dc_gain_KEY_db for each loop whose low-frequency gain is
    not zero, and pm_KEY_deg, ugf_KEY_mhz, KEY_worst_hz and KEY_crossings for
    each loop with a margin.
    """
    frequency = data["frequency"]
    values = {}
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
        values["dc_gain_%s_db" % key] = dc_db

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
        values["pm_%s_deg" % key] = pm
        values["ugf_%s_mhz" % key] = ugf / 1e6
        values["%s_worst_hz" % key] = worst_at
        values["%s_crossings" % key] = count
    return values, refused, errors


def figures(data):
    """Printed lines, refused margins and error messages of one AC file."""
    values, refused, errors = loop_figures(data)
    lines = []
    for key, label in (("dm", "DM"), ("cm", "CM")):
        if "dc_gain_%s_db" % key in values:
            lines.append("dc_gain_%s_db = %.3f" % (key, values["dc_gain_%s_db" % key]))
        if "pm_%s_deg" % key in values:
            lines.append("pm_%s_deg = %.3f" % (key, values["pm_%s_deg" % key]))
            lines.append("ugf_%s_mhz = %.4f" % (key, values["ugf_%s_mhz" % key]))
            lines.append("%s loop: smallest margin at %.4g MHz, falling crossings: %d"
                         % (label, values["%s_worst_hz" % key] / 1e6, values["%s_crossings" % key]))
    return lines, refused, errors


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def codes_to_run(trim_code):
    """The corner's own trim code, then codes 0 and 15, each distinct code once."""
    code = int(trim_code)
    if not 0 <= code < lf_coeff.TRIM_CODES:
        raise LoopError("trim code %d outside 0 to %d" % (code, lf_coeff.TRIM_CODES - 1))
    return list(dict.fromkeys([code, *EDGE_CODES]))


def worst(per_code, name):
    """(smallest value, its code) of a figure over the codes.

    On a tie the code that ran first wins: the trim code, then 0, then 15, so
    a DC gain that the trim does not move is credited to the trim code. None
    when a code lacks the figure: a margin refused or not found at one code is
    no margin of the bench.
    """
    if not per_code or any(name not in values for values in per_code.values()):
        return None
    return min(((values[name], code) for code, values in per_code.items()), key=lambda pair: pair[0])


def code_line(code, values, trim_code, op=None):
    """One code's figures in a readable line (no 'name = number' in it)."""
    parts = []
    for key, label in (("dm", "DM"), ("cm", "CM")):
        gain = values.get("dc_gain_%s_db" % key)
        if "pm_%s_deg" % key in values:
            margin = "margin %.3f deg at %.4g MHz" % (values["pm_%s_deg" % key], values["ugf_%s_mhz" % key])
        else:
            margin = "no margin"
        parts.append("%s %s, gain %s" % (label, margin, "none" if gain is None else "%.3f dB" % gain))
    line = "code %2d%s: %s" % (code, " (trim)" if code == trim_code else "", "; ".join(parts))
    if op:
        line += "; op-amp %.2f uA, output CM %.4f V" % (op["idd_ota_ua"], op["out_cm_v"])
    return line


def combine(per_code, trim_code, ops=None):
    """Printed lines and messages for the figures of every code.

    per_code maps each code to (values, refused, errors) of loop_figures.
    Returns (lines, messages, failed).
    """
    ops = ops or {}
    values = {code: result[0] for code, result in per_code.items()}
    lines = ["trim_code = %d" % trim_code]
    messages = []
    failed = False
    for code, (found, refused, errors) in per_code.items():
        lines.append(code_line(code, found, trim_code, ops.get(code)))
        messages += ["code %d: %s" % (code, message) for message in refused + errors]
        failed = failed or bool(errors)
    for key in LOOPS:
        gain = worst(values, "dc_gain_%s_db" % key)
        if gain is not None:
            lines.append("dc_gain_%s_db = %.3f" % (key, gain[0]))
            lines.append("dc_gain_%s_code = %d" % (key, gain[1]))
        margin = worst(values, "pm_%s_deg" % key)
        if margin is not None:
            pm, code = margin
            lines.append("pm_%s_deg = %.3f" % (key, pm))
            lines.append("pm_%s_code = %d" % (key, code))
            lines.append("ugf_%s_mhz = %.4f" % (key, values[code]["ugf_%s_mhz" % key]))
    return lines, messages, failed


def read_codes(directory, codes):
    """{code: AC data} of the per-code files in the folder."""
    return {code: read_ac(os.path.join(str(directory), code_file(code))) for code in codes}


def operating_points(log_text, codes):
    """{code: {idd_ota_ua, out_cm_v, in_cm_v}} of the DM voltage sweep of each code.

    The deck echoes the operating point of each of the four sweeps of a code;
    a code without all four did not run its guard.
    """
    found = {}
    for code, sweep, idd, out_cm, in_cm in OP_LINE.findall(log_text):
        try:
            values = {"idd_ota_ua": float(idd), "out_cm_v": float(out_cm), "in_cm_v": float(in_cm)}
        except ValueError:
            raise LoopError("unparsed operating point line of code %s" % code) from None
        found.setdefault(int(code), {})[sweep] = values
    for code in codes:
        missing = [sweep for sweep in SWEEPS if sweep not in found.get(code, {})]
        if missing:
            raise LoopError("the deck printed no operating point of code %d in the %s sweep"
                            % (code, ", ".join(missing)))
    return {code: found[code][SWEEPS[0]] for code in codes}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def reserve_ff(environ, header_text):
    """fF added on each op-amp output: SIGNOFF_RESERVE_FF, which --at reserve_ff=N sets.

    signoff writes the same parameter into the header, so a value that only the
    shell's environment holds is refused, and the sign-off rows run with 0.
    """
    word = environ.get("SIGNOFF_RESERVE_FF", "").strip()
    written = HEADER_RESERVE.findall(header_text)
    if not word and not written:
        return 0.0
    if not word or len(written) != 1:
        raise LoopError("the reserve is set in %s only: give it with --at reserve_ff=N"
                        % ("the header" if not word else "the environment"))
    try:
        value, in_header = float(word), float(written[0])
    except ValueError:
        raise LoopError("reserve_ff %r or %r is not a number" % (word, written[0])) from None
    if not math.isfinite(value) or value < 0 or value != in_header:
        raise LoopError("reserve_ff %s (header %s) must be one number, 0 or more" % (word, written[0]))
    return value


def loop_deck(text, header, cells, codes, reserve, root=ROOT):
    """The deck with the kit header, the cells, the codes and the reserve."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise LoopError("the deck has no title line")
    title, body = lines[0], "\n".join(lines[1:])
    body, count = CODES_LINE.subn("set lf_codes = ( %s )" % " ".join(str(int(code)) for code in codes), body)
    if count != 1:
        raise LoopError("expected one 'set lf_codes' line in the deck, found %d" % count)
    body, count = RESERVE_LINE.subn(".param reserve_ff = %g" % reserve, body)
    if count != 1:
        raise LoopError("expected one '.param reserve_ff' line in the deck, found %d" % count)
    try:
        body = run_whole.inline(body, pathlib.Path(root))
    except run_whole.DeckError as error:
        raise LoopError(str(error)) from None
    return "%s\n.include %s\n.include %s\n%s\n" % (title, header, cells, body)


CONTROL_LINE = re.compile(r"(?im)^\.control\s*$")
NODE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)\s*$")
NODESET_PER_LINE = 8


def split_control(deck):
    """(netlist, control and end) of a deck with exactly one .control line."""
    found = list(CONTROL_LINE.finditer(deck))
    if len(found) != 1:
        raise LoopError("expected one '.control' line in the deck, found %d" % len(found))
    return deck[:found[0].start()], deck[found[0].start():]


def seed_deck(deck, code, vdd):
    """The netlist with a control block that solves one operating point at the
    code and prints every node voltage to lf_loop_op.txt."""
    netlist, _ = split_control(deck)
    lines = [".control", "set num_threads=1", *lf_coeff.trim_lines(code, vdd), "op",
             "print all > %s" % SEED_FILE, ".endc", ".end", ""]
    return netlist + "\n".join(lines)


def read_node_voltages(path):
    """[(node, volts)] of a 'print all' file; branch currents and device nodes
    (names with '#') are left out."""
    if not os.path.isfile(path):
        raise LoopError("no operating point file %s" % path)
    found = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = NODE_LINE.match(line)
            if not match:
                raise LoopError("%s:%d: unparsed line" % (path, number))
            name, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                raise LoopError("%s:%d: unparsed value %s" % (path, number, word)) from None
            if not math.isfinite(value):
                raise LoopError("%s:%d: %s is not finite" % (path, number, name))
            if "#" not in name:
                found.append((name, value))
    if not found:
        raise LoopError("%s holds no node voltage" % path)
    return found


def with_nodeset(deck, values):
    """The deck with the voltage of every top-level net as a .nodeset before its
    control block.

    Nets inside the blocks are left out. A .nodeset on every node made each
    operating point of the clean circuit about three times slower (105 s
    against 33 s for one code at tt, -20 C, 1.62 V), while the top-level nets
    alone let it converge without gmin stepping.
    """
    netlist, control = split_control(deck)
    values = [(name, value) for name, value in values if "." not in name]
    if not values:
        raise LoopError("%s holds no top-level net" % SEED_FILE)
    lines = ["* top-level nets of the operating point at the trim code, from %s" % SEED_FILE]
    for start in range(0, len(values), NODESET_PER_LINE):
        lines.append(".nodeset " + " ".join("v(%s)=%.10g" % pair for pair in values[start:start + NODESET_PER_LINE]))
    return netlist + "\n".join(lines) + "\n" + control


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_in(directory, deck, log):
    """ngspice on the deck in the folder, where its wrdata and print files go."""
    cwd = os.getcwd()
    os.chdir(directory)
    try:
        lf_coeff.run_ngspice(deck, log)
    finally:
        os.chdir(cwd)
    return pathlib.Path(log).read_text()


def simulate(header, cells, directory, codes, reserve, vdd):
    """Run the deck over all the codes in one ngspice run. Returns its log's text.

    A first, short ngspice run solves the operating point at the trim code and
    prints every node; the loop deck starts every operating point from it.
    Without that seed, the planted fault's operating point at code 15 failed
    gmin and source stepping in one sweep of two (doc/failures.rst, entry 42).
    """
    for stale in [*directory.glob("lf_loop_c*.txt"), directory / SEED_FILE]:
        if stale.exists():
            stale.unlink()
    text = loop_deck((ROOT / DECK).read_text(), header, cells, codes, reserve)
    seed = directory / "lf_loop_op.sp"
    seed.write_text(seed_deck(text, codes[0], vdd))
    run_in(directory, seed, directory / "lf_loop_op.log")
    values = read_node_voltages(directory / SEED_FILE)
    deck = directory / "lf_loop.sp"
    deck.write_text(with_nodeset(text, values))
    return run_in(directory, deck, directory / "lf_loop.log")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def read_one(name):
    """--file: the figures of one AC file in $SIGNOFF_DIR."""
    try:
        data = read_ac(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))
    except LoopError as error:
        print("lf_loop: %s" % error, file=sys.stderr)
        return 1
    lines, refused, errors = figures(data)
    for line in lines:
        print(line)
    for message in refused + errors:
        print("lf_loop: %s" % message, file=sys.stderr)
    return 1 if errors else 0


def bench():
    """Trim search, one run over the codes, and the worst figures."""
    try:
        header, cells, directory, vdd = lf_coeff.environment()
        reserve = reserve_ff(os.environ, header.read_text())
        start = child_cpu()
        trim_code, _ = lf_coeff.trim_search(header, cells, directory)
        searched = child_cpu()
        codes = codes_to_run(trim_code)
        log_text = simulate(header, cells, directory, codes, reserve, vdd)
        ran = child_cpu()
        data = read_codes(directory, codes)
        ops = operating_points(log_text, codes)
    except (LoopError, lf_coeff.BenchError) as error:
        print("lf_loop: %s" % error, file=sys.stderr)
        return 1

    lines, messages, failed = combine({code: loop_figures(data[code]) for code in codes}, trim_code, ops)
    lines.insert(1, "reserve_ff = %g" % reserve)
    for line in lines:
        print(line)
    print("CPU: trim search %.1f s, seed operating point and loop deck %.1f s for %d codes"
          % (searched - start, ran - searched, len(codes)))
    for message in messages:
        print("lf_loop: %s" % message, file=sys.stderr)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", help="read this wrdata file in $SIGNOFF_DIR and print its figures")
    args = parser.parse_args(argv)
    if args.file:
        return read_one(args.file)
    return bench()


if __name__ == "__main__":
    sys.exit(main())
