# ----------------------------------------------------------------------------
# test_stress.py  known answers for the device stress measurement
# ----------------------------------------------------------------------------
import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "stress")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import stress  # noqa: E402

VDD = 2.0
NODES = ["vdd", "outp", "track", "xdut.gatep", "xdut.xboot.ng", "xdut.xboot.x",
         "xdut.xboot.ct", "xdut.bp", "hold", "vref"]

# Every device of the reduced netlists stays at or below 1.5 V here.
QUIET = {
    "vdd": VDD,
    "outp": 1.0,
    "track": 0.0,
    "xdut.gatep": 0.5,
    "xdut.xboot.ng": 0.5,
    "xdut.xboot.x": 1.5,
    "xdut.xboot.ct": 1.5,
    "xdut.bp": 1.0,
    "hold": 1.5,
    "vref": 0.5,
}

# One tracking phase, 1 ns a point: HOLD falls by index 29, TRACK is high from
# 30 to 34, the tracking switch's gate from 31 to 34, HOLD is back at 36. The
# tracking margin (gate 0.5 V over OUT, less 0.2 V) falls through zero at
# 34.30 ns and HOLD's (1.0 V over VREF, less 0.2 V) rises through it at
# 35.47 ns, 1.167 ns later; on the rising edge the gap is 28.53 to 30.70 ns.
def phase(track_at, gate_at, gate_end, hold_off, hold_on):
    events = [(hold_off, {"hold": 0.0})]
    events += [(index, {"hold": 0.0}) for index in range(hold_off, hold_on)]
    events += [(index, {"track": 1.5}) for index in range(track_at, track_at + 5)]
    events += [(index, {"xdut.gatep": 1.5}) for index in range(gate_at, gate_end + 1)]
    return events


PHASE = phase(30, 31, 34, 29, 36)


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def record(*events, points=40, phases=PHASE):
    """Quiet waveforms and one tracking phase, with each event's node values
    planted at its own time."""
    time = np.arange(points) * 1e-9
    wave = {name: np.full(points, value) for name, value in QUIET.items()}
    for index, values in list(phases) + list(events):
        for name, value in values.items():
            wave[name][index] = value
    return time, wave


def write_record(path, time, wave, names=NODES):
    header = " time " + " ".join("v(%s)" % name for name in names)
    columns = np.column_stack([time] + [wave[name] for name in names])
    np.savetxt(path, columns, fmt="%.9e", header=header, comments="")


def case_devices():
    return stress.devices(os.path.join(CASES, "deck.sp"), os.path.join(CASES, "cdac.spice"),
                          os.path.join(CASES, "switch.spice"))


def run(tmp_path, monkeypatch, capsys, time, wave, names=NODES):
    write_record(tmp_path / "stress.txt", time, wave, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = main_on_cases()
    output = capsys.readouterr()
    return code, output


def main_on_cases(*extra):
    return stress.main(["--deck", os.path.join(CASES, "deck.sp"),
                        "--cdac", os.path.join(CASES, "cdac.spice"),
                        "--switch", os.path.join(CASES, "switch.spice")] + list(extra))


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^([a-z_]+) = (\S+)$", text, re.MULTILINE)}


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

def test_devices_from_reduced_netlists():
    found = {name: (kind, nodes) for name, kind, nodes in case_devices()}
    assert sorted(found) == ["xdut.xboot.xmn1", "xdut.xboot.xmn2", "xdut.xboot.xmp1", "xdut.xmt"]
    assert found["xdut.xboot.xmn1"] == ("n", {"d": "xdut.gatep", "g": "vdd",
                                              "s": "xdut.xboot.ng", "b": "0"})
    assert found["xdut.xboot.xmp1"][0] == "p"
    assert found["xdut.xmt"][1] == {"d": "xdut.bp", "g": "xdut.gatep", "s": "outp", "b": "0"}


def test_project_netlists_hold_fourteen_tracking_switches():
    found = stress.devices(os.path.join(ROOT, "benches", "stress.sp"),
                           os.path.join(ROOT, "analog", "sar_cdac.spice"),
                           os.path.join(ROOT, "analog", "boot_switch.spice"))
    names = [name for name, _, _ in found]
    # seven plate groups a side: fixed (two halves), odd unit and four switched
    assert len([name for name in names if name.count(".") == 1]) == 14
    inner_p = sorted(name.split(".")[-1] for name in names if ".xbootp." in name)
    inner_n = sorted(name.split(".")[-1] for name in names if ".xbootn." in name)
    assert inner_p and inner_p == inner_n


def test_project_deck_saves_every_device_node():
    found = stress.devices(os.path.join(ROOT, "benches", "stress.sp"),
                           os.path.join(ROOT, "analog", "sar_cdac.spice"),
                           os.path.join(ROOT, "analog", "boot_switch.spice"))
    with open(os.path.join(ROOT, "benches", "stress.sp")) as handle:
        saved = set(re.findall(r"v\(([^)]+)\)", handle.read().split(".control", 1)[1]))
    needed = {node for _, _, nodes in found for node in nodes.values() if node != "0"}
    assert needed <= saved


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_planted_overstress_reads_500_mv(tmp_path, monkeypatch, capsys):
    # 2.5 V drain to source on the cascode, every other pair at 2.0 V or less
    time, wave = record((12, {"xdut.gatep": 2.5, "xdut.xboot.ng": 0.0, "outp": 1.5, "xdut.bp": 1.5,
                              "xdut.xboot.ct": 2.5, "xdut.xboot.x": 1.0}))
    code, output = run(tmp_path, monkeypatch, capsys, time, wave)
    assert code == 0
    values = figures(output.out)
    assert values["overstress_mv"] == pytest.approx(500.0, abs=1.0)
    assert "xdut.xboot.xmn1 drain to source" in output.out


def test_quiet_record_reads_below_supply(tmp_path, monkeypatch, capsys):
    time, wave = record()
    code, output = run(tmp_path, monkeypatch, capsys, time, wave)
    assert code == 0
    assert figures(output.out)["overstress_mv"] == pytest.approx(-500.0, abs=1.0)


def test_junction_reverse_bias(tmp_path, monkeypatch, capsys):
    # the pfet's bulk 1.9 V above its drain, more than any nfet junction sees
    time, wave = record((5, {"xdut.xboot.ct": 3.2, "xdut.xboot.x": 1.9, "xdut.gatep": 1.3,
                             "xdut.xboot.ng": 1.3}))
    code, output = run(tmp_path, monkeypatch, capsys, time, wave)
    assert code == 0
    values = figures(output.out)
    assert values["junction_reverse_v"] == pytest.approx(1.9, abs=1e-3)
    assert "xdut.xboot.xmp1 drain junction" in output.out


# ----------------------------------------------------------------------------
# Gate-bulk rule
# ----------------------------------------------------------------------------

def tracking_record(channel):
    # the tracking switch's gate at 2.6 V over a bulk at 0 V
    terminal = 1.2 if channel == "on" else 2.7
    return record((20, {"xdut.gatep": 2.6, "outp": terminal, "xdut.bp": terminal,
                        "xdut.xboot.ng": 1.0, "xdut.xboot.ct": 2.6, "xdut.xboot.x": 1.2}))


def test_gate_bulk_under_on_channel_does_not_count():
    time, wave = tracking_record("on")
    waves = dict(wave, time=time)
    oxide, _ = stress.worst(waves, case_devices())
    assert oxide[0] == pytest.approx(1.6)
    assert oxide[1:3] == ("xdut.xboot.xmn1", "vds")


def test_gate_bulk_with_channel_off_counts():
    time, wave = tracking_record("off")
    waves = dict(wave, time=time)
    oxide, _ = stress.worst(waves, case_devices())
    assert oxide[0] == pytest.approx(2.6)
    assert oxide[1:3] == ("xdut.xmt", "vgb")


@pytest.mark.parametrize("kind, gate, terminal, counted", [
    ("n", 2.6, 2.7, True), ("n", 2.6, 1.2, False), ("n", 1.7, 1.3, False),
    ("p", 0.8, 0.6, True), ("p", -0.6, 0.8, False),
])
def test_channel_state_sets_gate_bulk(kind, gate, terminal, counted):
    volts = {"g": np.array([gate]), "d": np.array([terminal]), "s": np.array([terminal]),
             "b": np.array([0.0])}
    oxide, _ = stress.device_stress(kind, volts)
    assert oxide["vgb"][0] == pytest.approx(abs(gate) if counted else 0.0)


# ----------------------------------------------------------------------------
# Worst device
# ----------------------------------------------------------------------------

CASCODE = {"xdut.gatep": 2.3, "xdut.xboot.ng": 0.0, "outp": 1.5, "xdut.bp": 1.5,
           "xdut.xboot.ct": 2.3, "xdut.xboot.x": 1.0}
TRACKING = {"xdut.bp": 2.7, "outp": 0.1, "xdut.gatep": 1.4, "xdut.xboot.ng": 0.4,
            "xdut.xboot.ct": 1.5, "xdut.xboot.x": 1.5}


@pytest.mark.parametrize("first, second, name, pair, volts", [
    (CASCODE, TRACKING, "xdut.xmt", "vds", 2.6),
    (TRACKING, CASCODE, "xdut.xmt", "vds", 2.6),
    (dict(CASCODE, **{"xdut.gatep": 2.9, "xdut.xboot.ct": 2.9}), TRACKING,
     "xdut.xboot.xmn1", "vds", 2.9),
    (TRACKING, dict(CASCODE, **{"xdut.gatep": 2.9, "xdut.xboot.ct": 2.9}),
     "xdut.xboot.xmn1", "vds", 2.9),
])
def test_worst_device_in_either_order(first, second, name, pair, volts):
    time, wave = record((8, first), (30, second))
    oxide, _ = stress.worst(dict(wave, time=time), case_devices())
    assert oxide[:3] == (pytest.approx(volts), name, pair)


# ----------------------------------------------------------------------------
# Non-overlap
# ----------------------------------------------------------------------------

def case_plates():
    return stress.plates(os.path.join(CASES, "deck.sp"), os.path.join(CASES, "cdac.spice"),
                         os.path.join(CASES, "switch.spice"))


def test_plates_from_reduced_netlists():
    track, found = case_plates()
    assert track == "track"
    assert [(plate, [d[0] for d in tracks], [d[0] for d in drivers])
            for plate, tracks, drivers in found] == [("xdut.bp", ["xdut.xmt"], ["xdut.xmr"])]


def test_project_plates_each_have_drivers_and_are_saved():
    track, found = stress.plates(os.path.join(ROOT, "benches", "stress.sp"),
                                 os.path.join(ROOT, "analog", "sar_cdac.spice"),
                                 os.path.join(ROOT, "analog", "boot_switch.spice"))
    assert len(found) == 14
    assert all(len(drivers) == 2 for _, _, drivers in found)
    with open(os.path.join(ROOT, "benches", "stress.sp")) as handle:
        saved = set(re.findall(r"v\(([^)]+)\)", handle.read().split(".control", 1)[1]))
    needed = {node for _, tracks, drivers in found for _, _, nodes in tracks + drivers
              for node in nodes.values() if node != "0"}
    assert needed | {track} <= saved


def test_nonoverlap_known_answer(tmp_path, monkeypatch, capsys):
    time, wave = record()
    code, output = run(tmp_path, monkeypatch, capsys, time, wave)
    assert code == 0
    assert figures(output.out)["nonoverlap_ns"] == pytest.approx(1.167, abs=1e-3)
    assert "switch to driver, the later on at 35.47 ns" in output.out


def test_driver_on_before_switch_off_is_negative():
    # HOLD back at index 34, while the gate is still up: an overlap
    time, wave = record(phases=phase(30, 31, 34, 29, 34))
    track, found = case_plates()
    gap = stress.nonoverlap(dict(wave, time=time), VDD, track, found)
    assert gap[0] * 1e9 == pytest.approx(33.467 - 34.3, abs=1e-3)
    assert gap[3] == "switch to driver"


def test_switch_on_before_driver_off_is_negative():
    # the gate rises at index 30 while HOLD is still up until 30
    time, wave = record(phases=phase(30, 30, 34, 31, 36))
    track, found = case_plates()
    gap = stress.nonoverlap(dict(wave, time=time), VDD, track, found)
    assert gap[3] == "driver to switch"
    assert gap[0] * 1e9 == pytest.approx(29.7 - 30.533, abs=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_tightest_phase_in_either_order(order):
    # a 2.167 ns phase and a 1.167 ns phase, in both orders
    wide = phase(10, 11, 14, 9, 17)
    tight = phase(30, 31, 34, 29, 36)
    if order:
        wide, tight = phase(10, 11, 14, 9, 16), phase(30, 31, 34, 29, 37)
    time, wave = record(phases=wide + tight)
    track, found = case_plates()
    gap = stress.nonoverlap(dict(wave, time=time), VDD, track, found)
    assert gap[0] * 1e9 == pytest.approx(1.167, abs=1e-3)
    assert gap[2] * 1e9 == pytest.approx(15.467 if order else 35.467, abs=1e-3)


def test_plate_pushed_past_the_rail_is_no_overlap():
    # while tracking, the plate is pushed 0.5 V below the driver's gate: the
    # driver conducts from the plate side, but its gate stays off
    time, wave = record((32, {"xdut.bp": -0.5}))
    track, found = case_plates()
    gap = stress.nonoverlap(dict(wave, time=time), VDD, track, found)
    assert gap[0] * 1e9 == pytest.approx(1.167, abs=1e-3)


def test_driver_never_on_fails():
    time, wave = record(phases=phase(30, 31, 34, 29, 40))
    track, found = case_plates()
    with pytest.raises(stress.StressError, match="never conducts"):
        stress.nonoverlap(dict(wave, time=time), VDD, track, found)


def test_track_without_edges_fails():
    time, wave = record(phases=[])
    track, found = case_plates()
    with pytest.raises(stress.StressError, match="no rising and falling edge"):
        stress.nonoverlap(dict(wave, time=time), VDD, track, found)


def test_missing_hold_column_fails(tmp_path, monkeypatch, capsys):
    time, wave = record()
    code, output = run(tmp_path, monkeypatch, capsys, time, wave,
                       names=[name for name in NODES if name != "hold"])
    assert code == 1
    assert "no column for node hold" in output.err


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("file", ["absent.txt", "garbled.txt", "missing_node.txt", "empty.txt"])
def test_bad_record_fails(file, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main_on_cases("--file", file) == 1
    output = capsys.readouterr()
    assert output.err.startswith("stress: ")
    assert "overstress_mv" not in output.out


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    time, wave = record()
    write_record(tmp_path / "stress.txt", time, wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main_on_cases() == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_short_row_fails(tmp_path):
    time, wave = record()
    write_record(tmp_path / "stress.txt", time, wave)
    with open(tmp_path / "stress.txt", "a") as handle:
        handle.write(" 4.0e-08 2.0 1.0\n")
    with pytest.raises(stress.StressError, match="columns"):
        stress.read_waves(str(tmp_path / "stress.txt"))


def test_netlist_without_tracking_switch_fails(tmp_path):
    with open(os.path.join(CASES, "cdac.spice")) as handle:
        text = handle.read().replace("xmt  BP GATEP", "xmt  BP HOLD")
    (tmp_path / "cdac.spice").write_text(text)
    with pytest.raises(stress.StressError, match="driven"):
        stress.devices(os.path.join(CASES, "deck.sp"), str(tmp_path / "cdac.spice"),
                       os.path.join(CASES, "switch.spice"))
