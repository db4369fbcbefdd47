"""The sequencer's band search, run on measured tuning curves."""

import math
from dataclasses import dataclass

import numpy as np

BANDS = 16
MULTIPLIER = 32
DIVIDER = 64
WINDOW_REFERENCE_CYCLES = 512
TARGET_COUNT = WINDOW_REFERENCE_CYCLES * MULTIPLIER // DIVIDER
# the mid preset at 1.8 V; the ladder puts it 5% lower at ss and 5% higher at ff
SEARCH_VTUNE = 0.75
REFERENCES_HZ = (121.875e6, 125e6, 128.125e6)
REFERENCE_NAMES = ("low", "mid", "high")
# the whole reference range in 25 kHz steps
SWEEP_HZ = tuple(np.linspace(121.875e6, 128.125e6, 251))

# usable part of the tuning window, and the least oscillator gain there
USABLE_LOW_V = 0.4
USABLE_HIGH_V = 1.3
LEAST_GAIN_HZ_PER_V = 170e6


class SearchError(ValueError):
    """Curves that the search cannot run on."""


def check_curve(vtune, freq):
    """Levels and frequencies as arrays, levels rising, at least three of them."""
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.ndim != 1 or vtune.shape != freq.shape:
        raise SearchError(f"levels and frequencies differ in shape: {vtune.shape}, {freq.shape}")
    if vtune.size < 3:
        raise SearchError(f"{vtune.size} levels, a curve needs at least 3")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
        raise SearchError("a level or frequency that is not finite")
    if np.any(np.diff(vtune) <= 0):
        raise SearchError("levels do not rise")
    return vtune, freq


def level_slopes(vtune, freq):
    """Slope at each level: the parabola through it and its two neighbours, or at
    either end level the straight line to its neighbour.

    The curves bend hard between their flat ends and the middle, so a parabola
    carried out to an end level can give the slope the wrong sign there.
    """
    v, f = check_curve(vtune, freq)
    slopes = np.empty_like(f)
    slopes[0] = (f[1] - f[0]) / (v[1] - v[0])
    slopes[-1] = (f[-1] - f[-2]) / (v[-1] - v[-2])
    for i in range(1, v.size - 1):
        x0, x1, x2 = v[i - 1], v[i], v[i + 1]
        f0, f1, f2 = f[i - 1], f[i], f[i + 1]
        slopes[i] = (f0 * (x1 - x2) / ((x0 - x1) * (x0 - x2))
                     + f1 * (2 * x1 - x0 - x2) / ((x1 - x0) * (x1 - x2))
                     + f2 * (x1 - x0) / ((x2 - x0) * (x2 - x1)))
    return slopes


class Curve:
    """A measured tuning curve: a cubic Hermite through the levels with their slopes."""

    def __init__(self, vtune, freq):
        self.vtune, self.freq = check_curve(vtune, freq)
        self.slopes = level_slopes(self.vtune, self.freq)

    def at(self, level):
        """Frequency and slope at level."""
        v, f, slopes = self.vtune, self.freq, self.slopes
        if not v[0] <= level <= v[-1]:
            raise SearchError(f"{level} V lies outside the curve, {v[0]} to {v[-1]} V")
        i = min(int(np.searchsorted(v, level, side="right")) - 1, v.size - 2)
        width = v[i + 1] - v[i]
        s = (level - v[i]) / width
        h00, h10, h01, h11 = 2 * s**3 - 3 * s**2 + 1, s**3 - 2 * s**2 + s, -2 * s**3 + 3 * s**2, s**3 - s**2
        value = h00 * f[i] + h10 * width * slopes[i] + h01 * f[i + 1] + h11 * width * slopes[i + 1]
        d00, d10, d01, d11 = 6 * s**2 - 6 * s, 3 * s**2 - 4 * s + 1, -6 * s**2 + 6 * s, 3 * s**2 - 2 * s
        slope = (d00 * f[i] + d01 * f[i + 1]) / width + d10 * slopes[i] + d11 * slopes[i + 1]
        return float(value), float(slope)

    def reach(self, target):
        """Level at which the curve meets target, and the slope there; None beyond the curve."""
        v = self.vtune
        above = self.freq - target
        for i in range(v.size):
            if above[i] == 0:
                return float(v[i]), self.at(v[i])[1]
            if i + 1 < v.size and above[i] * above[i + 1] < 0:
                low, high = v[i], v[i + 1]
                sign_low = math.copysign(1, above[i])
                for _ in range(50):
                    middle = 0.5 * (low + high)
                    if math.copysign(1, self.at(middle)[0] - target) == sign_low:
                        low = middle
                    else:
                        high = middle
                level = 0.5 * (low + high)
                return level, self.at(level)[1]
        return None, None


def curve_at(vtune, freq, level):
    """Frequency and slope at level, a cubic Hermite between the measured levels."""
    return Curve(vtune, freq).at(level)


def reach(vtune, freq, target):
    """Level at which the curve meets target, and the slope there; None beyond the curve."""
    return Curve(vtune, freq).reach(target)


def window_count(freq, reference, extra_edge=False):
    """div64 cycles counted in a window of 512 reference cycles.

    The window catches one edge more or fewer depending on where the div64
    edges fall against it, so extra_edge gives the count that rounds up.
    """
    exact = WINDOW_REFERENCE_CYCLES * freq / (DIVIDER * reference)
    return math.ceil(exact) if extra_edge else math.floor(exact)


def search(freq_at_search, reference, extra_edge=False):
    """Band that the binary search settles on, from each band's frequency at the search level.

    A higher code gives a lower frequency, so a trial keeps its bit while the
    count is at or above the target, which leaves the lowest band still at or
    above 32 times the reference.
    """
    if len(freq_at_search) != BANDS:
        raise SearchError(f"{len(freq_at_search)} bands, the search needs {BANDS}")
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if window_count(freq_at_search[trial], reference, extra_edge) >= TARGET_COUNT:
            code = trial
    return code


def out_of_reach(freq_at_search, band, reference, extra_edge=False):
    """True where the search ends at an end band with its count still on the wrong side,
    which the sequencer reports as a reference out of reach."""
    count = window_count(freq_at_search[band], reference, extra_edge)
    return (band == BANDS - 1 and count > TARGET_COUNT) or (band == 0 and count < TARGET_COUNT)


@dataclass(frozen=True)
class Lock:
    reference: float
    extra_edge: bool
    band: int
    vtune: float | None
    slope: float | None
    out_of_reach: bool = False

    @property
    def usable(self):
        return (not self.out_of_reach and self.vtune is not None
                and USABLE_LOW_V <= self.vtune <= USABLE_HIGH_V
                and abs(self.slope) >= LEAST_GAIN_HZ_PER_V)

    @property
    def margin(self):
        """Distance to the nearer end of the usable window, negative outside it."""
        if self.vtune is None:
            return -math.inf
        return min(self.vtune - USABLE_LOW_V, USABLE_HIGH_V - self.vtune)


def lock_points(curves, references=REFERENCES_HZ):
    """Band, lock level and slope for each reference and both count outcomes.

    curves maps each band to its (levels, frequencies).
    """
    missing = [band for band in range(BANDS) if band not in curves]
    if missing:
        raise SearchError(f"no curve for band {missing[0]}")
    fitted = {band: Curve(*curves[band]) for band in range(BANDS)}
    at_search = [fitted[band].at(SEARCH_VTUNE)[0] for band in range(BANDS)]
    locks = []
    for reference in references:
        for extra_edge in (False, True):
            band = search(at_search, reference, extra_edge)
            vtune, slope = fitted[band].reach(MULTIPLIER * reference)
            failed = out_of_reach(at_search, band, reference, extra_edge)
            locks.append(Lock(reference, extra_edge, band, vtune, slope, failed))
    return locks


def window_figures(locks, names=REFERENCE_NAMES):
    """Figures of the tuning window over every lock point."""
    if not locks:
        raise SearchError("no lock points")
    figures = {}
    references = sorted({lock.reference for lock in locks})
    if len(references) != len(names):
        raise SearchError(f"{len(references)} references for {len(names)} names")
    for name, reference in zip(names, references):
        lock = next(k for k in locks if k.reference == reference and not k.extra_edge)
        figures[f"search_band_ref_{name}"] = lock.band
        if lock.vtune is not None:
            figures[f"lock_vtune_ref_{name}_v"] = lock.vtune
            figures[f"lock_slope_ref_{name}_mhz_per_v"] = lock.slope / 1e6
    reached = [lock for lock in locks if lock.vtune is not None]
    figures["lock_unreached"] = len(locks) - len(reached)
    figures["search_out_of_reach"] = sum(lock.out_of_reach for lock in locks)
    if reached:
        figures["lock_vtune_min_v"] = min(lock.vtune for lock in reached)
        figures["lock_vtune_max_v"] = max(lock.vtune for lock in reached)
        figures["lock_vtune_worst_v"] = min(reached, key=lambda lock: lock.margin).vtune
        figures["lock_slope_least_mhz_per_v"] = min(abs(lock.slope) for lock in reached) / 1e6
    figures["window_ok"] = int(all(lock.usable for lock in locks))
    return figures


def sweep_figures(locks):
    """Figures of the tuning window over lock points of many references."""
    if not locks:
        raise SearchError("no lock points")
    reached = [lock for lock in locks if lock.vtune is not None]
    figures = {"window_sweep_unusable_pct": 100.0 * sum(not lock.usable for lock in locks) / len(locks)}
    if reached:
        figures["window_sweep_vtune_max_v"] = max(lock.vtune for lock in reached)
        figures["window_sweep_slope_least_mhz_per_v"] = min(abs(lock.slope) for lock in reached) / 1e6
    return figures
