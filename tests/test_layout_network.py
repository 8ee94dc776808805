# ----------------------------------------------------------------------------
# test_layout_network.py  drawn network against its schematic, and refusals
# ----------------------------------------------------------------------------
import json
import os
import re
import subprocess

import pytest

from test_layout import ROOT, SCRIPT, klayout_python, patched

SCHEMATIC = os.path.join(ROOT, "analog", "lf_net.spice")
DUMMY_SEGMENTS = 354    # two full dummy rows of 170, two row ends in each of three rows, eight in the middle row


def draw(tmp_path, script=SCRIPT):
    out = tmp_path / "lf_net.gds"
    report = tmp_path / "lf_net.json"
    command = [klayout_python(), script, "lf_net", "--out", str(out), "--report", str(report)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    return result, out, report


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("net")
    result, out, report = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 0
    return json.loads(report.read_text())


# ----------------------------------------------------------------------------
# known answer
# ----------------------------------------------------------------------------

def test_segment_count_per_side_matches_the_schematic(drawn):
    units = {"p": 0, "n": 0}
    network = {"p": 0, "n": 0}
    for line in open(SCHEMATIC):
        fields = line.split()
        if len(fields) > 4 and fields[-1] == "res_unit":
            units[fields[0][3]] += 1
        elif fields and re.fullmatch(r"xr(in|x|t)\w+", fields[0]) and "res_high_po" in line:
            network[fields[0][-2] if fields[0][-1] in "abcd" else fields[0][-1]] += 1
    per_unit = sum(1 for line in open(SCHEMATIC) if re.match(r"xr\d+\s", line))
    assert per_unit == 16
    for side in "pn":
        expected = network[side] + units[side] * per_unit
        got = sum(entry.get("segments", 0) for name, entry in drawn.items()
                  if re.fullmatch(rf"xr(in|x|t|u){side}\w*", name))
        assert got == expected == 248, side
    assert drawn["dummy_segment"]["count"] == DUMMY_SEGMENTS


def test_mim_area_per_side_matches_the_schematic(drawn):
    for side in "pn":
        expected = 0.0
        for line in open(SCHEMATIC):
            fields = line.split()
            if fields and re.fullmatch(rf"xc[12]{side}\w+", fields[0]) and "cap_mim" in line:
                params = dict(re.findall(r"(\w+)=([\d.]+)", line))
                expected += float(params["w"]) * float(params["l"])
        got = sum(entry["area_um2"] for name, entry in drawn.items() if re.fullmatch(rf"xc[12]{side}\w+", name))
        assert got == pytest.approx(expected, rel=1e-9), side
        assert 17000 < got < 18000, side


def test_every_schematic_device_is_drawn(drawn):
    names = set()
    for line in open(SCHEMATIC):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and not re.match(r"xr\d+\s", line):
            names.add(fields[0])
    assert names == {name for name in drawn if not name.startswith("_") and name != "dummy_segment"}


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

def test_segment_length_the_array_does_not_draw_fails(tmp_path):
    script = patched(tmp_path, '(f"xrin{s}",  RES_SEG, f"{n[\'IN\']} {vg} VSS",       0.35, SEGMENT, "array"),',
                     '(f"xrin{s}",  RES_SEG, f"{n[\'IN\']} {vg} VSS",       0.35, 40.0, "array"),')
    result, out, _ = draw(tmp_path, script)
    assert result.returncode != 0
    assert "xrinp: the array draws 39.23 um segments" in result.stderr
    assert not out.exists()


def test_unit_size_off_the_grid_fails(tmp_path):
    script = patched(tmp_path, "C1_UNITS = [11.17,", "C1_UNITS = [11.172,")
    result, out, _ = draw(tmp_path, script)
    assert result.returncode != 0
    assert "size 11.172 um is off the 5 nm grid" in result.stderr
    assert not out.exists()


def test_resistor_width_the_kit_model_does_not_have_fails(tmp_path):
    script = patched(tmp_path, '(f"xrt{s}d",  RES_SEG, f"rt{s}1 XM VSS",            0.35,',
                     '(f"xrt{s}d",  RES_SEG, f"rt{s}1 XM VSS",            0.69,')
    result, out, _ = draw(tmp_path, script)
    assert result.returncode != 0
    assert "xrtpd: sky130_fd_pr__res_high_po_0p35 is drawn 0.35 um wide, not 0.69" in result.stderr
    assert not out.exists()
