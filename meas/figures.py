import sys

import numpy as np

from .data import MeasError, check_scale, time_axis

HARMONICS = range(2, 11)
SAMPLES_PER_PERIOD = 256
SETTLED_SHARE = 0.1


# AC RESPONSE

def bandpass(frequency, gain):
    """Return f0 (Hz), Q and the gain at f0 (dB) of a sampled bandpass response."""
    check_scale(frequency, "frequency", positive=True)
    magnitude = np.abs(gain)
    log_frequency = np.log10(frequency)

    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(frequency) - 1:
        raise MeasError("magnitude peak is at the end of the sweep, f0 is undefined")

    # Vertex of the parabola through the peak and its neighbours. It is fitted
    # to 1/|H|^2, which is nearly quadratic in log f for any Q, where dB is not.
    x = log_frequency[peak - 1:peak + 2]
    y = magnitude[peak - 1:peak + 2] ** -2.0
    curve, slope, offset = np.polyfit(x - x[1], y, 2)
    if curve <= 0:
        raise MeasError("magnitude peak is flat, f0 is undefined")
    shift = -slope / (2 * curve)
    log_f0 = x[1] + shift
    gain_db = -10 * np.log10(offset + slope * shift + curve * shift ** 2)

    # Edges where |H| = G/sqrt(2), with G the gain at f0. The distance
    # sqrt(G^2/|H|^2 - 1), signed by the side of f0, grows almost linearly in
    # log f through a bandpass peak and is -1 and +1 at the edges, so it is
    # interpolated rather than the magnitude.
    with np.errstate(divide="ignore"):
        distance = np.sqrt(np.maximum(10 ** (gain_db / 10) / magnitude ** 2 - 1, 0))
    distance *= np.sign(log_frequency - log_f0)
    lower = edge(-distance[:peak + 1][::-1], log_frequency[:peak + 1][::-1])
    upper = edge(distance[peak:], log_frequency[peak:])
    if lower is None or upper is None:
        raise MeasError("cannot place both -3 dB edges within the sweep (or the peak is "
                        "narrower than the frequency step), Q is undefined")
    f0 = 10 ** log_f0
    q = f0 / (10 ** upper - 10 ** lower)

    # A stable bandpass loses phase through f0, and a positive one is in phase at f0.
    phase = np.unwrap(np.angle(gain))
    if phase[peak + 1] > phase[peak - 1]:
        q = -q
    if np.cos(np.interp(log_f0, log_frequency, phase)) < 0:
        raise MeasError("gain at f0 is inverted (phase near 180 deg), gain_db is undefined")
    return f0, q, gain_db


def rejection(frequency, gain, f0, ratio=5.0):
    """Gain at f0 over the gain at ratio times f0, in dB, interpolated on log f."""
    check_scale(frequency, "frequency", positive=True)
    if f0 <= 0 or ratio <= 0:
        raise MeasError("f0 and the frequency ratio must be positive")
    log_frequency = np.log10(frequency)
    points = np.log10([f0, ratio * f0])
    if points.min() < log_frequency[0] or points.max() > log_frequency[-1]:
        raise MeasError(f"the sweep does not reach {ratio:g} f0, rejection is undefined")
    magnitude_db = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    at_f0, beyond = np.interp(points, log_frequency, magnitude_db)
    return at_f0 - beyond


def edge(distance, log_frequency):
    """First point, going away from the peak, where distance passes 1, interpolated on log f."""
    beyond = np.nonzero(distance > 1)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        return None
    index = beyond[0]
    fraction = (1 - distance[index - 1]) / (distance[index] - distance[index - 1])
    return log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1])


# HARMONIC DISTORTION

def last_periods(time, signal, frequency, periods, samples=SAMPLES_PER_PERIOD):
    """Resample the last whole periods uniformly, without the closing sample."""
    time, signal = time_axis(time, signal)
    if frequency <= 0:
        raise MeasError("frequency must be positive")
    start = time[-1] - periods / frequency
    if start < time[0] - 1e-9 / frequency:
        raise MeasError(f"record is shorter than {periods} periods of {frequency:g} Hz")
    grid = start + np.arange(periods * samples) / (samples * frequency)
    return np.interp(grid, time, signal)


def thd(time, signal, frequency, periods=10):
    if periods < 1 or int(periods) != periods:
        raise MeasError("periods must be a whole number of at least 1")
    periods = int(periods)
    samples = last_periods(time, signal, frequency, periods)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 1e-12 * max(np.max(np.abs(samples)), 1e-300):
        raise MeasError("no fundamental at the given frequency, THD is undefined")
    harmonics = np.sqrt(sum(spectrum[order * periods] ** 2 for order in HARMONICS))
    if harmonics == 0:
        raise MeasError("harmonics are exactly zero, THD in dB is undefined")
    return 20 * np.log10(harmonics / fundamental)


# WAKE-UP

def crossing(time, signal, level, rising, after=None):
    """Time of the first crossing of level in the given direction, or None."""
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in found:
        t = time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (
            signal[index + 1] - signal[index])
        if after is None or t > after:
            return t
    return None


def sine_amplitude(time, signal, frequency, start, samples=SAMPLES_PER_PERIOD):
    """Least-squares amplitude of a sine at frequency, with offset, over one period."""
    grid = start + np.arange(samples) / (samples * frequency)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones(samples), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return np.hypot(coefficients[1], coefficients[2])


def wake(time, pd, ready, iout, vdd, frequency):
    """Return the READY delay after PD falls (s) and the amplitude error at READY (%)."""
    time, pd, ready, iout = time_axis(time, pd, ready, iout)
    if vdd <= 0 or frequency <= 0:
        raise MeasError("vdd and frequency must be positive")
    release = crossing(time, pd, vdd / 2, rising=False)
    if release is None:
        raise MeasError("PD never falls through VDD/2")
    rise = crossing(time, ready, vdd / 2, rising=True, after=release)
    if rise is None:
        raise MeasError("READY never rises after PD falls")
    period = 1 / frequency
    if rise + period > time[-1]:
        raise MeasError("record ends less than one period after READY")

    at_ready = sine_amplitude(time, iout, frequency, rise)
    at_end = sine_amplitude(time, iout, frequency, time[-1] - period)
    if at_end <= 0:
        raise MeasError("final amplitude is zero, settling error is undefined")
    return rise - release, 100 * abs(at_ready - at_end) / at_end


# SETTLING

def settle_time(time, signal, start, tolerance):
    """Time after start at which signal enters, and stays within, tolerance of its last sample."""
    final = signal[-1]
    if final == 0:
        raise MeasError("final value is zero, a relative band is undefined")
    band = tolerance * abs(final)
    keep = time >= start
    t, error = time[keep], np.abs(signal[keep] - final)
    if len(t) < 2:
        raise MeasError("fewer than two samples after t0")
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    entry = t[last] + fraction * (t[last + 1] - t[last])

    # The last sample is always inside its own band, so a signal that only gets
    # there in the last tenth of the window is taken as still moving.
    if entry > t[-1] - SETTLED_SHARE * (t[-1] - start):
        raise MeasError("signal never settles within the record")
    return entry - start


def worst_settle(time, signals, start, tolerance=0.05):
    names = list(signals)
    time, *values = time_axis(time, *(signals[name] for name in names))
    signals = dict(zip(names, values))
    if tolerance <= 0:
        raise MeasError("tolerance must be positive")
    if not start < time[-1]:
        raise MeasError("t0 is not inside the record")
    if not signals:
        raise MeasError("no signal columns besides time")
    worst = None
    for name, signal in signals.items():
        try:
            delay = settle_time(time, signal, start, tolerance)
        except MeasError as error:
            raise MeasError(f"{name}: {error}") from None
        worst = delay if worst is None else max(worst, delay)
    return worst


# LOOP STABILITY

def phase_margin(frequency, loop, name="loop"):
    """Phase margin (deg) of a negative-feedback loop gain T, 180 when |T| < 1 everywhere."""
    check_scale(frequency, "frequency", positive=True)
    magnitude = np.abs(loop)

    # An integrating loop starts near -90 deg with a real part of either sign, so
    # the sign of the low-frequency gain is read from its phase, not its real part.
    start = np.degrees(np.angle(loop[0]))
    inverted = abs(start) > 135
    if inverted or magnitude[0] < 1:
        print(f"meas: {name}: low-frequency loop gain is {magnitude[0]:.4g} at {start:.0f} deg"
              f"{', negative' if inverted else ', below 1'}", file=sys.stderr)
        if np.all(magnitude < 1):
            return 180.0
        raise MeasError(f"{name}: low-frequency loop gain is {magnitude[0]:.4g} at {start:.0f} deg "
                        "but |T| reaches 1, phase margin is undefined")
    if np.all(magnitude < 1):
        return 180.0

    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0:
        raise MeasError(f"{name}: |T| never falls through 1 within the sweep")
    index = falling[0]
    # Both log |T| and the phase are taken as linear in log f between the two points.
    log_magnitude = np.log10(magnitude[index:index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return 180 + phase[index] + fraction * (phase[index + 1] - phase[index])


# FINE CODES

FINE_BITS = 7


def code_step(f0_low, f0_high):
    """f0 step from one code to the next, in percent of the lower code's f0."""
    if not (f0_low > 0 and f0_high > 0):
        raise MeasError("both f0 values must be positive")
    return 100 * (f0_high / f0_low - 1)


def fine_currents(base, bits):
    """Current of every fine code over one coarse code, from the current at fine code 0
    and the increment that each fine bit adds on its own."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) != FINE_BITS:
        raise MeasError(f"{len(bits)} fine bit increments, expected {FINE_BITS}")
    codes = np.arange(2 ** FINE_BITS)
    selected = (codes[:, None] >> np.arange(FINE_BITS)) & 1
    return base + selected @ bits


def search_gap(currents, next_base):
    """Largest relative step (%) between the sorted currents of one coarse code, up to the
    first one at or above next_base (the next coarse code at fine code 0), or up to
    next_base itself when none reaches it."""
    currents = np.sort(np.asarray(currents, dtype=float))
    if len(currents) == 0 or currents[0] <= 0 or next_base <= 0:
        raise MeasError("currents must be positive")
    above = np.nonzero(currents >= next_base)[0]
    if len(above):
        path = currents[:above[0] + 1]
    else:
        path = np.append(currents, next_base)
    if len(path) < 2:
        return 0.0
    return 100 * np.max(path[1:] / path[:-1] - 1)
