import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.data import MeasError, column, read_table  # noqa: E402
from meas.figures import bandpass  # noqa: E402


def f0_khz(path):
    table = read_table(path)
    frequency = column(table, "frequency", path)
    gain = column(table, "hr", path) + 1j * column(table, "hi", path)
    return bandpass(frequency, gain)[0] / 1e3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        low = f0_khz(str(folder / "span_lo.txt"))
        high = f0_khz(str(folder / "span_hi.txt"))
    except MeasError as error:
        print(f"post_span: error: {error}", file=sys.stderr)
        return 1
    print(f"f0_lo_khz = {low:.6g}")
    print(f"f0_hi_khz = {high:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
