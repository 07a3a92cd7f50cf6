import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices"

MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

UNIT = 24.75           # W = L of every unit in spice/core.spice
GRID = 6               # 4 x 4 core in a ring of dummies
INNER_GAP = 0.84       # capm.2a
CHANNEL_GAP = 1.4      # one met4 wire between plates
WIRE = 0.8
MARGIN = 1.3           # outer capm edge to the cell edge, holds the VSS strips
STRIP = 0.8
TAB = 2.0
BAND = 1.2             # met4 contact bands on every top plate
CUT = 0.2
CUT_PITCH = 0.4

# C1 (A) and C2 (B) units of the core, bottom row first. Both nets are symmetric
# about both axes, so their centroids coincide at the array centre.
PATTERN = (
    "ABBA",
    "BAAB",
    "BAAB",
    "ABBA",
)

# Net of the strap in each horizontal channel, bottom to top. Every core unit
# reaches the strap of its own net directly above or below it.
STRAPS = "BABAB"


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def inside(polygon, x0, y0, x1, y1):
    (a, b), (c, d) = polygon.bounding_box()
    return a >= x0 - 1e-6 and b >= y0 - 1e-6 and c <= x1 + 1e-6 and d <= y1 + 1e-6


def cuts(cell, x0, y0, x1, y1, inset=0.15):
    """Fill a rectangle with via3 cuts at the minimum pitch."""
    def positions(low, high):
        count = max(1, int((high - low - 2 * inset - CUT) / CUT_PITCH) + 1)
        start = (low + high) / 2 - ((count - 1) * CUT_PITCH + CUT) / 2
        return [start + k * CUT_PITCH for k in range(count)]

    for x in positions(x0, x1):
        for y in positions(y0, y1):
            box(cell, VIA3, x, y, x + CUT, y + CUT)


# MIM UNIT
def generate_unit():
    """Write one MIM unit with Magic's own sky130 generator and return its GDS path."""
    DEVICES.mkdir(parents=True, exist_ok=True)
    script = DEVICES / "cap_mim_raw.tcl"
    script.write_text(
        "load cap_mim_raw -silent\n"
        "box values 0 0 0 0\n"
        "sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge "
        f"[sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {{w {UNIT} l {UNIT}}}]\n"
        "gds write cap_mim_raw.gds\n"
        "quit -noprompt\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                   cwd=DEVICES, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return DEVICES / "cap_mim_raw.gds"


def unit_cell(library):
    """Copy the capm of a generated unit, with its lower-left corner at the origin, and
    contact its top plate through two met4 bands, along its top and bottom edges.

    The generator's met4 covers the whole plate, and Magic counts that met4 over met3 as
    54 fF of wiring on every unit (4 % of C1 and C2), because it does not see the capm
    that screens them. With the bands it counts 11 fF. The generator's met3 and
    bottom-plate contact are dropped too, because every unit sits on one met3 sheet
    that is VSS."""
    raw = gdstk.read_gds(str(generate_unit())).top_level()[0]

    def on(layer):
        return [p for p in raw.polygons if (p.layer, p.datatype) == layer]

    (capm,) = on(CAPM)
    (x0, y0), (x1, y1) = capm.bounding_box()
    assert abs(x1 - x0 - UNIT) < 1e-3 and abs(y1 - y0 - UNIT) < 1e-3

    plates = [p for p in on(MET4) if inside(p, x0, y0, x1, y1)]
    assert len(plates) == 1
    (px0, py0), (px1, py1) = plates[0].bounding_box()
    bands = [(px0, py0, px1, py0 + BAND), (px0, py1 - BAND, px1, py1)]

    cell = gdstk.Cell("cap_array_unit")
    cell.add(capm.copy().translate(-x0, -y0))
    for band in bands:
        box(cell, MET4, band[0] - x0, band[1] - y0, band[2] - x0, band[3] - y0)
        for cut in on(VIA3):
            if inside(cut, band[0] + 0.065, band[1] + 0.065, band[2] - 0.065, band[3] - 0.065):
                cell.add(cut.copy().translate(-x0, -y0))
    library.add(cell)
    return cell, snap(px0 - x0)


# ARRAY
def draw(library, edge="top"):
    """Draw the C1/C2 array. Returns the cell, lower-left corner at the origin, and the
    met4 pin rectangles of CA, CB and VSS on its top or bottom edge."""
    unit, inset = unit_cell(library)
    cell = gdstk.Cell("cap_array")
    library.add(cell)

    column_gaps = [CHANNEL_GAP] + [INNER_GAP] * (GRID - 3) + [CHANNEL_GAP]
    row_gaps = [CHANNEL_GAP] * (GRID - 1)
    columns = [MARGIN + column * UNIT + sum(column_gaps[:column]) for column in range(GRID)]
    rows = [MARGIN + row * UNIT + sum(row_gaps[:row]) for row in range(GRID)]
    width = snap(columns[-1] + UNIT + MARGIN)
    height = snap(rows[-1] + UNIT + MARGIN)

    for row in range(GRID):
        for column in range(GRID):
            cell.add(gdstk.Reference(unit, (columns[column], rows[row])))

    # bottom plates
    box(cell, MET3, 0, 0, width, height)

    # CA and CB buses, in the channels beside the outer core columns
    def channel(low_unit_edge):
        middle = low_unit_edge + CHANNEL_GAP / 2
        return middle - WIRE / 2, middle + WIRE / 2

    bus = {"A": channel(columns[0] + UNIT), "B": channel(columns[-2] + UNIT)}
    for x0, x1 in bus.values():
        box(cell, MET4, x0, 0, x1, height)

    # straps between core rows
    core_left = columns[1] + inset
    core_right = columns[-2] + UNIT - inset
    for index, net in enumerate(STRAPS):
        y0, y1 = channel(rows[index] + UNIT)
        if net == "A":
            box(cell, MET4, bus["A"][0], y0, core_right, y1)
        else:
            box(cell, MET4, core_left, y0, bus["B"][1], y1)

    # top-plate tabs
    for index, line in enumerate(PATTERN):
        row = index + 1
        for position, net in enumerate(line):
            x = columns[position + 1] + UNIT / 2
            if STRAPS[row] == net:
                box(cell, MET4, x - TAB / 2, rows[row] + UNIT - inset, x + TAB / 2,
                    channel(rows[row] + UNIT)[0] + WIRE / 2)
            else:
                box(cell, MET4, x - TAB / 2, channel(rows[row - 1] + UNIT)[1] - WIRE / 2,
                    x + TAB / 2, rows[row] + inset)

    # VSS strips at the edges
    strips = {
        "left": (0, 0, STRIP, height),
        "right": (width - STRIP, 0, width, height),
        "bottom": (bus["A"][1] + 0.4, 0, bus["B"][0] - 0.4, STRIP),
        "top": (bus["A"][1] + 0.4, height - STRIP, bus["B"][0] - 0.4, height),
    }
    for x0, y0, x1, y1 in strips.values():
        box(cell, MET4, x0, y0, x1, y1)
        cuts(cell, x0, y0, x1, y1)

    # dummies tied to the nearest strip, both plates on VSS
    for row in range(GRID):
        for column in range(GRID):
            x, y = columns[column], rows[row]
            if column == 0:
                box(cell, MET4, STRIP / 2, y + inset, x + inset, y + inset + BAND)
            elif column == GRID - 1:
                box(cell, MET4, x + UNIT - inset, y + inset, width - STRIP / 2, y + inset + BAND)
            elif row == 0:
                box(cell, MET4, x + UNIT / 2 - TAB / 2, STRIP / 2, x + UNIT / 2 + TAB / 2, y + inset)
            elif row == GRID - 1:
                box(cell, MET4, x + UNIT / 2 - TAB / 2, y + UNIT - inset, x + UNIT / 2 + TAB / 2, height - STRIP / 2)

    # PINS
    if edge == "top":
        y0, y1 = height - STRIP, height
    else:
        y0, y1 = 0, STRIP
    pins = {
        "CA": ((snap(bus["A"][0]), snap(y0)), (snap(bus["A"][1]), snap(y1))),
        "CB": ((snap(bus["B"][0]), snap(y0)), (snap(bus["B"][1]), snap(y1))),
        "VSS": ((snap(strips[edge][0]), snap(y0)), (snap(strips[edge][2]), snap(y1))),
    }
    return cell, pins
