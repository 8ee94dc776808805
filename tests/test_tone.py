# ----------------------------------------------------------------------------
# test_tone.py  spectrum of the tone runs, their decks and trace patches
# ----------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import dsm  # noqa: E402
import run_whole  # noqa: E402
import tone_bench  # noqa: E402
import tone_run  # noqa: E402
import tone_spectrum as ts  # noqa: E402

TS = 250e-9
VDD = 1.8
CASES = HERE / "cases" / "tone"


def model_stream(samples, bin_, hd2=0.0, hd3=0.0, lead=64):
    """Ideal-loop codes of a -6 dBFS tone with planted harmonics (in Vr)."""
    freq = bin_ / (samples * TS)
    instants = np.arange(samples + lead) * TS
    u = ts.model_input(instants, 0.5, freq, 0.0)
    times = (instants[:, None] + (np.arange(8)[None, :] + 0.5) / 8 * TS).ravel()
    u = u + hd2 * np.sin(2 * np.pi * 2 * freq * times) + hd3 * np.sin(2 * np.pi * 3 * freq * times)
    codes, _ = dsm.run(u, dsm.LoopParams(stf_zero=0.0), oversample=8)
    return freq, codes[lead:]


def write_waves(path, codes, t_release=0.3e-6, live_from=1.5e-6):
    """wrdata file with PD, BIAS_OK, RST_INT, STROBE and DOUT for the codes.

    Sample n strobes at live_from + n Ts; every strobe is after the reset's
    release, so every code is live.
    """
    step = TS / 16
    t_end = live_from + (len(codes) + 1) * TS
    time = np.arange(0.0, t_end, step)
    pd = np.where(time < t_release, VDD, 0.0)
    bias_ok = np.where(time > 0.8e-6, VDD, 0.0)
    rst = np.where(time < 1.0e-6, VDD, 0.0)
    strobe = np.zeros_like(time)
    bits = np.zeros((4, len(time)))
    for n, code in enumerate(codes):
        start = live_from + n * TS
        inside = (time >= start) & (time < start + TS / 2)
        strobe[inside] = VDD
        for b in range(4):
            if (int(code) >> b) & 1:
                bits[b][(time >= start - TS / 4) & (time < start + 3 * TS / 4)] = VDD
    columns = [pd, bias_ok, rst, strobe, bits[0], bits[1], bits[2], bits[3]]
    with open(path, "w") as handle:
        for i, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {c[i]:.6e}" for c in columns) + "\n")


# ----------------------------------------------------------------------------
# spectrum figures
# ----------------------------------------------------------------------------
def test_planted_second_harmonic_reads_minus_60_dbc():
    freq, codes = model_stream(4096, 43, hd2=5e-4)
    figures = ts.figures(ts.code_levels(codes), 43)
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=1.0)
    assert figures["tone_dbfs"] == pytest.approx(-6.02, abs=0.1)
    assert figures["hd3_dbc"] < -70


def test_planted_third_harmonic_is_not_read_as_second():
    _, codes = model_stream(4096, 43, hd3=5e-4)
    figures = ts.figures(ts.code_levels(codes), 43)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=1.0)
    assert figures["hd2_dbc"] < -70


def test_twice_the_harmonic_reads_6_db_higher():
    _, small = model_stream(4096, 43, hd2=5e-4)
    _, large = model_stream(4096, 43, hd2=1e-3)
    a = ts.figures(ts.code_levels(small), 43)["hd2_dbc"]
    b = ts.figures(ts.code_levels(large), 43)["hd2_dbc"]
    assert b - a == pytest.approx(6.0, abs=0.7)


def test_sine_level_and_sndr_of_a_clean_sine():
    n, k = 1024, 13
    y = 0.25 * np.sin(2 * np.pi * k * np.arange(n) / n) + 1e-4 * np.random.default_rng(3).normal(size=n)
    figures = ts.figures(y, k)
    assert figures["tone_dbfs"] == pytest.approx(-12.04, abs=0.05)
    # noise 1e-4 rms over 32 of 512 bins against a 0.25 sine
    expected = 10 * np.log10((0.25 ** 2 / 2) / (1e-8 * 31 / 512))
    assert figures["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_codes_map_to_levels():
    assert list(ts.code_levels([0, 15, 8])) == [-15 / 16, 15 / 16, 1 / 16]
    with pytest.raises(ts.SpectrumError):
        ts.code_levels([16])


# ----------------------------------------------------------------------------
# coherence and record length
# ----------------------------------------------------------------------------
def test_tone_bin_of_coherent_tones():
    assert ts.tone_bin(46.875e3, 256) == 3
    assert ts.tone_bin(46.875e3, 512) == 6
    assert ts.tone_bin(39.0625e3, 512) == 5


def test_incoherent_tone_fails():
    with pytest.raises(ts.SpectrumError, match="whole number"):
        ts.tone_bin(40e3, 512)


def test_harmonic_outside_the_band_fails():
    with pytest.raises(ts.SpectrumError):
        ts.figures(np.zeros(512), 9)
    with pytest.raises(ts.SpectrumError):
        ts.figures(np.zeros(512), 1)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------
def test_codes_read_back_from_a_waveform_file(tmp_path, capsys):
    freq, codes = model_stream(256, 3, hd2=2e-3)
    write_waves(tmp_path / "waves.txt", list(codes[:4]) * 4 + list(codes))
    assert ts.main([str(tmp_path / "waves.txt"), "--samples", "256", "--skip", "16",
                    "--freq", f"{freq}", "--vdd", f"{VDD}"]) == 0
    out = capsys.readouterr().out
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert int(lines["tone_bin"]) == 3
    expected = ts.figures(ts.code_levels(codes), 3)["hd2_dbc"]
    assert float(lines["hd2_dbc"]) == pytest.approx(expected, abs=0.01)
    assert float(lines["hd2_dbc"]) == pytest.approx(-48.0, abs=2.0)


def test_fewer_codes_than_asked_fail(tmp_path, capsys):
    freq, codes = model_stream(256, 3)
    write_waves(tmp_path / "waves.txt", codes[:100])
    assert ts.main([str(tmp_path / "waves.txt"), "--samples", "256", "--freq", f"{freq}",
                    "--vdd", f"{VDD}"]) == 1
    assert "live codes" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    freq, codes = model_stream(256, 3)
    write_waves(tmp_path / "waves.txt", codes)
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text(
        "\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")
    assert ts.main([str(tmp_path / "short.txt"), "--samples", "256", "--freq", f"{freq}",
                    "--vdd", f"{VDD}"]) == 1
    assert "columns" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert ts.main([str(CASES / "garbled.txt"), "--samples", "256", "--freq", "46875",
                    "--vdd", f"{VDD}"]) == 1
    assert "unparsed" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert ts.main([str(tmp_path / "absent.txt"), "--samples", "256", "--freq", "46875",
                    "--vdd", f"{VDD}"]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_incoherent_frequency_fails_before_reading(tmp_path, capsys):
    assert ts.main([str(tmp_path / "absent.txt"), "--samples", "256", "--freq", "40000",
                    "--vdd", f"{VDD}"]) == 1
    assert "whole number" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# model input
# ----------------------------------------------------------------------------
def test_model_input_follows_the_sampling_instants():
    u = ts.model_input([0.0, TS], 0.5, 1e6, 0.0, oversample=2)
    expected = 0.5 * np.sin(2 * np.pi * 1e6 * np.array([0.25, 0.75, 1.25, 1.75]) * TS)
    assert np.allclose(u, expected)


# ----------------------------------------------------------------------------
# deck and trace patches
# ----------------------------------------------------------------------------
def test_tone_deck_parameters_are_set_once():
    text = (ROOT / "benches" / "tone.sp").read_text()
    text = tone_bench.set_param(text, "n_live", 256)
    text = tone_bench.set_param(text, "f_tone", "46875")
    assert ".param n_live = 256" in text and ".param f_tone = 46875" in text
    with pytest.raises(run_whole.DeckError):
        tone_bench.set_param(text, "absent_name", 1)
    with pytest.raises(run_whole.DeckError):
        tone_bench.set_param(text + ".param n_live = 3\n", "n_live", 256)


@pytest.mark.parametrize("patch", sorted((ROOT / "benches" / "trace").glob("*.patch")),
                         ids=lambda p: p.stem)
def test_trace_patch_applies_to_a_copy(tmp_path, patch):
    head = " ".join(patch.read_text().splitlines()[:3])
    assert head.startswith("# Trace change") and "not a # product change" in head
    tree = tmp_path / "tree"
    names = [name for name in tone_run.tree_files(ROOT)
             if name.startswith(("analog/", "benches/", "rtl/"))]
    for name in names:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tree / name)
    tone_run.apply_patch(tree, patch)
    changed = [name for name in names if (tree / name).read_text() != (ROOT / name).read_text()]
    assert changed


def test_a_patch_that_does_not_apply_fails(tmp_path):
    (tmp_path / "broken.patch").write_text(
        "--- a/absent.txt\n+++ b/absent.txt\n@@ -1 +1 @@\n-x\n+y\n")
    with pytest.raises(tone_run.RunError, match="does not apply"):
        tone_run.apply_patch(tmp_path, tmp_path / "broken.patch")


GIT_PATCH = ("diff --git a/analog/cell.spice b/analog/cell.spice\n"
             "index 1111111..2222222 100644\n"
             "--- a/analog/cell.spice\n+++ b/analog/cell.spice\n"
             "@@ -1 +1 @@\n-r1 a b 1k\n+r1 a b 2k\n")


def test_a_git_patch_changes_a_copy_inside_a_work_tree(tmp_path):
    # The copies of make tone lie inside the project's work tree, where git
    # apply skipped a patch with git headers without an error.
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    tree = tmp_path / "build" / "tone" / "run" / "tree"
    (tree / "analog").mkdir(parents=True)
    (tree / "analog" / "cell.spice").write_text("r1 a b 1k\n")
    (tmp_path / "git.patch").write_text(GIT_PATCH)
    tone_run.apply_patch(tree, tmp_path / "git.patch")
    assert (tree / "analog" / "cell.spice").read_text() == "r1 a b 2k\n"


def test_a_patch_without_files_fails(tmp_path):
    (tmp_path / "empty.patch").write_text("# Trace change with no diff\n")
    with pytest.raises(tone_run.RunError, match="names no file"):
        tone_run.apply_patch(tmp_path, tmp_path / "empty.patch")


# ----------------------------------------------------------------------------
# drawn cells in the copy
# ----------------------------------------------------------------------------
def test_the_copy_builds_the_layouts_that_the_bench_extracts():
    assert tone_run.drawn_layouts(ROOT) == {"ota": "build/gds/ota.gds",
                                            "lf_net": "build/gds/lf_net.gds"}


def test_a_library_layout_pattern_covers_the_cells_without_their_own(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "base.toml").write_text(
        '[library]\nlayout = "gds/{cell}.gds"\n[[cell]]\nname = "b"\nlayout = ""\n'
        '[[cell]]\nname = "c"\nlayout = "c.mag"\n')
    (tmp_path / "benches" / "tone.toml").write_text(
        'include = "base.toml"\n[[bench]]\nname = "tone"\ncell = ["a", "b", "c"]\n')
    assert tone_run.drawn_layouts(tmp_path) == {"a": "gds/a.gds", "c": "c.mag"}


def test_the_check_deck_finds_the_operating_point_in_place_of_the_run():
    text = tone_bench.check_deck((ROOT / "benches" / "tone.sp").read_text())
    control = text[text.index(".control"):]
    assert "\nop\n" in control and "print all" in control
    assert "\nrun\n" not in control and "wrdata" not in control
    assert ".tran" in text and ".options klu" in text


@pytest.fixture(scope="module")
def project_copy(tmp_path_factory):
    """A git work tree holding the project's files, without build/, for tone_run to copy.

    Its benches/trace/ also holds the deliberate test bug gds_bug.patch, so
    that --trace gds_bug applies it to tone_run's own copy.
    """
    root = tmp_path_factory.mktemp("project")
    subprocess.run(["git", "init", "-q", str(root)], check=True)
    for name in tone_run.tree_files(ROOT):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, root / name)
    shutil.copy2(CASES / "gds_bug.patch", root / "benches" / "trace" / "gds_bug.patch")
    assert not (root / "build").exists()
    return root


def run_tone(root, *args):
    return subprocess.run([sys.executable, str(root / "scripts" / "tone_run.py"), *args],
                          capture_output=True, text=True, timeout=600)


def extracted_only_nets(extracted, schematic):
    """Net names of the Magic netlist that the schematic does not have."""
    def nets(path):
        words = set()
        for line in path.read_text().lower().splitlines():
            if line[:1] in "xrcm" and not line.startswith(".") and len(line.split()) > 2:
                words.update(line.split()[1:-1])
        return words
    return {net for net in nets(extracted) - nets(schematic) if re.fullmatch(r"[a-z]\w*", net)}


def test_a_checked_copy_simulates_magics_netlists_of_the_drawn_cells(project_copy):
    # The whole path of make tone up to ngspice: the copy builds its RTL image
    # and both GDS files, signoff extracts them with Magic, and ngspice reads
    # the whole-circuit deck on those netlists and solves its operating point.
    result = run_tone(project_copy, "--corner", "tt", "--samples", "256", "--freq", "46875",
                      "--check")
    assert result.returncode == 0, result.stderr
    assert "drawn cells built and extracted in the copy: ota lf_net" in result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["deck_nodes"]) > 1000

    folder = project_copy / "build" / "tone" / "tt_256_check"
    tree, sim = folder / "tree", folder / "sim"
    assert not (project_copy / "build" / "gds").exists()
    for cell in ("ota", "lf_net"):
        assert (tree / "build" / "gds" / f"{cell}.gds").stat().st_size > 0
        assert (sim / "cells" / cell / "extract.log").is_file()
        assert (sim / "netlists" / f"{cell}.spice").read_text().startswith(
            f"* {cell}, extracted by Magic")

    run = sim / "spec" / "tone" / "tt"
    cells = (run / "cells.spice").read_text()
    deck = (run / "tone_check.sp").read_text()
    log = (run / "tone_check.log").read_text().lower()
    assert f'.include {run / "cells.spice"}' in deck
    assert ".param n_live = 256" in deck
    assert "circuit: tone: whole modulator" in log and "check_op_done" in log
    solved = set(re.findall(r"(?m)^(\S+) = ", log))
    core = (tree / "analog" / "adc_core.spice").read_text().lower()
    for cell in ("ota", "lf_net"):
        assert (sim / "netlists" / f"{cell}.spice").read_text() in cells
        instance = re.search(rf"(?m)^(x\w+)\s[^\n]*(?:\n\+[^\n]*)*\s{cell}\s*$", core).group(1)
        own = extracted_only_nets(sim / "netlists" / f"{cell}.spice",
                                  tree / "analog" / f"{cell}.spice")
        assert own, cell
        assert any(f"xcore.{instance}.{net}" in solved for net in own), cell


def test_a_copy_whose_layout_does_not_build_stops_before_signoff(project_copy):
    result = run_tone(project_copy, "--corner", "tt", "--trace", "gds_bug")
    assert result.returncode == 1
    assert "the drawn cell ota does not build in the copy (make build/gds/ota.gds" in result.stderr
    assert "lf_core: row pair: unknown device XBUG" in result.stderr
    folder = project_copy / "build" / "tone" / "tt_512_gds_bug"
    assert not (folder / "signoff.log").exists() and not (folder / "sim").exists()
    assert not (folder / "tree" / "build" / "gds" / "lf_net.gds").exists()
