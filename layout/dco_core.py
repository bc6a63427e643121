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
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# Switch and cascode stacks, as bit and fingers
STACKS = [("b", 96)] * 4 + [("7", 64)] * 2 + [("6", 64), ("5", 32), ("4", 16), ("3", 8), ("2", 4), ("1", 2), ("0", 1)]

# Rows of the source array by distance from the centre row, which holds bit 4. Row +1 holds
# bits 3 to 0 and row -1 is a dummy, so every bit of 16 units and above is mirrored about the centre.
ROW_BITS = {1: "lsb", 2: "b", 3: "7", 4: "b", 5: "6", 6: "b", 7: "b", 8: "7", 9: "b", 10: "5",
            11: "b", 12: "b", 13: "7", 14: "b", 15: "6", 16: "b", 17: "b", 18: "7", 19: "b", 20: "b"}

ROW_PITCH = 4.4
STACK_PITCH = 3 * ROW_PITCH
BUS_PITCH = 1.0
BUS_WIDTH = 0.3
WIRE = 0.29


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

    # Draw a multi-finger device with its strips combed to a bar below and a bar above
    def comb(self, kind, x, y, finger_w, length, fingers, top_strips, pad=True, via=True, dummies=()):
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
        working = [i for i in range(fingers) if i not in dummies]
        if not working:
            return {"right": right}
        first_gate = x + 0.34 + working[0] * pitch
        last_gate = x + 0.34 + working[-1] * pitch + length
        if dummies:
            gate_pad = (first_gate + length / 2, pad_y)
            self.box("GatPoly", first_gate, bar_y1, last_gate, bar_y2)
        else:
            gate_pad = (x - 0.35, pad_y)
            self.box("GatPoly", x - 0.50, bar_y1, last_gate, bar_y2)
        if pad:
            self.poly_contact(*gate_pad, with_via=via)
        return {"right": right, "gate": gate_pad, "bottom": y - 0.65, "top": y + finger_w + 1.0}


def draw():
    core = Core()

    # Set the floorplan
    array_x, array_y = 40.0, 0.0
    row_count = 43
    centre_row = 21
    array_pitch = 8.38
    row_width = 18 * array_pitch + 0.30
    trunk_x = array_x + row_width + 0.8
    source_buses = ["0", "1", "2", "3", "4", "5", "6", "7", "b", "vbp"]
    source_bus_x = {name: array_x - 1.5 - (len(source_buses) - 1 - i) * BUS_PITCH
                    for i, name in enumerate(source_buses)}
    stack_width = 96 * 0.88 + 0.3
    stack_x = min(source_bus_x.values()) - 1.2 - stack_width
    gate_buses = ["c0", "c1", "c2", "c3", "c4", "c5", "c6", "c7", "vring", "vbc", "enb"]
    gate_bus_x = {name: stack_x - 1.5 - (len(gate_buses) - 1 - i) * BUS_PITCH
                  for i, name in enumerate(gate_buses)}

    # Draw the source array, a row for each group of 16
    rows = []
    for row in range(row_count):
        offset = row - centre_row
        if row in (0, row_count - 1) or offset == -1:
            rows.append("dummy")
        elif offset == 0:
            rows.append("4")
        else:
            rows.append(ROW_BITS[abs(offset)])

    for row, owner in enumerate(rows):
        y = array_y + row * ROW_PITCH
        gate_y = y + 2.33
        drain_y = y + 3.0
        if owner == "lsb":
            # Draw bits 3 to 0 as four devices between two dummies
            x = array_x
            pieces = [("3", 9, {2, 4, 6, 8}, {0}), ("2", 4, {1, 3}, ()), ("1", 2, {1}, ()),
                      ("0", 1, {1}, ()), ("dummy", 1, set(), {0})]
            tracks = {"3": drain_y, "2": y + 3.6, "1": y + 4.1, "0": y + 4.6}
            for bit, fingers, top, dummies in pieces:
                shape = core.comb("pmos", x, y, 2.0, 8.0, fingers, top, dummies=dummies)
                if bit != "dummy":
                    via_x = x + 0.2 if bit == "3" else x + 1.0
                    core.via1(via_x, drain_y)
                    if tracks[bit] != drain_y:
                        core.vwire("Metal2", via_x, drain_y, tracks[bit])
                    core.hwire("Metal2", source_bus_x[bit], via_x, tracks[bit])
                    core.via2(source_bus_x[bit], tracks[bit])
                    gate_x = shape["gate"][0]
                x = shape["right"] + 1.2
            core.hwire("Metal2", source_bus_x["vbp"], gate_x, gate_y)
            core.via2(source_bus_x["vbp"], gate_y)
        elif owner == "dummy":
            core.comb("pmos", array_x, y, 2.0, 8.0, 18, set(), dummies=range(18))
        else:
            shape = core.comb("pmos", array_x, y, 2.0, 8.0, 18, set(range(2, 17, 2)), dummies={0, 17})
            core.via1(array_x + 0.2, drain_y)
            core.hwire("Metal2", source_bus_x[owner], array_x + 0.2, drain_y)
            core.via2(source_bus_x[owner], drain_y)
            core.hwire("Metal2", source_bus_x["vbp"], shape["gate"][0], gate_y)
            core.via2(source_bus_x["vbp"], gate_y)

        # Tie the bottom bar to the supply trunk over a well tap
        core.box("Metal1", array_x + 0.07, y - 0.8, trunk_x + 0.5, y - 0.5)
        core.tap(array_x + 0.07, row_width + array_x - 0.07, y - 0.65, ptype=False)

    array_top = array_y + (row_count - 1) * ROW_PITCH + 4.0
    core.box("Metal1", trunk_x, array_y - 0.8, trunk_x + 1.0, array_top)
    core.label("Metal1", "vdd", trunk_x + 0.5, array_y + 10)

    # Stack the switches and cascodes, sharing their inner bars
    stack_tops = []
    for index, (bit, fingers) in enumerate(STACKS):
        y0 = array_y + index * STACK_PITCH + 6.15
        enable = core.comb("pmos", stack_x, y0, 0.5, 0.13, fingers, set(range(1, fingers + 1, 2)))
        cascode = core.comb("pmos", stack_x, y0 + 4.3, 2.0, 0.5, fingers, set(range(1, fingers + 1, 2)))
        gates = [(enable, "enb"), (cascode, "vbc")]
        if bit == "b":
            # Run the enable bar straight into the cascode bar, because the base has no code switch
            core.box("Metal1", stack_x + 0.07, y0 + 1.35, enable["right"] - 0.07, y0 + 3.8)
        else:
            switch = core.comb("pmos", stack_x, y0 + 2.15, 0.5, 0.13, fingers, set(range(1, fingers + 1, 2)))
            gates.append((switch, "c" + bit))

        # Join the inner nodes of a bit across its stacks
        if index + 1 < len(STACKS) and STACKS[index + 1][0] == bit:
            joins = [(stack_x + 20.0, y0 + 3.65)] + ([] if bit == "b" else [(stack_x + 23.0, y0 + 1.5)])
            for jx, jy in joins:
                core.via1(jx, jy)
                core.vwire("Metal2", jx, jy, jy + STACK_PITCH)
                core.via1(jx, jy + STACK_PITCH)

        # Tap the well below the stack from the supply bar of the array row beside it
        tap_y = y0 - 2.4
        core.tap(stack_x + 0.1, stack_x + stack_width - 0.1, tap_y, ptype=False)
        core.via1(stack_x + stack_width - 0.4, tap_y)
        core.hwire("Metal2", stack_x + stack_width - 0.4, array_x + 1.0, tap_y)
        core.via1(array_x + 1.0, tap_y)

        # Take the source bar to its bus
        core.via1(enable["right"] - 0.2, enable["bottom"])
        core.hwire("Metal2", enable["right"] - 0.2, source_bus_x[bit], enable["bottom"])
        core.via2(source_bus_x[bit], enable["bottom"])

        # Take the gates and the output to their buses
        for shape, bus in gates:
            gx, gy = shape["gate"]
            core.hwire("Metal2", gate_bus_x[bus], gx, gy)
            core.via2(gate_bus_x[bus], gy)
        core.via1(stack_x + 0.2, cascode["top"])
        core.hwire("Metal2", gate_bus_x["vring"], stack_x + 0.2, cascode["top"])
        core.via2(gate_bus_x["vring"], cascode["top"])
        stack_tops.append(cascode["top"])

    # Cover the DAC with its well
    core.box("NWell", stack_x - 0.9, array_y - 1.2, trunk_x + 1.4, array_top + 0.6)

    # Place the ring, its switches and the dummy injection load below the stacks
    ring_y = array_y - 12.0
    x = stack_x + 1.0
    hold = core.comb("nmos", x, ring_y, 1.0, 0.13, 1, {1})
    x = hold["right"] + 1.0
    hold0 = core.comb("nmos", x, ring_y, 0.5, 0.13, 1, {1})
    x = hold0["right"] + 1.0
    inject = core.comb("nmos", x, ring_y, 2.0, 0.13, 3, {1, 3}, via=False)
    stage_x = [inject["right"] + 1.2 + i * 1.6 for i in range(5)]
    dummy_p_x = stage_x[-1] + 1.6
    well_x1, well_x2 = stage_x[0] - 0.6, dummy_p_x + 1.2
    dummy_n_x = well_x2 + 1.2
    dummy_n = core.comb("nmos", dummy_n_x, ring_y, 2.0, 0.13, 3, {1, 3}, via=False)

    nmos = core.pcell("nmos", {"w": "2u", "l": "0.13u", "ng": "1"})
    pmos = core.pcell("pmos", {"w": "3u", "l": "0.13u", "ng": "1"})
    pmos_dummy = core.pcell("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"})
    p_y = ring_y + 2.9
    vring_bar = ring_y + 6.55
    for i, sx in enumerate(stage_x):
        core.place(nmos, sx, ring_y)
        core.place(pmos, sx, p_y)
        core.box("GatPoly", sx + 0.34, ring_y + 2.0, sx + 0.47, p_y + 0.1)
        # Keep every input contact where stage 0 needs room for the via that brings node 4 back
        core.poly_contact(sx + 0.22, ring_y + 2.34, with_via=(i == 0))
        core.box("Metal1", sx + 0.58, ring_y, sx + 0.74, p_y + 3.0)
        core.box("Metal1", sx + 0.07, ring_y - 0.5, sx + 0.23, ring_y)
        core.box("Metal1", sx + 0.07, p_y + 3.0, sx + 0.23, vring_bar)
        core.label("Metal1", f"n{i}", sx + 0.66, ring_y + 1.6)
        if i > 0:
            core.box("Metal1", stage_x[i - 1] + 0.58, ring_y + 2.21, sx + 0.38, ring_y + 2.47)

    # Draw the dummy PMOS on node 4 as a stage without its NMOS
    core.place(pmos_dummy, dummy_p_x, p_y)
    core.box("GatPoly", dummy_p_x + 0.34, ring_y + 2.2, dummy_p_x + 0.47, p_y + 0.1)
    core.poly_contact(dummy_p_x + 0.25, ring_y + 2.34, with_via=None)
    core.box("Metal1", stage_x[-1] + 0.58, ring_y + 2.21, dummy_p_x + 0.38, ring_y + 2.47)
    core.box("Metal1", dummy_p_x + 0.07, p_y + 0.5, dummy_p_x + 0.23, vring_bar)
    core.via1(dummy_p_x + 0.66, p_y + 0.25)
    core.hwire("Metal2", dummy_p_x + 0.66, dummy_n_x + 0.2, p_y + 0.25)
    core.vwire("Metal2", dummy_n_x + 0.2, p_y + 0.25, dummy_n["top"])
    core.via1(dummy_n_x + 0.2, dummy_n["top"])

    # Close the ring from node 4 to stage 0
    core.via1(stage_x[4] + 0.66, ring_y + 1.2)
    core.hwire("Metal2", stage_x[0] + 0.22, stage_x[4] + 0.66, ring_y + 1.2)
    core.vwire("Metal2", stage_x[0] + 0.22, ring_y + 1.2, ring_y + 2.34)

    # Connect node 0 to the injection switch and its hold
    core.via1(stage_x[0] + 0.66, ring_y + 0.4)
    core.via1(inject["right"] - 0.2, inject["top"])
    core.via1(hold0["right"] - 0.2, hold0["top"])
    core.hwire("Metal2", hold0["right"] - 0.2, stage_x[0] + 0.66, ring_y + 0.4)
    core.vwire("Metal2", inject["right"] - 0.2, ring_y + 0.4, inject["top"])
    core.vwire("Metal2", hold0["right"] - 0.2, ring_y + 0.4, hold0["top"])

    # Draw the vring hold and the supply bars with their taps
    core.box("Metal1", hold["right"] - 0.23, hold["top"], hold["right"] - 0.07, vring_bar)
    core.box("Metal1", gate_bus_x["vring"] - 0.2, vring_bar - 0.15, well_x2 - 0.3, vring_bar + 0.15)
    core.tap(well_x1 + 0.4, well_x2 - 0.4, vring_bar, ptype=False)
    core.box("NWell", well_x1, p_y - 0.31, well_x2, vring_bar + 0.45)
    core.box("Metal1", hold["right"] - 1.2, ring_y - 0.8, dummy_n["right"], ring_y - 0.5)
    core.tap(hold["right"] - 1.2, dummy_n["right"], ring_y - 0.65, ptype=True)
    core.label("Metal1", "vss", dummy_n["right"] - 1.0, ring_y - 0.65)

    # Take the hold gates to enb and label the injection gates in place
    for shape in (hold, hold0):
        gx, gy = shape["gate"]
        core.hwire("Metal2", gate_bus_x["enb"], gx, gy)
        core.via2(gate_bus_x["enb"], gy)
    core.label("Metal1", "inj", *inject["gate"])
    core.label("Metal1", "injd", *dummy_n["gate"])

    # Take the ring supply to its bus
    core.via1(gate_bus_x["vring"], vring_bar, metal2=0.4)
    core.via2(gate_bus_x["vring"], vring_bar, metal2=0.4)

    # Place the decoupling capacitor below the ring
    cap = core.pcell("cmim", {"w": "32u", "l": "32u"})
    cap_x, cap_y = stack_x + 4.0, ring_y - 40.0
    core.place(cap, cap_x, cap_y)
    # Tie the bottom plate to the ring's ground bar through a tab
    core.box("Metal5", cap_x + 10.0, cap_y + 32.0, cap_x + 12.0, cap_y + 35.0)
    stack_m1_m5 = core.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
    core.place(stack_m1_m5, cap_x + 11.0, cap_y + 34.2)
    core.box("Metal1", cap_x + 10.6, cap_y + 34.0, cap_x + 11.4, ring_y - 0.5)
    # Bring the top plate to the vring bus through a TopMetal1 tab and a Metal5 island
    island_x, island_y = gate_bus_x["vring"], cap_y + 16.0
    core.box("TopMetal1", island_x - 1.0, island_y - 1.0, cap_x + 2.0, island_y + 1.0)
    core.box("Metal5", island_x - 0.6, island_y - 0.6, island_x + 0.6, island_y + 0.6)
    core.pad("TopVia1", island_x, island_y, 0.42)
    stack_m3_m5 = core.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
    core.place(stack_m3_m5, island_x, island_y)

    # Draw and label the buses
    for name, bx in source_bus_x.items():
        core.box("Metal3", bx - BUS_WIDTH / 2, array_y - 1.0, bx + BUS_WIDTH / 2, array_top)
    for name, bx in gate_bus_x.items():
        low = {"vring": island_y - 0.4, "enb": hold0["gate"][1] - 0.2}.get(name, array_y)
        core.box("Metal3", bx - BUS_WIDTH / 2, low, bx + BUS_WIDTH / 2, stack_tops[-1] + 0.3)
    for name in ("vbp",):
        core.label("Metal3", name, source_bus_x[name], array_top - 1.0)
    for name in gate_buses:
        port = "cb" + name[1:] if name.startswith("c") else name
        core.label("Metal3", port, gate_bus_x[name], stack_tops[-1])

    return core


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 840)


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
