# Unit cell layouts
import os

import pya

DBU = 0.001
LAYERS = {
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}

# Sizes, equal to circuits/unit_cell_1.spice and circuits/unit_cell_2.spice
CELLS = {
    "unit_cell_1": {
        "q1": 1, "q2": 4, "q3": 4, "q4": 4,
        "rc1": ("4u", "2.6u"), "r1": ("2u", "4.2u"), "rb2": ("8u", "0.5u"), "re": ("12.4u", "0.5u"),
        "cc1": ("20u", "20u"), "ce": ("8u", "8u"), "rq4": ("4u", "1.5u"), "cq4": ("26u", "26u"),
    },
    "unit_cell_2": {
        "q1": 2, "q2": 8, "q3": 10, "q4": 10,
        "rc1": ("4u", "1.2u"), "r1": ("4u", "4.4u"), "rb2": ("8u", "0.5u"), "re": ("27u", "0.5u"),
        "cc1": ("25u", "25u"), "ce": ("8u", "8u"), "rq4": ("10u", "1.5u"), "cq4": ("40u", "40u"),
    },
}

PITCH = 6.7          # steering units abut on their implant edges
BUS = 0.6            # steering buses on Metal2
STUB = 0.5           # Metal1 risers from the device pins


def um(text):
    return float(text.rstrip("u"))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, device, params, x, y, rotation=0, mirror=False):
        child = self.layout.create_cell(device, "SG13_dev", params)
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))
        return child

    def via(self, x, y):
        self.place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}, x, y)

    def stack(self, x, y, bottom, top):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2,
                                 "vt1_columns": 2, "vt1_rows": 2}, x, y)

    def port(self, metal, name, x1, y1, x2, y2):
        self.box(metal + ".pin", x1, y1, x2, y2)
        text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.cell.shapes(self.layer(metal + ".text")).insert(text)


def steering_order(count3, count4):
    """Common-centroid order of the Q3 and Q4 units on one row, mirrored about its centre."""
    half3, half4 = count3 // 2, count4 // 2
    left = []
    for k in range(max(half3, half4)):
        if k % 2 == 0:
            left += ["q4"] * (k < half4) + ["q3"] * (k < half3)
        else:
            left += ["q3"] * (k < half3) + ["q4"] * (k < half4)
    return left + left[::-1]


def group(d, count, x, y, mirror=False):
    """A row of abutting Nx = 1 units with joined collectors, bases and emitters.

    Returns the collector, base and emitter strips as (x1, x2, y1, y2) boxes."""
    sign = -1 if mirror else 1
    for k in range(count):
        d.place("npn13G2", {"Nx": 1}, x + k * PITCH, y, mirror=mirror)
    last = x + (count - 1) * PITCH
    collector = (x - 0.925, last + 0.925, y + sign * 1.02, y + sign * 1.25)
    base = (x - 0.975, last + 0.975, y - sign * 1.02, y - sign * 1.26)
    emitter = (x - 0.745, last + 0.745, y - 0.4, y + 0.4)
    for metal, strip in (("Metal1", collector), ("Metal1", base), ("Metal2", emitter)):
        d.box(metal, strip[0], strip[2], strip[1], strip[3])
    return collector, base, emitter


def capacitor(d, size, x_stack, y_stack, bottom, ground, right):
    """cap_cmim with its top plate through a stack at (x_stack, y_stack) and its bottom plate to ground."""
    width, length = um(size[0]), um(size[1])
    x = x_stack - 1.6 - width if right else x_stack + 1.6
    y = max(ground + 1.0, y_stack - length / 2)
    d.place("cmim", {"w": size[0], "l": size[1]}, x, y)
    d.stack(x_stack, y_stack, bottom, "TopMetal1")
    if right:
        d.box("TopMetal1", x + width - 2.0, y_stack - 1.05, x_stack, y_stack + 1.05)
    else:
        d.box("TopMetal1", x_stack, y_stack - 1.05, x + 2.0, y_stack + 1.05)
    d.box("Metal5", x - 0.6, ground - 1.6, x + width + 0.6, y)
    for k in range(int(width / 2.0)):
        d.stack(x + 1.0 + 2.0 * k, ground - 0.8, "Metal1", "Metal5")
    return x


def draw(layout, name, size):
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    order = steering_order(size["q3"], size["q4"])
    count = len(order)
    centre = (count - 1) * PITCH / 2
    right = (count - 1) * PITCH + 0.6

    # Steering row, each unit wired alike to its own buses
    bus = {"out": 5.0, "q4c": 6.6, "vsteer_p": -5.0, "vsteer_n": -6.6}
    for k, kind in enumerate(order):
        x = k * PITCH
        d.place("npn13G2", {"Nx": 1}, x, 0)
        top = bus["out"] if kind == "q3" else bus["q4c"]
        bottom = bus["vsteer_p"] if kind == "q3" else bus["vsteer_n"]
        d.box("Metal1", x - STUB / 2, 1.0, x + STUB / 2, top + 0.31)
        d.via(x, top)
        d.box("Metal1", x - STUB / 2, -1.0, x + STUB / 2, bottom - 0.31)
        d.via(x, bottom)
    d.box("Metal2", -0.745, -0.4, (count - 1) * PITCH + 0.745, 0.4)
    for net, y in bus.items():
        d.box("Metal2", -0.6, y - BUS / 2, right, y + BUS / 2)

    # Q2 units under the row centre, collector strap and riser to the shared emitter
    y2 = -12.5
    x2 = centre - (size["q2"] - 1) * PITCH / 2
    last2 = x2 + (size["q2"] - 1) * PITCH
    _, _, emitter2 = group(d, size["q2"], x2, y2)
    for k in range(size["q2"]):
        x = x2 + k * PITCH
        d.box("Metal1", x - STUB / 2, y2 + 1.0, x + STUB / 2, y2 + 4.6)
        d.box("Metal1", x - STUB / 2, y2 - 1.0, x + STUB / 2, y2 - 4.6)
    d.box("Metal1", x2 - STUB / 2, y2 + 4.0, last2 + STUB / 2, y2 + 4.6)
    d.box("Metal1", centre - STUB / 2, y2 + 4.0, centre + STUB / 2, 0.3)
    d.via(centre, 0)

    # Rb2 left of Q2, from the Q1 emitter to the Q2 base strap
    rb2_width, rb2_length = um(size["rb2"][0]), um(size["rb2"][1])
    x_rb2 = x2 - 3.35 - 0.4 - 0.61
    y_rb2 = y2 - 4.6
    d.place("rppd", {"w": size["rb2"][0], "l": size["rb2"][1]}, x_rb2, y_rb2, 90)
    d.box("Metal1", x_rb2 + 0.13, y2 - 4.6, last2 + STUB / 2, y2 - 4.0)

    # Q1 units mirrored so that their bases face up, left of Rb2
    x1 = x_rb2 - rb2_length - 0.61 - 0.4 - 3.35 - (size["q1"] - 1) * PITCH
    collector1, base1, emitter1 = group(d, size["q1"], x1, y2, mirror=True)
    x_pin = x_rb2 - rb2_length - 0.28
    y_via = min(y2, y_rb2 + rb2_width - 0.5)
    d.box("Metal2", emitter1[0], y2 - 0.3, x_pin + 0.3, y2 + 0.3)
    d.box("Metal2", x_pin - 0.3, y_via - 0.3, x_pin + 0.3, y2 + 0.3)
    d.via(x_pin, y_via)

    # Vertical resistors under Q1 and Q2 share one top line
    lengths = [um(size[key][1]) for key in ("rc1", "r1", "re")]
    top_edge = min(y2 - 4.6, y_rb2 - 0.2) - 0.8
    ground = top_edge - 1.22 - max(lengths) - 0.6

    def resistor(key, x):
        width, length = um(size[key][0]), um(size[key][1])
        y = top_edge - 0.61 - length
        d.place("rppd", {"w": size[key][0], "l": size[key][1]}, x, y)
        return (x + 0.02, x + width - 0.02, y + length + 0.13, y + length + 0.43), \
               (x + 0.02, x + width - 0.02, y - 0.43, y - 0.13)

    def vias(pin):
        for k in range(int((pin[1] - pin[0] - 0.2) / 0.8) + 1):
            d.via(pin[0] + 0.45 + 0.8 * k, (pin[2] + pin[3]) / 2)

    # Re under Q2, top pin to the emitter strap on Metal2
    re_width = um(size["re"][0])
    re_top, re_bottom = resistor("re", centre - re_width / 2)
    d.box("Metal2", re_top[0], re_top[2], re_top[1], re_top[3])
    d.box("Metal2", centre - 1.5, re_top[2], centre + 1.5, emitter2[3])
    vias(re_top)
    d.box("Metal1", re_bottom[0], ground, re_bottom[1], re_bottom[3])

    # Rc1 and R1 under Q1
    middle1 = x1 + (size["q1"] - 1) * PITCH / 2
    rc1_width, r1_width = um(size["rc1"][0]), um(size["r1"][0])
    x_rc1 = middle1 - (rc1_width + r1_width + 1.0) / 2
    rc1_top, rc1_bottom = resistor("rc1", x_rc1)
    r1_top, r1_bottom = resistor("r1", x_rc1 + rc1_width + 1.0)
    d.box("Metal1", rc1_top[0], rc1_top[2], rc1_top[1], collector1[2])
    d.box("Metal2", r1_top[0], r1_top[2], r1_top[1], emitter1[3])
    vias(r1_top)
    d.box("Metal1", r1_bottom[0], ground, r1_bottom[1], r1_bottom[3])

    # Ground bus on Metal1 with substrate ties
    left = min(x_rc1 - 4.0, -2.6)
    far_left = left - 3.1 - um(size["cc1"][0]) - 1.0
    d.box("Metal1", far_left, ground - 1.6, right, ground)
    x = far_left + 0.5
    while x < right - 1.0:
        d.place("ptap1", {}, x, ground - 1.3)
        x += 3.0

    # vcc riser on Metal2 from Rc1 up to the vcc line
    d.box("Metal2", left, ground - 1.6, rc1_bottom[0] + 0.6, ground - 0.9)
    d.box("Metal2", rc1_bottom[0], ground - 0.9, rc1_bottom[0] + 0.6, rc1_bottom[3])
    d.via(rc1_bottom[0] + 0.35, (rc1_bottom[2] + rc1_bottom[3]) / 2)

    # Rq4 above the bypass bus, its top pin on the vcc line
    rq4_width, rq4_length = um(size["rq4"][0]), um(size["rq4"][1])
    y_rq4 = bus["q4c"] + BUS / 2 + 0.8
    d.place("rppd", {"w": size["rq4"][0], "l": size["rq4"][1]}, 0, y_rq4)
    rq4_bottom = (0.02, rq4_width - 0.02, y_rq4 - 0.43, y_rq4 - 0.13)
    rq4_top = (0.02, rq4_width - 0.02, y_rq4 + rq4_length + 0.13, y_rq4 + rq4_length + 0.43)
    d.box("Metal2", rq4_bottom[0], bus["q4c"], rq4_bottom[1], rq4_bottom[3])
    vias(rq4_bottom)
    vias(rq4_top)
    y_vcc = (rq4_top[2] + rq4_top[3]) / 2
    d.box("Metal2", left, y_vcc - 0.3, rq4_width - 0.02, y_vcc + 0.3)
    d.box("Metal2", left, ground - 1.6, left + 1.0, y_vcc + 0.3)

    # Ce right of Q2, Cc1 left of the vcc riser
    re_level = (re_top[2] + re_top[3]) / 2
    x_ce = max(last2 + 3.35, re_top[1] + 0.2) + 3.0
    d.box("Metal2", re_top[1] - 0.6, re_level - 0.3, x_ce, re_level + 0.3)
    x_ce_plate = capacitor(d, size["ce"], x_ce, re_level, "Metal2", ground, right=False)
    x_cc1 = left - 1.5
    d.box("Metal1", x_cc1, collector1[2], collector1[0] + 0.3, collector1[3])
    capacitor(d, size["cc1"], x_cc1, (collector1[2] + collector1[3]) / 2, "Metal1", ground, right=True)

    # Cq4 over the row's right half, bottom plate down the right edge to ground
    cq4_width = um(size["cq4"][0])
    x_stack = rq4_width + 2.0
    x_cq4 = max(x_stack - 1.0, right - cq4_width)
    y_cq4 = y_vcc + 1.6
    d.place("cmim", {"w": size["cq4"][0], "l": size["cq4"][1]}, x_cq4, y_cq4)
    d.stack(x_stack, bus["q4c"], "Metal2", "TopMetal1")
    d.box("TopMetal1", x_stack - 1.05, bus["q4c"] - 1.05, max(x_stack + 1.05, x_cq4 + 2.0), y_cq4 + 2.0)
    edge = max(x_cq4 + cq4_width + 0.6, x_ce_plate + um(size["ce"][0]) + 3.1)
    d.box("Metal5", x_cq4 - 0.6, y_cq4 - 0.6, edge, y_cq4)
    d.box("Metal5", edge - 2.0, ground - 1.6, edge, y_cq4)
    d.stack(edge - 1.0, ground - 0.8, "Metal1", "Metal5")
    d.box("Metal1", right, ground - 1.6, edge, ground)

    # Ports
    for net in ("out", "vsteer_p", "vsteer_n"):
        d.port("Metal2", net, right - 1.0, bus[net] - BUS / 2, right, bus[net] + BUS / 2)
    d.port("Metal2", "vcc", left, y_vcc - 0.3, left + 1.0, y_vcc + 0.3)
    d.port("Metal1", "gnd", right - 1.0, ground - 0.8, right, ground)
    d.port("Metal1", "in", base1[0], min(base1[2:]), base1[1], max(base1[2:]))
    return cell


def main():
    out = os.environ.get("OUT", "build/gds")
    os.makedirs(out, exist_ok=True)
    for name, size in CELLS.items():
        layout = pya.Layout()
        layout.dbu = DBU
        layout.technology_name = "sg13g2"
        cell = draw(layout, name, size)
        path = os.path.join(out, name + ".gds")
        layout.write(path)
        print(f"layout: wrote {path}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")


main()
