#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stress.py  device voltages of the tracking switches and boot switches
# ----------------------------------------------------------------------------
"""Largest oxide, channel and junction voltages of the sampling devices.

It also prints the smallest non-overlap between each tracked plate's
tracking switch and the reference drivers on the same plate: the tracking
switch conducts once its gate is VTH_ON past the nearer of its source and
drain, a driver once its gate is VTH_ON past its reference side.

The device list is taken from the schematics: every MOSFET of each boot_switch
instance in sar_cdac, and every sar_cdac MOSFET whose gate is a boot_switch
GATE. Their terminal nets are mapped through the deck's sar_cdac instance onto
the columns that the stress deck writes with wrdata.
"""

import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FET_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_")
GROUND = ("0", "gnd")

PAIRS = {
    "vgs": "gate to source",
    "vgd": "gate to drain",
    "vds": "drain to source",
    "vgb": "gate to bulk",
    "vdb": "drain junction",
    "vsb": "source junction",
}


class StressError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def netlist_lines(path, title=False):
    """Logical lines of a SPICE file as (line number, lower-case tokens)."""
    if not os.path.isfile(path):
        raise StressError("no netlist %s" % path)
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            if title and number == 1:
                continue
            text = re.split(r"[$;]", raw, maxsplit=1)[0].strip().lower()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise StressError("%s:%d: continuation without a line" % (path, number))
                lines[-1][1].extend(text[1:].split())
                continue
            lines.append((number, text.split()))
    return lines


def instance(tokens):
    """Name, nets and model of an X line; parameters are dropped."""
    words = [token for token in tokens if "=" not in token]
    if len(words) < 3:
        return None
    return words[0], words[1:-1], words[-1]


def read_subckts(path):
    """Subcircuits of a file: name -> (ports, [(instance, nets, model)])."""
    subckts = {}
    current = None
    for number, tokens in netlist_lines(path):
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise StressError("%s:%d: .subckt without a name" % (path, number))
            current = tokens[1]
            subckts[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            current = None
        elif current and tokens[0].startswith("x"):
            parsed = instance(tokens)
            if parsed is None:
                raise StressError("%s:%d: unparsed instance %s" % (path, number, " ".join(tokens)))
            subckts[current][1].append(parsed)
    return subckts


def top_instances(path):
    """X lines of a deck outside any subcircuit."""
    found = []
    inside = False
    for number, tokens in netlist_lines(path, title=True):
        if tokens[0] == ".subckt":
            inside = True
        elif tokens[0] == ".ends":
            inside = False
        elif not inside and tokens[0].startswith("x"):
            parsed = instance(tokens)
            if parsed is None:
                raise StressError("%s:%d: unparsed instance %s" % (path, number, " ".join(tokens)))
            found.append(parsed)
    return found


def port_map(ports, nets, where):
    if len(ports) != len(nets):
        raise StressError("%s has %d nets for %d ports" % (where, len(nets), len(ports)))
    return dict(zip(ports, nets))


def resolve(net, ports, prefix):
    """Deck-level node name of a net seen inside an instance."""
    if net in ports:
        return ports[net]
    if net in GROUND:
        return "0"
    return prefix + net


def cdac_context(deck, cdac_file, switch_file, cdac="sar_cdac", switch="boot_switch",
                 gate_port="gate"):
    """The array's body, its port map in the deck, and its boot switches' GATE nodes."""
    cdac_cells = read_subckts(cdac_file)
    switch_cells = read_subckts(switch_file)
    if cdac not in cdac_cells:
        raise StressError("%s defines no %s" % (cdac_file, cdac))
    if switch not in switch_cells:
        raise StressError("%s defines no %s" % (switch_file, switch))
    cdac_ports, cdac_body = cdac_cells[cdac]
    switch_ports, switch_body = switch_cells[switch]
    if gate_port not in switch_ports:
        raise StressError("%s has no port %s" % (switch, gate_port))

    tops = [item for item in top_instances(deck) if item[2] == cdac]
    if len(tops) != 1:
        raise StressError("%s holds %d instances of %s, expected 1" % (deck, len(tops), cdac))
    top_name, top_nets, _ = tops[0]
    top_ports = {port: ("0" if net in GROUND else net)
                 for port, net in port_map(cdac_ports, top_nets, top_name).items()}
    top_prefix = top_name + "."

    switches = []
    gates = set()
    for name, nets, model in cdac_body:
        if model != switch:
            continue
        inner = {port: resolve(net, top_ports, top_prefix)
                 for port, net in port_map(switch_ports, nets, top_prefix + name).items()}
        gates.add(inner[gate_port])
        switches.append((top_prefix + name, inner))
    if not gates:
        raise StressError("%s holds no %s" % (cdac, switch))
    return {"body": cdac_body, "ports": top_ports, "prefix": top_prefix, "gates": gates,
            "switches": switches, "switch_body": switch_body}


def tracking_switches(context):
    """The array's MOSFETs whose gate is a boot switch GATE, as (name, kind, nets)."""
    found = []
    for name, nets, model in context["body"]:
        kind = FET_MODEL.match(model)
        if kind and len(nets) == 4 and \
                resolve(nets[1], context["ports"], context["prefix"]) in context["gates"]:
            found.append((name, kind.group(1), nets))
    if not found:
        raise StressError("no sar_cdac MOSFET is driven by a boot_switch gate")
    return found


def devices(deck, cdac_file, switch_file, **names):
    """Devices under test as (name, 'n' or 'p', {d, g, s, b: node})."""
    context = cdac_context(deck, cdac_file, switch_file, **names)
    found = []
    for prefix, inner in context["switches"]:
        for fet, fet_nets, fet_model in context["switch_body"]:
            kind = FET_MODEL.match(fet_model)
            if kind:
                found.append(fet_device(prefix + "." + fet, kind.group(1), fet_nets,
                                        inner, prefix + "."))
    for name, kind, nets in tracking_switches(context):
        found.append(fet_device(context["prefix"] + name, kind, nets, context["ports"],
                                context["prefix"]))
    return found


def plates(deck, cdac_file, switch_file, track_port="track", **names):
    """Each tracked plate with its tracking switch and the reference drivers on it.

    A plate is the terminal of a tracking switch that is not a port of the
    array; its drivers are the other MOSFETs of the array with a drain or
    source on that plate. Returns the deck node of TRACK and a list of
    (plate node, [tracking device], [driver devices]).
    """
    context = cdac_context(deck, cdac_file, switch_file, **names)
    ports, prefix, body = context["ports"], context["prefix"], context["body"]
    if track_port not in ports:
        raise StressError("sar_cdac has no port %s" % track_port)
    tracking = tracking_switches(context)
    tracking_names = {name for name, _, _ in tracking}
    found = {}
    for name, kind, nets in tracking:
        inner = [net for net in (nets[0], nets[2]) if net not in ports]
        if len(inner) != 1:
            raise StressError("tracking switch %s has %d terminals inside the array, expected 1"
                              % (name, len(inner)))
        plate = resolve(inner[0], ports, prefix)
        found.setdefault(plate, ([], []))[0].append(
            fet_device(prefix + name, kind, nets, ports, prefix))
    for name, nets, model in body:
        kind = FET_MODEL.match(model)
        if not kind or name in tracking_names or len(nets) != 4:
            continue
        for terminal in (nets[0], nets[2]):
            node = resolve(terminal, ports, prefix)
            if node in found:
                found[node][1].append(fet_device(prefix + name, kind.group(1), nets, ports, prefix))
                break
    for plate, (_, drivers) in found.items():
        if not drivers:
            raise StressError("plate %s has no reference driver" % plate)
    return ports[track_port], [(plate, pair[0], pair[1]) for plate, pair in sorted(found.items())]


def fet_device(name, kind, nets, ports, prefix):
    if len(nets) != 4:
        raise StressError("%s has %d terminals, expected 4" % (name, len(nets)))
    nodes = {terminal: resolve(net, ports, prefix) for terminal, net in zip("dgsb", nets)}
    return name, kind, nodes


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def column_name(header):
    match = re.fullmatch(r"v\((.+)\)", header.lower())
    return match.group(1) if match else header.lower()


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise StressError("no waveform file %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise StressError("%s is empty" % path)
        names = [column_name(word) for word in header]
        if len(set(names)) != len(names):
            raise StressError("%s: a column name repeats" % path)
        rows = []
        for number, line in enumerate(handle, 2):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise StressError("%s:%d: unparsed line %r" % (path, number, line.strip()[:60]))
            if len(values) != len(names):
                raise StressError("%s:%d: %d columns, expected %d"
                                  % (path, number, len(values), len(names)))
            rows.append(values)
    if not rows:
        raise StressError("%s holds no waveform" % path)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise StressError("%s holds values that are not finite" % path)
    return {name: data[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Device voltages
# ----------------------------------------------------------------------------

def terminal_voltages(waves, nodes):
    missing = sorted({node for node in nodes.values() if node != "0" and node not in waves})
    if missing:
        raise StressError("no column for node %s" % ", ".join(missing))
    zero = np.zeros_like(waves["time"])
    return {terminal: waves[node] if node != "0" else zero for terminal, node in nodes.items()}


def device_stress(kind, volts):
    """Oxide or channel voltages and junction reverse biases, each over time."""
    gate, drain, source, bulk = volts["g"], volts["d"], volts["s"], volts["b"]
    vgs = gate - source
    vgd = gate - drain
    sign = 1.0 if kind == "n" else -1.0

    # A channel counts as on while its gate is above the lower of source and
    # drain (below the higher, for a pfet), since the surface then sits near
    # that terminal and the oxide sees Vgs or Vgd. Only an off channel has its
    # gate-bulk voltage judged.
    on = np.maximum(sign * vgs, sign * vgd) > 0.0
    oxide = {
        "vgs": np.abs(vgs),
        "vgd": np.abs(vgd),
        "vds": np.abs(drain - source),
        "vgb": np.where(on, 0.0, np.abs(gate - bulk)),
    }
    junction = {
        "vdb": sign * (drain - bulk),
        "vsb": sign * (source - bulk),
    }
    return oxide, junction


def worst(waves, device_list):
    """Largest oxide and junction voltage, each as (volts, device, pair, time)."""
    if "time" not in waves:
        raise StressError("no time column")
    time = waves["time"]
    oxide_worst = None
    junction_worst = None
    for name, kind, nodes in device_list:
        oxide, junction = device_stress(kind, terminal_voltages(waves, nodes))
        for pair, trace in oxide.items():
            index = int(np.argmax(trace))
            if oxide_worst is None or trace[index] > oxide_worst[0]:
                oxide_worst = (float(trace[index]), name, pair, float(time[index]))
        for pair, trace in junction.items():
            index = int(np.argmax(trace))
            if junction_worst is None or trace[index] > junction_worst[0]:
                junction_worst = (float(trace[index]), name, pair, float(time[index]))
    if oxide_worst is None:
        raise StressError("no device to judge")
    return oxide_worst, junction_worst


# ----------------------------------------------------------------------------
# Non-overlap of the tracking switches and the reference drivers
# ----------------------------------------------------------------------------

# A device counts as conducting once its gate is this far past the nearer of
# source and drain, which lies below the threshold of every kit corner here.
VTH_ON = 0.2


def conduction(kind, volts):
    """How far a device's gate is past conduction (VTH_ON), over time."""
    sign = 1.0 if kind == "n" else -1.0
    gate, drain, source = volts["g"], volts["d"], volts["s"]
    return np.maximum(sign * (gate - source), sign * (gate - drain)) - VTH_ON


def driven(kind, volts, rail):
    """How far a driver's gate is past conduction from its rail terminal.

    A driver counts as on only by its gate against its reference side. A
    floating plate pushed past a rail can also make the driver conduct from
    the plate side, but that is not the driver turned on.
    """
    sign = 1.0 if kind == "n" else -1.0
    return sign * (volts["g"] - volts[rail]) - VTH_ON


def crossings(time, signal):
    """Zero crossings of a trace as (time, +1 rising or -1 falling), interpolated."""
    found = []
    above = signal > 0.0
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        a, b = signal[index], signal[index + 1]
        t = time[index] + (time[index + 1] - time[index]) * (-a) / (b - a)
        found.append((float(t), 1 if b > a else -1))
    return found


def intervals(time, margin):
    """Spans (start, end) over which a conduction margin is above zero."""
    spans = []
    start = float(time[0]) if margin[0] > 0.0 else None
    for t, direction in crossings(time, margin):
        if direction > 0:
            start = t
        elif start is not None:
            spans.append((start, t))
            start = None
    if start is not None:
        spans.append((start, float(time[-1])))
    return spans


def separation(switch, driver):
    """Gap between a switch span and a driver span, as (seconds, time, order).

    Disjoint spans give the time from the end of the earlier to the start of
    the later; overlapping spans give minus the overlap, ordered by which
    started first. The time is where the later span starts.
    """
    if switch[1] <= driver[0]:
        return driver[0] - switch[1], driver[0], "switch to driver"
    if driver[1] <= switch[0]:
        return switch[0] - driver[1], switch[0], "driver to switch"
    overlap = min(switch[1], driver[1]) - max(switch[0], driver[0])
    order = "driver to switch" if driver[0] <= switch[0] else "switch to driver"
    return -overlap, max(switch[0], driver[0]), order


def starts_between(spans, edges, direction, device):
    """After every TRACK edge of one direction the device conducts before the next edge."""
    for index, (start, edge) in enumerate(edges):
        if edge != direction:
            continue
        end = edges[index + 1][0] if index + 1 < len(edges) else None
        if not any(span[1] >= start and (end is None or span[0] <= end) for span in spans):
            raise StressError("the %s never conducts after the %s TRACK edge at %.2f ns"
                              % (device, "rising" if edge > 0 else "falling", start * 1e9))


def nonoverlap(waves, vdd, track, plate_list):
    """Smallest gap between a plate's tracking switch and its reference drivers.

    A conducting span of the switch and one of the drivers on the same plate
    are separated by the time from the end of one to the start of the other;
    spans that overlap count as minus the overlap. Returns (seconds, plate,
    time the later span starts, 'switch to driver' or 'driver to switch').
    """
    if "time" not in waves:
        raise StressError("no time column")
    if track not in waves:
        raise StressError("no column for node %s" % track)
    time = waves["time"]
    edges = crossings(time, waves[track] - vdd / 2.0)
    if not any(d > 0 for _, d in edges) or not any(d < 0 for _, d in edges):
        raise StressError("TRACK (%s) has no rising and falling edge" % track)
    tightest = None
    for plate, tracks, drivers in plate_list:
        switch = intervals(time, np.max([conduction(kind, terminal_voltages(waves, nodes))
                                         for _, kind, nodes in tracks], axis=0))
        driver = intervals(time, np.max([driven(kind, terminal_voltages(waves, nodes),
                                                "s" if nodes["d"] == plate else "d")
                                         for _, kind, nodes in drivers], axis=0))
        starts_between(switch, edges, 1, "tracking switch of %s" % plate)
        starts_between(driver, edges, -1, "reference driver of %s" % plate)
        for one in switch:
            for other in driver:
                gap, when, order = separation(one, other)
                if tightest is None or gap < tightest[0]:
                    tightest = (gap, plate, when, order)
    if tightest is None:
        raise StressError("no plate to judge")
    return tightest


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise StressError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise StressError("SIGNOFF_VDD is not a number: %r" % text)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default="stress.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--deck", default=os.path.join(ROOT, "benches", "stress.sp"))
    parser.add_argument("--cdac", default=os.path.join(ROOT, "analog", "sar_cdac.spice"))
    parser.add_argument("--switch", default=os.path.join(ROOT, "analog", "boot_switch.spice"))
    args = parser.parse_args(argv)

    try:
        vdd = supply()
        folder = os.environ.get("SIGNOFF_DIR", ".")
        device_list = devices(args.deck, args.cdac, args.switch)
        waves = read_waves(os.path.join(folder, args.file))
        oxide, junction = worst(waves, device_list)
        track, plate_list = plates(args.deck, args.cdac, args.switch)
        gap = nonoverlap(waves, vdd, track, plate_list)
    except StressError as error:
        print("stress: %s" % error, file=sys.stderr)
        return 1

    print("overstress_mv = %.1f" % ((oxide[0] - vdd) * 1e3))
    print("junction_reverse_v = %.3f" % junction[0])
    print("worst oxide or channel: %s %s %.3f V at %.2f ns, supply %.2f V"
          % (oxide[1], PAIRS[oxide[2]], oxide[0], oxide[3] * 1e9, vdd))
    print("worst junction: %s %s %.3f V at %.2f ns"
          % (junction[1], PAIRS[junction[2]], junction[0], junction[3] * 1e9))
    print("devices judged: %d" % len(device_list))
    print("nonoverlap_ns = %.3f" % (gap[0] * 1e9))
    print("tightest non-overlap: plate %s, %s, the later on at %.2f ns, %d plates"
          % (gap[1], gap[3], gap[2] * 1e9, len(plate_list)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
