#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "gmid"

DEVICES = {
    "nfet_01v8": {"polarity": 1, "l_min": 0.15},
    "nfet_01v8_lvt": {"polarity": 1, "l_min": 0.15},
    "pfet_01v8": {"polarity": -1, "l_min": 0.15},
    "pfet_01v8_lvt": {"polarity": -1, "l_min": 0.35},
}

CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_cold": ("ss", 1.71, -20, "high"),
    "ff_hot": ("ff", 1.89, 85, "low"),
    "ss_hot": ("ss", 1.71, 85, "high"),
}

L_STEPS = (0.5, 1.0, 2.0, 4.0)
WIDTH = 5.0
VDS = 0.9
VGS_STOP = 1.8
VGS_STEP = 0.01
POINTS = int(round(VGS_STOP / VGS_STEP)) + 1
COLUMNS = ("l_um", "vgs", "id_a", "gm_over_id", "id_per_w", "gm_over_gds", "ft_hz")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


class ExtractionError(Exception):
    pass


def short_name(device):
    name = device.removeprefix("sky130_fd_pr__")
    if name not in DEVICES:
        raise ExtractionError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return name


def check_corner(corner):
    if corner not in CORNERS:
        raise ExtractionError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return corner


def lengths(device):
    return (DEVICES[device]["l_min"],) + L_STEPS


def corner_header(corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ExtractionError("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not (combined / "continuous" / "models_fet.spice").is_file():
        raise ExtractionError(f"no SKY130 combined models under {combined}")

    process, vdd, temp, passives = CORNERS[corner]
    level = "typical" if passives == "nom" else passives
    rescap = f"res_{level}__cap_{level}"
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{passives}.spice",
        f"continuous/parameters_cap_{passives}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* gm/ID extraction at {corner}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {combined / path}" for path in includes]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def data_name(device, corner, index):
    return f"{device}_{corner}_l{index}.dat"


def deck(device, corner):
    polarity = DEVICES[device]["polarity"]
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xdut.m{model}"
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    vectors = ["v(g)", "i(vd)"] + [f"{probe}[{name}]" for name in ("gm", "gds", "cgg", "cgs", "cgd", "l")]

    lines = [corner_header(corner), ""]
    lines.append(f".param lval={lengths(device)[0]}")
    lines.append(f"Vd d 0 {polarity * VDS}")
    lines.append("Vg g 0 0")
    lines.append(f"Xdut d g 0 0 {model} W={WIDTH} L={{lval}} ad={area:.4f} as={area:.4f} "
                 f"pd={perimeter:.4f} ps={perimeter:.4f}")
    lines.append("")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("set numdgt=10")
    for index, length in enumerate(lengths(device)):
        # reset reloads the netlist, which drops any earlier save list
        lines.append(f"alterparam lval={length}")
        lines.append("reset")
        lines.append("save " + " ".join(vectors))
        lines.append(f"dc Vg 0 {polarity * VGS_STOP} {polarity * VGS_STEP}")
        lines.append(f"wrdata {data_name(device, corner, index)} " + " ".join(vectors))
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_block(path, device, length):
    if not path.is_file():
        raise ExtractionError(f"ngspice wrote no data for {device} at L = {length} um ({path.name})")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ExtractionError(f"{path.name}: unreadable value ({error})") from None
    if data.ndim != 2 or data.shape[0] != POINTS or data.shape[1] != len(names):
        raise ExtractionError(f"{path.name}: expected {POINTS} rows of {len(names)} values, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ExtractionError(f"{path.name}: non-finite value in the sweep")
    return {name: data[:, column] for column, name in enumerate(names)}


def pick(block, key, path):
    for name, values in block.items():
        if name == key or name.endswith(f"[{key}]"):
            return values
    raise ExtractionError(f"{path.name}: value {key} is missing")


def table(device, corner):
    rows = []
    for index, length in enumerate(lengths(device)):
        path = OUT_DIR / data_name(device, corner, index)
        block = read_block(path, device, length)
        vgs = np.abs(pick(block, "v(g)", path))
        drain = np.abs(pick(block, "i(vd)", path))
        gm = np.abs(pick(block, "gm", path))
        gds = np.abs(pick(block, "gds", path))
        cgg = np.abs(pick(block, "cgg", path))
        if not np.all(cgg > 0):
            cgg = np.abs(pick(block, "cgs", path)) + np.abs(pick(block, "cgd", path))
        l_read = pick(block, "l", path)
        if not np.allclose(l_read, length * 1e-6, rtol=1e-6):
            raise ExtractionError(f"{path.name}: device length {l_read[0]:.3g} m, expected {length} um")
        if np.any(drain <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise ExtractionError(f"{path.name}: zero drain current, gds or gate capacitance in the sweep")

        rows.append(np.column_stack([
            np.full_like(vgs, length), vgs, drain, gm / drain, drain / WIDTH,
            gm / gds, gm / (2 * math.pi * cgg),
        ]))
        path.unlink()
    return np.vstack(rows)


def extract(device, corner):
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    (OUT_DIR / ".spiceinit").write_text(SPICEINIT)
    deck_path = OUT_DIR / f"{device}_{corner}.sp"
    deck_path.write_text(deck(device, corner))
    csv_path = OUT_DIR / f"{device}_{corner}.csv"
    csv_path.unlink(missing_ok=True)
    for index in range(len(lengths(device))):
        (OUT_DIR / data_name(device, corner, index)).unlink(missing_ok=True)

    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=OUT_DIR,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractionError("ngspice is not on PATH") from None
    log_path = OUT_DIR / f"{device}_{corner}.log"
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractionError(f"ngspice failed on {deck_path.name} (exit {result.returncode}), see {log_path}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if errors:
        raise ExtractionError(f"ngspice reported an error on {deck_path.name}: {errors[0]}")

    values = table(device, corner)
    np.savetxt(csv_path, values, delimiter=",", header=",".join(COLUMNS), comments="",
               fmt=["%.3f", "%.3f", "%.6e", "%.6e", "%.6e", "%.6e", "%.6e"])
    return csv_path


def load(device, corner):
    csv_path = OUT_DIR / f"{device}_{corner}.csv"
    if not csv_path.is_file():
        extract(device, corner)
    with open(csv_path) as handle:
        header = handle.readline().strip().split(",")
    if tuple(header) != COLUMNS:
        raise ExtractionError(f"{csv_path}: unexpected columns {header}")
    data = np.loadtxt(csv_path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise ExtractionError(f"{csv_path}: garbled table")
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def at_gm_over_id(data, length, target):
    rows = np.isclose(data["l_um"], length)
    gm_over_id = data["gm_over_id"][rows]
    peak = int(np.argmax(gm_over_id))
    below = np.nonzero(gm_over_id[peak:] <= target)[0]
    if target > gm_over_id[peak] or len(below) == 0:
        raise ExtractionError(f"gm/ID {target} is outside {gm_over_id[peak:].min():.2f} to "
                              f"{gm_over_id[peak]:.2f} at L = {length} um")

    # Take the first crossing above the peak. pfet_01v8 has a second gm/ID bump near 1 V,
    # so the curve is not monotonic and a plain inverse interpolation would mix branches.
    upper = peak + int(below[0])
    if upper == peak:
        fraction = 0.0
        lower = upper
    else:
        lower = upper - 1
        fraction = (gm_over_id[lower] - target) / (gm_over_id[lower] - gm_over_id[upper])

    result = {}
    for key in ("id_per_w", "gm_over_gds", "ft_hz"):
        values = np.log(data[key][rows])
        result[key] = math.exp(values[lower] + fraction * (values[upper] - values[lower]))
    vgs = data["vgs"][rows]
    result["vgs"] = float(vgs[lower] + fraction * (vgs[upper] - vgs[lower]))
    return result


def lookup(device, corner, length, target):
    data = load(device, corner)
    tabulated = np.unique(data["l_um"])
    if length < tabulated[0] - 1e-9 or length > tabulated[-1] + 1e-9:
        raise ExtractionError(f"L = {length} um is outside the table ({tabulated[0]} to {tabulated[-1]} um)")
    upper = int(np.searchsorted(tabulated, length - 1e-9))
    if math.isclose(tabulated[upper], length, rel_tol=1e-6):
        return at_gm_over_id(data, tabulated[upper], target)

    # between two lengths, interpolate in log L (ID/W and fT also in log)
    short, long = tabulated[upper - 1], tabulated[upper]
    fraction = math.log(length / short) / math.log(long / short)
    low = at_gm_over_id(data, short, target)
    high = at_gm_over_id(data, long, target)
    result = {}
    for key in ("id_per_w", "gm_over_gds", "ft_hz"):
        result[key] = math.exp((1 - fraction) * math.log(low[key]) + fraction * math.log(high[key]))
    result["vgs"] = (1 - fraction) * low["vgs"] + fraction * high["vgs"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SKY130 1.8 V devices")
    commands = parser.add_subparsers(dest="command")

    extract_parser = commands.add_parser("extract", help="write the tables under build/gmid (default)")
    extract_parser.add_argument("--device", action="append", help="device, repeatable (default: all)")
    extract_parser.add_argument("--corner", action="append", help="corner, repeatable (default: all)")

    lookup_parser = commands.add_parser("lookup", help="ID/W and VGS for a gm/ID at one length")
    lookup_parser.add_argument("device")
    lookup_parser.add_argument("corner")
    lookup_parser.add_argument("length", type=float, help="L in um")
    lookup_parser.add_argument("gm_over_id", type=float, help="gm/ID in 1/V")

    args = parser.parse_args(argv)
    try:
        if args.command == "lookup":
            result = lookup(short_name(args.device), check_corner(args.corner), args.length, args.gm_over_id)
            print(f"id_per_w={result['id_per_w']:.4e} A/um vgs={result['vgs']:.4f} V "
                  f"gm_over_gds={result['gm_over_gds']:.1f} ft={result['ft_hz']:.3e} Hz")
        else:
            devices = [short_name(name) for name in (getattr(args, "device", None) or DEVICES)]
            corners = [check_corner(name) for name in (getattr(args, "corner", None) or CORNERS)]
            for device in devices:
                for corner in corners:
                    print(extract(device, corner).relative_to(ROOT))
    except ExtractionError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
