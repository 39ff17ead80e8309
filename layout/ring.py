#-----------------------------------------------------------------------------------------------
# ring.py  one ring stage and one band unit, drawn
#-----------------------------------------------------------------------------------------------
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ring.py
# Each top cell is written to build/gds/CELL.gds. Lengths are in um.
from pathlib import Path

import klayout.db as db

# ---- stage sizes (spice/ring_stage.spice)
PAIR_NX          = 1
LOAD_W           = 2.0
LOAD_L           = 2.95
TAIL_W           = 28.8
TAIL_L           = 1.0
TAIL_NG          = 6

# ---- unit sizes (spice/ring_unit.spice)
FIXED_MIM        = 6.16
SWITCH_W         = 4.75
SWITCH_L         = 0.13
HOLD_L           = 20.0
PIECES           = 5
COUPLER_MIM      = 2.2
VARACTOR_W       = 0.37
VARACTOR_L       = 0.5
BIAS_L           = 11.0
RHIGH_W          = 0.5

# ---- wiring
PAIR_WIRE_LAYER  = "Metal4"
PAIR_WIRE_W      = 0.4
PAIR_WIRE_SPACE  = 2.0
BUS_W            = 1.64
RAIL_W           = 0.5
RAIL_PITCH       = 1.2
SEGMENT_L        = 100.0

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopMetal1": 126,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
CUT, CUT_SPACE, CUT_ENCLOSURE = 0.19, 0.22, 0.05
CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE = 0.16, 0.18, 0.07

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


# ==============================================================================================
# Drawing helpers
# ==============================================================================================

def um(value):
    return f"{value:g}u"


def grid(value):
    return round(value / 0.005) * 0.005


def layer(name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    cell.shapes(layer(name)).insert(box)
    return box


def label(cell, name, text, x1, y1, x2, y2):
    box = rect(cell, name, x1, y1, x2, y2)
    cell.shapes(layer(name, 2)).insert(box)
    cell.shapes(layer(name, 25)).insert(db.DText(text, db.DTrans(box.center() - db.DPoint())))


def cuts(cell, name, box, size, space):
    """As many cuts as fit in the box, centred."""
    columns = max(1, int((box.width() + space + 1e-6) // (size + space)))
    rows = max(1, int((box.height() + space + 1e-6) // (size + space)))
    left = grid(box.center().x - (columns * size + (columns - 1) * space) / 2)
    bottom = grid(box.center().y - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, bottom, top, x1, y1, x2, y2):
    """The same box on every metal from bottom to top, with vias between."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        box = rect(cell, metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cuts(cell, CUTS[metal], box.enlarged(-CUT_ENCLOSURE, -CUT_ENCLOSURE), CUT, CUT_SPACE)
    return box


def poly_contact(cell, x1, y1, x2, y2):
    """A poly pad with a row of contacts and Metal1 over them."""
    box = rect(cell, "GatPoly", x1, y1, x2, y2)
    inner = box.enlarged(-CONTACT_ENCLOSURE, -CONTACT_ENCLOSURE)
    cuts(cell, "Cont", inner, CONTACT, CONTACT_SPACE)
    return rect(cell, "Metal1", inner.left - 0.05, inner.bottom, inner.right + 0.05, inner.top)


class Device:
    """One kit PCell placed with its origin at (x, y), and its shapes seen from the parent."""

    def __init__(self, parent, name, params, x=0.0, y=0.0, angle=0):
        self.cell = layout.create_cell(name, "SG13_dev", params)
        self.trans = db.DCplxTrans(1, angle, False, x, y)
        parent.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def boxes(self, name, datatype=0):
        found = [self.trans * shape.dbbox() for shape in self.cell.each_shape(layer(name, datatype))
                 if not shape.is_text()]
        return sorted(found, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))

    def pins(self, name="Metal1"):
        return self.boxes(name, 2)

    @property
    def bbox(self):
        return self.trans * self.cell.dbbox()


def extent(name, params):
    """The bounding box of a kit PCell at its own origin."""
    return layout.create_cell(name, "SG13_dev", params).dbbox()


def rhigh(parent, length, x, y):
    """An rhigh lying along x: body from x to x + length, its top edge at y."""
    return Device(parent, "rhigh", {"w": um(RHIGH_W), "l": um(length)}, x, y, angle=270)


def pin_stack(cell, pin, top, side):
    """Vias up from a resistor's end, the pad grown outward to keep every metal above its least area."""
    x1, x2 = (pin.left - 0.2, pin.right) if side < 0 else (pin.left, pin.right + 0.2)
    return stack(cell, "Metal1", top, x1, pin.bottom, x2, pin.top)


def ptap(parent, x, y):
    return Device(parent, "ptap1", {"w": "1u", "l": "1u"}, x, y)


def write(cell):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(OUT / f"{cell.name}.gds"), options)


# ==============================================================================================
# Stage
# ==============================================================================================

def stage():
    cell = layout.create_cell("ring_stage")
    pair_x = 4.0
    load_y = 4.75

    # pair
    left = Device(cell, "npn13G2", {"Nx": PAIR_NX}, -pair_x, 0)
    right = Device(cell, "npn13G2", {"Nx": PAIR_NX}, pair_x, 0)

    # loads
    loads = [Device(cell, "rppd", {"w": um(LOAD_W), "l": um(LOAD_L)}, x - LOAD_W / 2, load_y)
             for x in (-pair_x, pair_x)]

    # collectors up to the loads
    for npn, load, name in ((left, loads[0], "outn"), (right, loads[1], "outp")):
        collector = npn.pins()[-1]
        foot = load.pins()[0]
        rect(cell, "Metal1", collector.left + 0.05, collector.bottom, collector.right - 0.05, foot.top)
        label(cell, "Metal1", name, collector.left + 0.05, collector.top + 0.4,
              collector.right - 0.05, foot.bottom - 0.4)

    # supply
    head_left, head_right = loads[0].pins()[-1], loads[1].pins()[-1]
    rect(cell, "Metal1", head_left.left, head_left.bottom, head_right.right, head_left.top + 0.6)
    label(cell, "Metal1", "vdda", -1.0, head_left.bottom, 1.0, head_left.top + 0.6)

    # bases out to the sides
    for npn, name, side in ((left, "inp", -1), (right, "inn", 1)):
        base = npn.pins()[0]
        end = npn.bbox.left - 0.5 if side < 0 else npn.bbox.right + 0.5
        rect(cell, "Metal1", end, base.bottom, base.center().x, base.top)
        label(cell, "Metal1", name, end, base.bottom, end - 0.5 * side, base.top)

    # emitters joined
    emitter_left, emitter_right = left.pins("Metal2")[0], right.pins("Metal2")[0]
    rect(cell, "Metal2", emitter_left.left, -0.5, emitter_right.right, 0.5)

    # tail
    params = {"w": um(TAIL_W), "l": um(TAIL_L), "ng": str(TAIL_NG)}
    size = extent("nmos", params)
    tail_y = left.bbox.bottom - 0.6 - size.top
    tail = Device(cell, "nmos", params, -size.width() / 2, tail_y)
    finger = TAIL_W / TAIL_NG
    strips = [box for box in tail.boxes("Metal1") if box.height() > finger - 0.01]
    gates = [box for box in tail.boxes("GatPoly")]
    drain_y = (tail_y + 0.6 * finger, tail_y + finger - 0.1)
    source_y = (tail_y + 0.1, tail_y + 0.4 * finger)

    # tail drains and sources on Metal2
    for index, strip in enumerate(strips):
        y1, y2 = drain_y if index % 2 else source_y
        pad = rect(cell, "Metal1", strip.left - 0.025, y1, strip.right + 0.025, y2)
        cuts(cell, "Via1", pad.enlarged(-0.01, -CUT_ENCLOSURE), CUT, CUT_SPACE)
    rect(cell, "Metal2", strips[1].left - 0.3, drain_y[0] - 0.05, strips[-2].right + 0.3, drain_y[1] + 0.05)
    rect(cell, "Metal2", -0.5, drain_y[0], 0.5, -0.5)
    rail_y = (tail_y - 2.3, tail_y - 1.1)
    source_x = (strips[0].left - 1.2, strips[-1].right + 1.2)
    rect(cell, "Metal2", source_x[0], source_y[0] - 0.05, source_x[1], source_y[1] + 0.05)
    for x in source_x:
        rect(cell, "Metal2", x, rail_y[0], x + (0.7 if x < 0 else -0.7), left.bbox.bottom + 0.7)

    # substrate rings of the pair tied to the sources
    for npn, x in ((left, source_x[0]), (right, source_x[1])):
        ring = npn.bbox.bottom + 0.2
        rect(cell, "Metal1", npn.bbox.left + 0.6, ring + 0.15, npn.bbox.right - 0.6, ring + 0.35)
        cuts(cell, "Cont", db.DBox(npn.bbox.left + 0.7, ring + 0.17, npn.bbox.right - 0.7, ring + 0.33),
             CONTACT, CONTACT_SPACE)
        pad = rect(cell, "Metal1", min(x, x + (0.7 if x < 0 else -0.7)), ring + 0.05,
                   max(x, x + (0.7 if x < 0 else -0.7)), ring + 0.45)
        cuts(cell, "Via1", pad.enlarged(-0.05, -0.05), CUT, CUT_SPACE)

    # tail gates joined below
    bar = poly_contact(cell, gates[0].left, gates[0].bottom - 0.3, gates[-1].right, gates[0].bottom)
    rect(cell, "Metal1", source_x[0] - 1.0, bar.bottom, bar.right, bar.top)
    label(cell, "Metal1", "vb", source_x[0] - 1.0, bar.bottom, source_x[0] - 0.5, bar.top)

    # ground rail with substrate taps
    rail_x = (source_x[0] - 1.0, source_x[1] + 1.0)
    rect(cell, "Metal1", rail_x[0], rail_y[0], rail_x[1], rail_y[1])
    rect(cell, "Metal2", rail_x[0], rail_y[0], rail_x[1], rail_y[1])
    for x in (rail_x[0] + 0.3, -2.5, 1.5, rail_x[1] - 1.3):
        tap = ptap(cell, x, rail_y[0] + 0.1)
        cuts(cell, "Via1", tap.pins()[0].enlarged(-0.1, -0.1), CUT, CUT_SPACE)
    label(cell, "Metal2", "vssa", -1.0, rail_y[0], 1.0, rail_y[1])
    return cell


# ==============================================================================================
# Band unit
# ==============================================================================================

LINES = ["vssa", "rail0", "rail1", "rail2", "rail3", "rail4"]


def unit_columns():
    """The x positions that the unit and its bus segment share."""
    lines = {name: 0.6 + i * RAIL_PITCH for i, name in enumerate(LINES)}
    device_x = lines[LINES[-1]] + RAIL_W / 2 + 1.5
    bus_p = device_x + HOLD_L + 1.5
    column = max(FIXED_MIM + 1.8, 2 * COUPLER_MIM + 4.2)
    plate_p = bus_p + BUS_W + column
    plate_n = plate_p + 5.2
    bus_n = plate_n + column
    channel = bus_n + BUS_W + 1.5 + BIAS_L + 0.26
    return lines, device_x, bus_p, plate_p, plate_n, bus_n, channel


def unit():
    cell = layout.create_cell("ring_unit")
    lines, device_x, bus_p, plate_p, plate_n, bus_n, channel = unit_columns()
    fixed_row = FIXED_MIM + 1.8
    row = COUPLER_MIM + 1.8
    height = fixed_row + (PIECES + 1) // 2 * row
    ground_x = plate_p + 3.0

    # bus and rails along the unit
    rect(cell, "TopMetal1", bus_p, 0, bus_p + BUS_W, height)
    rect(cell, "TopMetal1", bus_n, 0, bus_n + BUS_W, height)
    label(cell, "TopMetal1", "outp", bus_p, height - 2.0, bus_p + BUS_W, height)
    label(cell, "TopMetal1", "outn", bus_n, height - 2.0, bus_n + BUS_W, height)
    for name, x in [*lines.items(), ("channel", channel)]:
        rect(cell, "Metal4", x - RAIL_W / 2, 0, x + RAIL_W / 2, height)
        label(cell, "Metal4", name, x - RAIL_W / 2, height - 1.0, x + RAIL_W / 2, height)
    rect(cell, "Metal2", ground_x, 0, ground_x + 0.8, height)

    def coupler(size, centre_y, side, stack_y, outer=False):
        """A MIM with its top plate strapped to the bus and a tab on its bottom plate, facing the middle.

        An outer MIM stands one MIM further from the middle, and its tab sits in the gap between the two.
        """
        shift = size + 2.4 if outer else 0.0
        if side == "p":
            edge = plate_p - shift
            x = edge - 0.6 - size
            rect(cell, "TopMetal1", bus_p, centre_y - 0.82, x + size - 0.47, centre_y + 0.82)
            rect(cell, "Metal5", edge - 0.1, stack_y - 0.45, edge + 0.8, stack_y + 0.45)
            tab = stack(cell, "Metal1", "Metal5", edge + 0.1, stack_y - 0.35, edge + 0.7, stack_y + 0.35)
        else:
            edge = plate_n + shift
            x = edge + 0.6
            rect(cell, "TopMetal1", x + 0.47, centre_y - 0.82, bus_n + BUS_W, centre_y + 0.82)
            rect(cell, "Metal5", edge - 0.8, stack_y - 0.45, edge + 0.1, stack_y + 0.45)
            tab = stack(cell, "Metal1", "Metal5", edge - 0.7, stack_y - 0.35, edge - 0.1, stack_y + 0.35)
        Device(cell, "cmim", {"w": um(size), "l": um(size)}, x, centre_y - size / 2)
        return tab

    def substrate_tap(y):
        tap = ptap(cell, ground_x - 0.1, y)
        cuts(cell, "Via1", tap.pins()[0].enlarged(-0.1, -0.1), CUT, CUT_SPACE)

    # fixed step
    centre = fixed_row / 2
    tab_x = coupler(FIXED_MIM, centre, "p", centre)
    tab_y = coupler(FIXED_MIM, centre, "n", centre)
    switch = Device(cell, "nmos", {"w": um(SWITCH_W), "l": um(SWITCH_L), "ng": "1"},
                    plate_p + 1.4, centre - SWITCH_W / 2)
    drain, source = [box for box in switch.boxes("Metal1")]
    gate = switch.boxes("GatPoly")[0]
    rect(cell, "Metal1", tab_x.right, centre - 0.15, drain.right, centre + 0.15)
    rect(cell, "Metal1", source.left, centre - 0.15, tab_y.left, centre + 0.15)
    pad = poly_contact(cell, gate.center().x - 0.15, gate.bottom - 0.3, gate.center().x + 0.15, gate.bottom + 0.01)
    rect(cell, "Metal1", pad.left, 0.4, pad.right, pad.top)
    enable = stack(cell, "Metal1", "Metal3", pad.center().x - 0.3, 0.4, pad.center().x + 0.3, 1.0)
    label(cell, "Metal3", "enable", 0, 0.5, 0.3, 0.9)
    rect(cell, "Metal3", 0, 0.5, enable.right, 0.9)
    substrate_tap(0.4)

    hold = rhigh(cell, HOLD_L, device_x, centre + RHIGH_W / 2)
    ground_end, x_end = hold.pins()
    rect(cell, "Metal2", x_end.left, centre - 0.2, tab_x.right, centre + 0.2)
    pin_stack(cell, x_end, "Metal2", 1)
    pin_stack(cell, ground_end, "Metal3", -1)
    vssa = lines["vssa"]
    rect(cell, "Metal3", vssa - 0.25, centre - 0.2, ground_end.right, centre + 0.2)
    stack(cell, "Metal3", "Metal4", vssa - 0.25, centre - 0.25, vssa + 0.25, centre + 0.25)

    # ground strap from the left line to the middle
    strap_y = fixed_row - 1.3
    rect(cell, "Metal3", vssa - 0.25, strap_y - 0.2, ground_x + 0.8, strap_y + 0.2)
    stack(cell, "Metal3", "Metal4", vssa - 0.25, strap_y - 0.25, vssa + 0.25, strap_y + 0.25)
    stack(cell, "Metal2", "Metal3", ground_x, strap_y - 0.25, ground_x + 0.8, strap_y + 0.25)

    # varactor pieces, two to a row
    for k in range(PIECES):
        centre = fixed_row + (k // 2) * row + row / 2
        outer = k % 2 == 1
        y = centre - 1.0 if outer else centre + 0.9
        tab_g = coupler(COUPLER_MIM, centre, "p", y - 0.325, outer)
        tab_c = coupler(COUPLER_MIM, centre, "n", y + 0.375, outer)
        varactor = Device(cell, "nmos", {"w": um(VARACTOR_W), "l": um(VARACTOR_L), "ng": "1"},
                          plate_p + 1.4, y)
        first, second = varactor.boxes("Metal1")
        gate = varactor.boxes("GatPoly")[0]
        pad = poly_contact(cell, gate.center().x - 0.15, gate.bottom - 0.3, gate.center().x + 0.15, gate.bottom + 0.01)
        rect(cell, "Metal1", tab_g.right, pad.bottom, pad.right, pad.top)
        rect(cell, "Metal1", first.left, first.top, second.right, first.top + 0.25)
        rect(cell, "Metal1", first.left, y + 0.15, tab_c.left, y + 0.6)
        if not outer:
            substrate_tap(centre - 0.2)

        bias_g = rhigh(cell, BIAS_L, device_x + HOLD_L - BIAS_L, tab_g.center().y + RHIGH_W / 2)
        rail_end, g_end = bias_g.pins()
        pin_stack(cell, g_end, "Metal2", 1)
        rect(cell, "Metal2", g_end.left, tab_g.center().y - 0.2, tab_g.right, tab_g.center().y + 0.2)
        pin_stack(cell, rail_end, "Metal3", -1)
        rail = lines[f"rail{k}"]
        rect(cell, "Metal3", rail - 0.25, tab_g.center().y - 0.2, rail_end.right, tab_g.center().y + 0.2)
        stack(cell, "Metal3", "Metal4", rail - 0.25, tab_g.center().y - 0.25, rail + 0.25, tab_g.center().y + 0.25)

        bias_c = rhigh(cell, BIAS_L, bus_n + BUS_W + 1.5, tab_c.center().y + RHIGH_W / 2)
        c_end, channel_end = bias_c.pins()
        pin_stack(cell, c_end, "Metal2", -1)
        rect(cell, "Metal2", tab_c.left, tab_c.center().y - 0.2, c_end.right, tab_c.center().y + 0.2)
        stack(cell, "Metal1", "Metal4", channel - 0.25, channel_end.bottom, channel + 0.25, channel_end.top)
        rect(cell, "Metal1", channel_end.left, channel_end.bottom, channel + 0.25, channel_end.top)

    return cell


# ==============================================================================================
# Straight wire segments
# ==============================================================================================

def marker(cell, x, y):
    """A small MIM with its own ports, far from the wires, because the sign-off matches only cells with a device."""
    mim = Device(cell, "cmim", {"w": um(COUPLER_MIM), "l": um(COUPLER_MIM)}, x, y)
    plate = mim.boxes("Metal5")[0]
    middle = y + COUPLER_MIM / 2
    label(cell, "TopMetal1", "plus", x - 2.0, middle - 0.82, x + COUPLER_MIM - 0.47, middle + 0.82)
    label(cell, "Metal5", "minus", plate.left, plate.bottom, plate.right, plate.bottom + 0.3)


def pair_wire():
    cell = layout.create_cell("ring_pair_wire")
    for name, y in (("a", 0.0), ("b", PAIR_WIRE_W + PAIR_WIRE_SPACE)):
        rect(cell, PAIR_WIRE_LAYER, 0, y, SEGMENT_L, y + PAIR_WIRE_W)
        label(cell, PAIR_WIRE_LAYER, name, 0, y, 1.0, y + PAIR_WIRE_W)
    marker(cell, -20.0, 0.0)
    return cell


def unit_bus():
    cell = layout.create_cell("ring_unit_bus")
    lines, _, bus_p, _, _, bus_n, channel = unit_columns()
    for name, x in (("outp", bus_p), ("outn", bus_n)):
        rect(cell, "TopMetal1", x, 0, x + BUS_W, SEGMENT_L)
        label(cell, "TopMetal1", name, x, 0, x + BUS_W, 2.0)
    for name, x in [*lines.items(), ("channel", channel)]:
        rect(cell, "Metal4", x - RAIL_W / 2, 0, x + RAIL_W / 2, SEGMENT_L)
        label(cell, "Metal4", name, x - RAIL_W / 2, 0, x + RAIL_W / 2, 1.0)
    marker(cell, -20.0, 0.0)
    return cell


OUT.mkdir(parents=True, exist_ok=True)
for make in (stage, unit, pair_wire, unit_bus):
    write(make())
