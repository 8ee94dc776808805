# ----------------------------------------------------------------------------
# test_wire_loads.py  wire lengths of adc_core's floorplan
# ----------------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import wire_loads  # noqa: E402


def test_per_um_figures_from_the_kit():
    # 0.4 um wires: met3 in a channel, met4 over a met3 field
    assert wire_loads.FIELD_FF_UM == pytest.approx(0.4 * 12.37e-3 + 2 * 40.99e-3)
    assert wire_loads.OVER_FF_UM == pytest.approx(0.4 * 8.42e-3 + 2 * 70.52e-3)


def test_known_floorplan():
    # a 100 x 200 um op-amp and a network whose op-amp lines start 50 um up it
    ota = {"INP": (40.0, 60.0, 61.0), "INN": (42.0, 30.0, 31.0), "OUTP": (44.0, 20.0, 190.0),
           "OUTN": (46.0, 20.0, 180.0), "IB": (30.0, 10.0, 11.0), "VHALF": (48.0, 70.0, 71.0),
           "CMS": (50.0, 100.0, 200.0), "CMG": (52.0, 80.0, 81.0)}
    net = {"VGP": (300.0, 50.0, 60.0), "VGN": (310.0, 0.0, 10.0), "OUTP": (320.0, 100.0, 120.0),
           "OUTN": (330.0, 200.0, 220.0), "DP0": (250.0, 120.0, 121.0)}
    wires, (dx, dy) = wire_loads.floorplan(ota, (0.0, 0.0, 100.0, 200.0), net, (0.0, 0.0, 700.0, 600.0))
    assert dx == pytest.approx(315.0 - 43.0) and dy == pytest.approx(-210.0)
    over, field = wire_loads.OVER_FF_UM, wire_loads.FIELD_FF_UM
    # VGP: 139 um up the op-amp from INP's piece, 10 um channel and 12 um across, 50 um up the network
    length, cap, _ = wires["VGP"]
    assert length == pytest.approx(139 + 10 + 12 + 50)
    assert cap == pytest.approx((139 + 50) * over + 22 * field)
    # OUTP: 10 um up the op-amp, 10 + 4 um channel, 100 um up the network; 56 + 20 um over and
    # 10 um channel to sar_cdac
    length, cap, _ = wires["OUTP"]
    assert length == pytest.approx(10 + 14 + 100 + 56 + 20 + 10)
    assert cap == pytest.approx((10 + 100 + 56 + 20) * over + 24 * field)
    # IBOTA: 10 um up from the op-amp's bottom edge, 10 um channel, 20 um in bias_gen
    assert wires["IBOTA"][0] == pytest.approx(40)
    # DAC: 120 um up the network, 10 um channel, 20 um in fb_dac
    assert wires["DP0"][0] == pytest.approx(150)
    assert wires["CMS"][0] == pytest.approx(2)
