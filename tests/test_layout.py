# ----------------------------------------------------------------------------
# test_layout.py  drawn op-amp against its schematic, and refusals
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
SCRIPT = os.path.join(ROOT, "layout", "lf_core.py")
SCHEMATIC = os.path.join(ROOT, "analog", "ota.spice")

RES_WIDTH = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41}


def klayout_python():
    exe = os.environ.get("PYTHON_EXE") or sys.executable
    if not shutil.which(exe):
        pytest.fail(f"{exe!r} is not an executable; the layout tests need a Python with klayout")
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{exe} has no klayout module: {probe.stderr.strip()}")
    return exe


def draw(tmp_path, script=SCRIPT, extra=(), env=None):
    out = tmp_path / "ota.gds"
    report = tmp_path / "ota.json"
    command = [klayout_python(), script, "ota", "--out", str(out), "--report", str(report), *extra]
    result = subprocess.run(command, capture_output=True, text=True, env=env or os.environ.copy(),
                            timeout=120)
    return result, out, report


def patched(tmp_path, old, new):
    text = open(SCRIPT).read()
    assert text.count(old) == 1, f"patch context not found once: {old}"
    path = tmp_path / "lf_core.py"
    path.write_text(text.replace(old, new))
    return str(path)


def schematic_devices(schematic=SCHEMATIC):
    devices = {}
    for line in open(schematic):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        model = next(f for f in fields if f.startswith("sky130_"))
        devices[fields[0]] = (model, params)
    return devices


def expected_area(model, params):
    if "res_high_po" in model:
        return RES_WIDTH[model.rsplit("_", 1)[1]] * float(params["l"])
    if "w" in params:
        return float(params["w"]) * float(params["l"])
    return 0.0


# ----------------------------------------------------------------------------
# known answer
# ----------------------------------------------------------------------------

def test_drawn_devices_match_the_schematic(tmp_path):
    result, out, report_path = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 0
    report = json.loads(report_path.read_text())
    devices = schematic_devices()
    drawn = {name: entry for name, entry in report.items() if not name.startswith("_") and name != "dummy"}
    assert sorted(drawn) == sorted(devices)
    for name, (model, params) in devices.items():
        entry = drawn[name]
        assert entry["model"] == model, name
        assert entry["count"] == 1, name
        assert entry["area_um2"] == pytest.approx(expected_area(model, params), rel=1e-6), name


def test_dummies_are_drawn_beside_the_rows(tmp_path):
    result, _, report_path = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    report = json.loads(report_path.read_text())
    assert report["dummy"]["count"] == 12


def test_planted_cm_joint_is_drawn_as_in_its_schematic(tmp_path):
    copy = tmp_path / "copy"
    for name in ("analog/ota.spice", "layout/lf_core.py"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(ROOT, name), copy / name)
    fault = os.path.join(HERE, "faults", "cm_joint_inside_ota.patch")
    applied = subprocess.run(["patch", "-p1", "-i", fault], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    result, _, report_path = draw(tmp_path, script=str(copy / "layout" / "lf_core.py"))
    assert result.returncode == 0, result.stderr
    report = json.loads(report_path.read_text())
    devices = schematic_devices(copy / "analog" / "ota.spice")
    drawn = {name for name in report if not name.startswith("_") and name != "dummy"}
    assert "XRB" in devices
    assert drawn == set(devices)
    assert report["XRB"]["area_um2"] == pytest.approx(1.41 * 1.85)


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

def test_missing_kit_fails(tmp_path):
    env = os.environ.copy()
    env["PDK_ROOT"] = str(tmp_path / "nokit")
    result, out, _ = draw(tmp_path, env=env)
    assert result.returncode != 0
    assert "missing kit file" in result.stderr
    assert not out.exists()


def test_unknown_layer_fails(tmp_path):
    kit_lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    text = open(kit_lyp).read()
    assert "<name>capm.drawing - 89/44</name>" in text
    no_capm = tmp_path / "no_capm.lyp"
    no_capm.write_text(text.replace("<name>capm.drawing - 89/44</name>", "<name>capm.removed - 89/44</name>"))
    result, out, _ = draw(tmp_path, extra=["--lyp", str(no_capm)])
    assert result.returncode != 0
    assert "unknown layer capm.drawing" in result.stderr
    assert not out.exists()


def test_width_that_does_not_split_fails(tmp_path):
    script = patched(tmp_path, '"TAIL IB VSS VSS",          64,', '"TAIL IB VSS VSS",          63.99,')
    result, out, _ = draw(tmp_path, script=script)
    assert result.returncode != 0
    assert "XB1: w=63.99 does not split into 8 fingers" in result.stderr
    assert not out.exists()


def test_length_without_a_rule_fails(tmp_path):
    script = patched(tmp_path, '"OUTP S1P VSS VSS",         48,    0.5,', '"OUTP S1P VSS VSS",         48,    0.1,')
    result, out, _ = draw(tmp_path, script=script)
    assert result.returncode != 0
    assert "XM5: no rule for l=0.1" in result.stderr
    assert not out.exists()


def test_model_not_drawn_fails(tmp_path):
    script = patched(tmp_path, '("XM6",     "sky130_fd_pr__nfet_01v8",',
                     '("XM6",     "sky130_fd_pr__nfet_g5v0d10v5",')
    result, out, _ = draw(tmp_path, script=script)
    assert result.returncode != 0
    assert "XM6: model sky130_fd_pr__nfet_g5v0d10v5 is not drawn" in result.stderr
    assert not out.exists()


def test_rule_the_kit_tightened_fails(tmp_path):
    script = patched(tmp_path, "POLY_SPACE      = 210", "POLY_SPACE      = 200")
    result, out, _ = draw(tmp_path, script=script)
    assert result.returncode != 0
    assert "rule poly.2 asks for 210 nm, the script draws 200" in result.stderr
    assert not out.exists()
