import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import capacitors  # noqa: E402
import ccta  # noqa: E402
import devices as dev  # noqa: E402
from devices import MET2, MET3, MET4, VIA2, NM, centred, nm, rect  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "core.gds"

# Left to right along the core's bottom channel.
REGIONS = ("XCC1", "XCC2")
REGION_GAP = 4000
ARRAY_GAP = 6000       # also keeps the conveyor's met3 clear of the array's capm

TRACK = 400
TRACK_PITCH = 800
CHANNEL_EDGE = 800
STUB = 300
PAD2 = (300, 370)
CUT2 = 200
VSS_TAB = 3000         # met3 from the VSS track into the array's bottom-plate sheet


def region_nets():
    """For each conveyor instance of core, its cell name and port-to-pin map."""
    ports, instances = dev.read_subckt(ROOT / "spice" / "core.spice", "core")
    nets = {}
    for instance in instances:
        if instance.name in REGIONS:
            inner, _ = dev.read_subckt(ROOT / "spice" / f"{instance.model}.spice", instance.model)
            nets[instance.name] = (instance.model, dict(zip(inner, instance.nodes)))
    return ports, nets


def main():
    library = gdstk.Library("kulbiquad", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("core")
    library.add(top)
    pins, nets = region_nets()

    # PLACEMENT
    x = 0
    stubs = []                 # (pin net, x, top y) of every conveyor port
    for name in REGIONS:
        kind, mapping = nets[name]
        cell, ports = ccta.draw(kind, library)
        (x0, y0), (x1, _) = cell.bounding_box()
        dx, dy = x - nm(x0), -nm(y0)
        top.add(gdstk.Reference(cell, (dx / NM, dy / NM)))
        for port, (layer, (a, b, c, d)) in ports.items():
            stubs.append((mapping[port], (nm(a) + nm(c)) // 2 + dx, nm(b) + dy))
        x += nm(x1) - nm(x0) + REGION_GAP
    x += ARRAY_GAP - REGION_GAP
    array, array_pins = capacitors.draw(library, edge="bottom")
    (ax0, ay0), _ = array.bounding_box()
    array_x, array_y = x - nm(ax0), -nm(ay0)
    top.add(gdstk.Reference(array, (array_x / NM, array_y / NM)))

    # BOTTOM CHANNEL
    # Pins met by more than one conveyor port, or by the array, get a met3 track.
    # VSS takes the top track, so its tab into the array crosses no other track.
    count = {}
    for net, _, _ in stubs:
        count[net] = count.get(net, 0) + 1
    shared = sorted((net for net, n in count.items() if n > 1), key=lambda net: (net != "VSS", net))
    if "VSS" not in shared:
        shared.insert(0, "VSS")
    track = {net: -CHANNEL_EDGE - TRACK_PITCH // 2 - k * TRACK_PITCH for k, net in enumerate(shared)}
    bottom = -2 * CHANNEL_EDGE - len(shared) * TRACK_PITCH

    # The first port of a shared pin runs on to the bottom edge and carries its label,
    # every other one ends at the track.
    labelled = set()
    spans = {net: [] for net in shared}
    for net, sx, sy in stubs:
        if net in shared:
            spans[net].append(sx)
            centred(top, MET2, sx, track[net], *PAD2)
            centred(top, VIA2, sx, track[net], CUT2, CUT2)
        if net in shared and net in labelled:
            end = track[net] - PAD2[1] // 2
        else:
            end = bottom
            labelled.add(net)
            top.add(gdstk.Label(net, (sx / NM, (bottom + 250) / NM), layer=MET2[0], texttype=5))
        rect(top, MET2, sx - STUB // 2, sy, sx + STUB // 2, end)

    (vss_x0, _), _ = array_pins["VSS"]
    tab_x = array_x + nm(vss_x0) + 1000
    spans["VSS"].append(tab_x + VSS_TAB)
    rect(top, MET3, tab_x, track["VSS"] - TRACK // 2, tab_x + VSS_TAB, array_y + 500)
    for net in shared:
        rect(top, MET3, min(spans[net]) - TRACK // 2, track[net] - TRACK // 2,
             max(spans[net]) + TRACK // 2, track[net] + TRACK // 2)

    # ARRAY PINS
    for net in ("CA", "CB"):
        (a, b), (c, d) = array_pins[net]
        position = ((array_x + nm((a + c) / 2)) / NM, (array_y + nm((b + d) / 2)) / NM)
        top.add(gdstk.Label(net, position, layer=MET4[0], texttype=5))
        labelled.add(net)

    missing = set(pins) - labelled
    if missing:
        raise RuntimeError(f"core pins without a label: {sorted(missing)}")

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))


if __name__ == "__main__":
    main()
