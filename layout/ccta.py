import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dev  # noqa: E402
from devices import MET1, MET2, MET3, VIA1, VIA2, NM, centred, rect  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# PLACEMENT
# Rows from the bottom up. Devices in brackets abut on shared guard-ring bars; every
# other device stands alone. A row holds either p-tap or n-well rings, never both.
# Only devices of one width may abut, because the tap contacts of two rings of
# different heights fall out of step on the shared bar and break licon.2.
# The X stage's devices start each row, next to the left corridor.
OTA_ROW = ("[XMTD1 XMT1A XMT2A XMT2B XMT1B XMT1C XMT2C XMT2D XMT1D"
           " XMT1E XMT2E XMT2F XMT1F XMT1G XMT2G XMT2H XMT1H XMTD2]"
           " [XMT3A XMT4A XMT4B XMT3B] XRT XMK1")

ROWS = {
    "ccta1": [
        OTA_ROW,
        "XME8 XME7 XME2 XME1 XMSC XME10 XME9 XME5 [XMSA XMP1A XMP1B XMSB] XMP2 XMP7 [XMP6A XMP13 XMP6B]",
        "XRC XME6 XMB1 XMB4 XMB8 XMB10 XMB2 XMB3 XMB9 XMI1N XMG1N XMG2N XMI2N XMI3N",
        "XMX2 XME3 XME4 XME0 XCC XMX1 XMP11 XMP12 XMP3 XMP9 XMP4 XMP5 XMT5 XMT6 XMK2",
        "XMT0 XMP10 XMB5 XMB13 XMB7 XMB11 XMB6 XMB12 XMP8 XMI1P XMG1P XMG2P XMI2P XMI3P",
    ],
    "ccta2": [
        OTA_ROW,
        "XME8 XME7 XME2 XME1 XMSC [XMN1A1 XMN2A1 XMP1A XMSA XMSB XMP1B XMN2A2 XMN1A2]"
        " XMP2 XMN1B XMN2B XMP7",
        "XRC XME6 XME10 XME9 XME5 [XMP6A XMP13 XMP6B] XMB1 XMB4 XMB8 XMB10 XMB2 XMB3 XMB9 XMI1N XMI3N",
        "XME3 XME4 XME0 XMT5 XMT6 [XMN1C1 XMN2C1 XMN2C2 XMN1C2] XMN1D XMN2D",
        "XMX2 XCC XMX1 XMP11 XMP12 XMP3 XMP9 XMP4 XMP5 XMK2",
        "XMT0 XMP10 XMB5 XMB13 XMB7 XMB11 XMB6 XMB12 XMP8 XMI1P XMI3P",
    ],
}

# WIRING, in nm
SHARED_BAR = 170       # tap width that two abutting rings share
GROUP_GAP = 600        # between p-tap rings
WELL_GAP = 1300        # between n-wells that do not share a bar, nwell.2a
RAIL_REACH = 300       # rail past the group's first ring, where the tie lands
TRACK = 400
TRACK_PITCH = 800
CHANNEL_EDGE = 500     # row outline to the nearest track edge
TRUNK = 300
TRUNK_PITCH = 800
STUB = 260
STUB_CLEARANCE = 700   # stubs of two nets closer than this may not overlap in y
CORRIDOR_GAP = 2000    # row ends to the nearest trunk
PORT_LENGTH = 500

QUIET = {"X", "XS", "ON", "G", "ED", "EB", "NCC", "EA", "ET", "NMS"}   # X loop nets
SUPPLY = {"VDD", "VSS"}

PAD1 = (260, 320)      # met1 and met2 around a via1
PAD2 = (280, 370)      # met2 around a via2 on a stub
TRUNK_PAD2 = (300, 370)
CUT1 = 150
CUT2 = 200
VIA2_PITCH = 600


def parse_row(text):
    groups = []
    for bracket, single in re.findall(r"\[([^\]]*)\]|(\S+)", text):
        groups.append(bracket.split() if bracket else [single])
    return groups


@dataclass
class Stub:
    net: str
    x: int
    y: int
    up: bool
    met1: bool


def spaced(nets):
    """Slot of each track or trunk in order. The X loop's nets keep an empty slot
    to every neighbour but a supply, because 7 fF from the sense gate G onto the
    cascode bias VCN alone cost ccta2's X loop 2 deg of phase margin at ff_hot.
    A grounded shield in that slot was tried and lost more to the added load."""
    slots, slot = [], 0
    for k, net in enumerate(nets):
        if k and (net in QUIET or nets[k - 1] in QUIET) and not {net, nets[k - 1]} & SUPPLY:
            slot += 1
        slots.append(slot)
        slot += 1
    return slots


def stacking(ups, downs):
    """One track order for a channel, bottom up, or None if the stubs forbid it."""
    nets = {s.net for s in ups} | {s.net for s in downs}
    above = defaultdict(set)
    for up in ups:
        for down in downs:
            if up.net != down.net and abs(up.x - down.x) < STUB_CLEARANCE:
                above[up.net].add(down.net)
    below = defaultdict(int)
    for net in above:
        for other in above[net]:
            below[other] += 1

    # Up-only nets low and down-only nets high keep the stubs short.
    up_nets, down_nets = {s.net for s in ups}, {s.net for s in downs}

    def rank(net):
        return (net not in up_nets) + (net in down_nets), net

    order, ready = [], sorted((net for net in nets if below[net] == 0), key=rank)
    while ready:
        net = ready.pop(0)
        order.append(net)
        for other in above[net]:
            below[other] -= 1
            if below[other] == 0:
                ready.append(other)
        ready.sort(key=rank)
    return order if len(order) == len(nets) else None


class Region:
    def __init__(self, kind, library):
        self.kind = kind
        self.ports, instances = dev.read_subckt(ROOT / "spice" / f"{kind}.spice", kind)
        self.instances = {instance.name: instance for instance in instances}
        self.devices = dev.load(instances, library)
        self.cell = gdstk.Cell(kind)
        library.add(self.cell)
        self.rows = [parse_row(text) for text in ROWS[kind]]
        names = [name for row in self.rows for group in row for name in group]
        missing = set(self.instances) - set(names)
        unknown = set(names) - set(self.instances)
        if missing or unknown or len(names) != len(set(names)):
            raise ValueError(f"{kind} rows: missing {sorted(missing)}, unknown {sorted(unknown)}")

    def device(self, name):
        return self.devices[dev.size_of(self.instances[name])]

    # ROWS
    def place_row(self, groups):
        """Offsets of each device in a row whose outlines start at x = 0 and share a
        bottom edge at y = 0, and the row's own tie stubs and rails."""
        placed, rails, cursor = [], [], 0
        for group in groups:
            offsets, tap_end = [], None
            for name in group:
                device = self.device(name)
                if tap_end is None:
                    dx = -device.box[0]
                else:
                    dx = tap_end - SHARED_BAR - device.tap[0]
                offsets.append(dx)
                if device.tap is not None:
                    tap_end = device.tap[1] + dx
            left = min(self.device(name).box[0] + dx for name, dx in zip(group, offsets))
            shift = cursor - left
            right = cursor
            for name, dx in zip(group, offsets):
                device = self.device(name)
                x, y = dx + shift, -device.box[1]
                placed.append((name, x, y))
                right = max(right, device.box[2] + x)
            first = self.device(group[0])
            if first.rail is not None:
                bars = [(self.device(name).rail, x, y) for name, x, y in placed[-len(group):]]
                levels = {(bar[1] + y, bar[3] + y) for bar, x, y in bars}
                if len(levels) != 1:
                    raise ValueError(f"{self.kind}: ring bars of {group} are not level")
                (y0, y1), = levels
                x0 = min(bar[0] + x for bar, x, y in bars) - RAIL_REACH
                x1 = max(bar[2] + x for bar, x, y in bars)
                body = self.instances[group[0]].nodes[first.body]
                rails.append((body, x0, y0, x1, y1))
            well = first.size[0].startswith("sky130_fd_pr__pfet")
            cursor = right + (WELL_GAP if well else GROUP_GAP)
        return placed, rails, cursor

    def build(self):
        rows = []
        for groups in self.rows:
            placed, rails, width = self.place_row(groups)
            height = max(self.device(name).box[3] - self.device(name).box[1] for name, _, _ in placed)
            stubs = []
            for name, x, y in placed:
                instance = self.instances[name]
                for pad in self.device(name).pads:
                    stubs.append(Stub(instance.nodes[pad.terminal], pad.x + x, pad.y + y, pad.up, pad.met1))
            for body, x0, y0, x1, y1 in rails:
                stubs.append(Stub(body, x0 + PAD1[0] // 2, (y0 + y1) // 2, False, True))
            rows.append(dict(placed=placed, rails=rails, width=width, height=height, stubs=stubs))

        # Channel k lies below row k and takes the up stubs of row k - 1 and the down
        # stubs of row k. Where an up stub and a down stub of two nets would meet, the
        # up stub's track must lie lower; if those orders form a loop, the channel is
        # split in two bands, up stubs below and down stubs above.
        bands = []                     # per channel, lists of nets from the bottom up
        for index in range(len(rows) + 1):
            ups = [s for s in rows[index - 1]["stubs"] if s.up] if index > 0 else []
            downs = [s for s in rows[index]["stubs"] if not s.up] if index < len(rows) else []
            order = stacking(ups, downs)
            if order is None:
                bands.append([sorted({s.net for s in ups}), sorted({s.net for s in downs})])
            else:
                bands.append([order])

        # VERTICAL PLAN
        y = 0
        lane_y, row_y = {}, []
        for index in range(len(rows) + 1):
            for band, nets in enumerate(bands[index]):
                slots = spaced(nets)
                for k, net in zip(slots, nets):
                    lane_y[(index, band, net)] = y + CHANNEL_EDGE + k * TRACK_PITCH + TRACK_PITCH // 2
                y += 2 * CHANNEL_EDGE + (slots[-1] + 1 if nets else 0) * TRACK_PITCH
            if index < len(rows):
                row_y.append(y)
                y += rows[index]["height"]

        def lane(index, stub):
            channel = index + 1 if stub.up else index
            band = 0 if stub.up else len(bands[channel]) - 1
            return (channel, band, stub.net)

        # TRACKS
        spans = defaultdict(list)
        for index, row in enumerate(rows):
            for stub in row["stubs"]:
                spans[lane(index, stub)].append(stub.x)
        # CORRIDORS
        # A net in more than one channel, or a port, gets a met2 trunk in the corridor
        # on the side that keeps its tracks shortest. The X loop's nets take the trunks
        # next to the rows, because their wiring sets the loop's phase margin.
        lanes = defaultdict(list)
        for key, xs in spans.items():
            lanes[key[2]].append((min(xs), max(xs)))
        right = max(row["width"] for row in rows)
        trunked = {net for net, found in lanes.items() if len(found) > 1} | set(self.ports)
        sides = {"left": [], "right": []}
        for net in trunked:
            left_cost = sum(x1 for x0, x1 in lanes[net])
            right_cost = sum(right - x0 for x0, x1 in lanes[net])
            sides["left" if left_cost <= right_cost else "right"].append(net)
        trunk_x = {}
        for side, nets in sides.items():
            nets.sort(key=lambda net: (net not in QUIET, -len(lanes[net]), net))
            for k, net in zip(spaced(nets), nets):
                offset = CORRIDOR_GAP + k * TRUNK_PITCH
                trunk_x[net] = -offset if side == "left" else right + offset

        cell = self.cell
        for index, row in enumerate(rows):
            base = row_y[index]
            for name, x, y0 in row["placed"]:
                device = self.device(name)
                cell.add(gdstk.Reference(device.cell, (x / NM, (y0 + base) / NM)))
                for layer, a, b, c, d in device.extra:
                    rect(cell, layer, a + x, b + y0 + base, c + x, d + y0 + base)
            for body, x0, y0, x1, y1 in row["rails"]:
                rect(cell, MET1, x0, y0 + base, x1, y1 + base)
            for stub in row["stubs"]:
                ty = lane_y[lane(index, stub)]
                sy = stub.y + base
                if stub.met1:
                    centred(cell, MET1, stub.x, sy, *PAD1)
                    centred(cell, VIA1, stub.x, sy, CUT1, CUT1)
                    centred(cell, MET2, stub.x, sy, *PAD1)
                rect(cell, MET2, stub.x - STUB // 2, sy, stub.x + STUB // 2, ty)
                centred(cell, MET2, stub.x, ty, *PAD2)

        # An up stub and a down stub of one net can land side by side on a merged
        # channel's track. They then share one via2 and a met2 bridge, since two
        # cuts that close would break via2.1a and via2.2.
        for key, xs in spans.items():
            ty = lane_y[key]
            last = None
            for x in sorted(xs):
                if last is not None and x - last < VIA2_PITCH:
                    rect(cell, MET2, last, ty - PAD2[1] // 2, x, ty + PAD2[1] // 2)
                    continue
                centred(cell, VIA2, x, ty, CUT2, CUT2)
                last = x

        reach = defaultdict(list)
        for key, xs in spans.items():
            net, ty = key[2], lane_y[key]
            x0, x1 = min(xs), max(xs)
            if net in trunk_x:
                x0, x1 = min(x0, trunk_x[net]), max(x1, trunk_x[net])
                reach[net].append(ty)
                centred(cell, MET2, trunk_x[net], ty, *TRUNK_PAD2)
                centred(cell, VIA2, trunk_x[net], ty, CUT2, CUT2)
            rect(cell, MET3, x0 - TRACK // 2, ty - TRACK // 2, x1 + TRACK // 2, ty + TRACK // 2)

        # TRUNKS AND PORTS
        bottom = -PORT_LENGTH
        self.port_boxes = {}
        for net, x in trunk_x.items():
            levels = reach[net]
            y0 = min(levels) - TRUNK_PAD2[1] // 2
            y1 = max(levels) + TRUNK_PAD2[1] // 2
            if net in self.ports:
                y0 = bottom
                self.port_boxes[net] = (MET2, (x - TRUNK // 2, bottom, x + TRUNK // 2, bottom + PORT_LENGTH))
            rect(cell, MET2, x - TRUNK // 2, y0, x + TRUNK // 2, y1)
        return cell


def draw(kind, library):
    """Draw ccta1 or ccta2. Returns the cell and each port's (layer, (x0, y0, x1, y1))
    in um, on the cell's bottom edge."""
    region = Region(kind, library)
    cell = region.build()
    ports = {net: (layer, tuple(v / NM for v in box)) for net, (layer, box) in region.port_boxes.items()}
    return cell, ports


def label(cell, ports):
    for net, (layer, (x0, y0, x1, y1)) in ports.items():
        cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=5))


if __name__ == "__main__":
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for kind in sys.argv[1:] or ["ccta1", "ccta2"]:
        library = gdstk.Library("kulbiquad", unit=1e-6, precision=1e-9)
        cell, ports = draw(kind, library)
        label(cell, ports)
        library.write_gds(str(out / f"{kind}.gds"))
