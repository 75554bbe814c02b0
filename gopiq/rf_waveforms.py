# ==============================================================================
# rf_waveforms.py  Bench file readers and whole-period tone fits
# ==============================================================================
import math
from pathlib import Path

import numpy as np


# ------------------------------------------------------------------------------
# Bench files
# ------------------------------------------------------------------------------

def read_settings(path, required=()):
    """Read a file of "name value" lines, as the decks echo them."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no settings file")
    settings = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: cannot parse {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {fields[0]} is not finite")
        settings[fields[0]] = value
    missing = [name for name in required if name not in settings]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return settings


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of columns keyed by the vector names of the header.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty waveform file")
    names = lines[0].split()
    if len(names) < 2 or len(set(names)) != len(names):
        raise ValueError(f"{path}: bad header {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: expected {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {line!r}") from None
    if len(rows) < 3:
        raise ValueError(f"{path}: too few rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    return columns


# ------------------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------------------

def tone_phasor(time, signal, frequency, start, stop=None, base_frequency=None):
    """Complex amplitude of a tone, from a Fourier integral over whole periods.

    The window starts at start and spans the largest whole number of periods
    of base_frequency (default: frequency) that fits before stop (default:
    the end of the record), so that every tone on that grid is orthogonal to
    the fitted one. The integral is taken with the trapezoid rule on the
    simulator's own time points.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and equal in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    base = frequency if base_frequency is None else base_frequency
    if base <= 0 or abs(frequency / base - round(frequency / base)) > 1e-9:
        raise ValueError("frequency must be a whole multiple of the base frequency")
    end = time[-1] if stop is None else stop
    if start < time[0] or end > time[-1] * (1 + 1e-12):
        raise ValueError("window lies outside the record")
    periods = math.floor((end - start) * base * (1 + 1e-9))
    if periods < 1:
        raise ValueError("window holds less than one whole period")
    stop = start + periods / base

    # window on the record, ends interpolated
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_signal = np.interp(window_time, time, signal)
    if window_time.size < 8 * periods * frequency / base:
        raise ValueError("record too coarse for the tone")

    kernel = window_signal * np.exp(-2j * math.pi * frequency * window_time)
    steps = np.diff(window_time)
    integral = np.sum(0.5 * (kernel[1:] + kernel[:-1]) * steps)
    return 2.0 * integral / (stop - start)


def tone_amplitude(time, signal, frequency, start, stop=None, base_frequency=None):
    """Peak amplitude of a tone over whole periods between start and stop."""
    return abs(tone_phasor(time, signal, frequency, start, stop, base_frequency))


def period_average(time, signal, period):
    """Running mean over one period, ending at each time point.

    The mean nulls the tone of that period and all its harmonics, and scales a
    tone of frequency f by sinc(f period). Points of the first period are
    dropped, so the result starts at time[0] + period.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and equal in length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if not period > 0:
        raise ValueError("period must be positive")
    if time[-1] - time[0] <= period:
        raise ValueError("record shorter than one period")

    # integral of the piecewise-linear record, read one period apart
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    kept = time >= time[0] + period
    ends = time[kept]
    return ends, (integral[kept] - np.interp(ends - period, time, integral)) / period


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def available_dbm(amplitude, resistance=50.0):
    """Available power in dBm of a sine whose available voltage has this peak."""
    if amplitude <= 0:
        raise ValueError("amplitude must be positive")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def emf_for_dbm(power_dbm, resistance=50.0):
    """Peak EMF of a source of this resistance with this available power."""
    return 2.0 * math.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))
