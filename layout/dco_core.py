# DCO core layout

import argparse
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# Replica stage
REPLICA_PMOS_W = 0.66
REPLICA_NMOS_W = 0.44
REPLICA_FINGERS = 1

# DAC unit
UNIT_W, UNIT_L = 4.0, 5.0
CASCODE_W, CASCODE_L = 2.0, 0.3
STACK_FINGERS = 32

# Cascode count of each bit, and the width and fingers of its gate driver's pass devices
CASCODES = [("b", 384), ("7", 128), ("6", 64), ("5", 32), ("4", 16), ("3", 8), ("2", 4), ("1", 2), ("0", 1)]
DRIVERS = {"b": (10.0, 4), "7": (10.0, 4), "6": (10.0, 4), "5": (4.0, 2), "4": (4.0, 2),
           "3": (1.0, 1), "2": (1.0, 1), "1": (1.0, 1), "0": (1.0, 1)}
STACKS = [(bit, min(STACK_FINGERS, count - first)) for bit, count in CASCODES
          for first in range(0, count, STACK_FINGERS)]

# Rows of the source array by distance from the centre row, which holds bit 4. Row +1 holds
# bits 3 to 0 and row -1 is a dummy, so every bit of 16 units and above is mirrored about the centre.
ROW_BITS = {1: "lsb", 2: "b", 3: "7", 4: "b", 5: "6", 6: "b", 7: "b", 8: "7", 9: "b", 10: "5",
            11: "b", 12: "b", 13: "7", 14: "b", 15: "6", 16: "b", 17: "b", 18: "7", 19: "b", 20: "b"}
ROW_COUNT = 43
CENTRE_ROW = 21

ROW_PITCH = UNIT_W + 2.4
BUS_PITCH = 1.0
BUS_WIDTH = 0.3
WIRE = 0.29
GATE_PITCH = 0.51

# Columns left of the array
ENB_X, VBC_X, VSS_X = 0.8, 1.8, 2.8
NMOS_X = 4.2
PASS_X = 8.4
WELL_X = 13.0
PULLUP_X = WELL_X + 1.0
GATE_JOG_X = PULLUP_X + 1.3
STACK_RIGHT = 39.0
VRING_X = STACK_RIGHT + 1.0
SOURCE_BUSES = ["0", "1", "2", "3", "4", "5", "6", "7", "b", "vbp"]
SOURCE_BUS_X = {name: VRING_X + 1.5 + i * BUS_PITCH for i, name in enumerate(SOURCE_BUSES)}
ARRAY_X = SOURCE_BUS_X["vbp"] + 1.5

# Ring and its well bias, below the stacks
RING_Y = 104.0
STAGE_PITCH = 1.9
STAGE_X = 10.6
WELL_LINE_X = 31.5
DIVIDER_X = 33.0

# Stage 0's stack
# A pull0 gap holds a bridge upright 0.07 um from both gates and 0.23 um from their far edges (Gat.d, Act.c).
# The stack is wider than a stage, so it sits left of its place to keep its diffusion clear of stage 1.
PULL0_GAP = 0.31
STACK_SHIFT = 0.1


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("dco_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}
        self.cells = {}

    # Draw shapes, cells and vias
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} was not created")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def pad(self, layer, x, y, size=WIRE):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y, metal2=WIRE):
        self.box("Metal1", x - 0.165, y - 0.145, x + 0.165, y + 0.145)
        self.pad("Via1", x, y, 0.19)
        self.pad("Metal2", x, y, metal2)

    def via2(self, x, y, metal2=WIRE):
        self.pad("Metal2", x, y, metal2)
        self.pad("Via2", x, y, 0.19)
        self.pad("Metal3", x, y)

    # Stack via1 and via2 on a 0.4 um Metal2 landing, because a lone landing of 0.29 um is under the minimum area
    def via12(self, x, y):
        self.via1(x, y, metal2=0.4)
        self.via2(x, y, metal2=0.4)

    # Give the via_stack PCell its counts as integers, because it fails on strings
    def via_stack(self, bottom, top, x, y):
        self.place(self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2}), x, y)

    def hwire(self, layer, x1, x2, y, width=WIRE):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def poly_contact(self, x, y, with_via=False):
        self.pad("GatPoly", x, y, 0.30)
        self.pad("Cont", x, y, 0.16)
        if with_via is None:
            self.pad("Metal1", x, y, 0.26)
        else:
            self.box("Metal1", x - 0.165, y - 0.145, x + 0.165, y + 0.145)
        if with_via:
            self.via1(x, y)

    def contact_row(self, x1, x2, y):
        count = int((x2 - x1 - 0.16) / 0.36) + 1
        start = x1 + (x2 - x1 - (count - 1) * 0.36) / 2
        for i in range(count):
            self.pad("Cont", start + i * 0.36, y, 0.16)

    def tap(self, x1, x2, y, ptype):
        self.box("Activ", x1, y - 0.15, x2, y + 0.15)
        self.box("Metal1", x1, y - 0.15, x2, y + 0.15)
        self.contact_row(x1 + 0.07, x2 - 0.07, y)
        if ptype:
            self.box("pSD", x1 - 0.1, y - 0.25, x2 + 0.1, y + 0.25)

    def column_tap(self, x, y1, y2):
        self.box("Activ", x - 0.15, y1, x + 0.15, y2)
        self.box("Metal1", x - 0.08, y1, x + 0.08, y2)
        count = int((y2 - y1 - 0.30) / 0.36) + 1
        start = y1 + (y2 - y1 - (count - 1) * 0.36) / 2
        for i in range(count):
            self.pad("Cont", x, start + i * 0.36, 0.16)

    # Draw a multi-finger device with its strips combed to a bar below and a bar above
    def comb(self, kind, x, y, finger_w, length, fingers, top_strips, pad="left", via=True, dummies=()):
        cell = self.pcell(kind, {"w": f"{finger_w * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)})
        self.place(cell, x, y)
        pitch = length + 0.38
        right = x + fingers * pitch + 0.30
        bottom_strips = [i for i in range(fingers + 1) if i not in top_strips]

        # Run the strips to their bars
        for i in range(fingers + 1):
            strip = x + i * pitch
            if i in top_strips:
                self.box("Metal1", strip + 0.07, y + finger_w, strip + 0.23, y + finger_w + 0.85)
            else:
                self.box("Metal1", strip + 0.07, y - 0.5, strip + 0.23, y)
        if bottom_strips:
            self.box("Metal1", x + 0.07, y - 0.8, right - 0.07, y - 0.5)
        if top_strips:
            self.box("Metal1", x + 0.07, y + finger_w + 0.85, right - 0.07, y + finger_w + 1.15)

        # Tie each dummy gate to the strip beside it, so that LVS drops the wholly shorted dummy
        bar_y1, bar_y2, pad_y = y + finger_w + 0.18, y + finger_w + 0.48, y + finger_w + 0.33
        for i in dummies:
            gate = x + 0.34 + i * pitch
            tie = i if i in bottom_strips else i + 1
            strip = x + tie * pitch
            self.box("GatPoly", gate, bar_y1, gate + length, bar_y2)
            self.poly_contact(gate + length / 2, pad_y, with_via=None)
            self.box("Metal1", strip + 0.07, y + finger_w, strip + 0.23, pad_y + 0.13)
            self.box("Metal1", strip + 0.07, pad_y - 0.13, gate + length / 2, pad_y + 0.13)

        # Join the working gates above the active
        shape = {"right": right, "bottom": y - 0.65, "top": y + finger_w + 1.0}
        working = [i for i in range(fingers) if i not in dummies]
        if not working:
            return shape
        first_gate = x + 0.34 + working[0] * pitch
        last_gate = x + 0.34 + working[-1] * pitch + length
        if dummies:
            shape["gate"] = (first_gate + length / 2, pad_y)
            self.box("GatPoly", first_gate, bar_y1, last_gate, bar_y2)
        elif pad == "right":
            shape["gate"] = (right + 0.35, pad_y)
            self.box("GatPoly", first_gate, bar_y1, right + 0.50, bar_y2)
        else:
            shape["gate"] = (x - 0.35, pad_y)
            self.box("GatPoly", x - 0.50, bar_y1, last_gate, bar_y2)
        self.poly_contact(*shape["gate"], with_via=via)
        return shape

    # Draw an NMOS switch with its sources down to the ground bar and its gate contact at the top left
    def switch(self, x, y, width, fingers):
        finger_w = width / fingers
        self.place(self.pcell("nmos", {"w": f"{width:.3f}u", "l": "0.13u", "ng": str(fingers)}), x, y)
        for i in range(0, fingers + 1, 2):
            strip = x + i * GATE_PITCH
            self.box("Metal1", strip + 0.07, RING_Y - 0.5, strip + 0.23, y)
        last_gate = x + 0.47 + (fingers - 1) * GATE_PITCH
        gate = (x - 0.35, y + finger_w + 0.33)
        self.box("GatPoly", x - 0.50, gate[1] - 0.15, last_gate, gate[1] + 0.15)
        self.poly_contact(*gate)
        return {"gate": gate, "drain": x + 0.66, "top": y + finger_w}

    # Draw an inverter stage with its gates joined at an input contact on the left
    def stage(self, x, nmos_w, pmos_w, fingers, supply_y):
        nmos_y, pmos_y, contact_y = RING_Y, RING_Y + 1.9, RING_Y + 1.34
        self.place(self.pcell("nmos", {"w": f"{nmos_w:.3f}u", "l": "0.13u", "ng": str(fingers)}), x, nmos_y)
        self.place(self.pcell("pmos", {"w": f"{pmos_w:.3f}u", "l": "0.13u", "ng": str(fingers)}), x, pmos_y)
        nmos_top = nmos_y + nmos_w / fingers
        pmos_top = pmos_y + pmos_w / fingers
        for i in range(fingers):
            gate = x + 0.34 + i * GATE_PITCH
            self.box("GatPoly", gate, nmos_top, gate + 0.13, pmos_y)
        self.box("GatPoly", x + 0.07, contact_y - 0.15, x + 0.47 + (fingers - 1) * GATE_PITCH, contact_y + 0.15)
        self.pad("Cont", x + 0.22, contact_y, 0.16)
        self.box("Metal1", x + 0.055, contact_y - 0.145, x + 0.385, contact_y + 0.145)

        # Join the drains through the gap and take the sources to their bars
        self.box("Metal1", x + 0.58, nmos_y, x + 0.74, pmos_top)
        for i in range(0, fingers + 1, 2):
            strip = x + i * GATE_PITCH
            self.box("Metal1", strip + 0.07, nmos_y - 0.5, strip + 0.23, nmos_y)
            self.box("Metal1", strip + 0.07, pmos_top, strip + 0.23, supply_y)
        return {"input": (x + 0.22, contact_y), "drain": x + 0.66, "right": x + fingers * GATE_PITCH + 0.30}

    # Draw stage 0, whose pull-up is the n4 device stacked on the inj device in one diffusion
    def stacked_stage(self, x, supply_y):
        nmos_y, pmos_y, contact_y = RING_Y, RING_Y + 1.9, RING_Y + 1.34
        nmos_top, pmos_top = nmos_y + 1.0, pmos_y + 1.5
        self.place(self.pcell("nmos", {"w": "2.000u", "l": "0.13u", "ng": "2"}), x, nmos_y)

        # Lay out the strip as vring, n4, pull0, inj, n0, inj, pull0, n4, vring
        inner = [x + 0.34, x + 0.85]
        outer = [inner[0] - PULL0_GAP - 0.13, inner[1] + 0.13 + PULL0_GAP]
        left, right = outer[0] - 0.34, outer[1] + 0.47
        self.box("Activ", left, pmos_y, right, pmos_top)

        # Join the two pull0 gaps over the inj gates, because a contact on pull0 would add to its junction
        inj_y = pmos_top + 0.23
        bridge_y1, bridge_y2 = pmos_top + 0.46, pmos_top + 0.62
        uprights = [(outer[0] + 0.20, inner[0] - 0.07), (inner[1] + 0.20, outer[1] - 0.07)]
        for x1, x2 in uprights:
            self.box("Activ", x1, pmos_top, x2, bridge_y2)
        self.box("Activ", uprights[0][0], bridge_y1, uprights[1][1], bridge_y2)
        self.box("pSD", left - 0.18, pmos_y - 0.3, right + 0.18, bridge_y2 + 0.18)

        # Draw the n4 gates from the NMOS through a bar under the stack
        for gate in inner:
            self.box("GatPoly", gate, nmos_top, gate + 0.13, contact_y + 0.15)
        self.box("GatPoly", outer[0], contact_y - 0.15, outer[1] + 0.13, contact_y + 0.15)
        for gate in outer:
            self.box("GatPoly", gate, contact_y - 0.15, gate + 0.13, pmos_top + 0.18)
        self.pad("Cont", x + 0.22, contact_y, 0.16)
        self.box("Metal1", x + 0.055, contact_y - 0.145, x + 0.385, contact_y + 0.145)

        # Draw the inj gates up to a bar inside the bridge
        for gate in inner:
            self.box("GatPoly", gate, pmos_y - 0.18, gate + 0.13, inj_y + 0.15)
        self.box("GatPoly", inner[0], inj_y - 0.15, inner[1] + 0.13, inj_y + 0.15)
        self.poly_contact(x + 0.66, inj_y, with_via=True)

        # Contact vring at both ends and n0 below the inj contact
        for strip in (left + 0.07, right - 0.23):
            for i in range(4):
                self.box("Cont", strip, pmos_y + 0.07 + i * 0.4, strip + 0.16, pmos_y + 0.23 + i * 0.4)
            self.box("Metal1", strip, pmos_y, strip + 0.16, supply_y)
        for i in range(3):
            self.box("Cont", x + 0.58, pmos_y + 0.07 + i * 0.4, x + 0.74, pmos_y + 0.23 + i * 0.4)
        self.box("Metal1", x + 0.58, nmos_y, x + 0.74, pmos_y + 1.1)

        # Take the NMOS sources to the ground bar
        for i in (0, 2):
            strip = x + i * GATE_PITCH
            self.box("Metal1", strip + 0.07, nmos_y - 0.5, strip + 0.23, nmos_y)
        return {"input": (x + 0.22, contact_y), "drain": x + 0.66, "right": right, "left": left,
                "inj": (x + 0.66, inj_y)}

    # Place a MIM capacitor with a tab for each plate
    def mim(self, x, y, size, top_tab, bottom_tab):
        self.place(self.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}), x, y)
        top_layer, top_x, top_y = top_tab
        self.box("TopMetal1", x + size / 2, top_y - 1.0, top_x, top_y + 1.0)
        self.via_stack(top_layer, "TopMetal1", top_x, top_y)
        bottom_x, bottom_y = bottom_tab
        self.box("Metal5", x + size / 2, bottom_y - 0.5, bottom_x, bottom_y + 0.5)
        self.via_stack("Metal3", "Metal5", bottom_x, bottom_y)


def draw_array(core):
    array_top = (ROW_COUNT - 1) * ROW_PITCH + UNIT_W + 1.15
    row_width = 18 * (UNIT_L + 0.38) + 0.30
    trunk_x = ARRAY_X + row_width + 0.8

    # Assign the rows
    rows = []
    for row in range(ROW_COUNT):
        offset = row - CENTRE_ROW
        if row in (0, ROW_COUNT - 1) or offset == -1:
            rows.append("dummy")
        elif offset == 0:
            rows.append("4")
        else:
            rows.append(ROW_BITS[abs(offset)])

    # Draw the source array, a row for each group of 16
    for row, owner in enumerate(rows):
        y = row * ROW_PITCH
        gate_y = y + UNIT_W + 0.33
        drain_y = y + UNIT_W + 1.0
        if owner == "lsb":
            # Draw bits 3 to 0 as four devices between two dummies
            x = ARRAY_X
            pieces = [("3", 9, {2, 4, 6, 8}, {0}), ("2", 4, {1, 3}, ()), ("1", 2, {1}, ()),
                      ("0", 1, {1}, ()), ("dummy", 1, set(), {0})]
            tracks = {"3": drain_y, "2": drain_y + 0.6, "1": drain_y + 1.1, "0": drain_y + 1.6}
            for bit, fingers, top, dummies in pieces:
                shape = core.comb("pmos", x, y, UNIT_W, UNIT_L, fingers, top, dummies=dummies)
                if bit != "dummy":
                    via_x = x + 0.2 if bit == "3" else x + 1.0
                    core.via1(via_x, drain_y)
                    if tracks[bit] != drain_y:
                        core.vwire("Metal2", via_x, drain_y, tracks[bit])
                    core.hwire("Metal2", SOURCE_BUS_X[bit], via_x, tracks[bit])
                    core.via2(SOURCE_BUS_X[bit], tracks[bit])
                    gate_x = shape["gate"][0]
                x = shape["right"] + 1.2
            core.hwire("Metal2", SOURCE_BUS_X["vbp"], gate_x, gate_y)
            core.via2(SOURCE_BUS_X["vbp"], gate_y)
        elif owner == "dummy":
            core.comb("pmos", ARRAY_X, y, UNIT_W, UNIT_L, 18, set(), dummies=range(18))
        else:
            shape = core.comb("pmos", ARRAY_X, y, UNIT_W, UNIT_L, 18, set(range(2, 17, 2)), dummies={0, 17})
            core.via1(ARRAY_X + 0.2, drain_y)
            core.hwire("Metal2", SOURCE_BUS_X[owner], ARRAY_X + 0.2, drain_y)
            core.via2(SOURCE_BUS_X[owner], drain_y)
            core.hwire("Metal2", SOURCE_BUS_X["vbp"], shape["gate"][0], gate_y)
            core.via2(SOURCE_BUS_X["vbp"], gate_y)

        # Tie the bottom bar to the supply trunk over a well tap
        core.box("Metal1", ARRAY_X + 0.07, y - 0.8, trunk_x + 0.5, y - 0.5)
        core.tap(ARRAY_X + 0.07, row_width + ARRAY_X - 0.07, y - 0.65, ptype=False)

    # Draw the supply trunk and the source buses
    core.box("Metal1", trunk_x, -0.8, trunk_x + 1.0, array_top)
    core.label("Metal1", "vdd", trunk_x + 0.5, 10.0)
    for bx in SOURCE_BUS_X.values():
        core.box("Metal3", bx - BUS_WIDTH / 2, -1.0, bx + BUS_WIDTH / 2, array_top)
    core.label("Metal3", "vbp", SOURCE_BUS_X["vbp"], array_top - 1.0)
    core.box("NWell", ARRAY_X - 1.0, -1.2, trunk_x + 1.4, array_top + 0.6)
    return array_top


def draw_driver(core, bit, y, gate_pad):
    width, fingers = DRIVERS[bit]
    finger_w = width / fingers
    odd = set(range(1, fingers + 1, 2))
    code, code_bar = ("en", "enb") if bit == "b" else ("code" + bit, "cb" + bit)

    # Place the passes and the pull-up with their drain bars in line
    nmos = core.comb("nmos", NMOS_X, y, finger_w, 0.13, fingers, odd)
    passp = core.comb("pmos", PASS_X, y, finger_w, 0.13, fingers, odd, pad="right", via=False)
    pull_y = y + finger_w - 0.3
    core.comb("pmos", PULLUP_X, pull_y, 0.3, 0.13, 1, {1})
    bar_y = y + finger_w + 1.0
    core.box("Metal1", nmos["right"] - 0.2, bar_y - 0.15, GATE_JOG_X + 0.2, bar_y + 0.15)
    core.box("Metal1", VBC_X - 0.2, y - 0.8, passp["right"] - 0.07, y - 0.5)

    # Tie the pass well to the cascode gate
    tap_x = PASS_X - 0.75
    core.column_tap(tap_x, y, y + finger_w)
    core.box("Metal1", tap_x - 0.08, y, tap_x + 0.08, bar_y)
    core.box("NWell", tap_x - 0.46, y - 0.31, passp["right"] + 0.31, y + finger_w + 0.31)

    # Tie the NMOS body to vss and the pull-up source to the well tap row
    core.tap(VSS_X - 0.2, nmos["right"], y - 1.9, ptype=True)
    core.via12(VSS_X, y - 1.9)
    core.box("Metal1", PULLUP_X + 0.07, y - 1.6, PULLUP_X + 0.23, pull_y - 0.5)

    # Bring vbc, the code and its inverse in
    core.via12(VBC_X, y - 0.65)
    core.hwire("Metal2", 0.0, PULLUP_X - 0.35, y + finger_w + 0.33)
    core.label("Metal2", code, 0.3, y + finger_w + 0.33)
    cb_x, cb_y = passp["gate"][0], y - 1.3
    core.box("Metal1", cb_x - 0.1, cb_y, cb_x + 0.1, passp["gate"][1])
    core.via1(cb_x, cb_y)
    if bit == "b":
        core.hwire("Metal2", ENB_X, cb_x, cb_y)
        core.via2(ENB_X, cb_y)
    else:
        core.hwire("Metal2", 0.0, cb_x, cb_y)
        core.label("Metal2", code_bar, 0.3, cb_y)

    # Take the cascode gate to the stack
    core.via1(GATE_JOG_X, bar_y)
    core.vwire("Metal2", GATE_JOG_X, min(bar_y, gate_pad[1]), max(bar_y, gate_pad[1]))
    core.hwire("Metal2", GATE_JOG_X, gate_pad[0], gate_pad[1])


def draw_dac(core):
    array_top = draw_array(core)

    # Set the stack rows, skipping the row crossed by the drain tracks of bits 2 to 0
    rows = [row for row in range(ROW_COUNT - len(STACKS) - 1, ROW_COUNT) if row != CENTRE_ROW + 2]
    bands = []
    for index, (bit, fingers) in enumerate(STACKS):
        y = rows[index] * ROW_PITCH + 0.95
        left = STACK_RIGHT - fingers * (CASCODE_L + 0.38) - 0.30
        stack = core.comb("pmos", left, y, CASCODE_W, CASCODE_L, fingers, set(range(1, fingers + 1, 2)))
        bands.append((bit, y, stack))

        # Tap the well and tie it to the array row beside it
        core.tap(PULLUP_X, STACK_RIGHT - 0.07, y - 1.6, ptype=False)
        core.via1(STACK_RIGHT - 0.4, y - 1.6)
        core.hwire("Metal2", STACK_RIGHT - 0.4, ARRAY_X + 1.0, y - 1.6)
        core.via1(ARRAY_X + 1.0, y - 1.6)

        # Take the source bar to its bus and the drain bar to vring
        core.via1(STACK_RIGHT - 0.2, stack["bottom"])
        core.hwire("Metal2", STACK_RIGHT - 0.2, SOURCE_BUS_X[bit], stack["bottom"])
        core.via2(SOURCE_BUS_X[bit], stack["bottom"])
        core.via1(STACK_RIGHT - 0.2, stack["top"])
        core.hwire("Metal2", STACK_RIGHT - 0.2, VRING_X, stack["top"])
        core.via2(VRING_X, stack["top"])

    # Drive each bit's cascode gate and join it across the bit's stacks
    for index, (bit, y, stack) in enumerate(bands):
        if index == 0 or bands[index - 1][0] != bit:
            draw_driver(core, bit, y, stack["gate"])
        if index + 1 < len(bands) and bands[index + 1][0] == bit:
            core.vwire("Metal2", stack["gate"][0], stack["gate"][1], bands[index + 1][2]["gate"][1])

    # Cover the stacks with the supply well
    core.box("NWell", WELL_X, bands[0][1] - 2.25, ARRAY_X, array_top + 0.6)
    return bands, array_top


def draw_ring(core):
    tap_y = RING_Y + 4.7
    pmos_y = RING_Y + 1.9

    # Raise the ring's supply bar 0.1 um over the replica's, to clear the inj contact above stage 0
    supply_y = RING_Y + 4.0
    bar_y = supply_y + 0.15
    replica_supply_y = RING_Y + 3.9

    # Place the hold switches and the injection switch left of the ring well
    hold = core.switch(4.5, RING_Y, 1.0, 1)
    hold0 = core.switch(6.0, RING_Y + 0.7, 0.3, 1)
    inject = core.switch(8.0, RING_Y, 6.0, 2)
    core.box("Metal1", hold["drain"] - 0.08, hold["top"], hold["drain"] + 0.08, supply_y)
    core.via1(*inject["gate"], metal2=0.4)

    # Draw the ring stages and the replica stages beside them
    stages = [core.stacked_stage(STAGE_X - STACK_SHIFT, supply_y)]
    stages += [core.stage(STAGE_X + i * STAGE_PITCH, 2.0, 3.0, 2, supply_y) for i in range(1, 5)]
    replica_pitch = 1.4 if REPLICA_FINGERS == 1 else STAGE_PITCH
    replica_x = STAGE_X + 5 * STAGE_PITCH
    replicas = [core.stage(replica_x + i * replica_pitch, REPLICA_NMOS_W, REPLICA_PMOS_W, REPLICA_FINGERS,
                           replica_supply_y) for i in range(4)]
    for chain in (stages, replicas):
        for previous, stage in zip(chain, chain[1:]):
            x, y = stage["input"]
            core.box("Metal1", previous["drain"] - 0.08, y - 0.13, x + 0.1, y + 0.13)
    for i, stage in enumerate(stages):
        core.label("Metal1", f"n{i}", stage["drain"], RING_Y + 0.4)
    core.label("Metal1", "start", *replicas[0]["input"])
    core.label("Metal1", "rep", replicas[-1]["drain"], RING_Y + 0.4)

    # Close the ring from node 4 to stage 0
    return_y = pmos_y + 0.75
    core.via1(stages[4]["drain"], return_y)
    core.hwire("Metal2", stages[0]["input"][0], stages[4]["drain"], return_y)
    core.vwire("Metal2", stages[0]["input"][0], stages[0]["input"][1], return_y)
    core.via1(*stages[0]["input"])

    # Join node 0 to the injection switch and its hold
    n0_y = RING_Y + 0.7
    for x in (stages[0]["drain"], inject["drain"], hold0["drain"]):
        core.via1(x, n0_y)
    core.hwire("Metal2", hold0["drain"], stages[0]["drain"], n0_y)

    # Take inj to the stack's inj gates
    core.vwire("Metal2", inject["gate"][0], inject["gate"][1], stages[0]["inj"][1])
    core.hwire("Metal2", inject["gate"][0], stages[0]["inj"][0], stages[0]["inj"][1])

    # Merge the stage implants, whose gaps are under the pSD spacing
    core.box("pSD", stages[0]["left"] - 0.18, pmos_y - 0.3, replicas[-1]["right"] + 0.18, pmos_y + 1.8)

    # Draw the supply bars, the well and its tap
    ring_right = stages[-1]["right"] - 0.07
    core.box("Metal1", hold["drain"] - 0.08, supply_y, ring_right, supply_y + 0.3)
    core.box("Metal1", replicas[0]["input"][0] - 0.15, replica_supply_y, replicas[-1]["right"] - 0.07,
             replica_supply_y + 0.3)
    core.label("Metal1", "vrep", replicas[-1]["right"] - 0.3, replica_supply_y + 0.15)
    well_left, well_right = stages[0]["left"] - 0.36, replicas[-1]["right"] + 0.4
    core.tap(STAGE_X - 0.3, well_right - 0.3, tap_y, ptype=False)
    core.box("NWell", well_left, pmos_y - 0.31, well_right, tap_y + 0.6)
    core.box("Metal1", well_right - 0.6, tap_y - 0.15, DIVIDER_X + 1.9, tap_y + 0.15)

    # Draw the ground bar over its substrate tap
    core.box("Metal1", VSS_X - 0.35, RING_Y - 0.8, well_right, RING_Y - 0.5)
    core.tap(VSS_X + 0.5, well_right, RING_Y - 0.65, ptype=True)
    core.via12(VSS_X, RING_Y - 0.65)

    # Take the hold gates to enb and label the injection gate
    enb_y = hold["gate"][1]
    core.via1(*hold["gate"])
    core.via1(*hold0["gate"])
    core.hwire("Metal2", ENB_X, hold0["gate"][0], enb_y)
    core.via2(ENB_X, enb_y)
    core.label("Metal2", "inj", *inject["gate"])

    # Take vring to the ring's bar
    core.hwire("Metal3", 17.3, VRING_X, bar_y)
    core.via12(17.3, bar_y)
    return {"tap_y": tap_y, "enb_y": enb_y, "vss_y": RING_Y - 0.65}


def draw_bias(core, ring):
    # Hang the divider below the well tap
    top = RING_Y - 4.0
    upper_x, lower_x = DIVIDER_X, DIVIDER_X + 1.5
    core.place(core.pcell("rhigh", {"w": "0.5u", "l": "36u"}), upper_x, top - 36.0)
    core.place(core.pcell("rhigh", {"w": "0.5u", "l": "84u"}), lower_x, top - 84.0)
    core.box("Metal1", upper_x + 0.02, top + 0.15, lower_x + 0.48, top + 0.41)
    core.box("Metal1", lower_x + 0.1, top + 0.15, lower_x + 0.4, ring["tap_y"] + 0.15)

    # Take the divider's ends to vring and vss
    vring_y, vss_y = top - 36.0 - 0.28, top - 84.0 - 0.28
    core.via12(upper_x + 0.25, vring_y)
    core.hwire("Metal3", upper_x + 0.25, VRING_X, vring_y)
    core.via12(lower_x + 0.25, vss_y)
    core.hwire("Metal3", VSS_X, lower_x + 0.25, vss_y)

    # Bring the well down to the capacitors on Metal4
    well_y = ring["tap_y"] + 0.9
    core.box("Metal1", WELL_LINE_X - 0.4, ring["tap_y"], WELL_LINE_X + 0.4, well_y + 0.35)
    core.via_stack("Metal1", "Metal4", WELL_LINE_X, well_y)

    # Place the capacitors with a tab on each plate
    core.mim(4.0, 70.0, 26, ("Metal4", WELL_LINE_X, 93.0), (37.0, 75.0))
    core.mim(4.0, 48.0, 18, ("Metal3", 37.0, 57.0), (VSS_X, 51.0))
    core.mim(4.0, 28.0, 16.5, ("Metal4", WELL_LINE_X, 41.0), (VSS_X, 32.0))
    core.box("Metal4", WELL_LINE_X - 0.35, 41.0, WELL_LINE_X + 0.35, well_y)
    for y in (75.0, 57.0):
        core.hwire("Metal3", 37.0, VRING_X, y)
    return min(vss_y, 32.0), 57.0


def draw():
    core = Core()
    bands, array_top = draw_dac(core)
    ring = draw_ring(core)
    vss_bottom, vring_bottom = draw_bias(core, ring)

    # Draw and label the buses on the left and vring
    band_top = bands[-1][1]
    core.box("Metal3", ENB_X - BUS_WIDTH / 2, ring["enb_y"] - 0.2, ENB_X + BUS_WIDTH / 2, bands[0][1] - 1.1)
    core.box("Metal3", VBC_X - BUS_WIDTH / 2, bands[0][1] - 0.9, VBC_X + BUS_WIDTH / 2, band_top - 0.4)
    core.box("Metal3", VSS_X - BUS_WIDTH / 2, vss_bottom - 0.2, VSS_X + BUS_WIDTH / 2, band_top - 1.65)
    core.box("Metal3", VRING_X - BUS_WIDTH / 2, vring_bottom - 0.2, VRING_X + BUS_WIDTH / 2, band_top + 3.2)
    core.label("Metal3", "enb", ENB_X, ring["enb_y"])
    core.label("Metal3", "vbc", VBC_X, band_top - 0.65)
    core.label("Metal3", "vss", VSS_X, ring["vss_y"])
    core.label("Metal3", "vring", VRING_X, band_top + 3.0)
    return core


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 560, 1000)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", help="GDS file to write")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()

    print("drawing dco_core")
    core = draw()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    core.layout.write(args.gds)
    box = core.top.dbbox()
    print(f"wrote {args.gds}: {box.width():.1f} um x {box.height():.1f} um")
    if args.png:
        picture(args.gds, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
