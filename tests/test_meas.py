import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from meas.data import MeasError, read_table  # noqa: E402
from figure_lines import run_figures  # noqa: E402
from meas.figures import bandpass, phase_margin, rejection, thd, wake, worst_settle  # noqa: E402


# HELPERS

def write_case(name, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    names = list(columns)
    values = np.column_stack([columns[key] for key in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{key:<15s}" for key in names) + "\n")
        for row in values:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")
    return path


def run_meas(*arguments):
    return run_figures([sys.executable, "-m", "meas", *map(str, arguments)], ROOT)


def simulator_grid(end, steps, edges=(), edge_span=5e-9, edge_step=0.2e-9, seed=3):
    """A coarse, jittered time axis refined around edges, as a simulator's own steps are."""
    generator = np.random.default_rng(seed)
    step = end / steps
    time = np.arange(steps + 1) * step
    time[1:-1] += generator.uniform(-0.4, 0.4, steps - 1) * step
    fine = [edge + np.arange(-edge_span, edge_span, edge_step) for edge in edges]
    time = np.unique(np.concatenate([time, *fine]))
    return time[(time >= 0) & (time <= end)]


def log_sweep(start=1e4, stop=1e8, per_decade=20):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def biquad(frequency, f0, q, gain=1.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return gain * (s * w0 / q) / (s ** 2 + s * w0 / q + w0 ** 2)


def two_pole_loop(frequency, dc_gain, first_pole, second_pole):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def two_pole_margin(dc_gain, first_pole, second_pole):
    low, high = first_pole, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole_loop(np.array([middle]), dc_gain, first_pole, second_pole)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - np.degrees(np.arctan(low / first_pole) + np.arctan(low / second_pole))


# AC

@pytest.mark.parametrize("f0, q, gain", [(1e6, 1.0, 1.0), (250e3, 0.7, 0.5), (3.3e6, 4.0, 2.0)])
def test_ac_recovers_biquad(f0, q, gain):
    frequency = log_sweep()
    measured_f0, measured_q, gain_db = bandpass(frequency, biquad(frequency, f0, q, gain))
    assert measured_f0 == pytest.approx(f0, rel=0.005)
    assert measured_q == pytest.approx(q, rel=0.005)
    assert gain_db == pytest.approx(20 * np.log10(gain), abs=0.05)


def test_ac_cli_prefix():
    frequency = log_sweep()
    response = biquad(frequency, 1e6, 1.2, 0.5)
    path = write_case("ac_bandpass.txt", {"frequency": frequency, "hr": response.real,
                                          "hi": response.imag})
    result, figures = run_meas("ac", path, "--prefix", "main_")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"main_f0_khz", "main_q", "main_gain_db"}
    assert figures["main_f0_khz"] == pytest.approx(1000, rel=0.005)
    assert figures["main_q"] == pytest.approx(1.2, rel=0.005)
    assert figures["main_gain_db"] == pytest.approx(-6.02, abs=0.05)


def test_ac_negated_q_reads_negative():
    frequency = log_sweep()
    assert bandpass(frequency, biquad(frequency, 1e6, -1.0))[1] == pytest.approx(-1.0, rel=0.005)


def test_ac_inverted_gain_fails():
    frequency = log_sweep()
    with pytest.raises(MeasError, match="inverted"):
        bandpass(frequency, biquad(frequency, 1e6, 1.0, -1.0))


def test_ac_peak_outside_sweep_fails():
    frequency = log_sweep(1e4, 1e5)
    with pytest.raises(MeasError, match="end of the sweep"):
        bandpass(frequency, biquad(frequency, 1e6, 1.0))


@pytest.mark.parametrize("q", [0.5, 1.0, 2.0])
def test_rejection_of_biquad(q):
    frequency = log_sweep()
    # |H(f0)| / |H(5 f0)| of a second-order bandpass
    expected = 20 * np.log10(np.hypot(24, 5 / q) / (5 / q))
    assert rejection(frequency, biquad(frequency, 1e6, q, 0.7), 1e6) == pytest.approx(expected, abs=0.05)


def test_rejection_cli_and_sweep_end():
    frequency = log_sweep(1e4, 4e6)
    response = biquad(frequency, 1e6, 1.0)
    with pytest.raises(MeasError, match="does not reach"):
        rejection(frequency, response, 1e6)
    frequency = log_sweep()
    response = biquad(frequency, 500e3, 1.0, 2.0)
    path = write_case("ac_rejection.txt", {"frequency": frequency, "hr": response.real,
                                           "hi": response.imag})
    result, figures = run_meas("ac", path, "--reject", 5)
    assert result.returncode == 0, result.stderr
    assert figures["rej5_db"] == pytest.approx(13.80, abs=0.05)
    assert figures["f0_khz"] == pytest.approx(500, rel=0.005)


# THD

def test_thd_non_uniform_grid():
    frequency = 1e6
    time = simulator_grid(15 / frequency, 15 * 128, seed=7)
    phase = 2 * np.pi * frequency * time
    harmonic = 0.01 / np.sqrt(2)
    signal = (3e-6 + 5e-6 * np.sin(phase + 0.3)
              + 5e-6 * harmonic * np.sin(2 * phase + 1.1)
              + 5e-6 * harmonic * np.cos(3 * phase - 0.4))
    assert thd(time, signal, frequency) == pytest.approx(-40.0, abs=0.2)

    path = write_case("thd_two_harmonics.txt", {"time": time, "iout": signal})
    result, figures = run_meas("thd", path, "--freq", frequency, "--periods", 8)
    assert result.returncode == 0, result.stderr
    assert figures == {"thd_db": pytest.approx(-40.0, abs=0.2)}


def test_thd_short_record_fails():
    time = np.linspace(0, 5e-6, 2001)
    with pytest.raises(MeasError, match="shorter"):
        thd(time, np.sin(2 * np.pi * 1e6 * time), 1e6, periods=10)


# WAKE

def wake_record(ready_at=14e-6, end=30e-6):
    frequency, vdd = 1e6, 1.8
    time = simulator_grid(end, int(end * frequency) * 48, edges=(2e-6, ready_at), seed=11)
    pd = vdd * np.clip((2e-6 + 1e-9 - time) / 1e-9, 0, 1)
    ready = vdd * np.clip((time - ready_at) / 1e-9 + 0.5, 0, 1)
    amplitude = np.where(time < ready_at + 1 / frequency, 0.97e-6, 1e-6)
    iout = 0.2e-6 + amplitude * np.sin(2 * np.pi * frequency * time + 0.7)
    return {"time": time, "pd": pd, "ready": ready, "iout": iout}, vdd, frequency


def test_wake_known_record():
    record, vdd, frequency = wake_record()
    delay, error = wake(record["time"], record["pd"], record["ready"], record["iout"],
                        vdd, frequency)
    assert delay == pytest.approx(12e-6, abs=2e-9)
    assert error == pytest.approx(3.0, abs=0.05)

    path = write_case("wake_known.txt", record)
    result, figures = run_meas("wake", path, "--vdd", vdd, "--freq", frequency)
    assert result.returncode == 0, result.stderr
    assert figures["ready_us"] == pytest.approx(12.0, abs=0.002)
    assert figures["settle_err_pct"] == pytest.approx(3.0, abs=0.05)


def test_wake_without_ready_fails():
    record, vdd, frequency = wake_record(ready_at=40e-6)
    with pytest.raises(MeasError, match="READY never rises"):
        wake(record["time"], record["pd"], record["ready"], record["iout"], vdd, frequency)


def test_wake_ready_too_late_fails():
    record, vdd, frequency = wake_record(ready_at=29.5e-6)
    with pytest.raises(MeasError, match="less than one period"):
        wake(record["time"], record["pd"], record["ready"], record["iout"], vdd, frequency)


# SETTLE

def exponential(time, start, tau, final):
    return final * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def exponential_settle(start, tau, final, end, tolerance):
    last = exponential(np.array([end]), start, tau, final)[0]
    return -tau * np.log(1 - last * (1 - tolerance) / final)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_settle_takes_worst(order):
    start, end = 1e-6, 40e-6
    time = np.linspace(0, end, 1001)
    signals = {"fast": exponential(time, start, 1e-6, 5e-6),
               "slow": exponential(time, start, 3e-6, 0.9)}
    expected = exponential_settle(start, 3e-6, 0.9, end, 0.05)
    columns = {name: signals[name] for name in order}
    assert worst_settle(time, columns, start) == pytest.approx(expected, abs=2e-9)

    path = write_case(f"settle_{order[0]}_first.txt", {"time": time, **columns})
    result, figures = run_meas("settle", path, "--t0", start)
    assert result.returncode == 0, result.stderr
    assert figures["t_bias_us"] == pytest.approx(expected * 1e6, abs=0.002)


def test_settle_tolerance_option():
    time = np.linspace(0, 40e-6, 1001)
    path = write_case("settle_tolerance.txt", {"time": time,
                                               "v(vcm)": exponential(time, 0, 2e-6, 0.95)})
    result, figures = run_meas("settle", path, "--t0", 0, "--tol", 0.01)
    assert result.returncode == 0, result.stderr
    assert figures["t_bias_us"] == pytest.approx(
        exponential_settle(0, 2e-6, 0.95, 40e-6, 0.01) * 1e6, abs=0.002)


def test_settle_failures():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasError, match="never settles"):
        worst_settle(time, {"ramp": 1 + time / 1e-6}, 0)
    decay = np.exp(-time / 1e-6)
    decay[-1] = 0
    with pytest.raises(MeasError, match="final value is zero"):
        worst_settle(time, {"decay": decay}, 0)


# STAB

@pytest.mark.parametrize("reverse", [False, True])
def test_stab_takes_least_margin(reverse):
    frequency = log_sweep(1, 1e9, 50)
    loops = [(1000, 1e3, 2e6), (300, 1e4, 1e6)]
    margins = [two_pole_margin(*loop) for loop in loops]
    assert abs(margins[0] - margins[1]) > 10

    paths = []
    for index, loop in enumerate(loops):
        gain = two_pole_loop(frequency, *loop)
        assert phase_margin(frequency, gain) == pytest.approx(margins[index], abs=0.3)
        paths.append(write_case(f"stab_loop{index}.txt", {"frequency": frequency,
                                                          "tr": gain.real, "ti": gain.imag}))
    if reverse:
        paths.reverse()
    result, figures = run_meas("stab", *paths)
    assert result.returncode == 0, result.stderr
    assert figures == {"pm_deg": pytest.approx(min(margins), abs=0.3)}


def test_stab_integrating_loop():
    # An integrator with a second pole has a negative real part at every frequency.
    frequency = log_sweep(1e3, 1e9, 50)
    s = 2j * np.pi * frequency
    unity, second = 20e6, 40e6
    loop = 2 * np.pi * unity / s / (1 + s / (2 * np.pi * second))
    assert loop[0].real < 0
    low, high = 1e6, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        value = 2 * np.pi * unity / (2j * np.pi * middle) / (1 + 1j * middle / second)
        low, high = (middle, high) if abs(value) > 1 else (low, middle)
    expected = 90 - np.degrees(np.arctan(low / second))
    assert phase_margin(frequency, loop) == pytest.approx(expected, abs=0.3)


def test_stab_weak_and_inverted_loops(capsys):
    frequency = log_sweep(1, 1e9, 50)
    assert phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e3, 1e6)) == 180
    assert "below 1" in capsys.readouterr().err
    assert phase_margin(frequency, two_pole_loop(frequency, -0.5, 1e3, 1e6)) == 180
    assert "negative" in capsys.readouterr().err
    with pytest.raises(MeasError, match="undefined"):
        phase_margin(frequency, two_pole_loop(frequency, -100, 1e3, 1e6))


# BAD INPUT

def test_read_table_rejects_bad_files():
    with pytest.raises(MeasError, match="no such file"):
        read_table(CASES / "absent.txt")
    garbled = CASES / "garbled.txt"
    garbled.write_text(" time iout\n 0.0 1.0\n 1e-9 abc\n")
    with pytest.raises(MeasError, match="not a number"):
        read_table(garbled)
    empty = CASES / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasError, match="empty"):
        read_table(empty)
    nan = CASES / "nan.txt"
    nan.write_text(" time iout\n 0.0 1.0\n 1e-9 nan\n")
    with pytest.raises(MeasError, match="not finite"):
        read_table(nan)


BAD_INPUTS = {
    "missing": (None, ["ac"], "no such file"),
    "empty": ("", ["ac"], "empty"),
    "short_row": (" frequency hr hi\n 1e4 1.0\n", ["ac"], "fields"),
    "garbled": (" frequency hr hi\n 1e4 1.0 zz\n", ["ac"], "not a number"),
    "no_column": (" frequency hr\n 1e4 1.0\n 1e5 1.0\n 1e6 1.0\n", ["ac"], "no column 'hi'"),
    "nan": (" time iout\n 0 1\n 1e-6 nan\n 2e-6 1\n", ["thd", "--freq", "1e6"], "not finite"),
    "no_iout": (" time pd ready\n 0 1 0\n 1e-6 0 0\n 2e-6 0 1\n",
                ["wake", "--vdd", "1.8", "--freq", "1e6"], "no column 'iout'"),
    "no_crossing": (" frequency tr ti\n 1 2 0\n 10 2 0\n 100 2 0\n", ["stab"], "never falls"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_cli_reports_bad_input(case):
    content, arguments, message = BAD_INPUTS[case]
    path = CASES / f"bad_{case}.txt"
    if content is None:
        path = CASES / "absent.txt"
    else:
        CASES.mkdir(exist_ok=True)
        path.write_text(content)
    result, _ = run_meas(arguments[0], path, *arguments[1:])
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
