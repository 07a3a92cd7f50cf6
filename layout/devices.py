import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices"

# Every length below is in integer nanometres, so that sums stay on the 5 nm grid.
NM = 1000

MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
TAP = (65, 44)
CAPM = (89, 44)

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
       "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"

MIM_KEEPOUT = 2200     # capm to the nearest unrelated met3, above capm.11
MIM_PAD_DROP = 2600    # capm edge to the centre of the plate pads below it
MIM_BAND = 1200        # met4 contact bands on the top plate, as on the array units
VIA3_ENCLOSURE = 65


def nm(value):
    return int(round(value * NM / 5)) * 5


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1) / NM, min(y0, y1) / NM),
                             (max(x0, x1) / NM, max(y0, y1) / NM),
                             layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height):
    rect(cell, layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


# NETLIST
@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


def read_subckt(path, name):
    """Ports and instances of one subcircuit, continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())

    ports, instances, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0].upper() == "X":
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    positional.append(word)
            instances.append(Instance(words[0], positional[:-1], positional[-1], params))
    if ports is None:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, instances


def size_of(instance):
    """The (model, w, l) that one generated cell stands for, in um."""
    params = instance.params
    if instance.model in MOS:
        return instance.model, float(params["w"]), float(params["l"])
    if instance.model == RESISTOR:
        return instance.model, float(params.get("w", 0.35)), float(params["l"])
    if instance.model == MIM:
        return instance.model, float(params["w"]), float(params["l"])
    raise ValueError(f"{instance.name}: no generator for {instance.model}")


def cell_name(size):
    model, width, length = size
    short = model.replace("sky130_fd_pr__", "")
    return f"{short}_w{width:g}_l{length:g}".replace(".", "p")


# DEVICE CELLS
@dataclass
class Pad:
    terminal: int      # index into the instance's nodes
    x: int
    y: int
    up: bool           # stub leaves towards the channel above the row
    met1: bool = True  # needs a met1 pad and via1; else the pad is already met2


@dataclass
class Device:
    size: tuple
    cell: gdstk.Cell
    box: tuple                     # x0 y0 x1 y1 of the footprint, keep-out included
    pads: list
    tap: tuple = None              # x0 x1 of the guard ring's tap, for abutment
    rail: tuple = None             # x0 y0 x1 y1 of the ring's met1 bar
    body: int = None               # terminal index of the ring's net
    extra: list = field(default_factory=list)   # (layer, x0, y0, x1, y1) drawn with the device


def draw_parameters(size):
    model, width, length = size
    if model in MOS:
        return f"w {width:g} l {length:g} nf 1 guard 1 botc 0 topc 1 viagb 100"
    if model == RESISTOR:
        return f"l {length:g} guard 1 viagb 100"
    return f"w {width:g} l {length:g}"


def generate(sizes):
    """Write every size with Magic's own generators, in one batch run."""
    DEVICES.mkdir(parents=True, exist_ok=True)
    lines = []
    for size in sizes:
        name = cell_name(size)
        model = size[0]
        lines += [
            f"load {name} -silent",
            "box values 0 0 0 0",
            f"sky130::{model}_draw [dict merge [sky130::{model}_defaults] {{{draw_parameters(size)}}}]",
            f"gds write {name}.gds",
        ]
    lines.append("quit -noprompt")
    script = DEVICES / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    log = DEVICES / "devices.log"
    with open(log, "w") as stream:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                       cwd=DEVICES, check=True, stdout=stream, stderr=subprocess.STDOUT)
    for size in sizes:
        if not (DEVICES / f"{cell_name(size)}.gds").exists():
            raise RuntimeError(f"Magic wrote no {cell_name(size)}.gds, see {log}")


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((nm(x0), nm(y0), nm(x1), nm(y1)))
    return found


def outline(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return nm(x0), nm(y0), nm(x1), nm(y1)


def mos(size, cell):
    metal = boxes(cell, MET1)
    rail = min(metal, key=lambda b: b[1])
    rest = [b for b in metal if b != rail]
    gate = max(rest, key=lambda b: b[3])
    drain, source = sorted((b for b in rest if b != gate), key=lambda b: b[0])
    taps = boxes(cell, TAP)
    tap = (min(b[0] for b in taps), max(b[2] for b in taps))

    def bottom(strip, terminal):
        return Pad(terminal, (strip[0] + strip[2]) // 2, strip[1] + 160, up=False)

    pads = [
        bottom(drain, 0),
        Pad(1, (gate[0] + gate[2]) // 2, gate[1] + 160, up=True),
        bottom(source, 2),
    ]
    return Device(size, cell, outline(cell), pads, tap=tap, rail=rail, body=3)


def resistor(size, cell):
    metal = boxes(cell, MET1)
    rail = min(metal, key=lambda b: b[1])
    top, low = sorted((b for b in metal if b != rail), key=lambda b: -b[3])
    taps = boxes(cell, TAP)
    tap = (min(b[0] for b in taps), max(b[2] for b in taps))
    pads = [
        Pad(0, (top[0] + top[2]) // 2, top[3] - 160, up=True),
        Pad(1, (low[0] + low[2]) // 2, low[1] + 160, up=False),
    ]
    return Device(size, cell, outline(cell), pads, tap=tap, rail=rail, body=2)


def top_plate(cell):
    """x0 y0 x1 y1 of the met4 over the capm: the generator's plate, or its two bands."""
    (capm,) = boxes(cell, CAPM)
    over = [b for b in boxes(cell, MET4)
            if b[0] < capm[2] and b[2] > capm[0] and b[1] < capm[3] and b[3] > capm[1]]
    return (min(b[0] for b in over), min(b[1] for b in over),
            max(b[2] for b in over), max(b[3] for b in over))


def banded(cell):
    """The generated MIM under the same name, with its full met4 plate cut down to two
    bands along the plate's bottom and top edges, each keeping the via3 cuts inside it.

    Magic's capacitance-only extraction counts the full plate over the met3 bottom
    plate as wiring in parallel with the capacitor, about 21 fF on a 15 x 15 um unit,
    because it does not see the capm between them."""
    plate = top_plate(cell)
    bands = [(plate[0], plate[1], plate[2], plate[1] + MIM_BAND),
             (plate[0], plate[3] - MIM_BAND, plate[2], plate[3])]

    def within(box, area, inset=0):
        return (box[0] >= area[0] + inset and box[1] >= area[1] + inset
                and box[2] <= area[2] - inset and box[3] <= area[3] - inset)

    copy = gdstk.Cell(cell.name)
    for polygon in cell.polygons:
        layer = (polygon.layer, polygon.datatype)
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found = (nm(x0), nm(y0), nm(x1), nm(y1))
        if layer == MET4 and found == plate:
            continue
        if layer == VIA3 and within(found, plate):
            if not any(within(found, band, VIA3_ENCLOSURE) for band in bands):
                continue
        copy.add(polygon.copy())
    for band in bands:
        rect(copy, MET4, *band)
    return copy


def mim(size, cell):
    (capm,) = boxes(cell, CAPM)
    plate = top_plate(cell)
    (bottom,) = boxes(cell, MET3)
    pad_y = capm[1] - MIM_PAD_DROP
    top_x = plate[0] + 500
    bottom_x = bottom[2] - 500

    # Both plates leave downwards to met2 pads well clear of the capm. The top plate
    # goes through met4 and a via3/via2 stack, the bottom plate through a met3 tongue
    # that is part of the plate itself.
    extra = [
        (MET4, plate[0], pad_y - 300, plate[0] + 1000, plate[1] + 500),
        (VIA3, top_x - 100, pad_y - 100, top_x + 100, pad_y + 100),
        (MET3, top_x - 250, pad_y - 250, top_x + 250, pad_y + 250),
        (VIA2, top_x - 100, pad_y - 100, top_x + 100, pad_y + 100),
        (MET2, top_x - 200, pad_y - 200, top_x + 200, pad_y + 200),
        (MET3, bottom[2] - 1000, pad_y - 250, bottom[2], bottom[1] + 500),
        (VIA2, bottom_x - 100, pad_y - 100, bottom_x + 100, pad_y + 100),
        (MET2, bottom_x - 200, pad_y - 200, bottom_x + 200, pad_y + 200),
    ]
    pads = [Pad(0, top_x, pad_y, up=False, met1=False), Pad(1, bottom_x, pad_y, up=False, met1=False)]
    keep = (capm[0] - MIM_KEEPOUT, pad_y - 500, capm[2] + MIM_KEEPOUT, capm[3] + MIM_KEEPOUT)
    return Device(size, cell, keep, pads, extra=extra)


def load(instances, library):
    """Generate every size among the instances that the library lacks and add its
    cell. Returns a Device for each size."""
    sizes = sorted({size_of(instance) for instance in instances})
    present = {cell.name: cell for cell in library.cells}
    missing = [size for size in sizes if cell_name(size) not in present]
    if missing:
        generate(missing)
    devices = {}
    for size in sizes:
        if cell_name(size) in present:
            cell = present[cell_name(size)]
        else:
            read = gdstk.read_gds(str(DEVICES / f"{cell_name(size)}.gds"))
            cell = read.top_level()[0]
            if size[0] == MIM:
                cell = banded(cell)
                library.add(cell)
            else:
                for each in read.cells:
                    library.add(each)
        if size[0] in MOS:
            devices[size] = mos(size, cell)
        elif size[0] == RESISTOR:
            devices[size] = resistor(size, cell)
        else:
            devices[size] = mim(size, cell)
    return devices
