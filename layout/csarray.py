#!/usr/bin/env python3
# Current cell array layout

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mersteer import placement  # noqa: E402

OUTPUT = ROOT / "build" / "layout" / "csarray.gds"
PICTURE = ROOT / "doc" / "csarray_layout.png"

# sky130A layers
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)

# Pitches, in nm like every length below. Sixteen met3 lanes and the vssa stack set the row
# pitch; the devices alone would need about 9.3 um.
UNIT = 2900
SLOT = 2 * UNIT
ROW = 10760
DUMMY_ROW = 3600
TRACK = 420
LANE = 630
COLUMNS, ROWS = placement.COLUMNS, placement.ROWS
WIDTH = COLUMNS * SLOT

# Heights inside a row, from its bottom edge
TAP_Y = (200, 610)
IMPLANT_Y = 780
SOURCE_Y = 950
CASCODE_Y = 4090
SWITCH_Y = 6470
LVTN_Y = (3990, 9400)
VSSA_RAIL = (50, 760)
VBN_RAIL = (1600, 2400)
VBC_RAIL = (4430, 4830)
OUTN_RAIL = (6720, 7620)
OUTP_RAIL = (7920, 8820)
STACK_Y = 405
LANE_Y = 1060
# The two feeds sit on lanes 7 and 8, so a via2 that meets a via1 on one met2 track stacks exactly
FEED_N = LANE_Y + 7 * LANE
FEED_P = LANE_Y + 8 * LANE
S_NODE = (3100, CASCODE_Y + 230)

# Met2 tracks of a slot column, left to right. A p track that ends in row r shares its place with
# the mirrored p track that starts in row r + 1, and in the upper rows place 2 drops the n lanes.
PLACE = {"vdda": 0, "n3": 1, "p3": 2, "drop": 2, "p2": 3, "m3": 3, "n2": 4, "p1": 5, "m2": 5,
         "n1": 6, "p0": 7, "m1": 7, "n0": 8, "m0": 9, "vssa": 10, "pb0": 11, "nb0": 12}

# Array edges
LEFT, RIGHT = -UNIT, WIDTH + UNIT
BOTTOM = -DUMMY_ROW
TOP_DUMMY = ROWS * ROW
CLOSING = TOP_DUMMY + DUMMY_ROW
TOP = CLOSING + 900
VBN_STRAP = (-3750, -3250)
VBC_STRAP = (-4550, -4050)
OUTP_BUS = (RIGHT + 800, RIGHT + 5800)
OUTN_BUS = (RIGHT + 6300, RIGHT + 11300)
VSSA_BUS_BOTTOM = (BOTTOM + 200, BOTTOM + 2200)
VSSA_BUS_TOP = (TOP_DUMMY + 1000, CLOSING + 800)
VSSA_STRAP = 1500


class Drawing:
    """A flat cell that takes boxes in nm on the 5 nm grid."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.devices = 0

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        if any(value % 5 for value in (x0, y0, x1, y1)):
            raise ValueError(f"off grid: {layer} {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        for x in spread(x0, x1, size, space):
            for y in spread(y0, y1, size, space):
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=5))


def spread(low, high, size, space):
    """Left edges of as many cuts as fit between low and high, centred on the grid."""
    count = (high - low + space) // (size + space)
    if count < 1:
        raise ValueError(f"no cut fits between {low} and {high}")
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 10 * 5
    return [start + index * (size + space) for index in range(count)]


def mos(d, x, y, width, length):
    """nfet with its gate along x and the gate contact on its right; li boxes of source, drain and gate."""
    d.devices += 1
    d.box(DIFF, x, y, x + width, y + length + 580)
    d.box(POLY, x - 130, y + 290, x + width + 410, y + 290 + length)
    rows = []
    for row_y in (y + 60, y + 350 + length):
        lefts = spread(x + 60, x + width - 60, 170, 170)
        for left in lefts:
            d.box(LICON, left, row_y, left + 170, row_y + 170)
        rows.append((lefts[0] - 80, row_y, lefts[-1] + 250, row_y + 170))
    gate_x = x + width + 190
    bottoms = spread(y + 370, y + 210 + length, 170, 170)
    for bottom in bottoms:
        d.box(LICON, gate_x, bottom, gate_x + 170, bottom + 170)
    d.box(NPC, gate_x - 100, bottoms[0] - 100, gate_x + 270, bottoms[-1] + 270)
    pad = (gate_x - 80, bottoms[0] - 10, gate_x + 250, bottoms[-1] + 180)
    for box in [*rows, pad]:
        d.box(LI, *box)
    return rows[0], rows[1], pad


def switch_pair(d, x, y, width, feed_n, feed_p):
    """swp and swn sharing their source column, gates along y; li boxes of outp, common and outn."""
    top = y + width
    d.devices += 2
    d.box(DIFF, x, y, x + 1160, top)
    bottoms = spread(y + 60, top - 60, 170, 170)
    columns = []
    for left in (x + 60, x + 495, x + 930):
        for bottom in bottoms:
            d.box(LICON, left, bottom, left + 170, bottom + 170)
        columns.append([left, bottoms[0] - 80, left + 170, bottoms[-1] + 250])

    # Gate contacts below the pair, p on the left and n on the right, at their feed heights
    for gate, pad, cut, feed in ((x + 290, x + 105, x + 155, feed_p), (x + 720, x + 720, x + 835, feed_n)):
        d.box(POLY, gate, feed - 165, gate + 150, top + 130)
        d.box(POLY, pad, feed - 165, pad + 335, feed + 165)
        d.box(LICON, cut, feed - 85, cut + 170, feed + 85)
        d.box(MCON, cut, feed - 85, cut + 170, feed + 85)
        d.box(LI, cut, feed - 175, cut + 170, feed + 175)
        d.box(NPC, cut - 100, feed - 185, cut + 270, feed + 185)
    return columns


def source_device(d, x, y, dummy=False):
    """LSB device with its source tied down to the tap strip of its row."""
    source, drain, pad = mos(d, x, y + SOURCE_Y, 2100, 1800)
    if dummy:
        # Tie the gate and drain to the tap in li; the vbn rail may pass over them
        d.box(LI, source[0], y + TAP_Y[0] + 40, pad[2], source[3])
        d.box(LI, pad[0], y + TAP_Y[0] + 40, pad[2], drain[3])
        d.box(LI, drain[0], drain[1], pad[2], drain[3])
    else:
        d.box(LI, source[0], y + TAP_Y[0] + 40, source[2], source[3])
        centre = sum(VBN_RAIL) // 2
        d.box(MCON, pad[0] + 80, y + centre - 85, pad[0] + 250, y + centre + 85)
    return drain


def tap_strip(d, y, x0=LEFT + 50, x1=RIGHT - 50):
    """Substrate tap with its vssa rail in met1 and met3 along a row's bottom edge."""
    d.box(TAP, x0, y + TAP_Y[0], x1, y + TAP_Y[1])
    d.box(PSDM, LEFT - 200, y, RIGHT + 200, y + IMPLANT_Y)
    d.cuts(LICON, 170, 170, x0 + 120, y + 320, x1 - 120, y + 490)
    d.box(LI, x0 + 40, y + 240, x1 - 40, y + 570)
    d.cuts(MCON, 170, 550, x0 + 120, y + 320, x1 - 120, y + 490)
    d.box(MET1, x0, y + VSSA_RAIL[0], x1, y + VSSA_RAIL[1])
    d.box(MET3, x0, y + STACK_Y - 190, x1, y + STACK_Y + 190)

    # Stack up to the met4 strap of each slot column
    for column in range(COLUMNS):
        x = track_x(column, "vssa")
        d.box(VIA1, x - 75, y + STACK_Y - 75, x + 75, y + STACK_Y + 75)
        d.box(MET2, x - 140, y + STACK_Y - 190, x + 140, y + STACK_Y + 190)
        d.box(VIA2, x - 100, y + STACK_Y - 100, x + 100, y + STACK_Y + 100)
        d.box(VIA3, x - 100, y + STACK_Y - 100, x + 100, y + STACK_Y + 100)


def dummy_row(d, y):
    """A row of the dummy ring: one LSB device in every unit place, all terminals on vssa."""
    tap_strip(d, y)
    d.box(NSDM, LEFT - 200, y + IMPLANT_Y, RIGHT + 200, y + DUMMY_ROW)
    for index in range(COLUMNS * placement.UNITS_PER_SLOT + 2):
        source_device(d, LEFT + 200 + index * UNIT, y, dummy=True)


def track_x(column, place):
    return column * SLOT + 270 + TRACK * PLACE[place]


def lane_y(lane):
    return LANE_Y + lane * LANE


def slot(d, x, y, units):
    """One slot: two LSB devices, then one cascode and switch pair per unary half or per centre unit."""
    drains = [source_device(d, x + unit * UNIT + 200, y) for unit in range(placement.UNITS_PER_SLOT)]
    cells = [unit.cell for unit in units]

    if cells[0] == cells[1]:
        _, drain, pad = mos(d, x + 1200, y + CASCODE_Y, 3400, 500)
        d.box(LI, drains[0][0], y + S_NODE[0], drains[1][2], y + S_NODE[1])
        columns = switch_pair(d, x + 2320, y + SWITCH_Y, 2600, y + FEED_N, y + FEED_P)
        halves = [(pad, drain, columns)]
        feeds = [(FEED_N, 70, SLOT - 70), (FEED_P, 70, SLOT - 70)]
    else:
        halves = []
        for unit, cell in enumerate(cells):
            left = x + unit * UNIT
            source, drain, pad = mos(d, left + 400, y + CASCODE_Y, 1700, 500)
            d.box(LI, drains[unit][0], y + S_NODE[0], max(drains[unit][2], source[2]), y + S_NODE[1])
            if cell == "dummy":
                # Take the dummy's cascode drain up to vdda on met2 place 0
                d.box(LI, left + 190, drain[1], drain[2], drain[3])
                d.box(LI, left + 190, drain[1], left + 360, y + FEED_N + 175)
                d.box(MCON, left + 190, y + FEED_N - 85, left + 360, y + FEED_N + 85)
                d.box(MET1, left + 70, y + FEED_N - 160, left + 460, y + FEED_N + 160)
                halves.append((pad, None, None))
                continue
            columns = switch_pair(d, left + 870, y + SWITCH_Y, 1300, y + FEED_N, y + FEED_P)
            halves.append((pad, drain, columns))
        # Split the feeds where both centre units have switches; each part reaches its own pads and met2 places
        if "dummy" in cells:
            feeds = [(FEED_N, 600, SLOT - 70), (FEED_P, 70, SLOT - 70)]
        else:
            feeds = [(FEED_N, 70, 3130), (FEED_N, 3270, SLOT - 70), (FEED_P, 70, 2530), (FEED_P, 2670, SLOT - 70)]

    for pad, drain, columns in halves:
        d.box(MCON, pad[0] + 80, pad[1] + 10, pad[0] + 250, pad[1] + 180)
        if columns is None:
            continue
        outp, common, outn = columns
        d.box(LI, common[0], drain[1], common[2], common[3])
        d.box(LI, outp[0], outp[1], outp[2], max(outp[3], y + OUTP_RAIL[1]))
        d.box(LI, *outn)
        for column, rail in ((outp, OUTP_RAIL), (outn, OUTN_RAIL)):
            d.cuts(MCON, 170, 190, column[0], y + rail[0] + 60, column[2], y + rail[1] - 60)

    for level, x0, x1 in feeds:
        d.box(MET1, x + x0, y + level - 160, x + x1, y + level + 160)


def slot_row(d, row):
    """Tap, devices, rails and implants of one row of slots with its two ring dummies."""
    y = row * ROW
    tap_strip(d, y)
    d.box(NSDM, LEFT - 200, y + IMPLANT_Y, RIGHT + 200, y + ROW)
    d.box(LVTN, 0, y + LVTN_Y[0], WIDTH, y + LVTN_Y[1])
    source_device(d, LEFT + 200, y, dummy=True)
    source_device(d, WIDTH + 200, y, dummy=True)
    for (slot_row_index, column), units in placement.slots().items():
        if slot_row_index == row:
            slot(d, column * SLOT, y, units)

    # Rails along the row
    d.box(MET1, VBN_STRAP[0], y + VBN_RAIL[0], WIDTH, y + VBN_RAIL[1])
    d.box(MET1, VBC_STRAP[0], y + VBC_RAIL[0], WIDTH, y + VBC_RAIL[1])
    d.box(MET1, 0, y + OUTP_RAIL[0], OUTP_BUS[1] - 500, y + OUTP_RAIL[1])
    d.box(MET1, 0, y + OUTN_RAIL[0], OUTN_BUS[1] - 500, y + OUTN_RAIL[1])
    d.cuts(VIA1, 150, 170, VBN_STRAP[0] + 85, y + VBN_RAIL[0] + 85, VBN_STRAP[1] - 85, y + VBN_RAIL[1] - 85)
    d.cuts(VIA1, 150, 170, VBC_STRAP[0] + 85, y + VBC_RAIL[0] + 85, VBC_STRAP[1] - 85, y + VBC_RAIL[1] - 85)
    for bus, rail in ((OUTP_BUS, OUTP_RAIL), (OUTN_BUS, OUTN_RAIL)):
        stack(d, bus[0] + 500, y + rail[0], bus[1] - 500, y + rail[1])


def stack(d, x0, y0, x1, y1):
    """Via arrays from met1 up to met4 over one box."""
    d.cuts(VIA1, 150, 170, x0 + 85, y0 + 85, x1 - 85, y1 - 85)
    d.box(MET2, x0, y0, x1, y1)
    d.cuts(VIA2, 200, 200, x0 + 85, y0 + 85, x1 - 85, y1 - 85)
    d.box(MET3, x0, y0, x1, y1)
    d.cuts(VIA3, 200, 200, x0 + 90, y0 + 90, x1 - 90, y1 - 90)


def met2_track(d, x, y0, y1, via1=(), via2=()):
    d.box(MET2, x - 140, y0, x + 140, y1)
    for y in via1:
        d.box(VIA1, x - 75, y - 75, x + 75, y + 75)
    for y in via2:
        d.box(VIA2, x - 100, y - 100, x + 100, y + 100)


def met3_lane(d, y, x0, x1):
    d.box(MET3, min(x0, x1) - 200, y - 165, max(x0, x1) + 200, y + 165)


def gate_routes(d):
    """p and n of every cell from the bottom edge to both halves; returns the pin places."""
    pins = {}
    halves = {}
    for unit in placement.units():
        halves.setdefault(unit.cell, {})[unit.half] = (unit.row, unit.column)

    for cell, places in halves.items():
        if cell in ("dummy", "b0"):
            continue
        row, column = places["a"]
        mirror_row, mirror_column = placement.mirror(row, column)
        lane = column
        base, mirror_base = row * ROW, mirror_row * ROW

        # p: up to its half a, across on met3 in that row, up to its half b
        x = track_x(column, f"p{row}")
        y_lane = base + lane_y(lane)
        met2_track(d, x, BOTTOM, max(base + FEED_P, y_lane) + 190, via1=[base + FEED_P], via2=[y_lane])
        x_mirror = track_x(mirror_column, f"m{row}")
        met3_lane(d, y_lane, x, x_mirror)
        met2_track(d, x_mirror, y_lane - 190, mirror_base + FEED_P + 190, via1=[mirror_base + FEED_P], via2=[y_lane])
        pins[f"p{cell}"] = x

        # n: up past its half a to the mirrored row, across on met3, down to its half b
        x = track_x(column, f"n{row}")
        y_lane = mirror_base + lane_y(lane)
        met2_track(d, x, BOTTOM, y_lane + 190, via1=[base + FEED_N], via2=[y_lane])
        x_mirror = track_x(mirror_column, "drop")
        met3_lane(d, y_lane, x, x_mirror)
        low, high = sorted((y_lane, mirror_base + FEED_N))
        met2_track(d, x_mirror, low - 190, high + 190, via1=[mirror_base + FEED_N], via2=[y_lane])
        pins[f"n{cell}"] = x

    # b0 has one unit, in the centre slot's right half
    row, column = halves["b0"]["a"]
    for pin, level in (("pb0", FEED_P), ("nb0", FEED_N)):
        x = track_x(column, pin)
        met2_track(d, x, BOTTOM, row * ROW + level + 190, via1=[row * ROW + level])
        pins[pin] = x

    # vdda reaches the dummy cascode from the top edge
    row, column = halves["dummy"]["a"]
    x = track_x(column, "vdda")
    met2_track(d, x, row * ROW + FEED_N - 190, TOP, via1=[row * ROW + FEED_N])
    return pins


def supplies(d):
    """Bias straps on the left, output buses on the right, vssa straps in met4 over every slot column."""
    # Return every slot's current through its own column strap rather than along the row rails to
    # the edges, whose drop would shift the source voltages quadratically across the array.
    last_rail = (ROWS - 1) * ROW
    d.box(MET2, VBN_STRAP[0], BOTTOM, VBN_STRAP[1], last_rail + VBN_RAIL[1])
    d.box(MET2, VBC_STRAP[0], BOTTOM, VBC_STRAP[1], last_rail + VBC_RAIL[1])
    for bus, rail in ((OUTP_BUS, OUTP_RAIL), (OUTN_BUS, OUTN_RAIL)):
        d.box(MET4, bus[0], rail[0], bus[1], TOP)
    d.box(MET4, LEFT, VSSA_BUS_BOTTOM[0], RIGHT, VSSA_BUS_BOTTOM[1])
    d.box(MET4, LEFT, VSSA_BUS_TOP[0], RIGHT, VSSA_BUS_TOP[1])
    for column in range(COLUMNS):
        x = track_x(column, "vssa")
        d.box(MET4, x - VSSA_STRAP // 2, VSSA_BUS_BOTTOM[0], x + VSSA_STRAP // 2, VSSA_BUS_TOP[1])


def labels(d, pins):
    """Every port labelled on its metal at the array edge."""
    for name, x in pins.items():
        d.label(MET2, name, x, BOTTOM + 100)
    d.label(MET2, "vbn", sum(VBN_STRAP) // 2, BOTTOM + 100)
    d.label(MET2, "vbc", sum(VBC_STRAP) // 2, BOTTOM + 100)
    d.label(MET4, "outp", sum(OUTP_BUS) // 2, TOP - 300)
    d.label(MET4, "outn", sum(OUTN_BUS) // 2, TOP - 300)
    d.label(MET4, "vssa", 0, sum(VSSA_BUS_BOTTOM) // 2)
    column = next(unit.column for unit in placement.units() if unit.cell == "dummy")
    d.label(MET2, "vdda", track_x(column, "vdda"), TOP - 100)


def build():
    d = Drawing("csarray")
    print("drawing the dummy rows", flush=True)
    dummy_row(d, BOTTOM)
    dummy_row(d, TOP_DUMMY)
    tap_strip(d, CLOSING)
    for row in range(ROWS):
        print(f"drawing row {row}", flush=True)
        slot_row(d, row)
    print("routing the gates and supplies", flush=True)
    pins = gate_routes(d)
    supplies(d)
    labels(d, pins)
    print(f"drew {d.devices} MOS", flush=True)
    return d.cell


def main():
    parser = argparse.ArgumentParser(description="Draw the current cell array")
    parser.add_argument("--plot", action="store_true", help=f"also draw {PICTURE.relative_to(ROOT)}")
    arguments = parser.parse_args()

    cell = build()
    library = gdstk.Library("csarray", unit=1e-6, precision=1e-9)
    library.add(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(cell.polygons)} boxes")

    if arguments.plot:
        from plot import draw
        draw(OUTPUT, PICTURE)


if __name__ == "__main__":
    main()
