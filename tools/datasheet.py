import argparse
import csv
import io
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.data import MeasError, column, read_table  # noqa: E402
from meas.figures import thd  # noqa: E402

CONFIG = "datasheet"
CORNERS = ("tt", "ss_cold", "ff_hot")
BP_CODES = (1, 6, 13, 26, 52, 127)
THD_CODES = (1, 26, 127)
THD_PEAKS_UA = ("0.25", "0.5", "1", "2", "5", "8")  # as in the deck's file names
CODEMAP_COLUMNS = ("corner", "code1", "code2", "f0_khz", "q", "gain_db", "peak_ua")
PLOTS = ("bp", "f0", "thd", "wake", "noise")

SIZE = (5.6, 3.4)
DPI = 100
COLOURS = 64
THD_LIMIT_DB = -36
F0_RANGE_KHZ = (250, 1000)


class DatasheetError(Exception):
    pass


# INPUTS

def run_folder(build, bench, corner):
    """Folder that signoff sim leaves for one bench at one corner."""
    folder = build / "signoff" / f"{CONFIG}.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run of {bench} at {corner} "
                             f"(signoff sim signoff/datasheet/datasheet.toml {bench} --corner {corner})")
    return folder


def read_codemap(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no code map (make codemap)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise DatasheetError(f"{path}: file is empty")
        missing = [name for name in CODEMAP_COLUMNS if name not in reader.fieldnames]
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(missing)}")
        curves = {}
        for number, row in enumerate(reader, start=2):
            try:
                code1, code2 = int(row["code1"]), int(row["code2"])
                f0 = float(row["f0_khz"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {number}: not a number in code1, code2 "
                                     "or f0_khz") from None
            if not np.isfinite(f0) or f0 <= 0:
                raise DatasheetError(f"{path}, line {number}: f0_khz is {row['f0_khz']}")
            if code1 == code2:
                curves.setdefault(row["corner"], []).append((code1, f0))
    for corner in CORNERS:
        if len(curves.get(corner, [])) < 2:
            raise DatasheetError(f"{path}: fewer than two Q = 1 code pairs at {corner}")
    return {corner: np.array(sorted(curves[corner])) for corner in CORNERS}


def test_frequency(folder, code):
    path = folder / f"thd_c{code}_freq.txt"
    try:
        return float(path.read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise DatasheetError(f"{path}: no test frequency") from None


# PLOTS

def new_figure(rows=1):
    # Imported here, so that the code map reader and its tests need no matplotlib.
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    import matplotlib.pyplot as plt
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # A 64-colour palette keeps each plot well under 60 kB for the repository.
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(COLOURS).save(path, optimize=True)
    print(f"datasheet: wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_bp(build, out):
    folder = run_folder(build, "bp_codes", "tt")
    figure, (axis,) = new_figure()
    for code in BP_CODES:
        path = str(folder / f"bp_{code}.txt")
        table = read_table(path)
        gain = column(table, "hr", path) + 1j * column(table, "hi", path)
        axis.semilogx(column(table, "frequency", path), 20 * np.log10(np.abs(gain)),
                      label=f"code {code}")
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-40, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("BP gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "bp_response.png")


def plot_f0(codemap, out):
    curves = read_codemap(codemap)
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        axis.loglog(curves[corner][:, 0], curves[corner][:, 1], label=corner)
    for level in F0_RANGE_KHZ:
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("code (both DACs)")
    axis.set_ylabel("f0 (kHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "f0_codes.png")


def plot_thd(build, out):
    folder = run_folder(build, "thd_sweep", "tt")
    figure, (axis,) = new_figure()
    for code in THD_CODES:
        frequency = test_frequency(folder, code)
        values = []
        for peak in THD_PEAKS_UA:
            path = str(folder / f"thd_c{code}_p{peak}u.txt")
            table = read_table(path)
            values.append(thd(column(table, "time", path), column(table, "iout", path), frequency))
        peaks = [float(peak) for peak in THD_PEAKS_UA]
        axis.semilogx(peaks, values, marker="o", label=f"code {code}, {frequency / 1e3:.0f} kHz")
    axis.axhline(THD_LIMIT_DB, color="grey", linestyle="--", linewidth=0.8)
    axis.minorticks_off()
    axis.set_xticks([float(peak) for peak in THD_PEAKS_UA], labels=THD_PEAKS_UA)
    axis.set_xlabel("input peak at f0 (uA)")
    axis.set_ylabel("THD (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "thd_peak.png")


def plot_wake(build, out):
    path = str(run_folder(build, "wake", "tt") / "wake.txt")
    table = read_table(path)
    time = column(table, "time", path) * 1e6
    figure, (logic, current) = new_figure(rows=2)
    logic.plot(time, column(table, "pd", path), label="PD")
    logic.plot(time, column(table, "ready", path), label="READY")
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="center right")
    current.plot(time, column(table, "iout", path) * 1e6, linewidth=0.6)
    current.set_ylabel("iout (uA)")
    current.set_xlabel("time (us)")
    for axis in (logic, current):
        axis.grid(True, alpha=0.3)
    save(figure, out / "wake.png")


def plot_noise(build, out, corners):
    figure, (axis,) = new_figure()
    for corner in corners:
        path = str(run_folder(build, "noise", corner) / "noise.txt")
        table = read_table(path)
        axis.semilogx(column(table, "frequency", path), column(table, "density", path) * 1e12,
                      label=corner)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (pA/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "noise.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the datasheet runs and the code map.")
    parser.add_argument("plots", nargs="*", help=f"some of {' '.join(PLOTS)} (default: all)")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--codemap", type=Path, default=None,
                        help="default: BUILD/codemap/codemap.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--noise-corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    arguments = parser.parse_args()
    codemap = arguments.codemap or arguments.build / "codemap" / "codemap.csv"
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    makers = {
        "bp": lambda: plot_bp(arguments.build, arguments.out),
        "f0": lambda: plot_f0(codemap, arguments.out),
        "thd": lambda: plot_thd(arguments.build, arguments.out),
        "wake": lambda: plot_wake(arguments.build, arguments.out),
        "noise": lambda: plot_noise(arguments.build, arguments.out, arguments.noise_corners),
    }
    try:
        for name in dict.fromkeys(arguments.plots or PLOTS):
            makers[name]()
    except (MeasError, DatasheetError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
