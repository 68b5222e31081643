import argparse
import math
import os
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20), "via3": (0.20, 0.20)}
SD = 0.29     # source and drain strip, one licon with its gate spacing
MARGIN = 0.35  # implant beyond the diffusion, half the gap between abutted units
BUS = 0.3     # met2 bus height
HEAD = 2.08   # poly of a resistor head beyond its body, slot contacts with their surround

layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    return shape


def cuts(cell, kind, x1, y1, x2, y2):
    """An array of cuts centred in the box, which is already shrunk by the enclosures."""
    size, space = CUTS[kind]
    pitch = size + space
    across = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    up = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2 - (across - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (up - 1) * pitch - size) / 2)
    for i in range(across):
        for j in range(up):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, kind, x, y, x + size, y + size)
    return db.DBox(left, bottom, left + (across - 1) * pitch + size, bottom + (up - 1) * pitch + size)


def via(cell, kind, x, y):
    """One cut at (x, y) with its pads on the metals below and above, each wide enough for its enclosure rules."""
    size = CUTS[kind][0]
    below, above = {"via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}[kind]
    half = size / 2
    box(cell, kind, x - half, y - half, x + half, y + half)
    pads = {"via1": ((0.055, 0.085), (0.085, 0.055)), "via2": ((0.085, 0.04), (0.15, 0.15)),
            "via3": ((0.15, 0.15), (0.15, 0.15))}[kind]
    for layer, (ex, ey) in zip((below, above), pads):
        box(cell, layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def stack(cell, x, y, top):
    """Vias from a met2 bus at (x, y) up to met3 or met4."""
    via(cell, "via2", x, y)
    if top == "met4":
        via(cell, "via3", x, y)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))


# UNIT DEVICE
class Device:
    def __init__(self, cell, columns, gate, width, height):
        self.cell, self.columns, self.gate, self.width, self.height = cell, columns, gate, width, height


def mos(name, w, l, fingers, kind="n", lvt=False, tied=False, reach=0.0):
    """A MOS with its fingers on one diffusion and the gate contacts above it. The strips alternate source and
    drain, and each carries met1 from reach below the diffusion to its top. A tied device is a dummy, with its
    strips and gate joined in met1."""
    cell = layout.create_cell(name)
    finger = snap(w / fingers)
    pitch = l + SD
    width = snap(fingers * pitch + SD)
    box(cell, "diff", 0, 0, width, finger)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, -MARGIN, -0.13, width + MARGIN, finger + 0.13)
    if lvt:
        box(cell, "lvtn", -MARGIN, -0.18, width + MARGIN, finger + 0.18)

    columns = []
    for i in range(fingers + 1):
        x = snap(i * pitch)
        cuts(cell, "licon", x + 0.06, 0.06, x + 0.23, finger - 0.06)
        box(cell, "li", x + 0.06, -0.02, x + 0.23, finger + 0.02)
        cuts(cell, "mcon", x + 0.06, 0.06, x + 0.23, finger - 0.06)
        columns.append(box(cell, "met1", x + 0.015, -reach, x + 0.275, finger))

    for i in range(fingers):
        x = snap(SD + i * pitch)
        box(cell, "poly", x, -0.13, x + l, finger + 0.25)
    box(cell, "poly", 0, finger + 0.25, width, finger + 0.58)
    placed = cuts(cell, "licon", 0.1, finger + 0.33, width - 0.1, finger + 0.50)
    box(cell, "npc", placed.left - 0.1, placed.bottom - 0.1, placed.right + 0.1, placed.top + 0.1)
    box(cell, "li", placed.left - 0.08, finger + 0.25, placed.right + 0.08, finger + 0.58)
    cuts(cell, "mcon", placed.left, finger + 0.33, placed.right, finger + 0.50)
    gate = box(cell, "met1", 0, finger + 0.30, width, finger + 0.53)
    if tied:
        for column in columns:
            box(cell, "met1", column.left, column.top - 0.01, column.right, gate.top)
    return Device(cell, columns, gate, width, finger)


def tap(cell, kind, x1, y1, x2, y2):
    """A substrate (p) or well (n) tie with its met1."""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    placed = cuts(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    box(cell, "li", placed.left - 0.08, placed.bottom - 0.08, placed.right + 0.08, placed.top + 0.08)
    contacts = cuts(cell, "mcon", placed.left, placed.bottom, placed.right, placed.top)
    return box(cell, "met1", contacts.left - 0.06, contacts.bottom - 0.06, contacts.right + 0.06, contacts.top + 0.06)


class Placed:
    """A device instance in the top cell, with its strips, gate and height in top coordinates."""

    def __init__(self, top, device, x, y, flip=False, turn=False):
        trans = db.DCplxTrans(1, 0, flip, snap(x), snap(y))
        if turn:
            trans = db.DCplxTrans(1, 180, not flip, snap(x) + device.width, snap(y))
        top.insert(db.DCellInstArray(device.cell.cell_index(), trans))
        self.columns = [trans * column for column in device.columns]
        self.gate = trans * device.gate
        self.bottom, self.top = (snap(y) - device.height, snap(y)) if flip else (snap(y), snap(y) + device.height)
        self.left, self.right = snap(x), snap(x) + device.width


def bus(cell, y, x1, x2):
    return box(cell, "met2", x1, y, x2, y + BUS)


def tie(cell, column, rail):
    """A via1 where a device strip crosses a met2 bus."""
    via(cell, "via1", column.center().x, rail.center().y)


# MIM ARRAY
def mim_block(cell, x, y, side=25.0, gap=2.0):
    """Four cap_mim_m3_1 units in two by two on one met3 bottom plate, top plates joined in met4."""
    step = side + gap
    for i in range(2):
        for j in range(2):
            left, bottom = x + i * step, y + j * step
            box(cell, "capm", left, bottom, left + side, bottom + side)
            box(cell, "met4", left, bottom, left + side, bottom + side)
            for a in range(10):
                for b in range(10):
                    cx, cy = left + 1.0 + a * 2.5, bottom + 1.0 + b * 2.5
                    box(cell, "via3", cx, cy, cx + 0.2, cy + 0.2)
    middle = side / 2
    box(cell, "met4", x + side, y + middle - 1, x + step, y + middle + 1)
    box(cell, "met4", x + side, y + step + middle - 1, x + step, y + step + middle + 1)
    box(cell, "met4", x + middle - 1, y + side, x + middle + 1, y + step)
    box(cell, "met4", x + step + middle - 1, y + side, x + step + middle + 1, y + step)
    return box(cell, "met3", x - 0.5, y - 0.5, x + step + side + 0.5, y + step + side + 0.5)


# DEGENERATION RESISTOR
class Resistor:
    def __init__(self, cell, heads, width, height):
        self.cell, self.heads, self.width, self.height = cell, heads, width, height


def contact_head(cell, x, y, w, outward):
    """Slot contacts (0.19 by 2.0 um) across a res_high_po head that runs from y to y + HEAD, with li and met1.
    The slots sit at the outer end, which is the top when outward is up."""
    count = int((w - 0.58) / 0.71 + 1e-6) + 1
    left = x + (w - (count - 1) * 0.71 - 0.19) / 2
    low, high = (y, y + HEAD - 0.08) if outward == "up" else (y + 0.08, y + HEAD)
    for i in range(count):
        box(cell, "licon", left + i * 0.71, low, left + i * 0.71 + 0.19, high)
    if outward == "up":
        box(cell, "li", x, y - 0.08, x + w, y + HEAD)
    else:
        box(cell, "li", x, y, x + w, y + HEAD + 0.08)
    placed = cuts(cell, "mcon", x + 0.12, low + 0.06, x + w - 0.12, high - 0.06)
    return box(cell, "met1", placed.left - 0.06, placed.bottom - 0.06, placed.right + 0.06, placed.top + 0.06)


def resistor(name, w, l, legs=3, gap=0.48):
    """A res_high_po folded into legs of one height, with its first head on top of the left leg. Magic takes the
    length as the body's area over w, less w/2 at each inner corner, and the legs are sized for that."""
    cell = layout.create_cell(name)
    height = snap((l + 2 * HEAD - (legs - 1) * (gap - w)) / legs)
    pitch = w + gap
    heads = []
    for i in range(legs):
        x = snap(i * pitch)
        top_head = i == 0 or (i == legs - 1 and legs % 2 == 0)
        bottom_head = i == legs - 1 and legs % 2 == 1
        box(cell, "poly", x, 0, x + w, height)
        box(cell, "polyres", x, HEAD if bottom_head else 0, x + w, height - HEAD if top_head else height)
        if i < legs - 1:
            y = 0 if i % 2 == 0 else height - w
            box(cell, "poly", x + w, y, x + pitch, y + w)
            box(cell, "polyres", x + w, y, x + pitch, y + w)
        if top_head:
            heads.append(contact_head(cell, x, height - HEAD, w, "up"))
        if bottom_head:
            heads.append(contact_head(cell, x, 0.0, w, "down"))
    width = snap(legs * pitch - gap)
    box(cell, "npc", -0.095, -0.095, width + 0.095, height + 0.095)
    box(cell, "psdm", -0.11, -0.11, width + 0.11, height + 0.11)
    box(cell, "rpm", -0.2, -0.2, width + 0.2, height + 0.2)
    return Resistor(cell, heads, width, height)


class Steering:
    """XMSD and XMSO below the dump and O1 cascode quads. Each switch is turned over so that its gate faces down
    and its drain strip runs straight up into the first source strip of its quad."""

    def __init__(self, top, switch, quad, x, y, gap=0.6):
        self.dump = Placed(top, quad, x, y)
        self.into = Placed(top, quad, self.dump.right + gap, y)
        reach = -switch.columns[0].bottom
        switch_top = snap(self.dump.columns[0].bottom - reach + 0.1)
        offset = switch.columns[1].center().x
        self.dump_switch = Placed(top, switch, self.dump.columns[0].center().x - offset, switch_top, flip=True)
        self.into_switch = Placed(top, switch, self.into.columns[0].center().x - offset, switch_top, flip=True)
        self.ramp_level = snap(switch_top - switch.height / 2 - BUS / 2)

        # SOURCES AND O1
        level = snap(self.dump.columns[0].bottom + 0.05)
        for placed in (self.dump, self.into):
            sources = placed.columns[::2]
            rail = bus(top, level, sources[0].left - 0.05, sources[-1].right + 0.05)
            for column in sources:
                tie(top, column, rail)
        drains = self.into.columns[1::2]
        self.output = bus(top, level + 0.6, drains[0].left - 0.05, drains[-1].right + 0.05)
        for column in drains:
            tie(top, column, self.output)

        box(top, "met1", self.dump.gate.left, self.dump.gate.bottom, self.into.gate.right, self.into.gate.top)
        label(top, "met1", "RAMP1", self.into_switch.gate.center().x, self.into_switch.gate.center().y)
        label(top, "met1", "RAMP1_B", self.dump_switch.gate.center().x, self.dump_switch.gate.center().y)


def draw(unit_w=60.0, unit_l=6.0, fingers=1, cascode_w=10.0, cascode_l=0.5, resistor_w=2.0, resistor_l=183.29):
    top = layout.create_cell("obelus_int1")

    # DEVICES
    mirror = mos("unit_mirror", unit_w, unit_l, fingers)
    mirror_dummy = mos("unit_mirror_dummy", unit_w, unit_l, fingers, tied=True)
    cascode = mos("unit_cascode", cascode_w, cascode_l, fingers, lvt=True)
    cascode_dummy = mos("unit_cascode_dummy", cascode_w, cascode_l, fingers, lvt=True, tied=True)
    # Four cascodes on one diffusion share their drains pairwise, which halves the drain junction on O1.
    quad = mos("steer_cascode", 4 * cascode_w, cascode_l, 4 * fingers, lvt=True, reach=1.3)
    switch = mos("steer_switch", 4, 0.15, 1, reach=0.7)
    share = mos("unit_switch", 1, 0.15, 1)
    degeneration = resistor("unit_resistor", resistor_w, resistor_l)
    preset = mos("preset", 6, 0.5, 2, kind="p", reach=3.2)
    top_up = mos("switch_x", 16, 0.15, 4, lvt=True)
    reset = mos("switch_bcm", 800, 0.15, 100, lvt=True)
    precharge = mos("switch_bref", 256, 0.15, 32, lvt=True)

    # FLOORPLAN
    # The units fill the left column. The island switches sit at the bottom of the right column with Cs above
    # them, and Cf takes the top of that column. The steering switches and their cascodes sit between the
    # columns, level with the kI cascode, so O1 reaches the Cf top plate in a few microns.
    slots = ["dummy", "I1", "I2", "K", "I3", "I4", "dummy"]
    slot = math.ceil(max(mirror.width, degeneration.width) + 2.0)
    edge = slot * len(slots)
    left = edge + 2.0
    resistor_bottom = 1.5
    row_bottom = snap(resistor_bottom + degeneration.height + 1.6)
    row_top = row_bottom + mirror.height + 1.1

    # SUBSTRATE TIES AND VSS
    ground = tap(top, "p", -1.5, 0.3, left + 67.5, 0.8)
    upper_ground = tap(top, "p", -1.5, row_top + cascode.height + 1.1, edge + 9.0, row_top + cascode.height + 1.6)
    via(top, "via1", -1.1, ground.center().y)
    via(top, "via1", -1.1, upper_ground.center().y)
    box(top, "met2", -1.3, 0.35, -0.9, upper_ground.top)

    # STEERING
    steering = Steering(top, switch, quad, edge + 1.5, row_top)

    # RAMP AND KI UNITS
    # Seven slots in the order A A B A A with a dummy at each end. Each slot holds its resistor at the bottom and
    # the mirror turned over so that its gate faces the resistor. The resistor's upper head reaches the mirror
    # source in met2 over the gate strap. The ramp mirrors' drains meet on the NI bus across the mirror row. Only
    # the kI slot has a live cascode above its mirror, with its share of the steering switch beside it, and the
    # others keep tied dummies there.
    mirror_vss = bus(top, row_bottom + mirror.height / 2 - BUS / 2, -1.3, edge + 0.3)
    ramp = bus(top, steering.ramp_level, slot + 0.5, steering.into_switch.columns[0].right + 0.05)
    reference = bus(top, row_top + 1.0, slot * 3, edge + 0.9)
    cascode_vss = bus(top, row_top + 1.8, -1.3, edge - 0.5)
    low, high = [], []
    for n, name in enumerate(slots):
        centre = slot * n + slot / 2
        placed = db.DCplxTrans(1, 0, False, snap(centre - degeneration.width / 2), resistor_bottom)
        top.insert(db.DCellInstArray(degeneration.cell.cell_index(), placed))
        upper_head, lower_head = (placed * head for head in degeneration.heads)
        box(top, "met1", lower_head.left, ground.top - 0.05, lower_head.right, lower_head.bottom + 0.05)

        lower = Placed(top, mirror_dummy if name == "dummy" else mirror, centre - mirror.width / 2,
                       row_bottom + mirror.height, flip=True)
        upper = Placed(top, cascode if name == "K" else cascode_dummy, centre - cascode.width / 2, row_top)
        low.append(lower)
        high.append(upper)

        sources = lower.columns[::2]
        x = min(max(sources[0].center().x, upper_head.left + 0.13), upper_head.right - 0.13)
        y = row_bottom + 0.35
        via(top, "via1", x, upper_head.center().y)
        box(top, "met2", x - 0.16, upper_head.center().y, x + 0.16, y)
        box(top, "met2", min(x, sources[0].center().x) - 0.16, y - 0.13, max(x, sources[-1].center().x) + 0.16,
            y + 0.13)
        for column in sources:
            via(top, "via1", column.center().x, y)

        if name != "K":
            for column in upper.columns:
                tie(top, column, cascode_vss)
        if name == "dummy":
            for column in lower.columns:
                tie(top, column, mirror_vss)
        elif name != "K":
            for column in lower.columns[1::2]:
                tie(top, column, ramp)
        else:
            sink = upper
            for column in upper.columns[1::2]:
                tie(top, column, reference)
            drains = lower.columns[1::2]
            sink_switch = Placed(top, share, drains[-1].center().x - share.columns[1].center().x, row_top + 2.4)
            riser = sink_switch.columns[1]
            for column in drains:
                box(top, "met1", column.left, column.top - 0.01, column.right, riser.bottom + 0.01)
            box(top, "met1", drains[0].left, riser.bottom - 0.3, drains[-1].right, riser.bottom + 0.01)
            # NKS crosses the kI cascode's drain strip in met2.
            level = riser.center().y
            box(top, "met2", upper.columns[0].center().x - 0.16, level - 0.15, sink_switch.columns[0].center().x
                + 0.16, level + 0.15)
            for column in upper.columns[::2]:
                via(top, "via1", column.center().x, level)
            via(top, "via1", sink_switch.columns[0].center().x, level)
    for column in steering.dump_switch.columns[:1] + steering.into_switch.columns[:1]:
        tie(top, column, ramp)
    box(top, "met1", low[1].gate.left, low[1].gate.bottom, low[-2].gate.right, low[-2].gate.top)
    # A substrate tie between every two mirrors keeps their drains within LU.2's 15 um of a tap.
    for n in range(len(slots) + 1):
        tap(top, "p", slot * n - 0.205, row_bottom + 0.1, slot * n + 0.205, row_bottom + mirror.height - 0.1)
        via(top, "via1", slot * n, mirror_vss.center().y)
    box(top, "nsdm", high[0].left - MARGIN, row_top - 0.13, high[-1].right + MARGIN, row_top + cascode.height + 0.13)
    # The kI switch is a regular device, so the LVT implant of the row stops short of it.
    box(top, "lvtn", high[0].left - MARGIN, row_top - 0.18, sink.right + MARGIN, row_top + cascode.height + 0.18)
    box(top, "lvtn", high[4].left - MARGIN, row_top - 0.18, high[-1].right + MARGIN, row_top + cascode.height + 0.18)
    first, last = slot / 2 - degeneration.width / 2, edge - slot / 2 + degeneration.width / 2
    resistor_top = resistor_bottom + degeneration.height
    for layer, margin in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
        box(top, layer, first - margin, resistor_bottom - margin, last + margin, resistor_top + margin)
    label(top, "met1", "NBIAS", low[3].gate.center().x, low[3].gate.center().y)
    label(top, "met1", "NCASC", sink.gate.center().x, sink.gate.center().y)

    # NCASC AND VDD
    # Both run in met2 from the kI slot to the steering over the tied dummy cascodes. VDD feeds the kI switch
    # gate, the dump drains, and the preset with its well.
    gate_level = sink.gate.center().y
    box(top, "met2", sink.gate.center().x - 0.16, gate_level - 0.15, steering.dump.gate.left + 0.5, gate_level + 0.15)
    via(top, "via1", sink.gate.center().x, gate_level)
    via(top, "via1", steering.dump.gate.left + 0.3, gate_level)
    supply_level = sink_switch.gate.center().y
    pull = Placed(top, preset, steering.into.right + 1.3, supply_level - 1.5)
    supply = bus(top, supply_level - BUS / 2, sink_switch.gate.center().x - 0.16, pull.columns[-1].right + 0.05)
    via(top, "via1", sink_switch.gate.center().x, supply_level)
    for column in steering.dump.columns[1::2] + pull.columns[::2]:
        tie(top, column, supply)
    output = steering.output
    box(top, "met2", output.left, output.bottom, pull.columns[1].right + 0.05, output.top)
    tie(top, pull.columns[1], output)
    well_tie = tap(top, "n", pull.left + 0.1, pull.top + 0.8, pull.right - 0.1, pull.top + 1.3)
    box(top, "nwell", pull.left - 0.4, pull.bottom - 0.4, pull.right + 0.4, well_tie.top + 0.3)
    x = well_tie.center().x
    via(top, "via1", x, well_tie.center().y)
    box(top, "met2", x - 0.16, supply_level, x + 0.16, well_tie.center().y)
    label(top, "met1", "PRE1_B", pull.gate.center().x, pull.gate.center().y)
    label(top, "met2", "VDD", steering.dump.right + 0.3, supply_level)

    # ISLAND SWITCHES
    x_switch = Placed(top, top_up, left, 1.5)
    b_vcm = Placed(top, reset, left + 4.0, 1.5)
    b_vref = Placed(top, precharge, b_vcm.right + 1.7, 1.5)
    island = bus(top, 2.5, x_switch.columns[1].left - 0.05, x_switch.columns[-2].right + 0.05)
    common = bus(top, 4.5, x_switch.columns[0].left - 0.05, b_vcm.columns[-1].right + 0.05)
    common_high = bus(top, 8.4, left + 3.15, b_vcm.columns[-1].right + 0.05)
    box(top, "met2", left + 3.15, 4.5, left + 3.45, 8.7)
    for column in x_switch.columns[::2]:
        tie(top, column, common)
    for column in x_switch.columns[1::2]:
        tie(top, column, island)
    label(top, "met1", "XCM", x_switch.gate.center().x, x_switch.gate.center().y)
    label(top, "met2", "VCM", left + 3.3, 6.5)

    straps = []
    for device, rails, name in ((b_vcm, (common, common_high), "BCM"), (b_vref, (), "BREF")):
        if not rails:
            rails = (bus(top, 4.5, device.columns[0].left - 0.05, device.right + 0.6),
                     bus(top, 8.4, device.columns[0].left - 0.05, device.right + 0.6))
        plate_low = bus(top, 2.5, device.columns[1].left - 0.05, device.columns[-2].right + 0.05)
        plate_high = bus(top, 6.5, device.columns[1].left - 0.05, device.columns[-2].right + 0.05)
        for column in device.columns[::2]:
            for rail in rails:
                tie(top, column, rail)
        for column in device.columns[1::2]:
            for rail in (plate_low, plate_high):
                tie(top, column, rail)
        for column in device.columns[3:-3:12]:
            x = column.center().x
            box(top, "met3", x - 0.3, 2.35, x + 0.3, 13.8)
            stack(top, x, plate_low.center().y, "met3")
            stack(top, x, plate_high.center().y, "met3")
            straps.append(x)
        label(top, "met1", name, device.gate.center().x, device.gate.center().y)

    # REFERENCE ROUTE
    # VREF leaves the kI cascode on the left column and the precharge switch on the right. It drops in met3
    # between the columns to a met2 track above the switches, under the Cs bottom plate.
    end = b_vref.right + 0.3
    box(top, "met2", end, 4.5, end + 0.3, 8.7)
    riser = end + 1.6
    box(top, "met2", end, 8.4, riser + 0.2, 8.7)
    box(top, "met3", riser - 0.2, 8.35, riser + 0.2, 12.45)
    stack(top, riser, 8.55, "met3")
    drop = edge + 0.5
    track = box(top, "met2", drop - 0.2, 12.05, riser + 0.2, 12.35)
    stack(top, riser, track.center().y, "met3")
    box(top, "met3", drop - 0.2, track.center().y - 0.25, drop + 0.2, reference.center().y + 0.25)
    stack(top, drop, reference.center().y, "met3")
    stack(top, drop, track.center().y, "met3")
    label(top, "met2", "VREF", slot * 3.5, reference.center().y)

    # SAMPLING AND INTEGRATING CAPACITORS
    mim_block(top, left + 11.5, 16.0)
    # The Cs bottom plate reaches down over the switches and takes in the B straps.
    box(top, "met3", min(straps) - 0.3, 12.8, left + 11.5, 13.8)
    box(top, "met3", left + 11.0, 12.8, max(max(straps) + 0.3, left + 64.0), 16.0)
    feedback = mim_block(top, left + 11.5, snap(row_top + cascode.height + 0.58 - 52.5))
    label(top, "met3", "RS_B", left + 37.5, feedback.top - 1.0)

    # O1 and RS_A come down in met4 from the top plates.
    level = output.center().y
    riser = snap((steering.into.right + pull.left) / 2)
    stack(top, riser, level, "met4")
    box(top, "met4", riser - 0.25, level - 0.5, left + 12.5, level + 0.5)
    label(top, "met4", "O1", riser + 1.0, level)
    plate_x = x_switch.columns[1].center().x
    stack(top, plate_x, island.center().y, "met4")
    box(top, "met4", plate_x - 0.5, island.center().y - 0.25, plate_x + 0.5, 15.0)
    box(top, "met4", plate_x - 0.5, 14.0, left + 12.8, 15.0)
    box(top, "met4", left + 11.8, 14.0, left + 12.8, 17.0)
    label(top, "met4", "RS_A", plate_x, 10.0)
    label(top, "met2", "VSS", -1.1, 1.5)
    return top


# ZERO-CROSSING DETECTOR
# One row a device: kit device, W, L, fingers, band, x of each unit, rise of its diffusion, and the drain, gate and
# source nets. A device with several x is split into single-finger units at those places, which is how the pair
# and the mirror are interleaved. Dummies (names from D) carry their rail on every strip.
ZCD_DEVICES = [
    ("XM1", "nfet_01v8", 56, 1, 5, "tail", (8.0,), 0, "tail NBIAS tail_src"),
    ("XM11", "nfet_01v8", 42, 1, 4, "tail", (15.8,), 0, "foot NBIAS foot_src"),
    ("XM10", "nfet_01v8_lvt", 10, 0.5, 1, "tail", (22.5,), 0, "sink NCASC foot"),
    ("XM2D", "nfet_01v8_lvt", 4, 0.15, 1, "pair", (1.5,), 0, "VDD ENB tail"),
    ("XM2", "nfet_01v8_lvt", 4, 0.15, 1, "pair", (2.8,), 0, "common EN tail"),
    ("DN", "nfet_01v8_lvt", 8, 0.5, 2, "pair", (6.5, 14.0), 0, "VSS VSS VSS"),
    ("XM3", "nfet_01v8_lvt", 8, 0.5, 2, "pair", (8.0, 12.5), 0, "drain_a gate_a common"),
    ("XM4", "nfet_01v8_lvt", 8, 0.5, 2, "pair", (9.5, 11.0), 0, "drain_b gate_b common"),
    ("XS1", "nfet_01v8_lvt", 4, 0.15, 1, "pair", (15.5,), 0, "IN CHOP_B gate_a"),
    ("XS3", "nfet_01v8_lvt", 4, 0.15, 1, "pair", (16.65,), 0, "IN CHOP gate_b"),
    ("XS2", "nfet_01v8_lvt", 4, 0.15, 1, "pair", (17.8,), 0, "REF CHOP_B gate_b"),
    ("XS4", "nfet_01v8_lvt", 4, 0.15, 1, "pair", (18.95,), 0, "REF CHOP gate_a"),
    ("XM9", "nfet_01v8_lvt", 1, 0.15, 1, "pair", (21.1,), 0.55, "fire EN sink"),
    ("XM12", "nfet_01v8", 0.42, 0.15, 1, "pair", (23.0,), 1.2, "fire ENB VSS"),
    ("DP", "pfet_01v8_lvt", 4, 1, 2, "mirror", (6.5, 20.5), 0, "VDD VDD VDD"),
    ("XM5", "pfet_01v8_lvt", 4, 1, 2, "mirror", (8.5, 18.5), 0, "drain_a mirror VDD"),
    ("XM6", "pfet_01v8_lvt", 4, 1, 2, "mirror", (10.5, 16.5), 0, "drain_b mirror VDD"),
    ("XM8", "pfet_01v8_lvt", 4, 1, 2, "mirror", (12.5, 14.5), 0, "fire pre VDD"),
    ("XS5P", "pfet_01v8_lvt", 1, 0.35, 1, "mirror", (22.5,), 0.2, "drain_a CHOP mirror"),
    ("XS8P", "pfet_01v8_lvt", 1, 0.35, 1, "mirror", (23.85,), 0.2, "drain_a CHOP_B pre"),
    ("XS7P", "pfet_01v8_lvt", 1, 0.35, 1, "mirror", (25.2,), 0.2, "drain_b CHOP pre"),
    ("XS6P", "pfet_01v8_lvt", 1, 0.35, 1, "mirror", (26.55,), 0.2, "drain_b CHOP_B mirror"),
    ("XM7", "pfet_01v8", 0.42, 0.15, 1, "mirror", (28.6,), 0.1, "pre EN VDD"),
    ("XS5N", "nfet_01v8_lvt", 1, 0.15, 1, "mirror", (30.1,), 0.2, "drain_a CHOP_B mirror"),
    ("XS8N", "nfet_01v8_lvt", 1, 0.15, 1, "mirror", (31.25,), 0.2, "drain_a CHOP pre"),
    ("XS7N", "nfet_01v8_lvt", 1, 0.15, 1, "mirror", (32.4,), 0.2, "drain_b CHOP_B pre"),
    ("XS6N", "nfet_01v8_lvt", 1, 0.15, 1, "mirror", (33.55,), 0.2, "drain_b CHOP mirror"),
]

# The chopper switches sit in chains, each switch 0.42 um from the next with the facing strips on one net joined
# in met1. These are turned left for right so that their source faces their left neighbour.
ZCD_TURNED = {"XS3", "XS4", "XS8P", "XS6P", "XS8N", "XS6N"}

# Each band: bottom of its diffusion, whether it is turned over (gates below), and the height of each met2 bus
# above that bottom. In the mirror band pre runs between the two drains, so that whichever drain the chopper
# joins to pre has the other one on one side only, and the mirror and fire buses lie above the units, away from
# the drains, with the strips of those nets reaching up to them.
ZCD_BANDS = {
    "tail": (1.5, False, {"tail": 8.55, "foot": 8.55, "tail_src": 9.35, "foot_src": 9.35}),
    "pair": (16.0, False, {"tail": 0.35, "sink": 0.7, "common": 1.15, "fire": 1.45, "drain_a": 1.95,
                           "drain_b": 2.75, "gate_a": 3.2, "gate_b": 3.65}),
    "mirror": (23.4, True, {"drain_a": 0.3, "pre": 0.9, "drain_b": 1.55, "mirror": 2.25, "fire": 2.85}),
}
ZCD_BUS = 0.2  # narrower than the integrator's buses, for less coupling between the drains and pre
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
ZCD_CELLS = [("sky130_fd_sc_hd__tapvpwrvgnd_1", 0.46), ("sky130_fd_sc_hd__o21a_1", 2.76),
             ("sky130_fd_sc_hd__inv_1", 1.38), ("sky130_fd_sc_hd__tapvpwrvgnd_1", 0.46)]


class Unit:
    """One placed device or finger, with the net of each strip."""

    def __init__(self, placed, band, nets):
        drain, gate, source = nets
        self.placed, self.band, self.gate = placed, band, gate
        self.nets = [source if i % 2 == 0 else drain for i in range(len(placed.columns))]


def zcd_units(top):
    units = {}
    for name, kind, w, l, fingers, band, places, rise, nets in ZCD_DEVICES:
        bottom, flip, levels = ZCD_BANDS[band]
        split = len(places) > 1
        fingers = 1 if split else fingers
        height = snap(w / len(places) / fingers)
        reach = 0.0
        if flip:
            reach = max([0.0] + [levels[net] + 0.2 - rise - height for net in nets.split() if net in levels])
        device = mos(f"zcd_{name.lower()}", w / len(places), l, fingers, kind="p" if kind.startswith("p") else "n",
                     lvt=kind.endswith("lvt"), tied=name[0] == "D", reach=snap(reach))
        y = bottom + rise + (device.height if flip else 0)
        units[name] = [Unit(Placed(top, device, x, y, flip, name in ZCD_TURNED), band, nets.split()) for x in places]
    return units


def zcd_bus(top, units, band, net, extra=()):
    """A met2 bus of one band with a via on every strip of its net, reaching also the x places in extra."""
    bottom, _, levels = ZCD_BANDS[band]
    strips = [column for group in units.values() for unit in group if unit.band == band
              for column, name in zip(unit.placed.columns, unit.nets) if name == net]
    xs = [column.center().x for column in strips] + list(extra)
    y = bottom + levels[net]
    rail = box(top, "met2", min(xs) - 0.2, y - ZCD_BUS / 2, max(xs) + 0.2, y + ZCD_BUS / 2)
    for column in strips:
        tie(top, column, rail)
    return rail


def bridges(top, units):
    """Join facing strips of neighbouring units that carry the same net. Returns the joints by net."""
    joints = {}
    for band in ZCD_BANDS:
        strips = sorted((column.left, column, name) for group in units.values() for unit in group
                        if unit.band == band for column, name in zip(unit.placed.columns, unit.nets))
        for (_, left, net), (_, right, other) in zip(strips, strips[1:]):
            gap = right.left - left.right
            if net == other and 0 < gap < 0.5 and left.top > right.bottom and right.top > left.bottom:
                joints[net] = box(top, "met1", left.left, max(left.bottom, right.bottom), right.right,
                                  min(left.top, right.top))
    return joints


def riser(top, x, low, high, bottom="met2", top_layer="met2"):
    """A met3 riser between two points, each on met2 or on a met1 strip."""
    for y, layer in ((low, bottom), (high, top_layer)):
        if layer == "met1":
            via(top, "via1", x, y)
        stack(top, x, y, "met3")
    box(top, "met3", x - 0.2, low, x + 0.2, high)


def pin(top, cell_x, cell_y, x, y):
    """An mcon with its met1 on a standard cell's li pin."""
    x, y = cell_x + x, cell_y + y
    box(top, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return box(top, "met1", x - 0.13, y - 0.175, x + 0.13, y + 0.175)


def stub(top, gate, y):
    """A met1 stub from a gate strap to a met2 track at y, with its via."""
    x = gate.center().x
    box(top, "met1", x - 0.13, min(gate.center().y, y), x + 0.13, max(gate.center().y, y))
    via(top, "via1", x, y)
    return x


def draw_zcd(kit_gds):
    top = layout.create_cell("obelus_zcd")
    units = zcd_units(top)
    first = {name: group[0].placed for name, group in units.items()}
    level = {band: {net: bottom + height for net, height in levels.items()}
             for band, (bottom, _, levels) in ZCD_BANDS.items()}

    # N IMPLANT
    # One box over each n band, because the gaps between its devices are narrower than the nsdm spacing.
    for band, left, right, height in (("tail", "XM1", "XM10", 11.2), ("pair", "XM2D", "XM12", 4.0)):
        bottom = ZCD_BANDS[band][0]
        box(top, "nsdm", first[left].left - MARGIN, bottom - 0.13, first[right].right + MARGIN,
            bottom + height + 0.13)

    # SUBSTRATE AND WELL TIES
    ground = tap(top, "p", -0.5, 0.3, 29.3, 0.8)
    middle = tap(top, "p", 6.3, 14.5, 23.5, 15.0)
    box(top, "met1", 7.3, ground.top - 0.05, 7.6, middle.bottom + 0.05)
    supply = tap(top, "n", 1.5, 26.6, 29.3, 27.1)
    box(top, "nwell", 1.0, 22.6, 29.6, 27.5)
    for unit in units["DN"]:
        for column in unit.placed.columns:
            box(top, "met1", column.left, middle.top - 0.05, column.right, column.bottom + 0.01)
    for group in ("DP", "XM5", "XM6", "XM8", "XM7"):
        for unit in units[group]:
            for column, net in zip(unit.placed.columns, unit.nets):
                if net == "VDD":
                    box(top, "met1", column.left, column.top - 0.01, column.right, supply.bottom + 0.05)
    label(top, "met1", "VSS", 3.0, ground.center().y)
    label(top, "met1", "VDD", 3.0, supply.center().y)
    joints = bridges(top, units)

    # TAIL AND THRESHOLD SINK
    # Each degeneration resistor has its first head at the top of its left leg, reached in met2 by the source bus
    # of its device, and its last head at the bottom of the right leg, on the substrate tie.
    heads = []
    for name, w, l, x in (("zcd_xr1", 2.0, 21.09, 0.0), ("zcd_xr11", 1.0, 25.51, 24.9)):
        device = resistor(name, w, l)
        trans = db.DCplxTrans(1, 0, False, x, 1.5)
        top.insert(db.DCellInstArray(device.cell.cell_index(), trans))
        upper, lower = (trans * head for head in device.heads)
        box(top, "met1", lower.left, ground.top - 0.05, lower.right, lower.bottom + 0.05)
        via(top, "via1", upper.center().x, upper.center().y)
        heads.append(upper.center())
    for head, net in zip(heads, ("tail_src", "foot_src")):
        rail = zcd_bus(top, units, "tail", net, extra=[head.x])
        box(top, "met2", head.x - 0.16, rail.bottom, head.x + 0.16, head.y)
    tail = zcd_bus(top, units, "tail", "tail")
    zcd_bus(top, units, "tail", "foot")

    # XM1's fingers are taller than XM11's, so their gate straps meet in a step between the two.
    high, low = first["XM1"].gate, first["XM11"].gate
    step = snap((first["XM1"].right + first["XM11"].left) / 2)
    box(top, "met1", high.left, high.bottom, step + 0.15, high.top)
    box(top, "met1", step - 0.15, low.bottom, step + 0.15, high.top)
    box(top, "met1", step - 0.15, low.bottom, low.right, low.top)
    label(top, "met1", "NBIAS", low.center().x, low.center().y)
    label(top, "met1", "NCASC", first["XM10"].gate.center().x, first["XM10"].gate.center().y)

    # ENABLE SWITCHES AND INPUT PAIR
    riser(top, tail.left + 0.2, tail.center().y, level["pair"]["tail"])
    zcd_bus(top, units, "pair", "tail", extra=[tail.left + 0.2])
    zcd_bus(top, units, "pair", "common")
    drain = first["XM2D"].columns[1]
    riser(top, drain.center().x, ZCD_BANDS["pair"][0] + 3.45, supply.center().y, "met1", "met1")

    # The drains rise to the mirror band at the drain strips of the first XM5 and XM6 units, which lie over
    # the pair's own drain strips or between them.
    drain_x = {net: units[name][0].placed.columns[1].center().x for net, name in (("drain_a", "XM5"),
                                                                                   ("drain_b", "XM6"))}
    for net, x in drain_x.items():
        zcd_bus(top, units, "pair", net, extra=[x])
        riser(top, x, level["pair"][net], level["mirror"][net])

    # INPUT CHOPPER
    # gate_a comes down from each XM3 gate in met3 and gate_b from the joined XM4 gates in met2, onto the top
    # two buses of the band, which run right to the switches.
    outer = [unit.placed.gate.center() for unit in units["XM3"]]
    for point in outer:
        riser(top, point.x, level["pair"]["gate_a"], point.y, "met2", "met1")
    zcd_bus(top, units, "pair", "gate_a", extra=[point.x for point in outer])
    inner = [unit.placed.gate for unit in units["XM4"]]
    strap = box(top, "met1", inner[0].left, inner[0].bottom, inner[1].right, inner[1].top)
    via(top, "via1", strap.center().x, strap.center().y)
    box(top, "met2", strap.center().x - 0.15, level["pair"]["gate_b"], strap.center().x + 0.15, strap.center().y)
    zcd_bus(top, units, "pair", "gate_b", extra=[strap.center().x])
    for net in ("IN", "REF"):
        label(top, "met1", net, joints[net].center().x, joints[net].center().y)

    # THRESHOLD STAGE
    sink = first["XM10"].columns[1]
    zcd_bus(top, units, "pair", "sink", extra=[sink.center().x])
    riser(top, sink.center().x, 6.5, level["pair"]["sink"], "met1")

    # A grounded met1 strip between the input switches and XM9 keeps sink and fire off gate_a. At the trip point
    # sink follows fire with the whole gain, so a few aF there would read as a large input capacitance.
    shield = snap((units["XS4"][0].placed.right + first["XM9"].left) / 2)
    box(top, "met1", shield - 0.15, middle.top - 0.05, shield + 0.15, ZCD_BANDS["pair"][0] + 4.6)
    source = first["XM12"].columns[0]
    box(top, "met1", source.left, middle.top - 0.05, source.right, source.bottom + 0.01)

    # STANDARD CELLS
    # The kit's own cells, read from its GDS, abut in a row on the pair band with a tap cell at each end.
    library = db.Layout()
    library.read(str(kit_gds))
    x, y = 24.7, ZCD_BANDS["pair"][0]
    row_start = x
    places = {}
    for name, width in ZCD_CELLS:
        target = layout.cell(name)
        if target is None:
            target = layout.create_cell(name)
            target.copy_tree(library.cell(name))
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x, y)))
        places.setdefault(name, x)
        x += width
    latch, enable = places["sky130_fd_sc_hd__o21a_1"], places["sky130_fd_sc_hd__inv_1"]
    box(top, "met1", source.left, y - 0.24, row_start, y + 0.24)
    riser(top, row_start + 0.23, y + 2.72, supply.center().y, "met1", "met1")

    fire_x = 22.0
    fire = pin(top, latch, y, 2.56, 1.445)
    via(top, "via1", fire.center().x, fire.center().y)
    zcd_bus(top, units, "pair", "fire", extra=[fire_x, fire.center().x])
    armed = pin(top, latch, y, 1.3, 1.19)
    label(top, "met1", "ARM", armed.center().x, armed.center().y)
    output = pin(top, latch, y, 0.225, 1.8)
    feedback = pin(top, latch, y, 2.05, 1.8)
    box(top, "met1", output.left, output.bottom, feedback.right, feedback.top)
    label(top, "met1", "OUT", output.center().x + 0.6, output.center().y)

    # CONTROL TRACKS
    # EN and ENB lie nearest the pair, where the inverter comes up to them, and CHOP and CHOP_B above them.
    tracks = {"EN": 21.0, "ENB": 21.45, "CHOP": 21.9, "CHOP_B": 22.35}
    ready = pin(top, enable, y, 0.41, 1.195)
    inverse = pin(top, enable, y, 0.95, 1.8)
    via(top, "via1", ready.center().x, ready.center().y)
    box(top, "met2", ready.center().x - 0.16, ready.center().y, ready.center().x + 0.16, tracks["EN"] + 0.15)
    via(top, "via1", inverse.center().x, inverse.center().y)
    riser(top, inverse.center().x, inverse.center().y, tracks["ENB"])
    reached = {"EN": [ready.center().x], "ENB": [inverse.center().x], "CHOP": [], "CHOP_B": []}
    for group in units.values():
        for unit in group:
            if unit.gate in tracks:
                reached[unit.gate].append(stub(top, unit.placed.gate, tracks[unit.gate]))
    for net, y_track in tracks.items():
        xs = reached[net]
        box(top, "met2", min(xs) - 0.2, y_track - 0.15, max(xs) + 0.2, y_track + 0.15)
        if net != "ENB":
            label(top, "met2", net, min(xs) + 0.6, y_track)

    # MIRROR
    # The mirror gates on either side of XM8 meet the switches' mirror bus in met4, which runs just below the row
    # and climbs at the far end of the PMOS switches. pre rises in met3 from between the XM8 units to its bus.
    sides = [units["XM5"][0], units["XM6"][0]], [units["XM6"][1], units["XM5"][1]]
    straps = []
    for side in sides:
        left, right = side[0].placed.gate, side[1].placed.gate
        straps.append(box(top, "met1", left.left, left.bottom, right.right, right.top))
    gate_y = straps[0].center().y
    ends = [straps[0].left + 0.4, straps[1].center().x]
    for x in ends:
        via(top, "via1", x, gate_y)
        via(top, "via2", x, gate_y)
        via(top, "via3", x, gate_y)
    mirror = zcd_bus(top, units, "mirror", "mirror")
    switch = units["XS6P"][0].placed
    mirror_x = max(switch.columns, key=lambda column: column.left).center().x
    via(top, "via2", mirror_x, mirror.center().y)
    via(top, "via3", mirror_x, mirror.center().y)
    box(top, "met4", mirror_x - 0.2, gate_y - 0.2, mirror_x + 0.2, mirror.center().y)
    box(top, "met4", ends[0] - 0.2, gate_y - 0.2, mirror_x + 0.2, gate_y + 0.2)

    thresholds = [unit.placed.gate for unit in units["XM8"]]
    box(top, "met1", thresholds[0].left, thresholds[0].bottom, thresholds[1].right, thresholds[1].top)
    pre_x = snap((first["XM8"].right + units["XM8"][1].placed.left) / 2)
    riser(top, pre_x, gate_y, level["mirror"]["pre"], "met1")
    zcd_bus(top, units, "mirror", "pre", extra=[pre_x])
    for net, x in drain_x.items():
        zcd_bus(top, units, "mirror", net, extra=[x])
    zcd_bus(top, units, "mirror", "fire", extra=[fire_x])
    riser(top, fire_x, level["pair"]["fire"], level["mirror"]["fire"])
    return top


def picture(path, gds, size=(900, 720)):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if props.is_file():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), *size)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", choices=["obelus_int1", "obelus_zcd"], default="obelus_int1")
    parser.add_argument("--out", help="default build/gds/CELL.gds")
    parser.add_argument("--png", help="also write a picture of the layout here")
    args = parser.parse_args()
    if args.cell == "obelus_zcd":
        top = draw_zcd(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS)
    else:
        top = draw()
    out = Path(args.out or f"build/gds/{args.cell}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    bbox = top.dbbox()
    print(f"wrote {out}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2")
    if args.png:
        picture(args.png, out, (600, 560) if args.cell == "obelus_zcd" else (900, 720))


if __name__ == "__main__":
    main()
