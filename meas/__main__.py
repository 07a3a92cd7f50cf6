import argparse
import sys

from .data import MeasError, column, print_figures, read_table
from .figures import (FINE_BITS, bandpass, code_step, fine_currents, phase_margin, rejection,
                      search_gap, thd, wake, worst_settle)


def run_ac(arguments):
    table = read_table(arguments.file)
    frequency = column(table, "frequency", arguments.file)
    gain = column(table, "hr", arguments.file) + 1j * column(table, "hi", arguments.file)
    f0, q, gain_db = bandpass(frequency, gain)
    prefix = arguments.prefix
    figures = [(prefix + "f0_khz", f0 / 1e3), (prefix + "q", q), (prefix + "gain_db", gain_db)]
    if arguments.reject:
        figures.append((prefix + f"rej{arguments.reject:g}_db",
                        rejection(frequency, gain, f0, arguments.reject)))
    return figures


def run_thd(arguments):
    table = read_table(arguments.file)
    time = column(table, "time", arguments.file)
    iout = column(table, "iout", arguments.file)
    return [("thd_db", thd(time, iout, arguments.freq, arguments.periods))]


def run_wake(arguments):
    table = read_table(arguments.file)
    signals = [column(table, name, arguments.file) for name in ("time", "pd", "ready", "iout")]
    delay, error = wake(*signals, arguments.vdd, arguments.freq)
    return [("ready_us", delay * 1e6), ("settle_err_pct", error)]


def run_settle(arguments):
    table = read_table(arguments.file)
    time = column(table, "time", arguments.file)
    signals = {name: values for name, values in table.items() if name != "time"}
    return [("t_bias_us", worst_settle(time, signals, arguments.t0, arguments.tol) * 1e6)]


def run_stab(arguments):
    margins = []
    for path in arguments.files:
        table = read_table(path)
        frequency = column(table, "frequency", path)
        loop = column(table, "tr", path) + 1j * column(table, "ti", path)
        margins.append(phase_margin(frequency, loop, name=path))
    return [("pm_deg", min(margins))]


def run_step(arguments):
    f0 = []
    for path in (arguments.low, arguments.high):
        table = read_table(path)
        frequency = column(table, "frequency", path)
        gain = column(table, "hr", path) + 1j * column(table, "hi", path)
        f0.append(bandpass(frequency, gain)[0])
    return [("f0_low_khz", f0[0] / 1e3), ("f0_high_khz", f0[1] / 1e3),
            ("step_pct", code_step(*f0))]


def run_gap(arguments):
    table = read_table(arguments.file)
    coarse, fine, current = (column(table, name, arguments.file) for name in ("coarse", "fine", "current"))
    measured = {}
    for row in zip(coarse, fine, current):
        if row[0] != int(row[0]) or row[1] != int(row[1]):
            raise MeasError(f"{arguments.file}: codes must be whole numbers")
        code = (int(row[0]), int(row[1]))
        if not 0 <= code[1] < 2 ** FINE_BITS:
            raise MeasError(f"{arguments.file}: fine code {code[1]} out of range")
        if code in measured:
            raise MeasError(f"{arguments.file}: code {code[0]}, {code[1]} measured twice")
        measured[code] = row[2]

    def current_at(code):
        if code not in measured:
            raise MeasError(f"{arguments.file}: no current at coarse {code[0]}, fine {code[1]}")
        return measured[code]

    # Fine bit increments, taken over the one coarse code where every bit was measured alone
    singles = {2 ** bit for bit in range(FINE_BITS)}
    holders = sorted({code[0] for code in measured
                      if all((code[0], weight) in measured for weight in singles)})
    if len(holders) != 1:
        raise MeasError(f"{arguments.file}: every fine bit alone must be measured over exactly one "
                        f"coarse code, found {len(holders)}")
    bits = [current_at((holders[0], weight)) - current_at((holders[0], 0)) for weight in sorted(singles)]

    # Full codes against the sum of their bits
    error = None
    for (coarse_code, fine_code), value in measured.items():
        if fine_code == 0 or (coarse_code == holders[0] and fine_code in singles):
            continue
        expected = fine_currents(current_at((coarse_code, 0)), bits)[fine_code]
        deviation = abs(100 * (value / expected - 1))
        error = deviation if error is None else max(error, deviation)
    if error is None:
        raise MeasError(f"{arguments.file}: no full fine code to check the sum of the bits on")
    if error > arguments.agree:
        raise MeasError(f"full codes differ from the sum of their bits by {error:.3g} %, "
                        f"more than {arguments.agree:g} %")

    figures = []
    for coarse_code in arguments.coarse:
        currents = fine_currents(current_at((coarse_code, 0)), bits)
        figures.append((f"gap_c{coarse_code}_pct", search_gap(currents, current_at((coarse_code + 1, 0)))))
    return figures + [("gap_pct", max(value for _, value in figures)), ("sum_err_pct", error)]


def parser():
    main = argparse.ArgumentParser(prog="python3 -m meas",
                                   description="Figures from ngspice wrdata files.")
    commands = main.add_subparsers(dest="command", required=True)

    ac = commands.add_parser("ac", help="f0, Q and peak gain of a bandpass (frequency hr hi)")
    ac.add_argument("file")
    ac.add_argument("--prefix", default="")
    ac.add_argument("--reject", type=float, default=0,
                    help="also print the rejection at this multiple of f0 (dB below the peak)")
    ac.set_defaults(run=run_ac)

    distortion = commands.add_parser("thd", help="THD of the last whole periods (time iout)")
    distortion.add_argument("file")
    distortion.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    distortion.add_argument("--periods", type=int, default=10)
    distortion.set_defaults(run=run_thd)

    wakeup = commands.add_parser("wake", help="READY delay and amplitude error (time pd ready iout)")
    wakeup.add_argument("file")
    wakeup.add_argument("--vdd", type=float, required=True)
    wakeup.add_argument("--freq", type=float, required=True, help="test tone in Hz")
    wakeup.set_defaults(run=run_wake)

    settle = commands.add_parser("settle", help="worst settling time after t0 (time and signals)")
    settle.add_argument("file")
    settle.add_argument("--t0", type=float, required=True, help="start time in s")
    settle.add_argument("--tol", type=float, default=0.05, help="relative band")
    settle.set_defaults(run=run_settle)

    stab = commands.add_parser("stab", help="least phase margin over loops (frequency tr ti)")
    stab.add_argument("files", nargs="+")
    stab.set_defaults(run=run_stab)
    step = commands.add_parser("step", help="f0 of two adjacent codes and the step between them "
                                            "(two files of frequency hr hi)")
    step.add_argument("low")
    step.add_argument("high")
    step.set_defaults(run=run_step)

    gap = commands.add_parser("gap", help="largest gap between the currents that a coarse-then-fine "
                                          "search reaches (coarse fine current)")
    gap.add_argument("file")
    gap.add_argument("--coarse", type=int, nargs="+", required=True,
                     help="coarse codes whose fine range is searched")
    gap.add_argument("--agree", type=float, default=0.1,
                     help="largest difference in percent allowed between a full code and the sum of its bits")
    gap.set_defaults(run=run_gap)
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        results = arguments.run(arguments)
    except MeasError as error:
        print(f"meas {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    return print_figures(f"meas {arguments.command}", results)


if __name__ == "__main__":
    sys.exit(main())
