#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_logic_spice.py  Yosys-mapped logic as a kit-cell SPICE netlist
# ----------------------------------------------------------------------------
"""Synthesises the control logic onto sky130_fd_sc_hd and writes it as one
SPICE subcircuit of kit standard cells, for the benches that need the logic's
own current. The output is a build product and says so in its header.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER_PINS = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

# Cells the stock flow keeps out of synthesis, and the low-power cells whose
# extra supply pins this netlist cannot tie sensibly.
DONT_USE = ["sky130_fd_sc_hd__probe_*", "sky130_fd_sc_hd__lpflow_*",
            "sky130_fd_sc_hd__clkdlybuf*", "sky130_fd_sc_hd__dlygate*",
            "sky130_fd_sc_hd__dlymetal*", "sky130_fd_sc_hd__mux4*"]


class GenerateError(Exception):
    pass


# ----------------------------------------------------------------------------
# synthesis
# ----------------------------------------------------------------------------

def yosys_script(sources, top, liberty, json_path):
    reads = "\n".join("read_slang %s" % source for source in sources)
    dont_use = " ".join("-dont_use %s" % name for name in DONT_USE)
    return "\n".join([
        "read_liberty -lib %s" % liberty,
        reads,
        "hierarchy -check -top %s" % top,
        "synth -flatten -top %s" % top,
        "dfflibmap -liberty %s %s" % (liberty, dont_use),
        "abc -liberty %s %s" % (liberty, dont_use),
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        "stat -liberty %s" % liberty,
        "write_json %s" % json_path,
    ]) + "\n"


def synthesise(sources, top, liberty, workdir):
    for source in sources:
        if not os.path.isfile(source):
            raise GenerateError("no RTL file %s" % source)
    json_path = os.path.join(workdir, "%s.json" % top)
    script_path = os.path.join(workdir, "synth.ys")
    with open(script_path, "w") as handle:
        handle.write(yosys_script(sources, top, liberty, json_path))
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", os.path.join(workdir, "yosys.log"), "-s", script_path],
                            capture_output=True, text=True, env=env)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise GenerateError("yosys failed: %s" % " | ".join(tail))
    with open(json_path) as handle:
        return json.load(handle)


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def cell_pin_orders(path):
    """Port order of every .subckt in the kit's cell netlist."""
    if not os.path.isfile(path):
        raise GenerateError("no kit cell netlist %s" % path)
    orders = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    if not orders:
        raise GenerateError("%s holds no .subckt" % path)
    return orders


def port_names(module):
    """Module ports bit by bit, in declaration order, buses from bit 0 up."""
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            ports.append((name, bits[0], port["direction"]))
        else:
            for index, bit in enumerate(bits):
                ports.append(("%s%d" % (name, index), bit, port["direction"]))
    return ports


def net_names(module, ports):
    """Node name of every bit, and the ports that share a bit with an earlier one."""
    names, shared = {}, []
    for name, bit, direction in ports:
        if bit in names and not isinstance(bit, str):
            if direction != "output":
                raise GenerateError("input %s shares a net with port %s" % (name, names[bit]))
            shared.append((name, names[bit]))
            continue
        names[bit] = name
    for name, net in sorted(module["netnames"].items()):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
            names[bit] = "n_%s%s" % (clean, "" if len(net["bits"]) == 1 else "_%d" % index)
    return names, shared


def liberty_outputs(path):
    """Output pins of every cell in a Liberty file."""
    outputs, cell, pin = {}, None, None
    with open(path) as handle:
        for line in handle:
            match = re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', line)
            if match:
                cell = match.group(1)
                outputs.setdefault(cell, set())
                continue
            match = re.match(r'\s*pin\s*\(\s*"?([\w]+)"?\s*\)', line)
            if match:
                pin = match.group(1)
                continue
            if cell and pin and re.match(r"\s*direction\s*:\s*\"?output", line):
                outputs[cell].add(pin)
    if not outputs:
        raise GenerateError("%s holds no cell" % path)
    return outputs


def write_netlist(design, top, orders, out_path, source_names, outputs):
    if top not in design["modules"]:
        raise GenerateError("top module %s is not in the synthesised design" % top)
    module = design["modules"][top]
    ports = port_names(module)
    names, shared = net_names(module, ports)
    seen_ports = {name for name, _, _ in ports}
    if "VDD" in seen_ports or "VSS" in seen_ports:
        raise GenerateError("a logic port is named VDD or VSS")

    lines = ["* generated by scripts/gen_logic_spice.py from %s; do not edit" % ", ".join(source_names),
             ".subckt %s_cells VDD VSS %s" % (top, " ".join(name for name, _, _ in ports))]
    counts = {}
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise GenerateError("cell %s of instance %s is not a kit cell" % (kind, instance))
        nodes = []
        for pin in orders[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if pin in outputs.get(kind, ()):
                    nodes.append("n_open_%d_%s" % (index, pin))
                    continue
                raise GenerateError("pin %s of %s (%s) is unconnected" % (pin, instance, kind))
            bit = bits[0]
            if isinstance(bit, str):
                nodes.append({"0": "VSS", "1": "VDD"}.get(bit) or "n_undef_%d" % index)
            else:
                nodes.append(names[bit])
        lines.append("x%d %s %s" % (index, " ".join(nodes), kind))
        counts[kind] = counts.get(kind, 0) + 1

    # Yosys merges equal registers, so two outputs can share one net (T7 and
    # DOUT3). A buffer drives the second port, which would otherwise float.
    for name, source in shared:
        lines.append("xshared_%s %s VSS VSS VDD VDD %s sky130_fd_sc_hd__buf_1" % (name, source, name))
        counts["sky130_fd_sc_hd__buf_1"] = counts.get("sky130_fd_sc_hd__buf_1", 0) + 1

    # ports that pass straight through or are tied
    for name, bit, direction in ports:
        if direction == "output" and isinstance(bit, str):
            raise GenerateError("output %s is tied to a constant" % name)
    lines.append(".ends %s_cells" % top)

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sources", nargs="+", help="SystemVerilog files")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)
    try:
        if not args.pdk_root:
            raise GenerateError("PDK_ROOT is not set")
        liberty = os.path.join(args.pdk_root, LIBERTY)
        if not os.path.isfile(liberty):
            raise GenerateError("no Liberty file %s" % liberty)
        orders = cell_pin_orders(os.path.join(args.pdk_root, CELL_SPICE))
        with tempfile.TemporaryDirectory() as workdir:
            design = synthesise(args.sources, args.top, liberty, workdir)
        counts = write_netlist(design, args.top, orders, args.out,
                               [os.path.basename(source) for source in args.sources],
                               liberty_outputs(liberty))
    except GenerateError as error:
        print("gen_logic_spice: %s" % error, file=sys.stderr)
        return 1
    flops = sum(n for kind, n in counts.items() if "df" in kind or "dl" in kind)
    print("cells = %d" % sum(counts.values()))
    print("flip_flops = %d" % flops)
    return 0


if __name__ == "__main__":
    sys.exit(main())
