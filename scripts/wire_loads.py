#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wire_loads.py  adc_core's wire loads from the drawn cells and a floorplan
# ----------------------------------------------------------------------------
"""Wire lengths and capacitances of adc_core's floorplan, from the drawn ports.

Reads the port labels of the drawn op-amp and network (build/gds/*.gds, from
`make all`) and the met3 piece under each, places the cells as the floorplan
below says, and prints each wire's length and capacitance. The figures go into
analog/adc_core.spice by hand, each with its reason.

Floorplan, in the network's own coordinates (um):
- lf_net at its origin. Its port lines run vertically in the met3 field
  between the resistor array (left) and the capacitor banks (right); VGN and
  VDD reach its bottom edge, so the bottom edge is its port edge.
- ota below lf_net, unrotated, CHANNEL um under it, its met3 port field centred
  under the network's four op-amp lines (VGP, VGN, OUTN, OUTP).
- the CM joint resistor in the channel, on the op-amp's CMS line.
- sar_cdac right of the op-amp, CHANNEL um away, its OUTP and OUTN inputs on
  its left edge; the comparator right of sar_cdac.
- bias_gen under the op-amp, CHANNEL um away.
- fb_dac under the network's DAC lines (DP0 to DN14), left of the op-amp.

Each wire runs on met4 straight over its own port line's column (a column of
the met3 field holds one net, so it is free of other met3 below the port's
piece), with its bends in the channels on met3 and met4. Over a drawn cell's
met3 field the wire fringes onto the met3 lines on both sides; outside cells it
sees only the substrate.
"""

import argparse
import os
import sys

# ----------------------------------------------------------------------------
# Kit figures, sky130A (aF/um^2 and aF/um of edge), libs.tech/magic/sky130A.tech
# extract section, the same as the CPERSQDIST and EDGECAPACITANCE of met3 and
# met4 in libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# ----------------------------------------------------------------------------
WIDTH           = 0.4       # um, the drawn cells' met3 line width (SPINE)
MET3_AREA       = 12.37     # defaultareacap allm3 metal3
MET3_FRINGE     = 40.99     # defaultperimeter allm3 metal3
MET4_AREA       = 8.42      # defaultareacap allm4 metal4
MET4_FRINGE     = 36.68     # defaultperimeter allm4 metal4
MET4_ON_MET3    = 70.52     # defaultsideoverlap allm4 metal4 allm3 metal3

# fF/um: a 0.4 um line over the field (met3 taken, the larger of met3 and met4),
# and a 0.4 um met4 line over a met3 field, fringing onto met3 at both edges
FIELD_FF_UM = (WIDTH * MET3_AREA + 2 * MET3_FRINGE) / 1000
OVER_FF_UM  = (WIDTH * MET4_AREA + 2 * MET4_ON_MET3) / 1000

CHANNEL  = 10.0    # um between neighbouring cells
UNDRAWN  = 20.0    # um of wire inside an undrawn cell to its device, over its wiring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class FloorplanError(Exception):
    pass


# ----------------------------------------------------------------------------
# Drawn ports
# ----------------------------------------------------------------------------

def port_pieces(path):
    """{port: (x, y_low, y_high)} of the met3 piece under each port label, and the bbox."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise FloorplanError(f"missing {path}: run make all")
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.layer(70, 20))).merged()
    pieces = {}
    for shape in top.shapes(layout.layer(70, 5)).each():
        if not shape.is_text():
            continue
        text = shape.text
        point = db.Point(text.x, text.y)
        under = [poly.bbox() for poly in metal.each() if poly.bbox().contains(point)]
        if not under:
            raise FloorplanError(f"{path}: label {text.string} lies on no met3")
        box = min(under, key=lambda item: item.area())
        pieces[text.string] = (text.x / 1000, box.bottom / 1000, box.top / 1000)
    box = top.bbox()
    return pieces, (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------

def wire(over, field):
    """(length um, capacitance fF) of a wire with `over` um over drawn met3 fields."""
    return over + field, over * OVER_FF_UM + field * FIELD_FF_UM


def add(*parts):
    return sum(part[0] for part in parts), sum(part[1] for part in parts)


def floorplan(ota, ota_box, net, net_box):
    """{net: (length um, fF, how)} of adc_core's wires."""
    net_bottom = net_box[1]
    # ota under the network, its port field under the four op-amp lines
    centre_net = sum(net[name][0] for name in ("VGP", "VGN", "OUTP", "OUTN")) / 4
    centre_ota = sum(ota[name][0] for name in ("INP", "INN", "OUTP", "OUTN")) / 4
    dx = round(centre_net - centre_ota, 1)
    dy = net_bottom - CHANNEL - ota_box[3]
    ota_top, ota_bottom, ota_right = ota_box[3] + dy, ota_box[1] + dy, ota_box[2] + dx

    def at(name):
        x, low, high = ota[name]
        return x + dx, low + dy, high + dy

    wires = {}

    def to_network(ota_port, net_port):
        """Up the op-amp's column to its top edge, across the channel, up the network's column."""
        x1, _, high = at(ota_port)
        x2, low, _ = net[net_port]
        inside = (ota_top - high) + (low - net_bottom)
        return wire(inside, CHANNEL + abs(x2 - x1)), f"ota {ota_port} {ota_top - high:.1f} + channel {CHANNEL + abs(x2 - x1):.1f} + lf_net {low - net_bottom:.1f}"

    def to_quantizer(ota_port):
        """From the op-amp's output line right over the op-amp to sar_cdac's left edge."""
        x1, _, _ = at(ota_port)
        return wire(ota_right - x1 + UNDRAWN, CHANNEL), f"ota {ota_right - x1:.1f} + channel {CHANNEL:.1f} + sar_cdac {UNDRAWN:.0f}"

    for port, net_port in (("OUTP", "OUTP"), ("OUTN", "OUTN")):
        first, how1 = to_network(port, net_port)
        second, how2 = to_quantizer(port)
        length, cap = add(first, second)
        wires[port] = (length, cap, f"to lf_net: {how1}; to sar_cdac: {how2}")
    for port, net_port in (("INP", "VGP"), ("INN", "VGN")):
        (length, cap), how = to_network(port, net_port)
        wires[net_port] = (length, cap, how)

    # bias_gen under the op-amp: up the op-amp's column from its bottom edge
    for port, name in (("IB", "IBOTA"), ("VHALF", "VHALF")):
        _, low, _ = at(port)
        length, cap = wire(low - ota_bottom + UNDRAWN, CHANNEL)
        wires[name] = (length, cap, f"ota {low - ota_bottom:.1f} + channel {CHANNEL:.1f} + bias_gen {UNDRAWN:.0f}")

    # the joint resistor in the channel on the CMS line, 4 um long with its heads
    _, _, high = at("CMS")
    length, cap = wire(ota_top - high, 2.0)
    wires["CMS"] = (length, cap, f"ota {ota_top - high:.1f} + 2 um to the resistor head")
    _, _, high = at("CMG")
    length, cap = wire(ota_top - high, 2.0 + 1.0)
    wires["CMG"] = (length, cap, f"ota {ota_top - high:.1f} + 3 um from the far head, 1 um across")

    # fb_dac under the network's DAC lines, its outputs on its top edge
    for name in sorted((port for port in net if port.startswith(("DP", "DN"))),
                       key=lambda port: (port[:2], int(port[2:]))):
        _, low, _ = net[name]
        length, cap = wire(low - net_bottom + UNDRAWN, CHANNEL)
        wires[name] = (length, cap, f"lf_net {low - net_bottom:.1f} + channel {CHANNEL:.1f} + fb_dac {UNDRAWN:.0f}")
    return wires, (dx, dy)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"), help="folder of ota.gds and lf_net.gds")
    args = parser.parse_args(argv)
    try:
        ota, ota_box = port_pieces(os.path.join(args.gds, "ota.gds"))
        net, net_box = port_pieces(os.path.join(args.gds, "lf_net.gds"))
        wires, (dx, dy) = floorplan(ota, ota_box, net, net_box)
    except FloorplanError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    print(f"lf_net {net_box[2] - net_box[0]:.2f} x {net_box[3] - net_box[1]:.2f} um, "
          f"ota {ota_box[2] - ota_box[0]:.2f} x {ota_box[3] - ota_box[1]:.2f} um at ({dx:.1f}, {dy:.2f})")
    print(f"per um: {OVER_FF_UM:.4f} fF over a drawn met3 field, {FIELD_FF_UM:.4f} fF over the field")
    for name, (length, cap, how) in wires.items():
        print(f"{name:6s} {length:7.1f} um {cap:6.1f} fF  {how}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
