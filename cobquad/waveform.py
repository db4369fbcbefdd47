"""Figures from simulated waveforms: crossings, phase, periods, charge, power and tones.

Every function raises WaveformError on input it cannot measure. None of them
returns a zero or a pass in place of a figure.
"""

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")
KINDS = ("max", "min")


class WaveformError(ValueError):
    """A waveform or table that cannot be measured."""


def _vector(values, name, minimum=2):
    """Check a 1-D finite vector with at least `minimum` points."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise WaveformError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise WaveformError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise WaveformError(f"{name} holds NaN or infinite values")
    return array


def require_increasing(values, name, minimum=2):
    """Return values as a strictly increasing finite array, or raise."""
    array = _vector(values, name, minimum)
    if np.any(np.diff(array) <= 0.0):
        index = int(np.argmax(np.diff(array) <= 0.0))
        raise WaveformError(
            f"{name} does not increase at index {index + 1} "
            f"({array[index]:.6g} then {array[index + 1]:.6g})"
        )
    return array


def require_number(value, name):
    """Return value as a finite float, or raise."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise WaveformError(f"{name} is not finite: {number}")
    return number


def require_whole(value, name, minimum=1):
    """Return value as an int of at least minimum, or raise."""
    number = require_number(value, name)
    if isinstance(value, bool) or not number.is_integer() or number < minimum:
        raise WaveformError(f"{name} must be a whole number of at least {minimum}, got {value!r}")
    return int(number)


def _signal(t, v, v_name="v"):
    """Check a time vector and a signal sampled on it."""
    t = require_increasing(t, "time")
    v = _vector(v, v_name)
    if v.size != t.size:
        raise WaveformError(f"{v_name} has {v.size} points and time has {t.size}")
    return t, v


def _window(t, t_start, t_stop):
    """Check a window [t_start, t_stop] that lies inside the simulated time."""
    t_start = require_number(t_start, "t_start")
    t_stop = require_number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise WaveformError(f"empty window: t_start {t_start:.6g} s, t_stop {t_stop:.6g} s")
    # allow for the last digit that wrdata prints
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise WaveformError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the simulated "
            f"{t[0]:.6g} to {t[-1]:.6g} s"
        )
    return max(t_start, t[0]), min(t_stop, t[-1])


def _integral(t, y, t_start, t_stop):
    """Trapezoid integral of y over [t_start, t_stop], ends interpolated."""
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(grid, t, y)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The file holds one header line of vector names, 'time' first, then one
    row of numbers per time point. Names match case-insensitively, so
    'V(XDUT.OUT)' finds ngspice's 'v(xdut.out)'. Returns a dict with 'time'
    and each requested name as given, all as float arrays.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not path.exists():
        raise WaveformError(f"{path}: no such file")
    if not path.is_file():
        raise WaveformError(f"{path}: not a regular file")
    with path.open() as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    header = [field.lower() for field in lines[0].split()]
    if not header or header[0] != "time":
        raise WaveformError(
            f"{path}: header does not start with 'time' "
            "(write it with wr_singlescale and wr_vecnames)"
        )
    columns = {"time": 0}
    for name in names:
        key = "".join(name.split()).lower()
        found = [index for index, field in enumerate(header) if field == key]
        if not found:
            raise WaveformError(f"{path}: no column {name!r}; has {', '.join(header)}")
        if len(found) > 1:
            raise WaveformError(f"{path}: column {name!r} appears {len(found)} times")
        columns[name] = found[0]

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, needs at least 2")
    table = np.array(rows)

    result = {}
    for name, index in columns.items():
        column = table[:, index]
        if not np.all(np.isfinite(column)):
            row = int(np.argmax(~np.isfinite(column))) + 2
            raise WaveformError(f"{path}:{row}: {name} is NaN or infinite")
        result[name] = column
    require_increasing(result["time"], f"{path}: time")
    return result


def crossings(t, v, level, edge):
    """Times where v crosses level on the given edge, 'rise' or 'fall'.

    A sample at or above level counts as high. Each crossing is placed by
    linear interpolation between the two samples around it. Returns an
    array, empty when v never crosses.
    """
    if edge not in EDGES:
        raise WaveformError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _signal(t, v)
    level = require_number(level, "level")
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_at(sample_times, rise_times):
    """Phase in degrees, in [0, 360), of a clock at each sample time.

    The clock's phase is 0 at each of its rising crossings and grows
    linearly to 360 at the next, so a sample a quarter period after a
    rising crossing reads 90. A sample before the first or after the last
    crossing raises.
    """
    rise = require_increasing(rise_times, "rise_times")
    scalar = np.ndim(sample_times) == 0
    samples = _vector(np.atleast_1d(sample_times), "sample_times", minimum=1)
    outside = (samples < rise[0]) | (samples > rise[-1])
    if np.any(outside):
        first = samples[outside][0]
        raise WaveformError(
            f"sample at {first:.6g} s lies outside the crossings "
            f"{rise[0]:.6g} to {rise[-1]:.6g} s"
        )
    # a sample on the last crossing uses the cycle before it
    index = np.minimum(np.searchsorted(rise, samples, side="right") - 1, rise.size - 2)
    fraction = (samples - rise[index]) / (rise[index + 1] - rise[index])
    phase = np.mod(360.0 * fraction, 360.0)
    return float(phase[0]) if scalar else phase


def wrap_degrees(x):
    """Wrap angles in degrees into (-180, 180]."""
    scalar = np.ndim(x) == 0
    angles = _vector(np.atleast_1d(x), "angles", minimum=1)
    wrapped = 180.0 - np.mod(180.0 - angles, 360.0)
    # rounding in mod can land just above 180 on -180
    wrapped[wrapped <= -180.0] += 360.0
    return float(wrapped[0]) if scalar else wrapped


def mean_periods(rise_times, window_edges):
    """Mean clock period over the whole cycles inside each window.

    Window k is [window_edges[k], window_edges[k + 1]). Its period is the
    time from the first to the last rising crossing inside it divided by
    their count minus one. A window with fewer than two crossings raises.
    """
    rise = require_increasing(rise_times, "rise_times")
    edges = require_increasing(window_edges, "window_edges")
    first = np.searchsorted(rise, edges[:-1], side="left")
    last = np.searchsorted(rise, edges[1:], side="left") - 1
    count = last - first + 1
    if np.any(count < 2):
        k = int(np.argmax(count < 2))
        raise WaveformError(
            f"window {k} ({edges[k]:.6g} to {edges[k + 1]:.6g} s) holds "
            f"{max(int(count[k]), 0)} crossings, needs at least 2"
        )
    return (rise[last] - rise[first]) / (count - 1)


def count_pulses(t, v, level, t_start, t_stop):
    """Number of rising crossings of level in [t_start, t_stop)."""
    t, v = _signal(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    rise = crossings(t, v, level, "rise")
    return int(np.count_nonzero((rise >= t_start) & (rise < t_stop)))


def charge(t, i, t_start, t_stop):
    """Trapezoid integral of the current i over [t_start, t_stop], in coulombs."""
    t, i = _signal(t, i, "current")
    t_start, t_stop = _window(t, t_start, t_stop)
    return _integral(t, i, t_start, t_stop)


def average_power(t, i, vdd, t_start, t_stop):
    """Mean of vdd times i over [t_start, t_stop], in watts.

    i is the current drawn from the supply, positive when the circuit takes
    current. An ngspice source 'Vdd vdd 0' reports i(vdd) negative when it
    supplies, so pass -i(vdd). vdd is a number or a waveform on t.
    """
    t, i = _signal(t, i, "current")
    t_start, t_stop = _window(t, t_start, t_stop)
    if np.ndim(vdd) == 0:
        supply = require_number(vdd, "vdd")
        if supply <= 0.0:
            raise WaveformError(f"vdd must be positive, got {supply}")
    else:
        _, supply = _signal(t, vdd, "vdd")
    return _integral(t, supply * i, t_start, t_stop) / (t_stop - t_start)


def tone_amplitude(t, v, frequency, t_start, cycles):
    """Peak amplitude of the component of v at frequency.

    v is resampled uniformly over a whole number of cycles from t_start and
    summed against one Fourier bin, so an offset and the other harmonics
    of frequency drop out.
    """
    t, v = _signal(t, v)
    frequency = require_number(frequency, "frequency")
    if frequency <= 0.0:
        raise WaveformError(f"frequency must be positive, got {frequency}")
    cycles = require_whole(cycles, "cycles")
    t_start, t_stop = _window(t, t_start, t_start + cycles / frequency)

    # uniform grid, end point left out
    raw = np.count_nonzero((t >= t_start) & (t <= t_stop))
    points = max(64 * cycles, 2 * raw)
    grid = t_start + (t_stop - t_start) * np.arange(points) / points
    values = np.interp(grid, t, v)
    bin_sum = np.sum(values * np.exp(-2j * np.pi * frequency * (grid - t_start)))
    return float(2.0 * np.abs(bin_sum) / points)


def fm_spur_dbc(kvco_hz_per_v, ripple_amplitude_v, frequency):
    """Sideband of narrowband FM, 20 log10(|Kvco| A / (2 f)), in dBc.

    Holds for a small modulation index |Kvco| A / f. A ripple or gain of
    zero raises, since it would read as a spur of minus infinity.
    """
    kvco = require_number(kvco_hz_per_v, "kvco_hz_per_v")
    amplitude = require_number(ripple_amplitude_v, "ripple_amplitude_v")
    frequency = require_number(frequency, "frequency")
    if frequency <= 0.0:
        raise WaveformError(f"frequency must be positive, got {frequency}")
    if amplitude <= 0.0:
        raise WaveformError(f"ripple amplitude must be positive, got {amplitude}")
    if kvco == 0.0:
        raise WaveformError("oscillator gain is zero")
    return 20.0 * math.log10(abs(kvco) * amplitude / (2.0 * frequency))


def worst(values, kind):
    """Largest ('max') or smallest ('min') of the values."""
    if kind not in KINDS:
        raise WaveformError(f"kind must be 'max' or 'min', got {kind!r}")
    try:
        items = list(values)
    except TypeError:
        raise WaveformError(f"values must be a sequence, got {values!r}") from None
    array = _vector(items, "values", minimum=1)
    return float(array.max() if kind == "max" else array.min())


def edge_spur(edge_times, reference_hz):
    """Reference spur of a clock from its rising crossings.

    The crossings are fitted by a mean period and a slow quadratic drift.
    The residual time error's component at reference_hz, of peak amplitude
    A, is a phase modulation of index 2 pi f A at the clock's frequency f,
    whose sideband is 20 log10(pi f A) dBc. Also returns the peak-to-peak
    of the residual averaged cycle by cycle over the reference period.
    Takes the crossings over a whole number of reference periods, at least
    two, from the first.
    """
    edges = require_increasing(edge_times, "edge_times", minimum=16)
    reference_hz = require_number(reference_hz, "reference_hz")
    if reference_hz <= 0.0:
        raise WaveformError(f"reference_hz must be positive, got {reference_hz}")
    periods = int(np.floor((edges[-1] - edges[0]) * reference_hz + 1e-6))
    if periods < 2:
        raise WaveformError(
            f"crossings span {(edges[-1] - edges[0]) * reference_hz:.2f} reference periods, need 2"
        )
    mean_period = (edges[-1] - edges[0]) / (edges.size - 1)
    ratio = int(round(1.0 / (mean_period * reference_hz)))
    if ratio < 8:
        raise WaveformError(f"{ratio} crossings a reference period, need at least 8")
    count = periods * ratio
    edges = edges[:count]

    # residual after the mean period and a slow drift
    index = np.arange(count, dtype=float)
    fit = np.polyval(np.polyfit(index, edges, 2), index)
    residual = edges - fit

    # one Fourier bin at the reference frequency
    frequency = 1.0 / mean_period
    component = 2.0 * np.abs(np.mean(residual * np.exp(-2j * np.pi * index / ratio)))
    # below an attosecond the pattern is rounding, and the spur would read minus infinity
    if component < 1e-18:
        raise WaveformError("no time error at the reference frequency")
    spur = 20.0 * math.log10(math.pi * frequency * component)

    pattern = residual.reshape(periods, ratio).mean(axis=0)
    return spur, float(pattern.max() - pattern.min())
