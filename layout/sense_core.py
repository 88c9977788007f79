# sense_core drawn from the kit's PCells, run with $PYTHON_EXE
import os
import sys

import pya

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = "build/layout/sense_core.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("sense_core")

ACTIV = layout.layer(1, 0)
NWELL = layout.layer(31, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
THICK_OXIDE = layout.layer(44, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_TEXT = layout.layer(10, 25)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
VIA4 = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)
METAL5_TEXT = layout.layer(67, 25)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))
    return cell


# Terminals are (x, y, net): the top of a Metal1 strip or gate pad, from which a riser
# climbs to the row's track of that net.
def mos(pcell, width, length, fingers, x, y, drain, gate, source):
    place(pcell, {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}, x, y)
    finger_width = width / fingers
    pitch = length + 0.38
    terminals = []
    for strip in range(fingers + 1):
        terminals.append((x + 0.15 + strip * pitch, y + finger_width, drain if strip % 2 else source))
    for finger in range(fingers):
        left = x + 0.34 + finger * pitch
        centre = left + length / 2
        if length >= 0.3:
            # gate pad above the channel
            box(POLY, left, y + finger_width, left + length, y + finger_width + 0.65)
            box(CONT, centre - 0.08, y + finger_width + 0.35, centre + 0.08, y + finger_width + 0.51)
            box(METAL1, centre - 0.08, y + finger_width + 0.3, centre + 0.08, y + finger_width + 0.56)
            terminals.append((centre, y + finger_width + 0.56, gate))
        else:
            # A short gate leaves no room for a pad between the strips, so its contact
            # sits below and to the left of the device.
            box(POLY, left, y - 0.65, left + length, y)
            box(POLY, x - 0.62, y - 0.65, left + length, y - 0.35)
            box(CONT, x - 0.55, y - 0.58, x - 0.39, y - 0.42)
            box(METAL1, x - 0.55, y - 0.63, x - 0.39, y - 0.37)
            terminals.append((x - 0.47, y - 0.37, gate))
    return terminals, x + fingers * length + (fingers - 1) * 0.38 + 0.68


def tap(pcell, x, y, net):
    place(pcell, {"w": "1u", "l": "1u"}, x, y)
    return [(x + 0.5, y + 0.97, net)], x + 1.0


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Row:
    """Devices side by side, Metal1 risers up to Metal2 tracks, one track a net."""

    def __init__(self, y, tracks, clearance):
        self.y = y
        self.terminals = []
        self.track_y = {}
        self.track_width = {}
        level = y + clearance
        for name, width in tracks:
            self.track_y[name] = level + width / 2
            self.track_width[name] = width
            level += width + 0.36
        self.top = level

    def add(self, terminals, track_of=None):
        for x, y, net in terminals:
            self.terminals.append((x, y, track_of.get(net, net) if track_of else net))

    def draw(self, right):
        self.left = {}
        for x, y, track in self.terminals:
            level = self.track_y[track]
            box(METAL1, x - 0.08, y - 0.05, x + 0.08, level)
            via1(x, level)
            self.left[track] = min(self.left.get(track, x), x)
        self.right = right

    def track(self, name, right):
        level, half = self.track_y[name], self.track_width[name] / 2
        box(METAL2, self.left.get(name, right) - 0.3, level - half, right + 0.3, level + half)


# Array: 64 slice fingers of MN and 4 sense fingers in four rows of 17 with a dummy at
# each row end. Every finger is its own island with the same straps, so that each sees
# the same surroundings and the same metal up to its row's Metal3 lanes.
UNIT_PITCH = 1.5
ROW_PITCH = 9.1
UNITS = 19
CENTRE_UNIT = 9
# sense fingers two units either side of the centre, crossed between rows
SENSE_UNITS = {0: 7, 1: 11, 2: 11, 3: 7}
# Lane levels within a row, (bottom, top). The sense lanes lie next to the fingers, so that
# the sense finger's Metal2 straps are 1.5 um shorter than a slice finger's, which offsets
# part of the drop on the sense FET's longer path to its ports.
LANE_SLICE_SOURCE = (0.0, 1.2)
LANE_SENSE_SOURCE = (1.5, 2.7)
ACTIVE = (3.1, 5.1)
GATE_BUS = (5.38, 5.68)
LANE_SENSE_DRAIN = (6.1, 7.3)
LANE_LX = (7.6, 8.8)
VIA_SIZE = 0.19
VIA_PITCH = 0.41


def via_array(layer, cx, cy, columns, rows):
    # arrays beyond 3 x 3 need the wider via space
    pitch = VIA_PITCH if min(columns, rows) <= 3 else 0.48
    for column in range(columns):
        for row in range(rows):
            x = cx + (column - (columns - 1) / 2) * pitch
            y = cy + (row - (rows - 1) / 2) * pitch
            box(layer, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def unit_x(unit):
    return unit * UNIT_PITCH


def unit_centre(unit):
    return unit_x(unit) + 0.64


def strap(x, y, lane):
    """Metal2 over a source or drain strip, four Via1 on the strip and three Via2 at a lane."""
    lane_bottom, lane_top = lane
    via_array(VIA1, x + 0.15, y + sum(ACTIVE) / 2, 1, 4)
    box(METAL1, x + 0.045, y + sum(ACTIVE) / 2 - 0.76, x + 0.255, y + sum(ACTIVE) / 2 + 0.76)
    box(METAL2, x, y + min(lane_bottom, ACTIVE[0]), x + 0.3, y + max(lane_top, ACTIVE[1]))
    via_array(VIA2, x + 0.15, y + (lane_bottom + lane_top) / 2, 1, 3)


def array_row(row, y):
    sense_unit = SENSE_UNITS[row]
    for unit in range(UNITS):
        x = unit_x(unit)
        finger_top = y + ACTIVE[1]
        place("nmosHV", {"w": "2u", "l": "0.6u", "ng": "1"}, x, y + ACTIVE[0])
        box(POLY, x + 0.34, finger_top, x + 0.94, finger_top + 0.65)
        box(CONT, x + 0.56, finger_top + 0.35, x + 0.72, finger_top + 0.51)
        if unit in (0, UNITS - 1):
            # dummy gate tied to its source strip
            box(METAL1, x + 0.07, finger_top - 0.05, x + 0.23, y + GATE_BUS[1])
            box(METAL1, x + 0.07, y + GATE_BUS[0], x + 0.72, y + GATE_BUS[1])
            strap(x, y, LANE_SLICE_SOURCE)
            strap(x + 0.98, y, LANE_SLICE_SOURCE)
        elif unit == sense_unit:
            strap(x, y, LANE_SENSE_SOURCE)
            strap(x + 0.98, y, LANE_SENSE_DRAIN)
        else:
            strap(x, y, LANE_SLICE_SOURCE)
            strap(x + 0.98, y, LANE_LX)
    # gate bus on Metal1 over the active fingers' gate contacts
    box(METAL1, unit_x(1) + 0.3, y + GATE_BUS[0], unit_x(UNITS - 2) + 0.72, y + GATE_BUS[1])
    gate_level = y + sum(GATE_BUS) / 2
    via_array(VIA1, unit_x(1) + 0.64, gate_level, 1, 1)
    box(METAL2, -1.4, y + GATE_BUS[0], unit_x(1) + 0.745, y + GATE_BUS[1])
    # Metal3 lanes
    box(METAL3, unit_x(0), y + LANE_SLICE_SOURCE[0], unit_x(UNITS - 1) + 1.28, y + LANE_SLICE_SOURCE[1])
    box(METAL3, unit_x(1) + 0.98, y + LANE_LX[0], unit_x(UNITS - 2) + 1.28, y + LANE_LX[1])
    sense_source_x = [unit_x(sense_unit), unit_x(sense_unit) + 0.3, *strap_span(8)]
    sense_drain_x = [unit_x(sense_unit) + 0.98, unit_x(sense_unit) + 1.28, *strap_span(10)]
    box(METAL3, min(sense_source_x), y + LANE_SENSE_SOURCE[0], max(sense_source_x), y + LANE_SENSE_SOURCE[1])
    box(METAL3, min(sense_drain_x), y + LANE_SENSE_DRAIN[0], max(sense_drain_x), y + LANE_SENSE_DRAIN[1])
    # Via3 where a lane meets a Metal4 strap of its net
    for unit, net in STRAP_NETS.items():
        lane = {"lx": LANE_LX, "vss": LANE_SLICE_SOURCE, "sense_source": LANE_SENSE_SOURCE,
                "sense_drain": LANE_SENSE_DRAIN}[net]
        left, right = strap_span(unit)
        # seven columns fill a sense strap, whose vias carry ratio error
        via_array(VIA3, (left + right) / 2, y + sum(lane) / 2, 3 if right - left < 2 else 7, 3)
    return gate_level


# Metal4 straps across all rows, lx and vss alternating away from the centre, and the
# sense FET's source and drain either side of the centre unit
STRAP_NETS = {1: "vss", 2: "lx", 3: "vss", 4: "lx", 5: "vss", 6: "lx",
              8: "sense_source", 10: "sense_drain",
              12: "lx", 13: "vss", 14: "lx", 15: "vss", 16: "lx", 17: "vss"}


def strap_span(unit):
    # Sense straps also take the free unit beside them, because their drop is ratio error
    # while a slice strap's drop barely moves the ratio.
    if unit == 8:
        return unit_centre(7) - 0.6, unit_centre(8) + 0.6
    if unit == 10:
        return unit_centre(10) - 0.6, unit_centre(11) + 0.6
    return unit_centre(unit) - 0.6, unit_centre(unit) + 0.6


# rows 0 and 1 below the channel, rows 2 and 3 above it
CHANNEL_Y = 2 * ROW_PITCH
channel = Row(CHANNEL_Y, [("gate", 0.4), ("sense_force", 0.8), ("sense_tap", 0.4), ("lx_tap", 0.4)], 0.5)
CHANNEL_HEIGHT = channel.top + 0.36 - CHANNEL_Y
row_bases = [0.0, ROW_PITCH, 2 * ROW_PITCH + CHANNEL_HEIGHT, 3 * ROW_PITCH + CHANNEL_HEIGHT]
gate_levels = [array_row(row, y) for row, y in enumerate(row_bases)]
array_right = unit_x(UNITS - 1) + 1.28
array_top = row_bases[3] + LANE_LX[1]
array_centre = unit_centre(CENTRE_UNIT)

for unit in STRAP_NETS:
    left, right = strap_span(unit)
    box(METAL4, left, 0.0, right, array_top)
box(METAL2, -1.4, gate_levels[0] - 0.15, -1.0, gate_levels[3] + 0.15)

# Metal5 bars over the channel, vss below and lx above, with Via4 at each strap of their net
VSS_BAR = (CHANNEL_Y - 1.4, CHANNEL_Y + 2.3)
LX_BAR = (CHANNEL_Y + 2.7, CHANNEL_Y + 6.4)
for unit, net in STRAP_NETS.items():
    if net == "vss":
        via_array(VIA4, unit_centre(unit), sum(VSS_BAR) / 2, 3, 7)
    elif net == "lx":
        via_array(VIA4, unit_centre(unit), sum(LX_BAR) / 2, 3, 7)
box(METAL5, unit_centre(2) - 0.6, LX_BAR[0], unit_centre(16) + 0.6, LX_BAR[1])
# The sense source leaves on a Metal5 pad of its own just below the vss bar, and the level
# above joins the two across the gap. Joined in here, a sense finger strapped to the slice's
# source would pass LVS.
SENSE_SOURCE_PAD = (VSS_BAR[0] - 6.1, VSS_BAR[0] - 0.4)
join_x = sum(strap_span(8)) / 2
box(METAL5, strap_span(8)[0], SENSE_SOURCE_PAD[0], strap_span(8)[1], SENSE_SOURCE_PAD[1])
# 72 Via4, because all four sense fingers' current crosses them
via_array(VIA4, join_x, sum(SENSE_SOURCE_PAD) / 2, 6, 12)
# LX sample on the centre unit's Metal4 pad, under the lx port label
lx_sample_point = (array_centre, sum(LX_BAR) / 2)
box(METAL4, array_centre - 0.6, channel.track_y["lx_tap"] - 0.3, array_centre + 0.6, LX_BAR[1])
via_array(VIA4, array_centre, lx_sample_point[1], 3, 3)


# channel tracks leave the array at its centre
def channel_drop(x, level, columns, rows):
    box(METAL3, x - 0.2 - (columns - 1) * VIA_PITCH / 2, level - 0.2 - (rows - 1) * VIA_PITCH / 2,
        x + 0.2 + (columns - 1) * VIA_PITCH / 2, level + 0.2 + (rows - 1) * VIA_PITCH / 2)
    via_array(VIA3, x, level, columns, rows)
    via_array(VIA2, x, level, columns, rows)


channel_drop(array_centre, channel.track_y["lx_tap"], 1, 1)
channel_drop(unit_centre(10), channel.track_y["sense_force"], 2, 2)
channel_drop(unit_centre(10), channel.track_y["sense_tap"], 1, 1)
channel.left = {"gate": -1.2, "lx_tap": array_centre, "sense_tap": unit_centre(10),
                "sense_force": unit_centre(10) - 0.35}


def ptap_bar(y, x_from, x_to, spacing):
    x = x_from
    while x < x_to:
        place("ptap1", {"w": "1u", "l": "1u"}, x, y)
        x += spacing
    box(METAL1, x_from + 0.08, y + 0.3, x_to, y + 0.7)
    return y + 0.5


# substrate ties below the array and up both its sides
SIDE_TAPS = (-3.5, array_right + 1.0)
substrate_bars = [ptap_bar(-2.5, SIDE_TAPS[0], SIDE_TAPS[1] + 1.0, 11.0)]
for x in SIDE_TAPS:
    for y in row_bases:
        place("ptap1", {"w": "1u", "l": "1u"}, x, y + ACTIVE[0] + 0.5)
    box(METAL1, x + 0.3, -2.2, x + 0.7, row_bases[3] + ACTIVE[1] + 0.4)
# substrate bars under the equaliser rows
ROW_SPAN = 108.0

# Row B1: equaliser sinks interdigitated ABBAABBA with dummies, folds and cascode
row_b1_y = array_top + 3.5
substrate_bars.append(ptap_bar(row_b1_y - 2.5, 0.0, ROW_SPAN, 24.0))
row_b1 = Row(row_b1_y, [("sink_bias", 0.4), ("vss", 0.6), ("fold_lx", 0.4), ("fold_drain", 0.4),
                         ("cascode_bias", 0.4), ("mirror", 0.4), ("drive", 0.4), ("isense", 0.4),
                         ("sense_drain", 0.4)], 6.2)
x = 0.0
for role in "DABBAABBAD":
    drain = {"A": "fold_lx", "B": "fold_drain", "D": "vss"}[role]
    gate = "vss" if role == "D" else "sink_bias"
    terminals, x = mos("nmosHV", 4, 8, 1, x, row_b1_y, drain, gate, "vss")
    row_b1.add(terminals)
    x += 0.5
terminals, x = mos("nmosHV", 16, 0.5, 4, x + 0.5, row_b1_y, "mirror", "cascode_bias", "fold_lx")
row_b1.add(terminals)
terminals, x = mos("nmosHV", 16, 0.5, 4, x + 0.5, row_b1_y, "drive", "cascode_bias", "fold_drain")
row_b1.add(terminals)
terminals, x = mos("nmosHV", 20, 0.45, 4, x + 0.5, row_b1_y, "isense", "drive", "sense_drain")
row_b1.add(terminals)
x_b1 = x

# Row B2: bias, level shifter, park and sample switches, park resistor
row_b2_y = row_b1.top + 3.5
substrate_bars.append(ptap_bar(row_b2_y - 2.5, 0.0, ROW_SPAN, 24.0))
row_b2 = Row(row_b2_y, [("ibias", 0.4), ("enable_off", 0.4), ("bias_p", 0.4), ("cascode_bias", 0.4),
                         ("sink_bias", 0.4), ("vss", 0.6), ("disable_vin", 0.4), ("enable", 0.4),
                         ("enable_vin", 0.4), ("drive", 0.4), ("gate_off", 0.4), ("gate", 0.4),
                         ("lx_sample", 0.4), ("park_level", 0.4), ("sense_drain", 0.4), ("lx_tap", 0.4)], 5.2)
b2_devices = [
    (2, 2, 1, "ibias", "ibias", "vss"),
    (1, 0.45, 1, "ibias", "enable_off", "vss"),
    (8, 2, 4, "bias_p", "ibias", "vss"),
    (1, 16, 1, "cascode_bias", "cascode_bias", "vss"),
    (8, 8, 2, "sink_bias", "sink_bias", "vss"),
    None,
    (2, 0.45, 1, "disable_vin", "enable", "vss"),
    (2, 0.45, 1, "enable_vin", "enable_off", "vss"),
    (1, 0.45, 1, "drive", "disable_vin", "vss"),
    (1, 0.45, 1, "gate_off", "gate", "vss"),
    (2, 0.6, 1, "sense_drain", "gate_off", "vss"),
    (1, 0.45, 1, "lx_sample", "gate_off", "park_level"),
]
x = 0.0
for device in b2_devices:
    if device is None:
        # sample switch, its drain on a wire of its own from the array's centre
        terminals, x = mos("nmosHV", 2, 0.6, 1, x, row_b2_y, "lx", "gate", "lx_sample")
        row_b2.add(terminals, {"lx": "lx_tap"})
        x += 0.6
        continue
    width, length, fingers, drain, gate, source = device
    terminals, x = mos("nmosHV", width, length, fingers, x, row_b2_y, drain, gate, source)
    row_b2.add(terminals)
    x += 0.6
# park resistor laid on its side
place("rhigh", {"w": "0.5u", "l": "14.7u", "b": "0"}, x + 15.11, row_b2_y, 90)
row_b2.add([(x + 0.13, row_b2_y + 0.48, "vss"), (x + 15.39, row_b2_y + 0.48, "park_level")])
x += 16.5
b2_thick_right = x
# logic-rail inverter input device, thin oxide kept well clear of the thick oxide
terminals, x = mos("nmos", 0.5, 0.13, 1, x + 2.0, row_b2_y, "enable_off", "enable", "vss")
row_b2.add(terminals)
row_b2_right = x

# PMOS islands 0.7 um apart, because the PCell's pSD overhang leaves too narrow a gap at 0.6
PMOS_SPACE = 0.7

# Row C1: PMOS on the VIN well
row_c1_y = row_b2.top + 3.5
row_c1 = Row(row_c1_y, [("vin", 0.6), ("bias_p", 0.4), ("tail", 0.4), ("sink_bias", 0.4),
                         ("cascode_bias", 0.4), ("park_level", 0.4), ("enable_vin", 0.4),
                         ("disable_vin", 0.4), ("gate_off", 0.4), ("gate", 0.4), ("isense", 0.4),
                         ("mirror", 0.4), ("drive", 0.4), ("enable_off", 0.4), ("enable", 0.4),
                         ("vddl", 0.4)], 3.5)
x = 0.0
terminals, x = tap("ntap1", x, row_c1_y, "vin")
row_c1.add(terminals)
x += 0.7
c1_devices = [
    (48, 1, 24, "tail", "bias_p", "vin"),
    None,
    (16, 1, 8, "sink_bias", "bias_p", "vin"),
    (4, 1, 2, "bias_p", "bias_p", "vin"),
    (1, 1, 1, "cascode_bias", "bias_p", "vin"),
    (1, 1, 1, "park_level", "bias_p", "vin"),
    (1, 0.4, 1, "bias_p", "enable_vin", "vin"),
    None,
    (0.5, 0.8, 1, "disable_vin", "enable_vin", "vin"),
    (0.5, 0.8, 1, "enable_vin", "disable_vin", "vin"),
    (2, 0.4, 1, "gate_off", "gate", "vin"),
    (1, 0.4, 1, "isense", "enable_vin", "vin"),
]
for device in c1_devices:
    if device is None:
        terminals, x = tap("ntap1", x + 0.7, row_c1_y, "vin")
        row_c1.add(terminals)
        x += 0.7
        continue
    width, length, fingers, drain, gate, source = device
    terminals, x = mos("pmosHV", width, length, fingers, x, row_c1_y, drain, gate, source)
    row_c1.add(terminals)
    x += PMOS_SPACE
# mirror loads split in two halves each, ABBA with dummies
for role in "DABBAD":
    drain = {"A": "mirror", "B": "drive", "D": "vin"}[role]
    gate = "vin" if role == "D" else "mirror"
    terminals, x = mos("pmosHV", 2, 1, 1, x, row_c1_y, drain, gate, "vin")
    row_c1.add(terminals)
    x += PMOS_SPACE
terminals, x = tap("ntap1", x + 0.1, row_c1_y, "vin")
row_c1.add(terminals)
c1_thick_right = x
# logic-rail inverter load device in its own well
well_left = x + 4.0
terminals, x = tap("ntap1", well_left, row_c1_y, "vddl")
row_c1.add(terminals)
terminals, x = mos("pmos", 1, 0.13, 1, x + 1.5, row_c1_y, "enable_off", "enable", "vddl")
row_c1.add(terminals)
box(NWELL, well_left - 0.24, row_c1_y - 0.31, x + 0.31, row_c1_y + 1.24)
row_c1_right = x

# Row C2: equaliser input pair, ABBA five times with dummies, on its own tail well
row_c2_y = row_c1.top + 4.0
row_c2 = Row(row_c2_y, [("tail", 0.6), ("fold_lx", 0.4), ("fold_drain", 0.4), ("lx_sample", 0.4),
                         ("sense_drain", 0.4)], 11.2)
x = 0.0
terminals, x = tap("ntap1", x, row_c2_y, "tail")
row_c2.add(terminals)
x += 0.7
# The two well taps inside the row (T) have a dummy on each side, so that every pair unit
# has a device at the same spacing on both sides.
for role in "DABBAAB" + "DTD" + "BAABBAAB" + "DTD" + "BAABBAD":
    if role == "T":
        terminals, x = tap("ntap1", x + 0.2, row_c2_y, "tail")
        row_c2.add(terminals)
        x += 0.7
        continue
    drain = {"A": "fold_lx", "B": "fold_drain", "D": "tail"}[role]
    gate = {"A": "lx_sample", "B": "sense_drain", "D": "tail"}[role]
    terminals, x = mos("pmosHV", 10, 2, 1, x, row_c2_y, drain, gate, "tail")
    row_c2.add(terminals)
    x += PMOS_SPACE
terminals, x = tap("ntap1", x + 0.2, row_c2_y, "tail")
row_c2.add(terminals)
row_c2_right = x

# One well and one thick-oxide region a row, so that the PCells' own wells, buried
# layers and oxide marks merge instead of leaving notches between neighbours.
box(NWELL, -0.62, row_c1_y - 0.62, c1_thick_right + 0.62, row_c1_y + 3.0)
box(NWELL, -0.62, row_c2_y - 0.62, row_c2_right + 0.62, row_c2_y + 11.0)
row_b1_right = x_b1
box(THICK_OXIDE, -4.0, -3.5, max(SIDE_TAPS[1] + 1.5, row_b1_right + 0.5), row_b2_y - 1.0)
box(THICK_OXIDE, -1.0, row_b2_y - 3.0, b2_thick_right + 0.5, row_b2_y + 5.0)
box(THICK_OXIDE, -1.0, row_c1_y - 1.5, c1_thick_right + 0.5, row_c1_y + 3.5)
box(THICK_OXIDE, -1.0, row_c2_y - 1.5, row_c2_right + 0.5, row_c2_y + 11.5)

rows = [row_b1, row_b2, row_c1, row_c2]
right = max(SIDE_TAPS[1] + 1.0, row_b1_right, row_b2_right, row_c1_right, row_c2_right) + 2.0
for row in rows:
    row.draw(right)

# Spines on Metal3 join a net's tracks; each is (net, width, [(row, track)])
spine_nets = [
    ("vss", 1.0, [(row_b1, "vss"), (row_b2, "vss")]),
    ("lx", 0.4, [(channel, "lx_tap"), (row_b2, "lx_tap")]),
    ("gate", 0.4, [(channel, "gate"), (row_b2, "gate"), (row_c1, "gate")]),
    # the cascode's current comes in on one spine and the amplifier reads the other
    ("sense_drain", 0.8, [(channel, "sense_force"), (row_b1, "sense_drain"), (row_b2, "sense_drain")]),
    ("sense_tap", 0.4, [(channel, "sense_tap"), (row_c2, "sense_drain")]),
    ("isense", 0.4, [(row_b1, "isense"), (row_c1, "isense")]),
    ("drive", 0.4, [(row_b1, "drive"), (row_b2, "drive"), (row_c1, "drive")]),
    ("mirror", 0.4, [(row_b1, "mirror"), (row_c1, "mirror")]),
    ("cascode_bias", 0.4, [(row_b1, "cascode_bias"), (row_b2, "cascode_bias"), (row_c1, "cascode_bias")]),
    ("sink_bias", 0.4, [(row_b1, "sink_bias"), (row_b2, "sink_bias"), (row_c1, "sink_bias")]),
    ("fold_lx", 0.4, [(row_b1, "fold_lx"), (row_c2, "fold_lx")]),
    ("fold_drain", 0.4, [(row_b1, "fold_drain"), (row_c2, "fold_drain")]),
    ("ibias", 0.4, [(row_b2, "ibias")]),
    ("enable_off", 0.4, [(row_b2, "enable_off"), (row_c1, "enable_off")]),
    ("bias_p", 0.4, [(row_b2, "bias_p"), (row_c1, "bias_p")]),
    ("disable_vin", 0.4, [(row_b2, "disable_vin"), (row_c1, "disable_vin")]),
    ("enable", 0.4, [(row_b2, "enable"), (row_c1, "enable")]),
    ("enable_vin", 0.4, [(row_b2, "enable_vin"), (row_c1, "enable_vin")]),
    ("gate_off", 0.4, [(row_b2, "gate_off"), (row_c1, "gate_off")]),
    ("lx_sample", 0.4, [(row_b2, "lx_sample"), (row_c2, "lx_sample")]),
    ("park_level", 0.4, [(row_b2, "park_level"), (row_c1, "park_level")]),
    ("tail", 0.4, [(row_c1, "tail"), (row_c2, "tail")]),
    ("vin", 0.6, [(row_c1, "vin")]),
    ("vddl", 0.4, [(row_c1, "vddl")]),
]
spine_x = {}
x = right + 1.0
for net, width, landings in spine_nets:
    x += width / 2
    spine_x[net] = x
    levels = []
    for row, track in landings:
        row.track(track, x)
        level = row.track_y[track]
        via2(x, level)
        levels.append(level)
    box(METAL3, x - width / 2, min(levels) - 0.3, x + width / 2, max(levels) + 0.3)
    x += width / 2 + 0.5
spine_right = x

# array vss bar out to the spine, so that the other devices' current stays off the sense path
box(METAL5, unit_centre(1) - 0.6, VSS_BAR[0], spine_x["vss"] + 0.35, VSS_BAR[1])
place("via_stack", {"vn_columns": 2, "vn_rows": 2, "b_layer": "Metal3", "t_layer": "Metal5"},
      spine_x["vss"], sum(VSS_BAR) / 2)

# substrate bars to the vss spine
for level, bar_right in zip(substrate_bars, [SIDE_TAPS[1] + 1.0, ROW_SPAN, ROW_SPAN]):
    box(METAL1, bar_right - 1.0, level - 0.2, spine_x["vss"] + 0.3, level + 0.2)
    via1(spine_x["vss"], level)
    box(METAL2, spine_x["vss"] - 0.3, level - 0.2, spine_x["vss"] + 0.3, level + 0.2)
    via2(spine_x["vss"], level)
box(METAL3, spine_x["vss"] - 0.5, substrate_bars[0] - 0.3, spine_x["vss"] + 0.5, row_b2.track_y["vss"] + 0.3)

# Compensation capacitor beside the spines, top plate to drive and bottom plate to vss
TOP_METAL1 = layout.layer(126, 0)
drive_level = row_b2.track_y["drive"]
vss_level = row_b2.track_y["vss"]
cap_x = spine_right + 3.0
cap_y = drive_level - 4.9
place("cmim", {"w": "9.8u", "l": "9.8u"}, cap_x, cap_y)
place("via_stack", {"vn_columns": 2, "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1,
                    "b_layer": "Metal3", "t_layer": "TopMetal1"}, spine_x["drive"], drive_level)
box(TOP_METAL1, spine_x["drive"], drive_level - 0.82, cap_x + 1.0, drive_level + 0.82)
place("via_stack", {"vn_columns": 2, "vn_rows": 2, "b_layer": "Metal3", "t_layer": "Metal5"},
      spine_x["vss"], vss_level)
box(METAL5, spine_x["vss"] - 0.35, vss_level - 0.5, cap_x, vss_level + 0.5)

# port labels, in the subcircuit's order
top.shapes(METAL5_TEXT).insert(pya.DText("lx", *lx_sample_point))
top.shapes(METAL2_TEXT).insert(pya.DText("gate", spine_x["gate"] - 1.0, channel.track_y["gate"]))
for net, row in [("isense", row_b1), ("enable", row_b2), ("ibias", row_b2), ("vin", row_c1), ("vddl", row_c1)]:
    top.shapes(METAL2_TEXT).insert(pya.DText(net, spine_x[net] - 1.0, row.track_y[net]))
top.shapes(METAL5_TEXT).insert(pya.DText("vss", join_x, VSS_BAR[0] + 0.3))
top.shapes(METAL5_TEXT).insert(pya.DText("sense_source", join_x, SENSE_SOURCE_PAD[1] - 0.3))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("wrote", OUTPUT, top.dbbox())
