# ----------------------------------------------------------------------------
# test_lf_loop.py  known answers for the op-amp loop margins
# ----------------------------------------------------------------------------
import math
import os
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
    code = lf_loop.main([])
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
    lines = re.findall(r"^wrdata\s+(\S+)\s+(.+)$", text, re.MULTILINE)
    assert len(lines) == 1
    name, vectors = lines[0]
    assert name == "lf_loop.txt"
    assert tuple(["frequency"] + vectors.split()) == lf_loop.COLUMNS
    assert re.search(r"^set wr_singlescale$", text, re.MULTILINE)
    assert re.search(r"^set wr_vecnames$", text, re.MULTILINE)


@pytest.mark.parametrize("path", [DECK, os.path.join(ROOT, "scripts", "lf_loop.py")])
def test_no_inner_net_of_a_drawn_cell(path):
    with open(path) as handle:
        text = handle.read().lower()
    assert "xota." not in text and "xnet." not in text
