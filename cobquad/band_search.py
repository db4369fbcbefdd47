"""The sequencer's band search, run on tuning curves.

One rule for every bench that judges the search: the vco bench's window check
runs it on the curves it measured, and the logic bench's expectations run it
on the recorded curves that its loop model carries. It follows
rtl/sequencer.sv step for step. A binary search from band 8 at the mid
preset, each trial counting div64 cycles over 512 reference cycles and keeping
its bit when the count reaches 256. When it ends on band 15 still counting
over 256, band 15 is counted again at the high preset and must count 256 or
less there; when it ends on band 0, band 0 is counted at the mid preset and
must reach 256. Either miss is the logic's ref_fail. Then the chosen band is
counted over 4096 reference cycles at the mid and the high preset, and the gain
code comes from the two counts. The presets are the
ladder's taps of the supply.

A window catches one div64 edge more or fewer depending on where the edges
fall against it, so each count reads as the integer below or above its exact
value; the search is run on every such reading and gives each distinct
outcome.
"""

import math
from dataclasses import dataclass

import numpy as np

from cobquad.loop_parameters import GAIN_WINDOW, gain_code_for, preset_levels

BANDS = 16
MULTIPLIER = 32
DIVIDER = 64
WINDOW_REFERENCE_CYCLES = 512
TARGET_COUNT = WINDOW_REFERENCE_CYCLES * MULTIPLIER // DIVIDER
# the search starts from band 8 and tries bits from the top
SEARCH_BITS = (8, 4, 2, 1)
REFERENCES_HZ = (121.875e6, 125e6, 128.125e6)
REFERENCE_NAMES = ("low", "mid", "high")
# the whole reference range in 25 kHz steps
SWEEP_HZ = tuple(np.linspace(121.875e6, 128.125e6, 251))
# a supply outside this is a garbled corner, not a ladder to tap
SUPPLY_RANGE_V = (1.0, 2.5)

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
    if np.any(freq <= 0):
        raise SearchError("a frequency that is not positive")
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


def exact_count(freq, reference, window=WINDOW_REFERENCE_CYCLES):
    """div64 cycles of an oscillator at freq over `window` reference cycles, unrounded."""
    if not (math.isfinite(freq) and freq > 0):
        raise SearchError(f"frequency {freq!r} is not a positive number")
    if not (math.isfinite(reference) and reference > 0):
        raise SearchError(f"reference {reference!r} is not a positive number")
    return window * freq / (DIVIDER * reference)


def readings(exact):
    """The counts a window may read: the integer below and the one above, one when exact."""
    low, high = math.floor(exact), math.ceil(exact)
    return (low,) if low == high else (low, high)


def window_count(freq, reference, extra_edge=False):
    """div64 cycles counted in a window of 512 reference cycles; extra_edge gives the
    reading that rounds up."""
    counts = readings(exact_count(freq, reference))
    return counts[-1] if extra_edge else counts[0]


def check_presets(presets):
    """The ladder's low, mid and high levels as numbers, rising."""
    try:
        levels = tuple(float(level) for level in presets)
    except (TypeError, ValueError):
        raise SearchError(f"presets {presets!r} are not three levels") from None
    if len(levels) != 3 or not all(math.isfinite(level) for level in levels) \
            or not 0 < levels[0] < levels[1] < levels[2]:
        raise SearchError(f"presets {presets!r} are not three rising levels")
    return levels


def supply_presets(vdd):
    """The ladder's low, mid and high presets at the run's supply."""
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise SearchError(f"supply {vdd!r} is not a number") from None
    if not (math.isfinite(vdd) and SUPPLY_RANGE_V[0] <= vdd <= SUPPLY_RANGE_V[1]):
        raise SearchError(f"supply {vdd!r} V lies outside {SUPPLY_RANGE_V[0]} to {SUPPLY_RANGE_V[1]} V")
    return preset_levels(vdd)


@dataclass(frozen=True)
class Outcome:
    """Where one reading of the search's counts leaves the logic.

    band is the band in use, or on ref_fail the outer band that missed. counts
    holds each window in order as (band, level, reference cycles, count read).
    nominal marks the outcome of every count read as the integer below.
    """

    band: int
    gain: int | None
    ref_fail: bool
    counts: tuple
    nominal: bool = False


def _sequence(read, presets):
    """The sequencer's step 2 with one reading of each count: (band, gain, ref_fail).

    read(band, level, window) gives a window's count.
    """
    _, mid, high = presets
    code = 0
    count = None
    for bit in SEARCH_BITS:
        trial = code | bit
        count = read(trial, mid, WINDOW_REFERENCE_CYCLES)
        if count >= TARGET_COUNT:
            code = trial
    # the last count is the last trial's: band 15's own when the search ends there
    if code == BANDS - 1 and count > TARGET_COUNT:
        # slowest band still fast at the mid preset: counted again at the high one
        if read(code, high, WINDOW_REFERENCE_CYCLES) > TARGET_COUNT:
            return code, None, True
    elif code == 0:
        # no trial kept its bit: band 0 itself is counted at the mid preset
        if read(code, mid, WINDOW_REFERENCE_CYCLES) < TARGET_COUNT:
            return code, None, True
    at_mid = read(code, mid, GAIN_WINDOW)
    at_high = read(code, high, GAIN_WINDOW)
    return code, gain_code_for(at_mid, at_high), False


def outcomes(frequency, reference, presets):
    """Every distinct outcome of the sequencer's search over every reading of its counts.

    frequency(band, level) gives a band's settled frequency at a tuning level;
    presets are the ladder's low, mid and high levels. The first outcome is the
    nominal one.
    """
    presets = check_presets(presets)
    cache = {}

    def count(band, level, window):
        key = (band, level)
        if key not in cache:
            cache[key] = float(frequency(band, level))
        try:
            return exact_count(cache[key], reference, window)
        except SearchError as error:
            raise SearchError(f"band {band} at {level:.4g} V: {error}") from None

    found = {}
    pending = [()]
    first = True
    while pending:
        forced = pending.pop()
        taken, trace = [], []

        def read(band, level, window):
            options = readings(count(band, level, window))
            index = len(taken)
            if index < len(forced):
                value = forced[index]
            else:
                value = options[0]
                if len(options) > 1:
                    # the same counts so far, this one read as the integer above
                    pending.append(tuple(taken) + (options[1],))
            taken.append(value)
            trace.append((band, level, window, value))
            return value

        band, gain, failed = _sequence(read, presets)
        key = (band, gain, failed)
        if key not in found:
            found[key] = Outcome(band, gain, failed, tuple(trace), nominal=first)
        first = False
    return list(found.values())


def gain_codes(frequency, band, reference, presets, slack=0):
    """Gain codes that a band's two long counts may give: each read as the integer below
    or above, or as any whole count within `slack` counts of its exact value whose
    difference also lies within `slack` of the exact difference."""
    _, mid, high = check_presets(presets)
    exact_mid = exact_count(frequency(band, mid), reference, GAIN_WINDOW)
    exact_high = exact_count(frequency(band, high), reference, GAIN_WINDOW)
    exact = exact_mid - exact_high

    def near(value):
        return set(range(math.ceil(value - slack), math.floor(value + slack) + 1))

    pairs = {(a, b) for a in readings(exact_mid) for b in readings(exact_high)}
    pairs |= {(a, b) for a in near(exact_mid) for b in near(exact_high)
              if abs(a - b - exact) <= slack}
    return {gain_code_for(a, b) for a, b in pairs}


@dataclass(frozen=True)
class Lock:
    """A lock point that the search may leave: the band in use, the level at which its
    curve meets 32 times the reference and the slope there, and whether the search
    ended in the logic's ref_fail instead. nominal marks the outcome of every count
    read as the integer below; gains are the codes the outcome may carry."""

    reference: float
    band: int
    vtune: float | None
    slope: float | None
    out_of_reach: bool = False
    nominal: bool = True
    gains: tuple = ()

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


def fitted_curves(curves):
    """Every band's curve fitted, from {band: (levels, frequencies)}."""
    missing = [band for band in range(BANDS) if band not in curves]
    if missing:
        raise SearchError(f"no curve for band {missing[0]}")
    fitted = {}
    for band in range(BANDS):
        try:
            levels, freqs = curves[band]
        except (TypeError, ValueError):
            raise SearchError(f"band {band}: a curve is levels and frequencies") from None
        try:
            fitted[band] = Curve(levels, freqs)
        except SearchError as error:
            raise SearchError(f"band {band}: {error}") from None
    return fitted


def lock_points(curves, vdd, references=REFERENCES_HZ):
    """Lock points of every outcome of the search for each reference, at a supply.

    curves maps each band to its (levels, frequencies); the search counts at
    the ladder's presets at vdd. Outcomes that leave the same band (and
    ref_fail) share a lock point, which carries all their gain codes.
    """
    fitted = fitted_curves(curves)
    presets = supply_presets(vdd)

    def frequency(band, level):
        try:
            return fitted[band].at(level)[0]
        except SearchError as error:
            raise SearchError(f"band {band}: {error}") from None

    locks = []
    for reference in references:
        merged = {}
        for outcome in outcomes(frequency, reference, presets):
            key = (outcome.band, outcome.ref_fail)
            if key in merged:
                nominal, gains = merged[key]
                merged[key] = (nominal or outcome.nominal, gains | {outcome.gain})
            else:
                merged[key] = (outcome.nominal, {outcome.gain})
        for (band, failed), (nominal, gains) in merged.items():
            vtune, slope = fitted[band].reach(MULTIPLIER * reference)
            locks.append(Lock(reference, band, vtune, slope, failed, nominal,
                              tuple(sorted(gain for gain in gains if gain is not None))))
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
        lock = next((k for k in locks if k.reference == reference and k.nominal), None)
        if lock is None:
            raise SearchError(f"no nominal lock point at {reference / 1e6:.4f} MHz")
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
    """Figures of the tuning window over lock points of many references.

    The unusable share is that of the references at which some reading of the
    search's counts leaves an unusable lock point.
    """
    if not locks:
        raise SearchError("no lock points")
    reached = [lock for lock in locks if lock.vtune is not None]
    references = {lock.reference for lock in locks}
    unusable = {lock.reference for lock in locks if not lock.usable}
    figures = {"window_sweep_unusable_pct": 100.0 * len(unusable) / len(references)}
    if reached:
        figures["window_sweep_vtune_max_v"] = max(lock.vtune for lock in reached)
        figures["window_sweep_slope_least_mhz_per_v"] = min(abs(lock.slope) for lock in reached) / 1e6
    return figures
