# ----------------------------------------------------------------------------
# lf_core.py  drawn loop filter cells from device primitives
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
import time

import klayout.db as db

# ----------------------------------------------------------------------------
# Op-amp device table (mirrors analog/ota.spice)
# ----------------------------------------------------------------------------
# MOS terminals are D G S B, resistors A B body, MIMs top plate then bottom.
# Placement is row/fingers for MOS, res/segments, and mim/slot or cell/slot
# for the slots named in OTA_COLUMNS.
OTA_DEVICES = [
    # instance  model                               terminals                   w      l       placement
    ("XPDI",    "sky130_fd_sc_hd__inv_1",           "PD VSS VSS VDD VDD PDB",   None,  None,   "cell/0"),
    ("XPD0",    "sky130_fd_pr__nfet_01v8",          "IB PD VSS VSS",            1,     0.15,   "bias/1"),
    ("XPD1",    "sky130_fd_pr__pfet_01v8",          "VBP PDB VDD VDD",          1,     0.15,   "source/1"),
    ("XPD2",    "sky130_fd_pr__pfet_01v8",          "VBC PDB VDD VDD",          1,     0.15,   "source/1"),
    ("XB0",     "sky130_fd_pr__nfet_01v8",          "IB IB VSS VSS",            8,     1,      "bias/1"),
    ("XB1",     "sky130_fd_pr__nfet_01v8",          "TAIL IB VSS VSS",          64,    1,      "bias/8"),
    ("XB2",     "sky130_fd_pr__nfet_01v8",          "TLC IB VSS VSS",           32,    1,      "bias/4"),
    ("XB3",     "sky130_fd_pr__nfet_01v8",          "VBP IB VSS VSS",           8,     1,      "bias/1"),
    ("XB4",     "sky130_fd_pr__pfet_01v8",          "VBP VBP VDD VDD",          8,     0.5,    "source/1"),
    ("XB5",     "sky130_fd_pr__pfet_01v8",          "OUTP VBP VDD VDD",         80,    0.5,    "source/10"),
    ("XB6",     "sky130_fd_pr__pfet_01v8",          "OUTN VBP VDD VDD",         80,    0.5,    "source/10"),
    ("XM1",     "sky130_fd_pr__nfet_01v8",          "S1P INP TAIL VSS",         64,    1,      "pair/4"),
    ("XM2",     "sky130_fd_pr__nfet_01v8",          "S1N INN TAIL VSS",         64,    1,      "pair/4"),
    ("XM3",     "sky130_fd_pr__pfet_01v8",          "S1P VBC VDD VDD",          32,    0.5,    "load/2"),
    ("XM4",     "sky130_fd_pr__pfet_01v8",          "S1N VBC VDD VDD",          32,    0.5,    "load/2"),
    ("XM7",     "sky130_fd_pr__pfet_01v8",          "S1P VBP VDD VDD",          16,    0.5,    "source/2"),
    ("XM8",     "sky130_fd_pr__pfet_01v8",          "S1N VBP VDD VDD",          16,    0.5,    "source/2"),
    ("XM5",     "sky130_fd_pr__nfet_01v8",          "OUTP S1P VSS VSS",         48,    0.5,    "second/4"),
    ("XM6",     "sky130_fd_pr__nfet_01v8",          "OUTN S1N VSS VSS",         48,    0.5,    "second/4"),
    ("XCC1",    "sky130_fd_pr__cap_mim_m3_1",       "S1P ZP",                   23.5,  23.5,   "mim/0"),
    ("XCC2",    "sky130_fd_pr__cap_mim_m3_1",       "S1N ZN",                   23.5,  23.5,   "mim/1"),
    ("XRZ1",    "sky130_fd_pr__res_high_po_1p41",   "ZP OUTP VSS",              1.41,  20.19,  "res/2"),
    ("XRZ2",    "sky130_fd_pr__res_high_po_1p41",   "ZN OUTN VSS",              1.41,  20.19,  "res/2"),
    ("XRS1",    "sky130_fd_pr__res_high_po_0p35",   "OUTP CMS VSS",             0.35,  400,    "res/8"),
    ("XRS2",    "sky130_fd_pr__res_high_po_0p35",   "OUTN CMS VSS",             0.35,  400,    "res/8"),
    ("XCS1",    "sky130_fd_pr__cap_mim_m3_1",       "OUTP CMS",                 10,    10,     "mim/2"),
    ("XCS2",    "sky130_fd_pr__cap_mim_m3_1",       "OUTN CMS",                 10,    10,     "mim/3"),
    ("XC1",     "sky130_fd_pr__nfet_01v8_lvt",      "VBC CMG TLC VSS",          32,    1,      "cmfb/4"),
    ("XC2",     "sky130_fd_pr__nfet_01v8_lvt",      "VDD VHALF TLC VSS",        32,    1,      "cmfb/4"),
    ("XC3",     "sky130_fd_pr__pfet_01v8",          "VBC VBC VDD VDD",          32,    0.5,    "load/2"),
]

# Rows from the bottom up. Order tokens are NAME or NAME:fingers, d for a
# dummy tied to its neighbour strip and | for a diffusion break.
OTA_ROWS = [
    # row       well  strips down  gates below  substrate ring  order
    ("bias",    "p",  "VSS",       "",          False,          "d XB0 XB1 XB2 XB3 d | XPD0"),
    ("second",  "p",  "VSS",       "",          False,          "d XM5 XM6 d"),
    ("pair",    "p",  "TAIL",      "XM2",       True,           "d XM1:1 XM2:2 XM1:2 XM2:2 XM1:1 d"),
    ("cmfb",    "p",  "TLC",       "",          False,          "d XC1 XC2 d"),
    ("load",    "n",  "VDD",       "",          False,          "d XM3 XC3 XM4 d"),
    ("source",  "n",  "VDD",       "",          False,          "d XB5 XM7 XB4 XM8 XB6 d | XPD1 | XPD2"),
]

# Passives and the kit cell, stacked from the bottom up above the rows and
# in one column right of the met3 lines.
OTA_COLUMNS = {
    "above": ["res"],
    "right": ["mim/0", "mim/1", "mim/2", "mim/3", "cell/0"],
}

OTA_PORTS = "VDD VSS PD IB VHALF INP INN OUTP OUTN CMS CMG"

# ----------------------------------------------------------------------------
# Network resistor array plan
# ----------------------------------------------------------------------------
# Segment rows from the bottom up, each a list of (instance, segment) or None
# for a dummy. Pair slot s holds P unit s beside N unit 14 - s, and the slots
# fill a 3 x 5 grid in row order, so slot s and slot 14 - s mirror each other
# through the array centre and g_Pi + g_Ni stays constant under a linear
# gradient in either direction. The network segments sit at the end next to
# the met3 lines, which keeps the T-node wires short.
DAC_UNITS       = 15
UNIT_SEGMENTS   = 16
ARRAY_SLOTS     = (3, 5)
NETWORK_ENDS    = {
    0: ["xrinp", "xrinn", "xrxpa", "xrxna", "xrxpb", "xrxnb", "xrxpc", "xrxnc"],
    2: ["xrtpa", "xrtna", "xrtpb", "xrtnb", "xrtpc", "xrtnc", "xrtpd", "xrtnd"],
}


def resistor_array_plan(units=DAC_UNITS):
    rows, columns = ARRAY_SLOTS
    if rows * columns != units:
        raise LayoutError(f"{units} DAC units do not fill a {rows} x {columns} grid")
    end = len(NETWORK_ENDS[0])
    plan = []
    for row in range(rows):
        right = NETWORK_ENDS.get(row, [None] * end)
        line = [None]
        for column in range(columns):
            slot = row * columns + column
            line += [(f"xrup{slot}", k) for k in range(UNIT_SEGMENTS)]
            line += [(f"xrun{units - 1 - slot}", k) for k in range(UNIT_SEGMENTS)]
        line += [(name, 0) if name else None for name in right] + [None]
        plan.append(line)
    width = len(plan[0])
    return [[None] * width] + plan + [[None] * width]


CELLS = {
    "ota": (OTA_DEVICES, OTA_ROWS, OTA_COLUMNS, OTA_PORTS),
}

# ----------------------------------------------------------------------------
# Design rules (nm), from the kit's Magic tech file
# ----------------------------------------------------------------------------
GRID            = 5
LICON           = 170
LICON_SPACE     = 170
DIFF_LICON      = 120
POLY_LICON      = 80     # licon.8a
POLY_ENDCAP     = 130    # poly.8
POLY_SPACE      = 210    # poly.2
MOS_W_MIN       = 420    # diff/tap.2
MCON            = 170
MCON_SPACE      = 190
MET1_MCON       = 60     # met1 overlap of mcon, one direction
VIA1            = 150
VIA1_END        = 165    # via.5a, met1 past via1 on the track side
VIA2            = 200
VIA3            = 200
VIA3_SPACE      = 200
TAP_HEIGHT      = 410
IMPLANT_DIFF    = 125    # nsd/psd.5
NWELL_DIFF      = 180    # diff/tap.8, diff/tap.10
LVTN_GATE       = 180
LVTN_SPACE      = 380    # lvtn.2
RES_CONTACT     = 2000   # licon.1c, p+ poly resistor contact
RES_END         = 2160   # extend xpc xhrpoly
RES_LICON_W     = 190
RES_LICON_PITCH = 360
RES_RPM         = 200
RES_NPC         = 95
MIM_MET3        = 200
MIM_VIA3        = 300
MIM_MET4        = 195
MIM_VIA3_COLUMNS = 2
MIM_LAND        = 2000   # capm.11 and capm.2b, other met3 off the plate
MIM_TAB_GAP     = 2500   # capm.2b, plate tab to the top plate's met3 landing
FREE_Y          = 600    # met2 wire pitch when a wire picks its height

# Drawing choices
SD_MIN          = 440    # S/D strip width
DIFF_BREAK      = 700
GATE_PITCH_MIN  = 800    # finger pitch that leaves a gate exit between met1 strips
WIRE1           = 260    # met1 strips, via1 inside by 55
TRACK           = 300    # met2 tracks
TRACK_PITCH     = 600
SPINE           = 400    # met3 lines
SPINE_PITCH     = 800
BAR_GAP         = 400    # diffusion to gate bar
BAR_HEIGHT      = 350
TAP_GAP         = 340    # gate bar to tap strip
TAP_MARGIN      = 1200   # tap strip beyond the row's diffusion
CHANNEL_GAP     = 600
ROW_GAP         = 600
RES_GAP         = 1000
RES_MARGIN      = 600
RES_GROUP_GAP   = 1500
NWELL_MARGIN    = 400
POCKET_CLEAR    = 400    # p-well contents to the ring's inner edge
DNW_RING_IN     = 1030   # n-well ring inside the deep n-well edge
DNW_RING_OUT    = 400    # n-well ring outside the deep n-well edge
OBJECT_GAP      = 3000

# Each drawn value against the rule it must meet, read from the tech file by
# the rule's name in Magic's message.
RULE_CHECKS = [
    # rule                 drawn
    ("poly.2",             POLY_SPACE),
    ("poly.8",             POLY_ENDCAP),
    ("licon.8a",           POLY_LICON),
    ("licon.11",           (SD_MIN - LICON) // 2),
    ("diff/tap.8",         NWELL_DIFF),
    ("met3.2",             SPINE_PITCH - SPINE),
    ("capm.11",            MIM_LAND),
    ("licon.1c + li.5",    RES_END),
]

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8":     ("n", 150, None),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", 150, "lvtn.drawing"),
    "sky130_fd_pr__pfet_01v8":     ("p", 150, None),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", 350, "lvtn.drawing"),
}
RES_MODELS = {
    "sky130_fd_pr__res_high_po_0p35": 350,
    "sky130_fd_pr__res_high_po_1p41": 1410,
}
MIM_MODELS = {"sky130_fd_pr__cap_mim_m3_1"}
KIT_CELL_PINS = {
    "sky130_fd_sc_hd__inv_1":  "A VGND VNB VPB VPWR Y",
    "sky130_fd_sc_hd__inv_2":  "A VGND VNB VPB VPWR Y",
    "sky130_fd_sc_hd__or2_1":  "A B VGND VNB VPB VPWR X",
    "sky130_fd_sc_hd__and2_1": "A B VGND VNB VPB VPWR X",
    "sky130_fd_sc_hd__a21o_1": "A1 A2 B1 VGND VNB VPB VPWR X",
}
KIT_CELLS = set(KIT_CELL_PINS)
KIT_CELL_WIRES = (0, 1190, 1900, 2720)    # VGND, A, Y, VPWR heights in the cell

LAYER_NAMES = [
    "nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "poly.res",
    "licon1.drawing", "li1.drawing", "mcon.drawing", "met1.drawing", "via.drawing",
    "met2.drawing", "via2.drawing", "met3.drawing", "met3.label", "met3.pin",
    "via3.drawing", "met4.drawing", "capm.drawing", "nsdm.drawing", "psdm.drawing",
    "npc.drawing", "rpm.drawing", "lvtn.drawing", "dnwell.drawing",
]


class LayoutError(Exception):
    pass


class SpineOrderError(LayoutError):
    pass


def nm(value):
    scaled = round(value * 1000)
    if scaled % GRID:
        raise LayoutError(f"size {value} um is off the {GRID} nm grid")
    return scaled


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    kit = os.path.join(root, "sky130A")
    paths = {
        "lyp":   os.path.join(kit, "libs.tech", "klayout", "tech", "sky130A.lyp"),
        "tech":  os.path.join(kit, "libs.tech", "magic", "sky130A.tech"),
        "cells": os.path.join(kit, "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"),
    }
    for name, path in paths.items():
        if not os.path.isfile(path):
            raise LayoutError(f"missing kit file {path}")
    return paths


def check_rules(tech_path):
    """Fail when the kit's Magic rules ask for more than a drawn value."""
    with open(tech_path) as handle:
        text = handle.read().replace("\\\n", " ")
    for rule, drawn in RULE_CHECKS:
        pattern = r"(\d+)[^\n\d\"]*\"[^\"\n]*\(" + re.escape(rule) + r"\)\""
        match = re.search(pattern, text)
        if not match:
            raise LayoutError(f"rule {rule} not found in {tech_path}")
        if int(match.group(1)) > drawn:
            raise LayoutError(f"rule {rule} asks for {match.group(1)} nm, the script draws {drawn}")


def read_layers(lyp_path):
    if not os.path.isfile(lyp_path):
        raise LayoutError(f"missing layer properties {lyp_path}")
    with open(lyp_path) as handle:
        text = handle.read()
    found = {}
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        found[name] = (int(layer), int(datatype))
    layers = {}
    for name in LAYER_NAMES:
        if name not in found:
            raise LayoutError(f"unknown layer {name} in {lyp_path}")
        layers[name] = found[name]
    return layers


# ----------------------------------------------------------------------------
# Canvas of shapes by layer name, with the met2 wire record
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in layers.items()}
        self.wires2 = []
        self.report = {}
        self.split = None
        self.bars = []

    def add(self, name, shape):
        if name not in self.index:
            raise LayoutError(f"unknown layer {name}")
        self.cell.shapes(self.index[name]).insert(shape)

    def rect(self, name, x1, y1, x2, y2):
        self.add(name, box(x1, y1, x2, y2))

    def square(self, name, x, y, size):
        half = size // 2
        self.add(name, db.Box(x - half, y - half, x - half + size, y - half + size))

    def track(self, net, x, y):
        self.wires2.append((net, x, y))

    def free_y(self, first, last, spacing=FREE_Y):
        """First height from first towards last that no met2 wire is near."""
        step = 100 if last >= first else -100
        # with met3 lines between two columns, only wires on the right count
        taken = [y for _, x, y in self.wires2 if self.split is None or x > self.split]
        y = first - first % GRID
        while (y - last) * step <= 0:
            if all(abs(y - other) >= spacing for other in taken):
                return y
            y += step
        return None

    def via1(self, x, y):
        self.square("via.drawing", x, y, VIA1)

    def label(self, net, x, y):
        self.add("met3.label", db.Text(net, x, y))
        self.add("met3.pin", db.Box(x - SPINE // 2, y - SPINE // 2, x + SPINE // 2, y + SPINE // 2))
        self.add("met3.pin", db.Text(net, x, y))

    def count(self, instance, model, **figures):
        entry = self.report.setdefault(instance, {"model": model, "count": 0, "area_um2": 0.0})
        entry["count"] += figures.get("count", 1)
        entry["area_um2"] += figures.get("area_um2", 0.0)


def contact_column(canvas, x, y1, y2, cut, space, layer):
    """Centred column of square cuts between y1 and y2."""
    pitch = cut + space
    count = (y2 - y1 - cut) // pitch + 1
    if count < 1:
        raise LayoutError(f"no room for a {layer} cut in {y2 - y1} nm")
    start = y1 + (y2 - y1 - (count - 1) * pitch - cut) // 2
    start -= start % GRID
    for k in range(count):
        y = start + k * pitch
        canvas.rect(layer, x - cut // 2, y, x - cut // 2 + cut, y + cut)
    return start, start + (count - 1) * pitch + cut


def contact_row(canvas, x1, x2, y, cut, space, layer):
    pitch = cut + space
    count = (x2 - x1 - cut) // pitch + 1
    if count < 1:
        raise LayoutError(f"no room for a {layer} cut in {x2 - x1} nm")
    start = x1 + (x2 - x1 - (count - 1) * pitch - cut) // 2
    start -= start % GRID
    for k in range(count):
        x = start + k * pitch
        canvas.rect(layer, x, y - cut // 2, x + cut, y - cut // 2 + cut)


# ----------------------------------------------------------------------------
# Device table reading
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, row):
        self.name, self.model, terminals, w, l, placement = row
        self.terminals = terminals.split()
        self.place, _, amount = placement.partition("/")
        self.amount = int(amount) if amount else 1
        self.w = w
        self.l = l
        if self.model in MOS_MODELS:
            self.kind = "mos"
            if len(self.terminals) != 4:
                raise LayoutError(f"{self.name}: a MOS device takes D G S B")
            _, lmin, _ = MOS_MODELS[self.model]
            self.l_nm = nm(l)
            if self.l_nm < lmin:
                raise LayoutError(f"{self.name}: no rule for l={l} on {self.model} (minimum {lmin / 1000})")
            w_nm = nm(w)
            if w_nm % self.amount or (w_nm // self.amount) % GRID:
                raise LayoutError(f"{self.name}: w={w} does not split into {self.amount} fingers")
            self.finger_w = w_nm // self.amount
            if self.finger_w < MOS_W_MIN:
                raise LayoutError(f"{self.name}: no rule for a {self.finger_w / 1000} um finger")
        elif self.model in RES_MODELS:
            self.kind = "res"
            width = RES_MODELS[self.model]
            if w is not None and nm(w) != width:
                raise LayoutError(f"{self.name}: {self.model} is drawn {width / 1000} um wide, not {w}")
            self.w_nm = width
            total = nm(l)
            if total % self.amount or (total // self.amount) % GRID:
                raise LayoutError(f"{self.name}: l={l} does not split into {self.amount} segments")
            self.segment = total // self.amount
            if self.segment < 500:
                raise LayoutError(f"{self.name}: no rule for a {self.segment / 1000} um segment")
        elif self.model in MIM_MODELS:
            self.kind = "mim"
            self.w_nm, self.l_nm = nm(w), nm(l)
            if min(self.w_nm, self.l_nm) < 2000:
                raise LayoutError(f"{self.name}: no rule for a MIM under 2 um")
        elif self.model in KIT_CELLS:
            self.kind = "cell"
        else:
            raise LayoutError(f"{self.name}: model {self.model} is not drawn")

    @property
    def drain(self):
        return self.terminals[0]

    @property
    def gate(self):
        return self.terminals[1]

    @property
    def source(self):
        return self.terminals[2]


# ----------------------------------------------------------------------------
# MOS finger row
# ----------------------------------------------------------------------------

class Finger:
    def __init__(self, device, gate, left, right, width, length, model):
        self.device = device
        self.gate = gate
        self.left = left
        self.right = right
        self.width = width
        self.length = length
        self.model = model
        self.x = 0
        self.side = "top"


def plan_fingers(row_name, order, devices):
    """Fingers left to right; None in the list stands for a diffusion break
    and a number for a gap of that many nm."""
    used = {name: 0 for name, dev in devices.items() if dev.kind == "mos" and dev.place == row_name}
    tokens = order.split()
    fingers = []
    current = None

    def next_device(k):
        for token in tokens[k + 1:]:
            if token in ("d", "|") or token.startswith("_"):
                continue
            return devices[token.partition(":")[0]]
        raise LayoutError(f"row {row_name}: a dummy has no device beside it")

    for k, token in enumerate(tokens):
        if token == "|":
            fingers.append(None)
            current = None
            continue
        if token.startswith("_"):
            fingers.append(int(token[1:]))
            current = None
            continue
        if token == "d":
            if current is None:
                dev = next_device(k)
                net = dev.source
                fingers.append(Finger(None, net, net, net, dev.finger_w, dev.l_nm, dev.model))
                current = net
            else:
                last = fingers[-1]
                fingers.append(Finger(None, current, current, current, last.width, last.length, last.model))
            continue
        name, _, amount = token.partition(":")
        flip = name.endswith("<")
        name = name.rstrip("<")
        if name not in devices:
            raise LayoutError(f"row {row_name}: unknown device {name}")
        dev = devices[name]
        if dev.kind != "mos" or dev.place != row_name:
            raise LayoutError(f"row {row_name}: {name} is not placed in this row")
        count = int(amount) if amount else dev.amount - used[name]
        used[name] += count
        fresh = (dev.drain, dev.source) if flip else (dev.source, dev.drain)
        for _ in range(count):
            if current is None:
                left, right = fresh
            elif current == dev.source:
                left, right = dev.source, dev.drain
            elif current == dev.drain:
                left, right = dev.drain, dev.source
            else:
                fingers.append(None)
                left, right = fresh
            fingers.append(Finger(dev, dev.gate, left, right, dev.finger_w, dev.l_nm, dev.model))
            current = right
    for name, count in used.items():
        if count != devices[name].amount:
            raise LayoutError(f"row {row_name}: {name} has {count} of {devices[name].amount} fingers placed")
    return fingers


def sd_width(lengths):
    return max([SD_MIN] + [GATE_PITCH_MIN - length for length in lengths])


def plan_row(row, devices, x0=0):
    """Diffusion islands of a row from x0, with strips and finger centres."""
    name, order = row[0], row[5]
    fingers = plan_fingers(name, order, devices)
    islands = []
    island = None
    x = x0
    for k, finger in enumerate(fingers):
        if finger is None or isinstance(finger, int):
            island = None
            x += DIFF_BREAK if finger is None else finger
            continue
        if island is None:
            island = {"strips": [], "fingers": [], "width": finger.width}
            islands.append(island)
            left_sd = sd_width([finger.length])
            island["strips"].append((x, x + left_sd, finger.left))
            x += left_sd
        if finger.width != island["width"]:
            raise LayoutError(f"row {name}: fingers of one diffusion differ in width")
        finger.x = x + finger.length // 2
        island["fingers"].append(finger)
        x += finger.length
        following = fingers[k + 1] if k + 1 < len(fingers) else None
        lengths = [finger.length] + ([following.length] if isinstance(following, Finger) else [])
        right_sd = sd_width(lengths)
        island["strips"].append((x, x + right_sd, finger.right))
        x += right_sd
    return islands, x


def track_slots(nets, shared=False):
    """Channel slot of each net; with shared, the plate nets, whose wires
    end at their own line beside the strip, take one slot together."""
    slots = {}
    plate = None
    k = 0
    for net in nets:
        if shared and re.fullmatch(PLATE_NET, net):
            if plate is None:
                plate = k
                k += 1
            slots[net] = plate
            continue
        k += shared and net in QUIET_NETS
        slots[net] = k
        k += 1 + (shared and net in QUIET_NETS)
    return slots


def draw_row(canvas, row, devices, y0, centre):
    """One row centred on x = centre, with its taps and channels from y0 up."""
    name, well, down_nets, bottom_gates, ring = row[:5]
    down = set(down_nets.split())
    below = set(bottom_gates.split())
    implant = "nsdm.drawing" if well == "p" else "psdm.drawing"
    tap_implant = "psdm.drawing" if well == "p" else "nsdm.drawing"
    tap_net = "VSS" if well == "p" else "VDD"
    if len(row) > 6:
        tap_net = row[6]
    pocket = well == "p" and tap_net != "VSS"

    # strips and fingers along x
    _, width_all = plan_row(row, devices)
    start = centre - width_all // 2
    islands, row_right = plan_row(row, devices, start - start % GRID)
    height = max(island["width"] for island in islands)

    # which side each gate bar sits on
    for island in islands:
        for finger in island["fingers"]:
            if finger.device is None:
                finger.side = "bottom" if finger.gate in down else "top"
            else:
                finger.side = "bottom" if "*" in below or finger.device.name in below else "top"

    # channel contents
    top_nets, bottom_nets = [], []
    for island in islands:
        for x1, x2, net in island["strips"]:
            target = bottom_nets if net in down else top_nets
            if net not in target:
                target.append(net)
        for finger in island["fingers"]:
            target = bottom_nets if finger.side == "bottom" else top_nets
            if finger.gate not in target:
                target.append(finger.gate)
    if tap_net not in bottom_nets:
        bottom_nets.append(tap_net)
    if pocket and "VDD" not in bottom_nets:
        bottom_nets.append("VDD")

    # vertical plan
    tap_bottom = BAR_GAP + BAR_HEIGHT + TAP_GAP + TAP_HEIGHT
    bottom_slot = track_slots(bottom_nets, len(row) > 6)
    top_slot = track_slots(top_nets, len(row) > 6)
    bottom_first = y0 + TRACK_PITCH // 2 + max(bottom_slot.values()) * TRACK_PITCH
    origin = bottom_first + CHANNEL_GAP + tap_bottom
    bottom_y = {net: bottom_first - bottom_slot[net] * TRACK_PITCH for net in bottom_nets}
    top_edge = origin + height + BAR_GAP + BAR_HEIGHT
    if ring:
        top_edge += TAP_GAP + TAP_HEIGHT
    top_first = top_edge + CHANNEL_GAP
    top_y = {net: top_first + top_slot[net] * TRACK_PITCH for net in top_nets}
    row_top = top_first + max(top_slot.values()) * TRACK_PITCH + TRACK_PITCH // 2

    # diffusion, contacts and strips
    left_edge = islands[0]["strips"][0][0]
    lvt_boxes = []
    for island in islands:
        xs = island["strips"][0][0]
        xe = island["strips"][-1][1]
        width = island["width"]
        canvas.rect("diff.drawing", xs, origin, xe, origin + width)
        for x1, x2, net in island["strips"]:
            xc = (x1 + x2) // 2
            xc -= xc % GRID
            low, high = contact_column(canvas, xc, origin + DIFF_LICON, origin + width - DIFF_LICON,
                                       LICON, LICON_SPACE, "licon1.drawing")
            canvas.rect("li1.drawing", xc - LICON // 2, low - 80, xc - LICON // 2 + LICON, high + 80)
            mlow, mhigh = contact_column(canvas, xc, low - 80, high + 80, MCON, MCON_SPACE, "mcon.drawing")
            if net in down:
                y_end = bottom_y[net] - VIA1_END
                canvas.rect("met1.drawing", xc - WIRE1 // 2, y_end, xc + WIRE1 // 2, mhigh + MET1_MCON)
                canvas.via1(xc, bottom_y[net])
                canvas.track(net, xc, bottom_y[net])
            else:
                y_end = top_y[net] + VIA1_END
                canvas.rect("met1.drawing", xc - WIRE1 // 2, mlow - MET1_MCON, xc + WIRE1 // 2, y_end)
                canvas.via1(xc, top_y[net])
                canvas.track(net, xc, top_y[net])

        # gates
        diff = box(xs, origin, xe, origin + width)
        for finger in island["fingers"]:
            half = finger.length // 2
            if finger.side == "top":
                poly = box(finger.x - half, origin - POLY_ENDCAP, finger.x - half + finger.length,
                           origin + height + BAR_GAP)
            else:
                poly = box(finger.x - half, origin - BAR_GAP, finger.x - half + finger.length,
                           origin + width + POLY_ENDCAP)
            canvas.add("poly.drawing", poly)
            area = (poly & diff).area() / 1e6
            if finger.device is not None:
                canvas.count(finger.device.name, finger.model, count=0, area_um2=area)
                entry = canvas.report[finger.device.name]
                entry["fingers"] = entry.get("fingers", 0) + 1
            else:
                canvas.count("dummy", finger.model, area_um2=area)
        canvas.rect(implant, xs - IMPLANT_DIFF, origin - IMPLANT_DIFF, xe + IMPLANT_DIFF,
                    origin + width + IMPLANT_DIFF)
        implants = {MOS_MODELS[f.model][2] for f in island["fingers"]}
        if len(implants) > 1:
            raise LayoutError(f"row {name}: one diffusion mixes threshold implants")
        lvt = implants.pop()
        if lvt:
            lvt_boxes.append(box(xs - LVTN_GATE, origin - LVTN_GATE, xe + LVTN_GATE, origin + width + LVTN_GATE))

    # one threshold implant across islands closer than its spacing rule
    if lvt_boxes:
        region = db.Region(lvt_boxes).sized(LVTN_SPACE // 2).merged().sized(-(LVTN_SPACE // 2))
        for polygon in region.each():
            canvas.add("lvtn.drawing", polygon)

    # gate bars, one per net and side
    all_fingers = [f for island in islands for f in island["fingers"]]
    bars = {}
    for k, finger in enumerate(all_fingers):
        key = (finger.side, finger.gate, k if finger.device is None else -1)
        bars.setdefault(key, []).append(finger)
    spans = []
    npc_spans = {}
    for (side, net, _), members in bars.items():
        reach = max(LICON // 2 + POLY_LICON, 250)
        x1 = min(f.x - max(f.length // 2, reach) for f in members)
        x2 = max(f.x + max(f.length // 2, reach) for f in members)
        for other_side, ox1, ox2, other in spans:
            if other_side == side and x1 < ox2 + POLY_SPACE and ox1 < x2 + POLY_SPACE:
                raise LayoutError(f"row {name}: gate bars of {net} and {other} overlap on the {side}")
        spans.append((side, x1, x2, net))
        if side == "top":
            b1 = origin + height + BAR_GAP
        else:
            b1 = origin - BAR_GAP - BAR_HEIGHT
        b2 = b1 + BAR_HEIGHT
        yc = (b1 + b2) // 2
        canvas.rect("poly.drawing", x1, b1, x2, b2)
        npc = npc_spans.setdefault((side, x1) if len(row) > 6 else side, [x1, x2, b1, b2])
        npc[0], npc[1] = min(npc[0], x1), max(npc[1], x2)
        for finger in members:
            canvas.square("licon1.drawing", finger.x, yc, LICON)
        lx1 = min(f.x for f in members) - 250
        lx2 = max(f.x for f in members) + 250
        canvas.rect("li1.drawing", lx1, yc - 115, lx2, yc + 115)
        centre = (x1 + x2) // 2
        exit_finger = min(members, key=lambda f: abs(f.x - centre))
        canvas.square("mcon.drawing", exit_finger.x, yc, MCON)
        if side == "top":
            canvas.rect("met1.drawing", exit_finger.x - WIRE1 // 2, yc - 145,
                        exit_finger.x + WIRE1 // 2, top_y[net] + VIA1_END)
            canvas.via1(exit_finger.x, top_y[net])
            canvas.track(net, exit_finger.x, top_y[net])
        else:
            canvas.rect("met1.drawing", exit_finger.x - WIRE1 // 2, bottom_y[net] - VIA1_END,
                        exit_finger.x + WIRE1 // 2, yc + 145)
            canvas.via1(exit_finger.x, bottom_y[net])
            canvas.track(net, exit_finger.x, bottom_y[net])

    for x1, x2, b1, b2 in npc_spans.values():
        canvas.rect("npc.drawing", x1 - 100, b1 - 10, x2 + 100, b2 + 10)

    # substrate or well taps, one run for the row or, in the network's
    # switch rows, one for each island with its own well or pocket
    tap_low = origin - tap_bottom
    margin, exit_gap = TAP_MARGIN, 800
    if len(row) > 6:
        runs = [(island["strips"][0][0], island["strips"][-1][1]) for island in islands]
        margin, exit_gap = ISLAND_MARGIN, ISLAND_EXIT
    else:
        runs = [(left_edge, row_right)]
    extent = {"x1": runs[0][0] - TAP_MARGIN - IMPLANT_DIFF, "x2": runs[-1][1] + TAP_MARGIN + IMPLANT_DIFF,
              "y1": y0, "y2": row_top, "well_y1": tap_low - NWELL_DIFF - 200, "well_y2": top_edge + 200}
    for run_left, run_right in runs:
        tx1 = run_left - margin
        tx2 = run_right + margin
        strips = [tap_low]
        if ring:
            strips.append(top_edge - TAP_HEIGHT)
        for ty in strips:
            canvas.rect("tap.drawing", tx1, ty, tx2, ty + TAP_HEIGHT)
            contact_row(canvas, tx1 + DIFF_LICON, tx2 - DIFF_LICON, ty + TAP_HEIGHT // 2, LICON,
                        LICON_SPACE, "licon1.drawing")
            canvas.rect("li1.drawing", tx1, ty + TAP_HEIGHT // 2 - 105, tx2, ty + TAP_HEIGHT // 2 + 105)
            canvas.rect(tap_implant, tx1 - IMPLANT_DIFF, ty - IMPLANT_DIFF, tx2 + IMPLANT_DIFF,
                        ty + TAP_HEIGHT + IMPLANT_DIFF)
        if ring:
            for cx in (tx1, tx2 - TAP_HEIGHT):
                canvas.rect("tap.drawing", cx, tap_low, cx + TAP_HEIGHT, top_edge)
                contact_column(canvas, cx + TAP_HEIGHT // 2, tap_low + TAP_HEIGHT + DIFF_LICON,
                               top_edge - TAP_HEIGHT - DIFF_LICON, LICON, LICON_SPACE, "licon1.drawing")
                canvas.rect("li1.drawing", cx + TAP_HEIGHT // 2 - 105, tap_low, cx + TAP_HEIGHT // 2 + 105,
                            top_edge)
                canvas.rect(tap_implant, cx - IMPLANT_DIFF, tap_low - IMPLANT_DIFF,
                            cx + TAP_HEIGHT + IMPLANT_DIFF, top_edge + IMPLANT_DIFF)
        exit_x = run_right + exit_gap
        exit_x -= exit_x % GRID
        tap_y = tap_low + TAP_HEIGHT // 2
        canvas.square("mcon.drawing", exit_x, tap_y, MCON)
        canvas.rect("met1.drawing", exit_x - WIRE1 // 2, bottom_y[tap_net] - VIA1_END,
                    exit_x + WIRE1 // 2, tap_y + 145)
        canvas.via1(exit_x, bottom_y[tap_net])
        canvas.track(tap_net, exit_x, bottom_y[tap_net])

        if pocket:
            inner = box(tx1 - IMPLANT_DIFF - POCKET_CLEAR, tap_low - IMPLANT_DIFF - POCKET_CLEAR,
                        tx2 + IMPLANT_DIFF + POCKET_CLEAR, top_edge + IMPLANT_DIFF + POCKET_CLEAR)
            ring_x, ring_y = draw_pocket(canvas, inner)
            canvas.square("mcon.drawing", ring_x, ring_y, MCON)
            canvas.rect("met1.drawing", ring_x - WIRE1 // 2, bottom_y["VDD"] - VIA1_END,
                        ring_x + WIRE1 // 2, ring_y + 145)
            canvas.via1(ring_x, bottom_y["VDD"])
            canvas.track("VDD", ring_x, bottom_y["VDD"])
            outer = inner.enlarged(DNW_RING_IN + DNW_RING_OUT, DNW_RING_IN + DNW_RING_OUT)
            extent["x2"] = max(extent["x2"], outer.right)
            extent["x1"] = min(extent["x1"], outer.left)
            extent["pocket"] = outer
        elif well == "n" and len(row) > 6:
            canvas.rect("nwell.drawing", tx1 - IMPLANT_DIFF - NWELL_MARGIN, extent["well_y1"],
                        tx2 + IMPLANT_DIFF + NWELL_MARGIN, extent["well_y2"])
    return extent


def draw_pocket(canvas, inner):
    """Deep n-well under inner with its n-well ring tapped all round;
    returns the ring's lower right corner for the supply exit."""
    dnw = inner.enlarged(DNW_RING_IN, DNW_RING_IN)
    outer = dnw.enlarged(DNW_RING_OUT, DNW_RING_OUT)
    canvas.add("dnwell.drawing", dnw)
    band = DNW_RING_IN + DNW_RING_OUT
    sides = [box(outer.left, outer.bottom, outer.right, inner.bottom),
             box(outer.left, inner.top, outer.right, outer.top),
             box(outer.left, inner.bottom, inner.left, inner.top),
             box(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        canvas.add("nwell.drawing", side)
    mid = band // 2
    half = TAP_HEIGHT // 2
    cx1, cy1 = inner.left - mid, inner.bottom - mid
    cx2, cy2 = inner.right + mid, inner.top + mid
    taps = [box(cx1 - half, cy1 - half, cx2 + half, cy1 + half),
            box(cx1 - half, cy2 - half, cx2 + half, cy2 + half),
            box(cx1 - half, cy1 - half, cx1 + half, cy2 + half),
            box(cx2 - half, cy1 - half, cx2 + half, cy2 + half)]
    for tap in taps:
        canvas.add("tap.drawing", tap)
        canvas.add("nsdm.drawing", tap.enlarged(IMPLANT_DIFF, IMPLANT_DIFF))
        canvas.add("li1.drawing", tap.enlarged(-100, -100) if tap.width() > tap.height()
                   else box(tap.left + 100, tap.bottom, tap.right - 100, tap.top))
    contact_row(canvas, cx1 + half, cx2 - half, cy1, LICON, LICON_SPACE, "licon1.drawing")
    contact_row(canvas, cx1 + half, cx2 - half, cy2, LICON, LICON_SPACE, "licon1.drawing")
    contact_column(canvas, cx1, cy1 + half + 200, cy2 - half - 200, LICON, LICON_SPACE, "licon1.drawing")
    contact_column(canvas, cx2, cy1 + half + 200, cy2 - half - 200, LICON, LICON_SPACE, "licon1.drawing")
    return cx2 - cx2 % GRID, cy1 - cy1 % GRID


# ----------------------------------------------------------------------------
# res_high_po segments
# ----------------------------------------------------------------------------

def res_end(canvas, x1, x2, yc, width):
    """Contact end of one segment, from the body edge x1 out to x2."""
    rows = max(1, (width - 2 * POLY_LICON - RES_LICON_W) // RES_LICON_PITCH + 1)
    first = yc - (RES_LICON_W + (rows - 1) * RES_LICON_PITCH) // 2
    first -= first % GRID
    x_far = x1 + RES_CONTACT if x2 > x1 else x1 - RES_CONTACT
    for k in range(rows):
        y = first + k * RES_LICON_PITCH
        canvas.rect("licon1.drawing", x1, y, x_far, y + RES_LICON_W)
    canvas.rect("li1.drawing", x1, yc - width // 2, x2, yc - width // 2 + width)
    contact_row(canvas, min(x1, x2) + 100, max(x1, x2) - 100, yc, MCON, MCON_SPACE, "mcon.drawing")
    pad = max(width // 2, 145)
    canvas.rect("met1.drawing", x1, yc - pad, x2, yc + pad)


def draw_resistors(canvas, devices, x0, y0):
    """Each resistor a stack of horizontal segments in series, first terminal
    on the right of the bottom segment."""
    y = y0 + RES_MARGIN
    x_right = x0
    for dev in devices:
        width = dev.w_nm
        pitch = width + RES_GAP
        body_x1 = x0 + RES_END
        body_x2 = body_x1 + dev.segment
        far_x = body_x2 + RES_END
        ends = []
        for k in range(dev.amount):
            yc = y + width // 2 + k * pitch
            low = yc - width // 2
            body = box(body_x1, low, body_x2, low + width)
            canvas.rect("poly.drawing", x0, low, far_x, low + width)
            canvas.add("poly.res", body)
            res_end(canvas, body_x1, x0, yc, width)
            res_end(canvas, body_x2, far_x, yc, width)
            ends.append(yc)
            canvas.count(dev.name, dev.model, count=0, area_um2=body.area() / 1e6)
        canvas.report[dev.name].update(count=1, segments=dev.amount)

        # series joins, alternating ends
        for k in range(dev.amount - 1):
            xa, xb = (x0, body_x1) if k % 2 == 0 else (body_x2, far_x)
            canvas.rect("met1.drawing", xa, ends[k], xb, ends[k + 1])

        # terminals out on met2
        first, second = dev.terminals[:2]
        via_x = far_x - 300
        canvas.via1(via_x, ends[0])
        canvas.track(first, via_x, ends[0])
        top = ends[-1] + width // 2
        if dev.amount % 2 == 0:
            canvas.via1(via_x, ends[-1])
            canvas.track(second, via_x, ends[-1])
        else:
            jog = ends[-1] + max(width // 2, 145) + 1000
            canvas.rect("met1.drawing", x0 + 170, ends[-1], x0 + 170 + WIRE1, jog + VIA1_END)
            canvas.via1(x0 + 300, jog)
            canvas.track(second, x0 + 300, jog)
            top = jog + TRACK // 2
        y = top + RES_GROUP_GAP
        x_right = max(x_right, far_x)

    top_edge = y - RES_GROUP_GAP + RES_MARGIN
    bottom = y0 + RES_MARGIN - RES_RPM
    canvas.rect("rpm.drawing", x0 - RES_RPM, bottom, x_right + RES_RPM, top_edge)
    canvas.rect("psdm.drawing", x0 - RES_RPM, bottom, x_right + RES_RPM, top_edge)
    canvas.rect("npc.drawing", x0 - RES_NPC, bottom + RES_RPM - RES_NPC, x_right + RES_NPC,
                top_edge - RES_RPM + RES_NPC)
    return x_right + RES_RPM, top_edge


# ----------------------------------------------------------------------------
# MIM unit
# ----------------------------------------------------------------------------

def draw_mim(canvas, dev, x0, y0, land_y=None, local=False, low_land=False):
    """Plates right of x0 from y0 up, both plates out to the left on met2.
    With land_y the top plate has no wire of its own and joins a met4 bar
    at that height, which the row's first unit takes out."""
    tab_x1 = x0
    plate_x1 = x0 + MIM_LAND + 1600
    x1 = plate_x1 + MIM_MET3
    y1 = y0 + MIM_MET3
    x2 = x1 + dev.w_nm
    y2 = y1 + dev.l_nm
    top, bottom = dev.terminals
    capm = box(x1, y1, x2, y2)
    canvas.add("capm.drawing", capm)
    canvas.rect("met3.drawing", plate_x1, y0, x2 + MIM_MET3, y2 + MIM_MET3)
    # Contact the top plate along its left edge only. Magic counts met4 over
    # the plate as wiring capacitance to the bottom plate (84 aF/um2), though
    # the top plate itself lies between the two.
    pitch = VIA3 + VIA3_SPACE
    nx = MIM_VIA3_COLUMNS
    ny = (dev.l_nm - 2 * MIM_VIA3 - VIA3) // pitch + 1
    sx = x1 + MIM_VIA3
    sy = y1 + (dev.l_nm - (ny - 1) * pitch - VIA3) // 2
    sy -= sy % GRID
    strip_x2 = sx + (nx - 1) * pitch + VIA3 + MIM_VIA3 - MIM_MET4
    canvas.rect("met4.drawing", x1 + MIM_MET4, y1 + MIM_MET4, strip_x2, y2 - MIM_MET4)
    for i in range(nx):
        for j in range(ny):
            canvas.rect("via3.drawing", sx + i * pitch, sy + j * pitch, sx + i * pitch + VIA3,
                        sy + j * pitch + VIA3)

    if land_y is not None:
        if not y1 + MIM_MET4 + 500 <= land_y <= y2 - MIM_MET4 - 500:
            raise LayoutError(f"{dev.name}: the row's top plate bar misses its plate")
        # a wire that ends at its own line beside the tab may share a height
        tab_y = y0 + 1000 if local else canvas.free_y(y0 + 400, y2 - 400, 2 * FREE_Y)
        if tab_y is None:
            raise LayoutError(f"{dev.name}: no free height for its bottom plate wire")
        canvas.rect("met3.drawing", tab_x1, tab_y - 400, plate_x1, tab_y + 400)
        canvas.square("via2.drawing", tab_x1 + 300, tab_y, VIA2)
        canvas.track(bottom, tab_x1 + 300, tab_y)
        canvas.count(dev.name, dev.model, area_um2=capm.area() / 1e6)
        return x2 + MIM_MET3, y2 + MIM_MET3

    # top plate landing, then the bottom plate tab well below it
    if low_land:
        land_y = canvas.free_y(y0 + 400 + MIM_TAB_GAP + FREE_Y, y2 - MIM_MET4 - 500)
    else:
        land_y = canvas.free_y(y2 - MIM_MET4 - 500, y1 + MIM_MET4 + 500)
    tab_y = None
    if land_y is not None:
        tab_y = canvas.free_y(y0 + 400, min(land_y - MIM_TAB_GAP, y2 - 400))
    if tab_y is None:
        raise LayoutError(f"{dev.name}: no free height for its plate wires")
    land_x2 = x1 - MIM_LAND
    canvas.rect("met4.drawing", tab_x1, land_y - 500, x1 + 2000, land_y + 500)
    canvas.rect("met3.drawing", tab_x1, land_y - 500, land_x2, land_y + 500)
    canvas.square("via3.drawing", land_x2 - 400, land_y, VIA3)
    canvas.square("via2.drawing", tab_x1 + 300, land_y, VIA2)
    canvas.track(top, tab_x1 + 300, land_y)
    canvas.rect("met3.drawing", tab_x1, tab_y - 400, plate_x1, tab_y + 400)
    canvas.square("via2.drawing", tab_x1 + 300, tab_y, VIA2)
    canvas.track(bottom, tab_x1 + 300, tab_y)
    canvas.count(dev.name, dev.model, area_um2=capm.area() / 1e6)
    return x2 + MIM_MET3, y2 + MIM_MET3


# ----------------------------------------------------------------------------
# Kit standard cell with its own taps
# ----------------------------------------------------------------------------

def draw_kit_cell(canvas, dev, cells_gds, x0, y0):
    """Kit cell at x0 + 1.5 um with taps on its left and pins out to the left."""
    source = db.Layout()
    source.read(cells_gds)
    if not source.has_cell(dev.model):
        raise LayoutError(f"{dev.model} is not in {cells_gds}")
    target = canvas.layout.create_cell(dev.model)
    target.copy_tree(source.cell(dev.model))
    origin_x = x0 + 1500
    origin_y = y0 + 300
    while not all(canvas.free_y(origin_y + y, origin_y + y) is not None for y in KIT_CELL_WIRES):
        origin_y += 100
    canvas.cell.insert(db.CellInstArray(target.cell_index(), db.Trans(origin_x, origin_y)))

    labels = {}
    for layer_index in source.layer_indexes():
        for shape in source.cell(dev.model).shapes(layer_index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, (shape.text_pos.x, shape.text_pos.y))
    a_pin, y_pin = labels.get("A"), labels.get("Y")
    if a_pin is None or y_pin is None:
        raise LayoutError(f"{dev.model} has no A or Y label")
    a_net, vgnd, vnb, vpb, vpwr, y_net = dev.terminals
    if vnb != "VSS" or vpb != vpwr:
        raise LayoutError(f"{dev.name}: its taps tie the body to VSS and the well to {vpwr}")
    rail_low, rail_high = KIT_CELL_WIRES[0], KIT_CELL_WIRES[3]

    # taps for the cell's well and substrate
    canvas.rect("nwell.drawing", origin_x - 1300, origin_y + 1305, origin_x + 100, origin_y + 2910)
    for ty1, implant, rail in ((1850, "nsdm.drawing", rail_high), (350, "psdm.drawing", rail_low)):
        tx1 = origin_x - 950
        canvas.rect("tap.drawing", tx1, origin_y + ty1, tx1 + 450, origin_y + ty1 + 450)
        canvas.rect(implant, tx1 - IMPLANT_DIFF, origin_y + ty1 - IMPLANT_DIFF, tx1 + 450 + IMPLANT_DIFF,
                    origin_y + ty1 + 450 + IMPLANT_DIFF)
        xc = tx1 + 225
        canvas.square("licon1.drawing", xc, origin_y + ty1 + 225, LICON)
        canvas.rect("li1.drawing", xc - 85, origin_y + min(ty1, rail) - 85, xc + 85,
                    origin_y + max(ty1 + 450, rail) + 85)
        canvas.square("mcon.drawing", xc, origin_y + rail, MCON)
        canvas.rect("met1.drawing", origin_x - 1300, origin_y + rail - 240, origin_x + 200,
                    origin_y + rail + 240)

    # pins out on met2
    outs = [
        (a_net, a_pin[0], KIT_CELL_WIRES[1], True),
        (y_net, y_pin[0], KIT_CELL_WIRES[2], True),
        (vgnd, 230, rail_low, False),
        (vpwr, 230, rail_high, False),
    ]
    if a_pin[1] != KIT_CELL_WIRES[1]:
        raise LayoutError(f"{dev.model}: pin A is not where the wires expect it")
    for net, px, py, on_li in outs:
        x = origin_x + px
        y = origin_y + py
        if on_li:
            canvas.square("mcon.drawing", x, y, MCON)
            canvas.rect("met1.drawing", x - 130, y - 160, x + 130, y + 160)
        canvas.via1(x, y)
        canvas.track(net, x, y)
    canvas.count(dev.name, dev.model)
    return origin_x + 1380 + 300, origin_y + 2910


# ----------------------------------------------------------------------------
# Cell assembly
# ----------------------------------------------------------------------------

def build(cell_name, layers, paths):
    if cell_name not in CELLS:
        raise LayoutError(f"unknown cell {cell_name}")
    table, rows, columns, ports = CELLS[cell_name]
    devices = {}
    for row in table:
        dev = Device(row)
        if dev.name in devices:
            raise LayoutError(f"{dev.name} appears twice")
        devices[dev.name] = dev
    row_names = {row[0] for row in rows}
    for dev in devices.values():
        if dev.kind == "mos" and dev.place not in row_names:
            raise LayoutError(f"{dev.name}: no row {dev.place}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    canvas = Canvas(layout, top, layers)

    # rows on one centre line
    centre = max(plan_row(row, devices)[1] for row in rows) // 2 + TAP_MARGIN + IMPLANT_DIFF
    y = 0
    extents = []
    for row in rows:
        extent = draw_row(canvas, row, devices, y, centre)
        extents.append((row[1], extent))
        y = extent["y2"] + ROW_GAP
    rows_top = y
    nrows = [e for well, e in extents if well == "n"]
    if nrows:
        canvas.rect("nwell.drawing", min(e["x1"] for e in nrows) - NWELL_MARGIN,
                    min(e["well_y1"] for e in nrows),
                    max(e["x2"] for e in nrows) + NWELL_MARGIN, max(e["well_y2"] for e in nrows))
    rows_right = max(e["x2"] for well, e in extents)

    # met3 lines right of the rows, one per net
    nets = []
    for dev in devices.values():
        for net in dev.terminals:
            if net not in nets:
                nets.append(net)
    spine_x0 = rows_right + 2000
    spine_x = {net: spine_x0 + k * SPINE_PITCH for k, net in enumerate(nets)}
    spines_right = spine_x0 + len(nets) * SPINE_PITCH

    # resistors above the rows, then the column right of the met3 lines
    right_x = spines_right + 2000
    for area, places in columns.items():
        if area == "above":
            x, y = 0, rows_top + 1500
        else:
            x, y = right_x, 0
        for place in places:
            kind, _, slot = place.partition("/")
            if kind == "res":
                members = [d for d in devices.values() if d.kind == "res"]
                _, y_top = draw_resistors(canvas, members, x, y)
            else:
                members = [d for d in devices.values() if d.kind == kind and d.amount == int(slot)]
                if len(members) != 1:
                    raise LayoutError(f"placement {place} holds {len(members)} devices")
                if kind == "mim":
                    _, y_top = draw_mim(canvas, members[0], x, y)
                else:
                    _, y_top = draw_kit_cell(canvas, members[0], paths["cells"], x, y)
            y = y_top + OBJECT_GAP
    for dev in devices.values():
        if dev.kind == "mos":
            canvas.report[dev.name]["count"] = 1
    placed = {d.name for d in devices.values() if d.kind != "mos"}
    missing = placed - set(canvas.report)
    if missing:
        raise LayoutError(f"not placed: {' '.join(sorted(missing))}")

    # met3 lines and the met2 wires onto them
    span = {}
    for net, _, yc in canvas.wires2:
        lo, hi = span.get(net, (yc, yc))
        span[net] = (min(lo, yc), max(hi, yc))
    wires = []
    for net, x_via, yc in canvas.wires2:
        sx = spine_x[net]
        wires.append((net, box(min(x_via - 200, sx - 300), yc - TRACK // 2, max(x_via + 200, sx + 300),
                               yc + TRACK // 2)))
    for net, (lo, hi) in span.items():
        sx = spine_x[net]
        canvas.rect("met3.drawing", sx - SPINE // 2, lo - 400, sx + SPINE // 2, hi + 400)

    # met2 clash check, and same-net wires that nearly touch filled as one
    ordered = sorted(wires, key=lambda item: item[1].bottom)
    merged = set()
    for i, (net, shape) in enumerate(ordered):
        grown = shape.enlarged(140, 140)
        for j in range(i + 1, len(ordered)):
            other, other_shape = ordered[j]
            if other_shape.bottom > grown.top:
                break
            if not grown.overlaps(other_shape):
                continue
            if other != net:
                raise LayoutError(f"met2 of {net} and {other} clash near {shape.center()}")
            fill = box(max(shape.left, other_shape.left), shape.bottom,
                       min(shape.right, other_shape.right), other_shape.top)
            canvas.add("met2.drawing", fill)
            merged.add(j)
    for j, (net, shape) in enumerate(ordered):
        canvas.add("met2.drawing", shape)
        if j not in merged:
            canvas.square("via2.drawing", spine_x[net], shape.center().y, VIA2)

    # port labels
    for port in ports.split():
        if port not in span:
            raise LayoutError(f"port {port} has no wire")
        lo, hi = span[port]
        canvas.label(port, spine_x[port], (lo + hi) // 2 - ((lo + hi) // 2) % GRID)

    canvas.report["_cell"] = {"bbox_um": [v / 1000 for v in (top.bbox().left, top.bbox().bottom,
                                                             top.bbox().right, top.bbox().top)]}
    return layout, canvas.report


# ----------------------------------------------------------------------------
# Network device table (mirrors analog/lf_net.spice)
# ----------------------------------------------------------------------------
C1_UNITS = [11.17, 11.37, 11.58, 11.79, 12.00, 12.22, 12.44, 12.66, 12.89, 13.13,
            13.36, 13.60, 13.85, 14.10, 14.35]
C2_UNITS = [15.86, 16.15, 16.44, 16.73, 17.04, 17.34, 17.65, 17.97, 18.30, 18.62,
            18.96, 19.30, 19.65, 20.00, 20.36]
C_FIXED  = 57.81
SEGMENT  = 39.23
RES_SEG  = "sky130_fd_pr__res_high_po_0p35"
MIM      = "sky130_fd_pr__cap_mim_m3_1"
NLVT     = "sky130_fd_pr__nfet_01v8_lvt"
PLVT     = "sky130_fd_pr__pfet_01v8_lvt"

NETWORK_GATES = [
    # instance  cell      terminals, supplies left out
    ("xtinv0a", "inv_1",  "TRIM0 trimb0"),
    ("xtinv0b", "inv_1",  "trimb0 b0"),
    ("xtinv1a", "inv_1",  "TRIM1 trimb1"),
    ("xtinv1b", "inv_1",  "trimb1 b1"),
    ("xtinv2a", "inv_1",  "TRIM2 trimb2"),
    ("xtinv2b", "inv_1",  "trimb2 b2"),
    ("xtinv3a", "inv_1",  "TRIM3 tb8"),
    ("xtinv3b", "inv_1",  "tb8 t8"),
    ("xrinva",  "inv_2",  "RST rstb"),
    ("xrinvb",  "inv_2",  "rstb rsti"),
    ("xdt4",    "or2_1",  "b2 t8 t4"),
    ("xdt12",   "and2_1", "b2 t8 t12"),
    ("xdt2",    "or2_1",  "b1 t4 t2"),
    ("xdt6",    "a21o_1", "t4 b1 t8 t6"),
    ("xdt10",   "a21o_1", "t8 b1 t12 t10"),
    ("xdt14",   "and2_1", "b1 t12 t14"),
    ("xdt1",    "or2_1",  "b0 t2 t1"),
    ("xdt3",    "a21o_1", "t2 b0 t4 t3"),
    ("xdt5",    "a21o_1", "t4 b0 t6 t5"),
    ("xdt7",    "a21o_1", "t6 b0 t8 t7"),
    ("xdt9",    "a21o_1", "t8 b0 t10 t9"),
    ("xdt11",   "a21o_1", "t10 b0 t12 t11"),
    ("xdt13",   "a21o_1", "t12 b0 t14 t13"),
    ("xdt15",   "and2_1", "b0 t14 t15"),
] + [(f"xdi{i}", "inv_1", f"t{i} tb{i}") for i in range(1, 16) if i != 8]

NETWORK_PORTS = ("VDD VSS INP INN VGP VGN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 RST "
                 + " ".join(f"DP{i}" for i in range(DAC_UNITS)) + " "
                 + " ".join(f"DN{i}" for i in range(DAC_UNITS)))


def side_nets(side):
    if side == "p":
        return {"X": "XP", "VG": "VGP", "OUT": "OUTN", "IN": "INP", "CROSS": "INN", "D": "DP"}
    return {"X": "XN", "VG": "VGN", "OUT": "OUTP", "IN": "INN", "CROSS": "INP", "D": "DN"}


def network_devices():
    table = []
    for name, cell, pins in NETWORK_GATES:
        nets = pins.split()
        terminals = " ".join(nets[:-1] + ["VSS VSS VDD VDD", nets[-1]])
        table.append((name, f"sky130_fd_sc_hd__{cell}", terminals, None, None, "cell/0"))
    for s in "pn":
        n = side_nets(s)
        x, vg, out = n["X"], n["VG"], n["OUT"]

        # resistors
        table += [
            (f"xrin{s}",  RES_SEG, f"{n['IN']} {vg} VSS",       0.35, SEGMENT, "array"),
            (f"xrx{s}a",  RES_SEG, f"{n['CROSS']} rx{s}1 VSS",  0.35, SEGMENT, "array"),
            (f"xrx{s}b",  RES_SEG, f"rx{s}1 {x} VSS",           0.35, SEGMENT, "array"),
            (f"xrx{s}c",  RES_SEG, f"{n['CROSS']} {x} VSS",     0.35, SEGMENT, "array"),
            (f"xrt{s}a",  RES_SEG, f"{x} rt{s}1 VSS",           0.35, SEGMENT, "array"),
            (f"xrt{s}b",  RES_SEG, f"rt{s}1 rt{s}2 VSS",        0.35, SEGMENT, "array"),
            (f"xrt{s}c",  RES_SEG, f"rt{s}2 XM VSS",            0.35, SEGMENT, "array"),
            (f"xrt{s}d",  RES_SEG, f"rt{s}1 XM VSS",            0.35, SEGMENT, "array"),
        ]
        for i in range(DAC_UNITS):
            table.append((f"xru{s}{i}", RES_SEG, f"{n['D']}{i} {vg} VSS", 0.35,
                          round(SEGMENT * UNIT_SEGMENTS, 2), f"array/{UNIT_SEGMENTS}"))

        # capacitors
        table += [
            (f"xc2{s}f", MIM, f"{x} {vg}",  C_FIXED, C_FIXED, "mim"),
            (f"xc2{s}g", MIM, f"{x} {vg}",  C_FIXED, C_FIXED, "mim"),
            (f"xc1{s}f", MIM, f"{x} {out}", C_FIXED, C_FIXED, "mim"),
        ]
        for i in range(1, DAC_UNITS + 1):
            table.append((f"xc1{s}{i}", MIM, f"{x} m1{s}{i}", C1_UNITS[i - 1], C1_UNITS[i - 1], "mim"))
            table.append((f"xc2{s}{i}", MIM, f"{x} m2{s}{i}", C2_UNITS[i - 1], C2_UNITS[i - 1], "mim"))

        # switches
        for i in range(1, DAC_UNITS + 1):
            table += [
                (f"xs1{s}{i}n", NLVT, f"m1{s}{i} t{i} {out} {out}",  2, 0.15, f"{s}1_sn/1"),
                (f"xs1{s}{i}p", PLVT, f"m1{s}{i} tb{i} {out} {out}", 4, 0.35, f"{s}1_sp/1"),
                (f"xh1{s}{i}n", NLVT, f"m1{s}{i} tb{i} {x} {x}",     1, 0.15, f"{s}1_hn/1"),
                (f"xh1{s}{i}p", PLVT, f"m1{s}{i} t{i} {x} {x}",      1, 0.35, f"{s}1_hp/1"),
                (f"xs2{s}{i}n", NLVT, f"m2{s}{i} t{i} {vg} {vg}",    4, 0.15, f"{s}2_sn/1"),
                (f"xs2{s}{i}p", PLVT, f"m2{s}{i} tb{i} {vg} {vg}",   8, 0.35, f"{s}2_sp/1"),
                (f"xh2{s}{i}n", NLVT, f"m2{s}{i} tb{i} {x} {x}",     1, 0.15, f"{s}2_hn/1"),
                (f"xh2{s}{i}p", PLVT, f"m2{s}{i} t{i} {x} {x}",      1, 0.35, f"{s}2_hp/1"),
            ]
        table += [
            (f"xr2{s}n", NLVT, f"{x} rsti {vg} {vg}",   10, 0.15, f"{s}2_sn/5"),
            (f"xr2{s}p", PLVT, f"{x} rstb {vg} {vg}",   20, 0.35, f"{s}2_sp/5"),
            (f"xr1{s}n", NLVT, f"{x} rsti {out} {out}", 10, 0.15, f"{s}1_sn/5"),
            (f"xr1{s}p", PLVT, f"{x} rstb {out} {out}", 20, 0.35, f"{s}1_sp/5"),
        ]
    return table


def mim_row_lines(devs, x0):
    """x of each unit's bottom plate line, at its tab's via, in a row of
    draw_mim units from x0."""
    lines = []
    x = x0
    for dev in devs:
        lines.append(x + 300)
        x += MIM_LAND + 1600 + 2 * MIM_MET3 + dev.w_nm + MIM_GAP
    return lines


def aligned(names, lines, devices, head=None):
    """Order tokens that put each device's drain strip on its plate line,
    with head before a gap. Returns the tokens and the row's left edge."""
    tokens = []
    cursor = left = None
    for name, line in zip(names, lines):
        dev = devices[name]
        sd = sd_width([dev.l_nm])
        start = line - (sd + dev.l_nm + sd // 2)
        start -= start % GRID
        if cursor is None:
            left = start
        elif start - cursor < DIFF_BREAK:
            raise LayoutError(f"{name}: no room beside its plate line")
        else:
            tokens.append(f"_{start - cursor}")
        tokens.append(name)
        cursor = start + 2 * sd + dev.l_nm
    if head is None:
        return tokens, left
    dev = devices[head]
    sd = sd_width([dev.l_nm])
    width = (dev.amount + 1) * sd + dev.amount * dev.l_nm
    return [head, f"_{HEAD_GAP}"] + tokens, left - HEAD_GAP - width


def bank_rows(side, bank, lines, devices):
    """Series and shunt switch rows under one trim bank, bottom up. The
    reset switch leads its series row, which keeps its T-node wire short."""
    n = side_nets(side)
    units = range(1, DAC_UNITS + 1)
    body = n["OUT"] if bank == 1 else n["VG"]
    rows = []
    for kind, row_body, head in (("s", body, f"xr{bank}{side}"), ("h", n["X"], None)):
        for well, suffix in (("p", "n"), ("n", "p")):
            names = [f"x{kind}{bank}{side}{i}{suffix}" for i in units]
            tokens, left = aligned(names, lines, devices, head + suffix if head else None)
            rows.append(((f"{side}{bank}_{kind}{suffix}", well, row_body, "*", False, " ".join(tokens), row_body),
                         left))
    return rows


FIXED_ROW        = ["xc2{s}f", "xc1{s}f", "xc2{s}g"]
MIM_GAP          = 3000
QUIET_NETS       = {"XP", "XN", "VGP", "VGN", "OUTP", "OUTN"}
PLATE_NET        = r"m[12][pn]\d+"
QUIET_GAP        = 3000   # met3 space each side of the op-amp's nodes
BANK_MARGIN      = 32000  # reset switch and pocket rings left of the first plate line
HEAD_GAP         = 16000  # deep n-well spacing between the reset's pocket and the first unit's
ISLAND_MARGIN    = 600    # tap run beyond an island, which keeps the T-node's wells small
ISLAND_EXIT      = 350
T_LINE           = 340    # met3 width of a T-node line, via2 and via3 enclosed
T_LINE_OFFSET    = 800    # T-node line on the shunt's source strip, left of the plate line
LEFT_STEP        = 1300
LEFT_TRIES       = 40
CELL_PITCH       = 4000
CELL_PIN_HEIGHTS = (600, 1050, 1500, 1950)
STACK_GAP        = 6000

# ----------------------------------------------------------------------------
# Resistor array of vertical segments
# ----------------------------------------------------------------------------

def res_end_vertical(canvas, xc, y_body, y_far, width):
    """Contact end of one vertical segment, from the body edge out to y_far."""
    y_contact = y_body + RES_CONTACT if y_far > y_body else y_body - RES_CONTACT
    canvas.rect("licon1.drawing", xc - RES_LICON_W // 2, y_body, xc - RES_LICON_W // 2 + RES_LICON_W, y_contact)
    low, high = min(y_body, y_far), max(y_body, y_far)
    canvas.rect("li1.drawing", xc - width // 2, low, xc - width // 2 + width, high)
    contact_column(canvas, xc, low + 100, high - 100, MCON, MCON_SPACE, "mcon.drawing")
    pad = max(width // 2, 145)
    canvas.rect("met1.drawing", xc - pad, low, xc + pad, high)
    return low, high


def channel_tracks(nets, edge, downward):
    """Track heights away from edge, a free track each side of a quiet net."""
    sign = -1 if downward else 1
    tracks = {}
    k = 0
    for net in nets:
        k += net in QUIET_NETS
        tracks[net] = edge + sign * (CHANNEL_GAP + TRACK_PITCH // 2 + k * TRACK_PITCH)
        k += 1 + (net in QUIET_NETS)
    return tracks


def channel_height(nets):
    return CHANNEL_GAP + (len(nets) + 2 * sum(net in QUIET_NETS for net in nets)) * TRACK_PITCH


def draw_res_array(canvas, devices, x0, y0):
    """Segment rows of resistor_array_plan() from y0 up, each with a channel
    below and above for its terminals."""
    plan = resistor_array_plan()
    width = RES_MODELS[RES_SEG]
    pitch = width + RES_GAP
    height = nm(SEGMENT) + 2 * RES_END
    placed = {}
    for line in plan:
        for item in line:
            if item:
                placed.setdefault(item[0], set()).add(item[1])
    for dev in devices.values():
        if dev.kind == "res" and dev.place == "array":
            if placed.get(dev.name) != set(range(dev.amount)):
                raise LayoutError(f"{dev.name}: the array holds {len(placed.get(dev.name, ()))} of its "
                                  f"{dev.amount} segments")
            if dev.segment != nm(SEGMENT):
                raise LayoutError(f"{dev.name}: the array draws {SEGMENT} um segments")
    unknown = set(placed) - set(devices)
    if unknown:
        raise LayoutError(f"array names unknown devices {' '.join(sorted(unknown))}")

    y = y0
    x_right = x0 + len(plan[0]) * pitch
    for line in plan:
        # terminal of each segment end
        ends = {"bottom": {}, "top": {}}
        runs = {}
        for c, item in enumerate(line):
            if item is None:
                ends["bottom"][c] = ends["top"][c] = "VSS"
                continue
            name, k = item
            dev = devices[name]
            last = dev.amount - 1
            bottom_first = k % 2 == 0
            if k == 0:
                ends["bottom" if bottom_first else "top"][c] = dev.terminals[0]
            if k == last:
                ends["top" if bottom_first else "bottom"][c] = dev.terminals[1]
            if k < last:
                runs[(name, k)] = c
        bottom_nets = list(dict.fromkeys(ends["bottom"][c] for c in sorted(ends["bottom"])))
        top_nets = list(dict.fromkeys(ends["top"][c] for c in sorted(ends["top"])))
        dummy_row = all(item is None for item in line)
        if dummy_row:
            top_nets = []
        row_y = y + channel_height(bottom_nets)
        bottom_y = channel_tracks(bottom_nets, row_y, True)
        top_edge = row_y + height
        top_y = channel_tracks(top_nets, top_edge, False)

        pads = {}
        for c, item in enumerate(line):
            xc = x0 + c * pitch + width // 2
            xc -= xc % GRID
            body = box(xc - width // 2, row_y + RES_END, xc - width // 2 + width, top_edge - RES_END)
            canvas.rect("poly.drawing", body.left, row_y, body.right, top_edge)
            canvas.add("poly.res", body)
            pads[(c, "bottom")] = res_end_vertical(canvas, xc, body.bottom, row_y, width)
            pads[(c, "top")] = res_end_vertical(canvas, xc, body.top, top_edge, width)
            if item is None:
                canvas.count("dummy_segment", RES_SEG, area_um2=body.area() / 1e6)
            else:
                canvas.count(item[0], RES_SEG, count=0, area_um2=body.area() / 1e6)

        # series joins
        for (name, k), c in runs.items():
            nxt = c + 1
            if line[nxt] != (name, k + 1):
                raise LayoutError(f"{name}: segment {k + 1} does not follow segment {k}")
            side = "top" if k % 2 == 0 else "bottom"
            low, high = pads[(c, side)]
            xa = x0 + c * pitch
            canvas.rect("met1.drawing", xa, low, xa + pitch + width, high)

        # terminals down and up to their tracks
        if dummy_row:
            low, high = pads[(0, "bottom")]
            canvas.rect("met1.drawing", x0, low, x_right - RES_GAP, high)
            tlow, thigh = pads[(0, "top")]
            canvas.rect("met1.drawing", x0, tlow, x_right - RES_GAP, thigh)
            canvas.rect("met1.drawing", x0 - 1200, low, x0 - 400, thigh)
            canvas.rect("met1.drawing", x0 - 1200, low, x0 + 200, high)
            canvas.rect("met1.drawing", x0 - 1200, tlow, x0 + 200, thigh)
            ends = {"bottom": {0: "VSS"}, "top": {}}
        for side, table in ends.items():
            for c, net in table.items():
                xc = x0 + c * pitch + width // 2
                xc -= xc % GRID
                low, high = pads[(c, side)]
                if side == "bottom":
                    ty = bottom_y[net]
                    canvas.rect("met1.drawing", xc - WIRE1 // 2, ty - VIA1_END, xc + WIRE1 // 2, low + 200)
                else:
                    ty = top_y[net]
                    canvas.rect("met1.drawing", xc - WIRE1 // 2, high - 200, xc + WIRE1 // 2, ty + VIA1_END)
                canvas.via1(xc, ty)
                canvas.track(net, xc, ty)

        # implants over the row
        canvas.rect("rpm.drawing", x0 - RES_RPM, row_y - RES_RPM, x_right - RES_GAP + RES_RPM, top_edge + RES_RPM)
        canvas.rect("psdm.drawing", x0 - RES_RPM, row_y - RES_RPM, x_right - RES_GAP + RES_RPM,
                    top_edge + RES_RPM)
        canvas.rect("npc.drawing", x0 - RES_NPC, row_y - RES_NPC, x_right - RES_GAP + RES_NPC, top_edge + RES_NPC)
        y = top_edge + channel_height(top_nets) + RES_GROUP_GAP

    for name, segments in placed.items():
        canvas.report[name].update(count=1, segments=len(segments))
    return x_right, y


# ----------------------------------------------------------------------------
# Kit cells stacked in a column, pins out to the right
# ----------------------------------------------------------------------------

def draw_kit_stack(canvas, cells, cells_gds, x0, y0):
    source = db.Layout()
    source.read(cells_gds)
    made = {}
    y = y0
    right = x0
    for dev in cells:
        if not source.has_cell(dev.model):
            raise LayoutError(f"{dev.model} is not in {cells_gds}")
        if dev.model not in made:
            target = canvas.layout.create_cell(dev.model)
            target.copy_tree(source.cell(dev.model))
            labels = {}
            for layer_index in source.layer_indexes():
                info = source.get_info(layer_index)
                if (info.layer, info.datatype) != (67, 5):
                    continue
                for shape in source.cell(dev.model).shapes(layer_index).each():
                    if shape.is_text():
                        labels.setdefault(shape.text_string, []).append((shape.text_pos.x, shape.text_pos.y))
            made[dev.model] = (target, labels, source.cell(dev.model).bbox())
        target, labels, bbox = made[dev.model]
        pins = KIT_CELL_PINS[dev.model].split()
        if len(pins) != len(dev.terminals):
            raise LayoutError(f"{dev.name}: {dev.model} takes {len(pins)} terminals")
        nets = dict(zip(pins, dev.terminals))
        if nets["VNB"] != "VSS" or nets["VPB"] != nets["VPWR"] or nets["VGND"] != "VSS":
            raise LayoutError(f"{dev.name}: its taps tie the body to VSS and the well to VPWR")
        origin_x, origin_y = x0 + 1500, y
        canvas.cell.insert(db.CellInstArray(target.cell_index(), db.Trans(origin_x, origin_y)))

        # taps and rails as in draw_kit_cell
        canvas.rect("nwell.drawing", origin_x - 1300, origin_y + 1305, origin_x + 100, origin_y + 2910)
        for ty1, implant, rail in ((1850, "nsdm.drawing", 2720), (350, "psdm.drawing", 0)):
            tx1 = origin_x - 950
            canvas.rect("tap.drawing", tx1, origin_y + ty1, tx1 + 450, origin_y + ty1 + 450)
            canvas.rect(implant, tx1 - IMPLANT_DIFF, origin_y + ty1 - IMPLANT_DIFF, tx1 + 450 + IMPLANT_DIFF,
                        origin_y + ty1 + 450 + IMPLANT_DIFF)
            xc = tx1 + 225
            canvas.square("licon1.drawing", xc, origin_y + ty1 + 225, LICON)
            canvas.rect("li1.drawing", xc - 85, origin_y + min(ty1, rail) - 85, xc + 85,
                        origin_y + max(ty1 + 450, rail) + 85)
            canvas.square("mcon.drawing", xc, origin_y + rail, MCON)
            canvas.rect("met1.drawing", origin_x - 1300, origin_y + rail - 240, origin_x + 200,
                        origin_y + rail + 240)
        for net, rail in ((nets["VGND"], 0), (nets["VPWR"], 2720)):
            canvas.via1(origin_x + 230, origin_y + rail)
            canvas.track(net, origin_x + 230, origin_y + rail)

        # signal pins, left to right at rising heights
        signals = [p for p in pins if p not in ("VGND", "VNB", "VPB", "VPWR")]
        if len(signals) > len(CELL_PIN_HEIGHTS):
            raise LayoutError(f"{dev.model}: more pins than wire heights")
        spots = []
        for pin in signals:
            if pin not in labels:
                raise LayoutError(f"{dev.model} has no label {pin}")
            spots.append((min(labels[pin], key=lambda p: abs(p[1] - 1190)), pin))
        spots.sort()
        for k in range(1, len(spots)):
            if spots[k][0][0] - spots[k - 1][0][0] < 400:
                raise LayoutError(f"{dev.model}: pins {spots[k - 1][1]} and {spots[k][1]} too close for wires")
        for ((px, py), pin), height in zip(spots, CELL_PIN_HEIGHTS):
            x = origin_x + px
            canvas.square("mcon.drawing", x, origin_y + py, MCON)
            canvas.rect("met1.drawing", x - WIRE1 // 2, origin_y + min(py, height) - 160,
                        x + WIRE1 // 2, origin_y + max(py, height) + 160)
            canvas.via1(x, origin_y + height)
            canvas.track(nets[pin], x, origin_y + height)
        canvas.count(dev.name, dev.model)
        right = max(right, origin_x + bbox.right)
        y += CELL_PITCH
    return right, y


# ----------------------------------------------------------------------------
# Wiring onto met3 lines
# ----------------------------------------------------------------------------

def wire_spines(canvas, spine_x, ports):
    span = {}
    for net, _, yc in canvas.wires2:
        if net not in spine_x:
            raise LayoutError(f"net {net} has no met3 line")
        lo, hi = span.get(net, (yc, yc))
        span[net] = (min(lo, yc), max(hi, yc))
    wires = []
    for net, x_via, yc in canvas.wires2:
        sx = spine_x[net]
        wires.append((net, box(min(x_via - 200, sx - 300), yc - TRACK // 2, max(x_via + 200, sx + 300),
                               yc + TRACK // 2)))
    for net, (lo, hi) in span.items():
        sx = spine_x[net]
        canvas.rect("met3.drawing", sx - SPINE // 2, lo - 400, sx + SPINE // 2, hi + 400)

    ordered = sorted(wires, key=lambda item: item[1].bottom)
    merged = set()
    for i, (net, shape) in enumerate(ordered):
        grown = shape.enlarged(140, 140)
        for j in range(i + 1, len(ordered)):
            other, other_shape = ordered[j]
            if other_shape.bottom > grown.top:
                break
            if not grown.overlaps(other_shape):
                continue
            if other != net:
                raise LayoutError(f"met2 of {net} and {other} clash near {shape.center()}")
            fill = box(max(shape.left, other_shape.left), shape.bottom,
                       min(shape.right, other_shape.right), other_shape.top)
            canvas.add("met2.drawing", fill)
            merged.add(j)
    for j, (net, shape) in enumerate(ordered):
        canvas.add("met2.drawing", shape)
        if j not in merged:
            canvas.square("via2.drawing", spine_x[net], shape.center().y, VIA2)

    for port in ports.split():
        if port not in span:
            raise LayoutError(f"port {port} has no wire")
        lo, hi = span[port]
        canvas.label(port, spine_x[port], (lo + hi) // 2 - ((lo + hi) // 2) % GRID)


def spine_order(wires, nets, split):
    """Order of the met3 lines between two columns. A wire from the left
    ends at its own line, so where a left wire of A and a right wire of B
    share a height, A's line must lie left of B's."""
    left, right = {}, {}
    for net, x, y in wires:
        (left if x < split else right).setdefault(net, []).append(y)
    # lines of nets wired mostly from the right lie further right
    rank = {}
    for k, net in enumerate(nets):
        share = len(right.get(net, ())) / max(1, len(right.get(net, ())) + len(left.get(net, ())))
        group = 0 if net not in right else 2 if net not in left else 1
        rank[net] = (3 if net in QUIET_NETS else group, round(share, 3), k)
    after = {net: set() for net in nets}
    needs = {net: 0 for net in nets}
    lefts = sorted((y, net) for net, ys in left.items() for y in ys)
    rights = sorted((y, net) for net, ys in right.items() for y in ys)
    start = 0
    near = TRACK + 140
    for y, a in lefts:
        while start < len(rights) and rights[start][0] <= y - near:
            start += 1
        k = start
        while k < len(rights) and rights[k][0] < y + near:
            b = rights[k][1]
            if b != a and b not in after[a]:
                after[a].add(b)
                needs[b] += 1
            k += 1
    ready = sorted((rank[net], net) for net in nets if needs[net] == 0)
    order = []
    while ready:
        _, net = ready.pop(0)
        order.append(net)
        for other in after[net]:
            needs[other] -= 1
            if needs[other] == 0:
                ready.append((rank[other], other))
        ready.sort()
    if len(order) != len(nets):
        stuck = sorted(net for net in nets if net not in order)
        raise SpineOrderError(f"met3 lines cannot be ordered for wires of {' '.join(stuck[:8])}")
    return order


# ----------------------------------------------------------------------------
# Network assembly
# ----------------------------------------------------------------------------

def build_network(layers, paths):
    """The left column is raised in steps until a wire order exists."""
    for step in range(LEFT_TRIES):
        try:
            return draw_network(layers, paths, step * LEFT_STEP)
        except SpineOrderError as error:
            last = error
    raise LayoutError(f"{last} at every one of {LEFT_TRIES} heights of the left column")


def draw_mim_row(canvas, devs, x0, y, local=False):
    """Units side by side from x0, their top plates joined by a met4 bar
    that the first unit takes out."""
    x, row_top = draw_mim(canvas, devs[0], x0, y, low_land=local)
    land_y = max(wy for net, wx, wy in canvas.wires2 if net == devs[0].terminals[0] and x0 <= wx < x)
    for dev in devs[1:]:
        x, unit_top = draw_mim(canvas, dev, x + MIM_GAP, y, land_y, local)
        row_top = max(row_top, unit_top)
    canvas.rect("met4.drawing", x0 - T_LINE_OFFSET - 500, land_y - 500, x - MIM_MET3 - MIM_VIA3, land_y + 500)
    canvas.bars.append(land_y)
    return row_top


def draw_fixed_row(canvas, devices, side, x0, y):
    devs = [devices[name.format(s=side)] for name in FIXED_ROW]
    return draw_mim_row(canvas, devs, x0, y) + STACK_GAP


def draw_bank(canvas, devices, side, bank, x0, y):
    """Switch rows with each unit's devices under its plate line, then the
    bank's MIM row. Returns the top and the plate lines."""
    units = [devices[f"xc{bank}{side}{i}"] for i in range(1, DAC_UNITS + 1)]
    lines = mim_row_lines(units, x0)
    node = side_nets(side)["X"]
    t_lines = [line - T_LINE_OFFSET for line in lines]
    t_spans = {}
    for row, left in bank_rows(side, bank, lines, devices):
        first = len(canvas.wires2)
        width = plan_row(row, devices)[1]
        extent = draw_row(canvas, row, devices, y, left + width // 2)
        y = extent["y2"] + STACK_GAP
        if row[6] != node:
            continue

        # shunt sources and bodies onto the T-node line of their unit
        kept = canvas.wires2[:first]
        for net, x, wy in canvas.wires2[first:]:
            if net != node:
                kept.append((net, x, wy))
                continue
            j = min(range(len(t_lines)), key=lambda k: abs(t_lines[k] - x))
            canvas.rect("met2.drawing", min(x, t_lines[j]) - 200, wy - TRACK // 2,
                        max(x, t_lines[j]) + 200, wy + TRACK // 2)
            canvas.square("via2.drawing", t_lines[j], wy, VIA2)
            low, high = t_spans.get(j, (wy, wy))
            t_spans[j] = (min(low, wy), max(high, wy))
        canvas.wires2 = kept
    top = draw_mim_row(canvas, units, x0, y, local=True)

    # T-node lines up to the row's top plate bar
    bar_y = canvas.bars[-1]
    for j, (low, high) in t_spans.items():
        x = t_lines[j]
        canvas.rect("met3.drawing", x - T_LINE // 2, low - 400, x + T_LINE // 2, bar_y + 400)
        canvas.square("via3.drawing", x, bar_y, VIA3)
    return top + STACK_GAP, {dev.terminals[1]: line for dev, line in zip(units, lines)}


def draw_network(layers, paths, left_y):
    devices = {}
    for row in network_devices():
        dev = Device(row)
        if dev.name in devices:
            raise LayoutError(f"{dev.name} appears twice")
        devices[dev.name] = dev
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lf_net")
    canvas = Canvas(layout, top, layers)

    # left column: the decoder, then the resistor array level with the
    # middle of the right column, which keeps the T-node lines short
    cells = [devices[name] for name, _, _ in NETWORK_GATES]
    cells_right, y = draw_kit_stack(canvas, cells, paths["cells"], 0, left_y)
    array_right, left_top = draw_res_array(canvas, devices, 0, y + STACK_GAP)

    # met3 lines, one per net, except the plate nets whose lines stand
    # beside their own MIM unit
    nets = []
    for dev in devices.values():
        for net in dev.terminals:
            if net not in nets and not re.fullmatch(PLATE_NET, net):
                nets.append(net)
    spine_x0 = max(array_right, cells_right) + 3000
    quiet = sum(net in QUIET_NETS for net in nets)
    x_right = spine_x0 + len(nets) * SPINE_PITCH + 2 * quiet * QUIET_GAP + 3000
    canvas.split = spine_x0

    # right column: banks and fixed capacitors of N, then of P
    x_mim = x_right + BANK_MARGIN
    spine_x = {}
    y = 0
    for side in "np":
        banks = (2, 1) if side == "n" else (1, 2)
        if side == "p":
            y = draw_fixed_row(canvas, devices, side, x_mim, y)
        for bank in banks:
            y, lines = draw_bank(canvas, devices, side, bank, x_mim, y)
            spine_x.update(lines)
        if side == "n":
            y = draw_fixed_row(canvas, devices, side, x_mim, y)

    for dev in devices.values():
        if dev.kind == "mos":
            canvas.report[dev.name]["count"] = 1
    missing = set(devices) - set(canvas.report)
    if missing:
        raise LayoutError(f"not placed: {' '.join(sorted(missing))}")

    main_wires = [wire for wire in canvas.wires2 if wire[0] in nets]
    order = spine_order(main_wires, nets, spine_x0)
    x = spine_x0
    for net in order:
        x += QUIET_GAP if net in QUIET_NETS else 0
        spine_x[net] = x
        x += SPINE_PITCH + (QUIET_GAP if net in QUIET_NETS else 0)
    wire_spines(canvas, spine_x, NETWORK_PORTS)
    canvas.report["_cell"] = {"bbox_um": [v / 1000 for v in (top.bbox().left, top.bbox().bottom,
                                                             top.bbox().right, top.bbox().top)]}
    return layout, canvas.report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a loop filter cell")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--report", help="JSON of what was drawn")
    parser.add_argument("--lyp", help="layer properties, default the kit's sky130A.lyp")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        paths = kit_paths()
        check_rules(paths["tech"])
        layers = read_layers(args.lyp or paths["lyp"])
        if args.cell == "lf_net":
            layout, report = build_network(layers, paths)
        else:
            layout, report = build(args.cell, layers, paths)
    except LayoutError as error:
        print(f"lf_core: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    layout.write(args.out)
    report["_cell"]["seconds"] = round(time.time() - start, 2)
    if args.report:
        with open(args.report, "w") as handle:
            json.dump(report, handle, indent=1, sort_keys=True)
    box_um = report["_cell"]["bbox_um"]
    print(f"{args.cell}: {box_um[2] - box_um[0]:.2f} x {box_um[3] - box_um[1]:.2f} um, "
          f"{report['_cell']['seconds']} s, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
