# ----------------------------------------------------------------------------
# test_lf_loop.py  known answers for the op-amp loop margins
# ----------------------------------------------------------------------------
import math
import os
import pathlib
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "lf_loop")
DECK = os.path.join(ROOT, "benches", "lf_loop.sp")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lf_loop  # noqa: E402

# the deck's sweep: ac dec 40 1 10g
FREQUENCY = np.logspace(0, 10, 401)
S = 1j * FREQUENCY


# ----------------------------------------------------------------------------
# Synthetic loops
# ----------------------------------------------------------------------------

# DM: poles at 1 kHz and 20 MHz, A0 = sqrt(2 (1 + (20 MHz / 1 kHz)^2)), so
# |T| = 1 at exactly 20 MHz, where the phase is -atan(2e4) - 45 deg and the
# margin is 45 + atan(1 / 2e4) = 45.00286 deg.
DM_A0 = math.sqrt(2.0 * (1.0 + 4e8))
DM_LOOP = DM_A0 / ((1 + S / 1e3) * (1 + S / 2e7))
DM_PM = 45.0 + math.degrees(math.atan(1 / 2e4))
DM_UGF = 20e6

# CM: 66.02 dB and one pole at 1 kHz, unity at sqrt(2000^2 - 1) kHz, margin
# 180 - atan(1999.99975) = 90.02865 deg.
CM_LOOP = 2000.0 / (1 + S / 1e3)
CM_PM = 180.0 - math.degrees(math.atan(math.sqrt(4e6 - 1)))
CM_UGF = math.sqrt(4e6 - 1) * 1e3

# op-amp DM gain, 70 dB with its pole at 1 kHz
GAIN = 10 ** (70 / 20) / (1 + S / 1e3)


def write_ac(path, dm_loop=DM_LOOP, cm_loop=CM_LOOP, dm_gain=GAIN, frequency=FREQUENCY):
    """An AC file as ngspice's wrdata writes it."""
    columns = [frequency, dm_loop.real, dm_loop.imag, cm_loop.real, cm_loop.imag,
               dm_gain.real, dm_gain.imag]
    with open(path, "w") as handle:
        handle.write(" " + " ".join("%-17s" % name for name in lf_loop.COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join("% .10e" % value for value in row) + " \n")


def run(tmp_path, monkeypatch, capsys, **loops):
    write_ac(tmp_path / "lf_loop.txt", **loops)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = lf_loop.main(["--file", "lf_loop.txt"])
    output = capsys.readouterr()
    return code, output


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^([a-z_]+) = (\S+)$", text, re.MULTILINE)}


def piecewise_loop(points, phases):
    """|T| in dB piecewise linear over log frequency, phase in deg by band.

    points: (decade, dB) corners; phases: (upper decade, deg) bands.
    """
    decades = np.log10(FREQUENCY)
    level = np.interp(decades, [p[0] for p in points], [p[1] for p in points])
    phase = np.full(decades.shape, phases[-1][1])
    for upper, value in reversed(phases):
        phase[decades < upper] = value
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_two_pole_and_one_pole_known_answers(tmp_path, monkeypatch, capsys):
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    values = figures(output.out)
    assert values["pm_dm_deg"] == pytest.approx(DM_PM, abs=0.01)
    assert values["ugf_dm_mhz"] == pytest.approx(DM_UGF / 1e6, rel=1e-3)
    assert values["pm_cm_deg"] == pytest.approx(CM_PM, abs=0.01)
    assert values["ugf_cm_mhz"] == pytest.approx(CM_UGF / 1e6, rel=1e-3)
    assert values["dc_gain_dm_db"] == pytest.approx(70.0, abs=0.002)
    assert values["dc_gain_cm_db"] == pytest.approx(20 * math.log10(2000), abs=0.002)


def test_reads_a_deck_file(monkeypatch, capsys):
    # written by benches/lf_loop.sp at ss_hot, -20 C, 1.62 V
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert lf_loop.main(["--file", "ss_hot_minus20_1v62.txt"]) == 0
    values = figures(capsys.readouterr().out)
    assert values == pytest.approx({
        "dc_gain_dm_db": 73.954, "pm_dm_deg": 78.507, "ugf_dm_mhz": 33.1891,
        "dc_gain_cm_db": 78.102, "pm_cm_deg": 61.925, "ugf_cm_mhz": 15.3792,
    }, abs=2e-3)


def test_inverted_loop_reads_negative_margin(tmp_path, monkeypatch, capsys):
    # the same CM loop with its sign flipped: positive feedback, 180 deg less
    code, output = run(tmp_path, monkeypatch, capsys, cm_loop=-CM_LOOP)
    assert code == 0
    assert figures(output.out)["pm_cm_deg"] == pytest.approx(CM_PM - 180.0, abs=0.01)


def test_rising_crossing_is_no_margin():
    # Band-pass like the DM loop, T = (s/10) / ((1 + s/1e3) (1 + s/1e7)). It
    # rises through 1 at 10.0005 Hz with +89.4 deg and falls through it at
    # 999.95 MHz, where 270 - atan(f/1e3) - atan(f/1e7) = 90.573 deg.
    loop = (S / 10) / ((1 + S / 1e3) * (1 + S / 1e7))
    pm, ugf, _, count = lf_loop.loop_margin(FREQUENCY, loop, "DM")
    assert count == 1
    assert pm == pytest.approx(90.573, abs=0.01)
    assert ugf == pytest.approx(999.95e6, rel=1e-3)


# ----------------------------------------------------------------------------
# Worst and last crossing
# ----------------------------------------------------------------------------

# Falls through 0 dB at 100 Hz, rises at 10 kHz, falls again at 316.23 kHz.
LEVELS = [(0, 20), (3, -10), (5, 10), (8, -50), (10, -90)]


@pytest.mark.parametrize("first, second", [(-120.0, -150.0), (-150.0, -120.0)])
def test_smallest_margin_and_last_crossing_in_either_order(first, second):
    loop = piecewise_loop(LEVELS, [(4, first), (10.1, second)])
    pm, ugf, worst_at, count = lf_loop.loop_margin(FREQUENCY, loop, "CM")
    assert count == 2
    assert pm == pytest.approx(30.0, abs=1e-6)
    assert ugf == pytest.approx(10 ** 5.5, rel=1e-6)
    assert worst_at == pytest.approx(100.0 if first == -150.0 else 10 ** 5.5, rel=1e-6)


# ----------------------------------------------------------------------------
# DC gain limit
# ----------------------------------------------------------------------------

def one_pole(gain_db):
    return 10 ** (gain_db / 20) / (1 + S / 1e5)


@pytest.mark.parametrize("loop, other, what, margin", [
    ("cm", "dm", "CM loop gain", 90.566),
    ("dm", "cm", "op-amp DM gain", DM_PM),
])
@pytest.mark.parametrize("gain_db, passes", [(39.9, False), (40.1, True)])
def test_margin_needs_40_db(tmp_path, monkeypatch, capsys, loop, other, what, margin,
                            gain_db, passes):
    # CM: unity at sqrt(A0^2 - 1) x 100 kHz = 10.115 MHz
    given = {"cm_loop" if loop == "cm" else "dm_gain": one_pole(gain_db)}
    code, output = run(tmp_path, monkeypatch, capsys, **given)
    values = figures(output.out)
    assert code == 0
    assert values["dc_gain_%s_db" % loop] == pytest.approx(gain_db, abs=0.002)
    assert "pm_%s_deg" % other in values
    if passes:
        assert values["pm_%s_deg" % loop] == pytest.approx(margin, abs=0.01)
    else:
        assert "pm_%s_deg" % loop not in values and "ugf_%s_mhz" % loop not in values
        assert "%s at 1 Hz is 39.90 dB, below 40 dB" % what in output.err


def test_zero_gain_fails(tmp_path, monkeypatch, capsys):
    gain = GAIN.copy()
    gain[0] = 0
    code, output = run(tmp_path, monkeypatch, capsys, dm_gain=gain)
    assert code == 1
    assert "pm_dm_deg" not in figures(output.out)
    assert "op-amp DM gain is zero" in output.err


# ----------------------------------------------------------------------------
# Loops without a margin
# ----------------------------------------------------------------------------

def test_loop_below_unity_has_no_crossing(tmp_path, monkeypatch, capsys):
    code, output = run(tmp_path, monkeypatch, capsys, dm_loop=0.5 / (1 + S / 1e3))
    assert code == 1
    assert "pm_dm_deg" not in figures(output.out)
    assert "DM loop gain has no unity crossing" in output.err


def test_loop_above_unity_at_the_last_frequency_fails(tmp_path, monkeypatch, capsys):
    code, output = run(tmp_path, monkeypatch, capsys, cm_loop=1e9 / (1 + S / 1e3))
    assert code == 1
    assert "pm_cm_deg" not in figures(output.out)
    assert "CM loop gain is still" in output.err


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("file, message", [
    ("absent.txt", "no AC file"),
    ("empty.txt", "is empty"),
    ("missing_column.txt", "no column cm_loop_im"),
    ("garbled.txt", "garbled.txt:5: unparsed line"),
    ("ragged.txt", "ragged.txt:11: 6 columns, expected 7"),
    ("nonfinite.txt", "nonfinite.txt holds values that are not finite"),
    ("short.txt", "holds 5 points"),
    ("falling_frequency.txt", "frequencies are not positive and rising"),
])
def test_bad_file_fails(file, message, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert lf_loop.main(["--file", file]) == 1
    output = capsys.readouterr()
    assert output.err.startswith("lf_loop: ")
    assert message in output.err
    assert output.out == ""


def test_repeated_column_fails(tmp_path):
    path = tmp_path / "lf_loop.txt"
    write_ac(path)
    text = path.read_text().replace("dm_gain_im", "dm_gain_re", 1)
    path.write_text(text)
    with pytest.raises(lf_loop.LoopError, match="repeats"):
        lf_loop.read_ac(str(path))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_writes_the_columns_read_here():
    with open(DECK) as handle:
        text = handle.read()
    lines = re.findall(r"^\s*wrdata\s+(\S+)\s+(.+)$", text, re.MULTILINE)
    assert len(lines) == 1
    name, vectors = lines[0]
    assert name.replace("{$code}", "7") == lf_loop.code_file(7)
    assert tuple(["frequency"] + vectors.split()) == lf_loop.COLUMNS
    assert re.search(r"^set wr_singlescale$", text, re.MULTILINE)
    assert re.search(r"^set wr_vecnames$", text, re.MULTILINE)


@pytest.mark.parametrize("path", [DECK, os.path.join(ROOT, "scripts", "lf_loop.py")])
def test_no_inner_net_of_a_drawn_cell(path):
    with open(path) as handle:
        text = handle.read().lower()
    assert "xota." not in text and "xnet." not in text


# ----------------------------------------------------------------------------
# The bench: trim code, codes 0 and 15, worst over them
# ----------------------------------------------------------------------------

# Two poles, the first at 1 kHz, the gain set for unity at FU: the margin is
# 180 - atan(FU / 1 kHz) - atan(FU / p2).
FU = 20e6


def two_pole(p2):
    a0 = math.sqrt((1 + (FU / 1e3) ** 2) * (1 + (FU / p2) ** 2))
    return a0 / ((1 + S / 1e3) * (1 + S / p2))


def two_pole_margin(p2):
    return 180.0 - math.degrees(math.atan(FU / 1e3)) - math.degrees(math.atan(FU / p2))


def flat_gain(gain_db):
    return 10 ** (gain_db / 20) / (1 + S / 1e3)


OP_TEXT = "".join("code %d %s sweep operating point: idd_ota_ua 122.6 out_cm_v 0.9967 in_cm_v 0.9\n"
                  % (code, sweep) for code in range(16) for sweep in lf_loop.SWEEPS)


@pytest.fixture
def environment(tmp_path, monkeypatch):
    """The environment that signoff gives a command, with empty kit files."""
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* header\n.temp 27\n.param vdd=1.8\n")
    cells.write_text("* cells\n")
    run_dir = tmp_path / "run"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_RESERVE_FF", raising=False)
    return run_dir


def bench(monkeypatch, capsys, trim_code, loops, log_text=OP_TEXT, skip=()):
    """Run main() with the trim search and the simulation replaced.

    loops maps each code to keyword arguments of write_ac; a code in skip
    gets no file.
    """
    monkeypatch.setattr(lf_loop.lf_coeff, "trim_search", lambda header, cells, directory: (trim_code, 1.0))

    def simulate(header, cells, directory, codes, reserve, vdd):
        assert list(codes) == lf_loop.codes_to_run(trim_code)
        for code in codes:
            if code not in skip:
                write_ac(directory / lf_loop.code_file(code), **loops.get(code, {}))
        return log_text

    monkeypatch.setattr(lf_loop, "simulate", simulate)
    code = lf_loop.main([])
    return code, capsys.readouterr()


@pytest.mark.parametrize("margins, worst_code", [
    ({14: 4 * FU, 0: 2 * FU, 15: FU / 2}, 15),
    ({14: 4 * FU, 0: FU / 2, 15: 2 * FU}, 0),
])
@pytest.mark.parametrize("loop", ["dm", "cm"])
def test_worst_margin_and_its_code(environment, monkeypatch, capsys, margins, worst_code, loop):
    loops = {code: {"%s_loop" % loop: two_pole(p2)} for code, p2 in margins.items()}
    code, output = bench(monkeypatch, capsys, 14, loops)
    assert code == 0, output.err
    values = figures(output.out)
    assert values["trim_code"] == 14
    assert values["pm_%s_deg" % loop] == pytest.approx(two_pole_margin(margins[worst_code]), abs=0.01)
    assert values["pm_%s_code" % loop] == worst_code
    assert values["ugf_%s_mhz" % loop] == pytest.approx(FU / 1e6, rel=1e-3)
    # the other loop is the same at every code, so the trim code is its worst
    other = "cm" if loop == "dm" else "dm"
    assert values["pm_%s_code" % other] == 14


def test_known_margins_of_the_two_pole_family():
    for p2 in (4 * FU, 2 * FU, FU / 2):
        pm, ugf, _, count = lf_loop.loop_margin(FREQUENCY, two_pole(p2), "DM")
        assert count == 1
        assert pm == pytest.approx(two_pole_margin(p2), abs=0.01)
        assert ugf == pytest.approx(FU, rel=1e-3)
    assert two_pole_margin(FU / 2) == pytest.approx(26.568, abs=1e-3)


@pytest.mark.parametrize("gains, worst_code", [
    ({14: 70.0, 0: 68.0, 15: 65.0}, 15),
    ({14: 70.0, 0: 65.0, 15: 68.0}, 0),
    ({14: 66.0, 0: 66.0, 15: 66.0}, 14),
])
def test_smallest_dc_gain_and_its_code(environment, monkeypatch, capsys, gains, worst_code):
    loops = {code: {"dm_gain": flat_gain(db), "cm_loop": 10 ** ((db + 2) / 20) / (1 + S / 1e3)}
             for code, db in gains.items()}
    code, output = bench(monkeypatch, capsys, 14, loops)
    assert code == 0, output.err
    values = figures(output.out)
    assert values["dc_gain_dm_db"] == pytest.approx(gains[worst_code], abs=0.002)
    assert values["dc_gain_dm_code"] == worst_code
    assert values["dc_gain_cm_db"] == pytest.approx(gains[worst_code] + 2, abs=0.002)
    assert values["dc_gain_cm_code"] == worst_code


def test_low_gain_at_one_code_gives_no_margin(environment, monkeypatch, capsys):
    # The CM loop closed around the probe at code 15 only: its gain is still
    # printed as the smallest, and no CM margin is.
    code, output = bench(monkeypatch, capsys, 14, {15: {"cm_loop": flat_gain(-0.003)}})
    assert code == 0
    values = figures(output.out)
    assert values["dc_gain_cm_db"] == pytest.approx(-0.003, abs=0.002)
    assert values["dc_gain_cm_code"] == 15
    assert "pm_cm_deg" not in values and "pm_cm_code" not in values
    assert values["pm_dm_deg"] == pytest.approx(DM_PM, abs=0.01)
    assert "code 15: CM loop gain at 1 Hz is -0.00 dB, below 40 dB" in output.err


def test_trim_code_lines(environment, monkeypatch, capsys):
    code, output = bench(monkeypatch, capsys, 14, {15: {"cm_loop": two_pole(FU / 2)}})
    assert code == 0, output.err
    lines = output.out.splitlines()
    assert lines[0] == "trim_code = 14"
    assert lines[1] == "reserve_ff = 0"
    assert lines[2] == ("code 14 (trim): DM margin 45.004 deg at 20 MHz, gain 70.000 dB; "
                        "CM margin 90.029 deg at 2 MHz, gain 66.021 dB; op-amp 122.60 uA, output CM 0.9967 V")
    assert lines[3].startswith("code  0: DM margin 45.004 deg")
    assert lines[4].startswith("code 15: DM margin 45.004 deg at 20 MHz, gain 70.000 dB; "
                               "CM margin 26.569 deg at 20 MHz, gain 93.010 dB")
    assert "pm_cm_code = 15" in lines
    assert "pm_cm_deg = 26.569" in lines
    # Only the figure lines read as 'name = number', as signoff reads them.
    named = [line for line in lines if re.match(r"\s*[A-Za-z_]\w*\s*=", line)]
    assert named == [line for line in lines if re.match(r"^[a-z_]+ = \S+$", line)]
    assert all(not line.startswith("code") for line in named)


@pytest.mark.parametrize("trim_code, codes", [
    (14, [14, 0, 15]), (1, [1, 0, 15]), (0, [0, 15]), (15, [15, 0]),
])
def test_each_code_runs_once(trim_code, codes):
    assert lf_loop.codes_to_run(trim_code) == codes


def test_code_outside_the_bank_fails():
    with pytest.raises(lf_loop.LoopError, match="outside 0 to 15"):
        lf_loop.codes_to_run(16)


def test_trim_code_at_an_end_runs_two_codes(environment, monkeypatch, capsys):
    code, output = bench(monkeypatch, capsys, 0, {15: {"dm_loop": two_pole(FU / 2)}})
    assert code == 0, output.err
    values = figures(output.out)
    assert values["trim_code"] == 0 and values["pm_dm_code"] == 15
    assert len([line for line in output.out.splitlines() if line.startswith("code")]) == 2


# ----------------------------------------------------------------------------
# Bench failures
# ----------------------------------------------------------------------------

def test_missing_code_file_fails(environment, monkeypatch, capsys):
    code, output = bench(monkeypatch, capsys, 14, {}, skip=(15,))
    assert code == 1
    assert "lf_loop: no AC file" in output.err and "lf_loop_c15.txt" in output.err
    assert "pm_dm_deg" not in figures(output.out)


def test_garbled_code_file_fails(environment, monkeypatch, capsys):
    monkeypatch.setattr(lf_loop.lf_coeff, "trim_search", lambda header, cells, directory: (14, 1.0))

    def simulate(header, cells, directory, codes, reserve, vdd):
        for code in codes:
            write_ac(directory / lf_loop.code_file(code))
        path = directory / lf_loop.code_file(0)
        lines = path.read_text().splitlines()
        lines[4] = " 1.2e+00 garbage 3.4e+00"
        path.write_text("\n".join(lines) + "\n")
        return OP_TEXT

    monkeypatch.setattr(lf_loop, "simulate", simulate)
    assert lf_loop.main([]) == 1
    output = capsys.readouterr()
    assert "lf_loop_c0.txt:5: unparsed line" in output.err
    assert output.out == ""


def test_missing_operating_point_fails(environment, monkeypatch, capsys):
    text = OP_TEXT.replace("code 15 cm_current sweep", "code 15 cm_current sweep, lost")
    code, output = bench(monkeypatch, capsys, 14, {}, log_text=text)
    assert code == 1
    assert "no operating point of code 15 in the cm_current sweep" in output.err


def test_no_crossing_at_one_code_fails(environment, monkeypatch, capsys):
    code, output = bench(monkeypatch, capsys, 14, {0: {"dm_loop": 0.5 / (1 + S / 1e3)}})
    assert code == 1
    assert "code 0: DM loop gain has no unity crossing" in output.err
    assert "pm_dm_deg" not in figures(output.out)


SEED_OK = """case "$2" in *lf_loop_op.sp)
    printf 'outp = 9.9e-01\\nvdd#branch = -1.2e-04\\nxnet.t1 = 9.0e-01\\n' > lf_loop_op.txt; exit 0;;
esac"""


def stub_ngspice(tmp_path, monkeypatch, body, seed=SEED_OK):
    """An ngspice on PATH that runs this shell body; the seed run, given
    lf_loop_op.sp, runs `seed` first."""
    folder = tmp_path / "bin"
    folder.mkdir()
    stub = folder / "ngspice"
    stub.write_text("#!/bin/sh\n" + seed + "\n" + body + "\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", "%s%s%s" % (folder, os.pathsep, os.environ["PATH"]))


@pytest.mark.parametrize("body, message", [
    ("echo 'Fatal: stopped'; exit 1", "ngspice exited with 1"),
    ("echo 'Note: Transient op started'; exit 0", "operating point did not converge"),
    ("echo 'error: operating point off at code 14 in the dm_voltage sweep'; exit 0",
     "ngspice: error: operating point off at code 14"),
])
def test_failed_ngspice_run_fails(environment, tmp_path, monkeypatch, capsys, body, message):
    # the real deck and simulate, with a stub in place of ngspice
    monkeypatch.setattr(lf_loop.lf_coeff, "trim_search", lambda header, cells, directory: (14, 1.0))
    stub_ngspice(tmp_path, monkeypatch, body)
    assert lf_loop.main([]) == 1
    output = capsys.readouterr()
    assert message in output.err
    assert "pm_dm_deg" not in figures(output.out)
    deck = (environment / "lf_loop.sp").read_text()
    assert "set lf_codes = ( 14 0 15 )" in deck
    # the loop deck starts from the seed's top-level nets, branch currents and
    # nets inside the blocks left out
    assert ".nodeset v(outp)=0.99" in deck and "xnet.t1" not in deck
    seed = (environment / "lf_loop_op.sp").read_text()
    assert "alter vtr1 dc = 1.8" in seed and "alter vtr0 dc = 0" in seed
    assert "print all > lf_loop_op.txt" in seed and not re.search(r"(?m)^\s*(ac|wrdata)\b", seed)


@pytest.mark.parametrize("seed, message", [
    ("case \"$2\" in *lf_loop_op.sp) echo 'Note: Transient op started'; exit 0;; esac",
     "operating point did not converge"),
    ("case \"$2\" in *lf_loop_op.sp) exit 0;; esac", "no operating point file"),
    ("case \"$2\" in *lf_loop_op.sp) echo 'outp 0.9' > lf_loop_op.txt; exit 0;; esac",
     "lf_loop_op.txt:1: unparsed line"),
])
def test_failed_seed_run_fails(environment, tmp_path, monkeypatch, capsys, seed, message):
    monkeypatch.setattr(lf_loop.lf_coeff, "trim_search", lambda header, cells, directory: (14, 1.0))
    stub_ngspice(tmp_path, monkeypatch, "touch loop_ran; exit 0", seed=seed)
    assert lf_loop.main([]) == 1
    assert message in capsys.readouterr().err
    assert not (environment / "loop_ran").exists()


def test_stale_code_files_are_removed(environment, tmp_path, monkeypatch, capsys):
    # files of an earlier run must not stand in for this one's
    environment.mkdir(parents=True)
    for code in (14, 0, 15):
        write_ac(environment / lf_loop.code_file(code))
    monkeypatch.setattr(lf_loop.lf_coeff, "trim_search", lambda header, cells, directory: (14, 1.0))
    stub_ngspice(tmp_path, monkeypatch, "exit 0")
    assert lf_loop.main([]) == 1
    assert "no AC file" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Deck assembly and the reserve
# ----------------------------------------------------------------------------

def test_loop_deck_sets_codes_and_reserve():
    with open(DECK) as handle:
        text = handle.read()
    deck = lf_loop.loop_deck(text, "/kit/header.spice", "/run/cells.spice", [14, 0, 15], 150, ROOT)
    lines = deck.splitlines()
    assert lines[0].startswith("lf_loop:")
    assert lines[1] == ".include /kit/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert "set lf_codes = ( 14 0 15 )" in lines
    assert ".param reserve_ff = 150" in lines
    assert "set lf_codes = ( 8 )" not in deck and ".param reserve_ff = 0" not in deck
    # adc_core.spice is read in, so the bench sees its op-amp wire loads
    assert ".subckt ota_wires" in deck and ".include analog/adc_core.spice" not in deck


@pytest.mark.parametrize("line", ["set lf_codes = ( 8 )", ".param reserve_ff = 0"])
def test_deck_without_a_set_line_fails(line):
    with open(DECK) as handle:
        text = handle.read()
    with pytest.raises(lf_loop.LoopError, match="expected one"):
        lf_loop.loop_deck(text.replace(line, "* gone"), "h", "c", [14], 0, ROOT)
    with pytest.raises(lf_loop.LoopError, match="expected one"):
        lf_loop.loop_deck(text + line + "\n", "h", "c", [14], 0, ROOT)


@pytest.mark.parametrize("environ, header, value", [
    ({}, "", 0.0),
    ({"SIGNOFF_RESERVE_FF": "150.0"}, ".param reserve_ff=150.0\n", 150.0),
    ({"SIGNOFF_RESERVE_FF": "0"}, ".param reserve_ff=0\n", 0.0),
])
def test_reserve_from_at(environ, header, value):
    assert lf_loop.reserve_ff(environ, ".temp 27\n" + header) == value


@pytest.mark.parametrize("environ, header, message", [
    ({"SIGNOFF_RESERVE_FF": "150"}, "", "the environment only"),
    ({}, ".param reserve_ff=150\n", "the header only"),
    ({"SIGNOFF_RESERVE_FF": "-5"}, ".param reserve_ff=-5\n", "0 or more"),
    ({"SIGNOFF_RESERVE_FF": "150"}, ".param reserve_ff=100\n", "0 or more"),
    ({"SIGNOFF_RESERVE_FF": "lots"}, ".param reserve_ff=lots\n", "not a number"),
])
def test_reserve_out_of_place_fails(environ, header, message):
    with pytest.raises(lf_loop.LoopError, match=message):
        lf_loop.reserve_ff(environ, header)


def test_reserve_reaches_the_deck(environment, tmp_path, monkeypatch, capsys):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    header.write_text(header.read_text() + ".param reserve_ff=150.0\n")
    monkeypatch.setenv("SIGNOFF_RESERVE_FF", "150.0")
    monkeypatch.setattr(lf_loop.lf_coeff, "trim_search", lambda header, cells, directory: (14, 1.0))
    stub_ngspice(tmp_path, monkeypatch, "exit 0")
    assert lf_loop.main([]) == 1
    assert ".param reserve_ff = 150" in (environment / "lf_loop.sp").read_text()


def test_no_signoff_row_sets_the_reserve():
    import tomllib

    for name in ("adc.toml", "adc.limits.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            assert "reserve_ff" not in {key.lower() for key in row.get("at", {})}, row["name"]
    with open(os.path.join(ROOT, "signoff", "adc.toml"), "rb") as handle:
        benches = {entry["name"]: entry for entry in tomllib.load(handle)["bench"]}
    assert benches["lf_loop"]["command"] == "python3 scripts/lf_loop.py"


# ----------------------------------------------------------------------------
# Wire loads: one subcircuit for adc_core and the bench
# ----------------------------------------------------------------------------

def instances(text, subckt):
    return [line.split()[1:-1] for line in text.splitlines()
            if line.lower().startswith("x") and line.split()[-1].lower() == subckt]


def test_bench_and_core_share_the_op_amp_wire_loads():
    with open(DECK) as handle:
        deck = handle.read()
    with open(os.path.join(ROOT, "analog", "adc_core.spice")) as handle:
        core = handle.read()
    assert len(re.findall(r"(?im)^\.subckt ota_wires\b", core)) == 1
    assert instances(core, "ota_wires") == [["VSS", "OUTP", "OUTN", "VGP", "VGN", "IBOTA", "VHALF",
                                             "CMS", "CMG"]]
    # the bench's virtual grounds are the network's side of the loop break
    assert instances(deck, "ota_wires") == [["0", "outp", "outn", "vgp", "vgn", "ibota", "vhalf",
                                             "cms", "cmg"]]
    assert re.search(r"(?m)^vbp\s+gp\s+vgp\b", deck) and re.search(r"(?m)^vbn\s+gn\s+vgn\b", deck)
    assert re.search(r"(?m)^xota\s+vdda 0 pd ibota vhalf gp gn outp outn cms cmg ota$", deck)
    assert re.search(r"(?m)^\.include analog/adc_core\.spice$", deck)
    # the op-amp's node loads are only in the shared subcircuit
    body = core.split(".subckt ota_wires")[0]
    for net in ("OUTP", "OUTN", "VGP", "VGN", "IBOTA", "VHALF", "CMS", "CMG"):
        assert not re.search(r"(?m)^c\S*\s+%s\s" % net, body), net
