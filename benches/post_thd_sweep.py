import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.data import MeasError, column, print_figures, read_table  # noqa: E402
from meas.figures import thd  # noqa: E402


def fundamental(folder, code):
    path = folder / f"thd_c{code}_freq.txt"
    try:
        return float(path.read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise MeasError(f"{path}: no test frequency") from None


def main():
    parser = argparse.ArgumentParser(description="THD of every code and input peak of thd_sweep.")
    parser.add_argument("--codes", type=int, nargs="+", required=True)
    parser.add_argument("--peaks", nargs="+", required=True,
                        help="input peaks in uA, written as in the deck's file names")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    figures = []
    try:
        for code in arguments.codes:
            frequency = fundamental(folder, code)
            figures.append((f"f0_c{code}_khz", frequency / 1e3))
            for peak in arguments.peaks:
                path = str(folder / f"thd_c{code}_p{peak}u.txt")
                table = read_table(path)
                value = thd(column(table, "time", path), column(table, "iout", path), frequency)
                figures.append((f"thd_c{code}_p{peak.replace('.', 'p')}u_db", value))
    except MeasError as error:
        print(f"post_thd_sweep: error: {error}", file=sys.stderr)
        return 1

    return print_figures("post_thd_sweep", figures)


if __name__ == "__main__":
    sys.exit(main())
