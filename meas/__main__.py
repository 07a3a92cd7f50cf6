import argparse
import sys

from .data import MeasError, column, print_figures, read_table
from .figures import bandpass, phase_margin, rejection, thd, wake, worst_settle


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
