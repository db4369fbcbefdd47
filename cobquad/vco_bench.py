"""Post-processing of the vco bench."""

import csv
import math
import os
import sys

import numpy as np

from cobquad import band_search

BANDS = 16
PAIRS = BANDS // 2
LEVELS = (0.3, 0.6, 0.9, 1.0, 1.2, 1.5)

# frequency over the last 1.5 ns of each level, clear of the next edge
WINDOW = 1.5e-9
GUARD = 0.05e-9
# fewest rising crossings for a frequency
MIN_CROSSINGS = 5
# vtune and bit 0 count as held while they move less than this a sample
STEADY_V = 1e-6
BIT_THRESHOLD = 0.85
# mid-window gain from the 0.6 and 1.2 V levels
GAIN_LOW, GAIN_HIGH = 0.6, 1.2
# mode run: phase taken over its last 5 ns
MODE_WINDOW = 5e-9
# tuning step response: band 8 from 0.9 to 1.0 V, fitted from one cycle after the ramp
STEP_BAND, STEP_FROM, STEP_TO = 8, 0.9, 1.0
STEP_SKIP = 0.3e-9
# a settling part smaller than this share of the step has no time constant
LEAST_SLOW_SHARE = 0.02


class BenchError(Exception):
    """A missing, short or garbled table."""


def read_table(path):
    """Columns of a wrdata table (single scale, names on the first line)."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise BenchError(f"{path}:{number}: {len(fields)} fields, {len(header)} names")
            try:
                rows.append([float(x) for x in fields])
            except ValueError as error:
                raise BenchError(f"{path}:{number}: {error}") from None
    if not header or header[0] != "time":
        raise BenchError(f"{path}: no header starting with time")
    if len(rows) < 2:
        raise BenchError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not finite")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise BenchError(f"column {name} missing")
    return table[name]


def rising_crossings(time, wave):
    """Times where wave crosses zero upwards, interpolated."""
    below = wave[:-1] < 0
    above = wave[1:] >= 0
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(time, wave, start, end):
    """Mean frequency from the rising crossings inside [start, end]."""
    cross = rising_crossings(time, wave)
    cross = cross[(cross >= start) & (cross <= end)]
    if len(cross) < MIN_CROSSINGS:
        raise BenchError(f"{len(cross)} rising crossings in {start:.3g} to {end:.3g} s: no oscillation")
    return (len(cross) - 1) / (cross[-1] - cross[0])


def peak_to_peak(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples in {start:.3g} to {end:.3g} s")
    return float(np.max(wave[inside]) - np.min(wave[inside]))


def plateaus(table):
    """Stretches where vtune and bit 0 are held: (level, bit 0, start, end)."""
    time = column(table, "time")
    vtune = column(table, "v(vtune)")
    bit = column(table, "v(b0)")
    moving = (np.abs(np.diff(vtune)) > STEADY_V) | (np.abs(np.diff(bit)) > BIT_THRESHOLD / 100)
    held = np.ones(time.size, dtype=bool)
    held[1:] &= ~moving
    held[:-1] &= ~moving
    found = []
    start = None
    for i in range(time.size + 1):
        if i < time.size and held[i]:
            if start is None:
                start = i
        elif start is not None:
            if i - start > 1:
                found.append((round(float(vtune[start]), 3), int(bit[start] > BIT_THRESHOLD),
                              float(time[start]), float(time[i - 1])))
            start = None
    return found


def pair_points(table, pair):
    """Settled frequency and least swings at each level of both bands of a run."""
    for name in ("vi", "vq", "itune"):
        column(table, name)
    held = plateaus(table)
    expected = [(level, 0) for level in LEVELS] + [(level, 1) for level in reversed(LEVELS)]
    if [(level, bit) for level, bit, _, _ in held] != expected:
        found = ", ".join(f"{level} V bit {bit}" for level, bit, _, _ in held)
        raise BenchError(f"run {pair}: levels {found or 'none'}, not the staircase up and down")
    time = table["time"]
    points = []
    for level, bit, start, end in held:
        if end - start < WINDOW + GUARD:
            raise BenchError(f"run {pair}: {level} V held {end - start:.3g} s, shorter than the window")
        first, last = end - GUARD - WINDOW, end - GUARD
        tank = min(peak_to_peak(time, table[c], first, last) for c in ("vi", "vq"))
        outputs = [peak_to_peak(time, table[c], first, last) for c in ("outi", "outq") if c in table]
        tap = peak_to_peak(time, table["tapi"], first, last) if "tapi" in table else None
        points.append({"band": 2 * pair + bit, "vtune": level, "start": start, "end": end,
                       "freq": frequency(time, table["vi"], first, last), "tank": tank,
                       "output": min(outputs) if outputs else None, "tap": tap})
    return points


def vtune_capacitance(table, start, end):
    """Large-signal vtune load from the charge drawn between two held levels."""
    time, current, vtune = table["time"], table["itune"], table["v(vtune)"]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError("no samples for the vtune charge")
    t, i = time[inside], current[inside]
    swing = float(vtune[inside][-1] - vtune[inside][0])
    if abs(swing) < 0.1:
        raise BenchError(f"vtune moved {swing:.3g} V, too little for a charge")
    # the source's current is positive into its + node, so a charging load reads negative
    charge = -float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    return charge / swing


def overlap_percent(low_a, high_a, low_b, high_b):
    """Overlap of two ranges as a share of the narrower one."""
    narrower = min(high_a - low_a, high_b - low_b)
    if narrower <= 0:
        raise BenchError("a band with no range")
    return 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / narrower


def least_overlap(ranges):
    """Least overlap of adjacent bands, in %, and the lower band of that pair."""
    worst = None
    for band in range(len(ranges) - 1):
        share = overlap_percent(*ranges[band], *ranges[band + 1])
        if worst is None or share < worst[0]:
            worst = (share, band)
    if worst is None:
        raise BenchError("fewer than two bands")
    return worst


def gain(points):
    """Mid-window oscillator gain in Hz/V, with its sign."""
    by_level = {p["vtune"]: p["freq"] for p in points}
    return (by_level[GAIN_HIGH] - by_level[GAIN_LOW]) / (GAIN_HIGH - GAIN_LOW)


def quadrature_lag(table, start=None, end=None):
    """Phase by which Q lags I, degrees in (-180, 180], by default over the last 5 ns."""
    time = table["time"]
    end = time[-1] if end is None else end
    start = end - MODE_WINDOW if start is None else start
    freq = frequency(time, column(table, "vi"), start, end)
    cross_i = rising_crossings(time, table["vi"])
    cross_i = cross_i[(cross_i >= start) & (cross_i <= end)]
    cross_q = rising_crossings(time, column(table, "vq"))
    lags = []
    for t_i in cross_i[:-1]:
        later = cross_q[cross_q >= t_i]
        if len(later):
            lags.append((later[0] - t_i) * freq * 360.0)
    if not lags:
        raise BenchError("no Q crossing after an I crossing")
    lag = float(np.median(lags)) % 360.0
    return lag - 360.0 if lag > 180.0 else lag


def exponential_fit(time, value, tau):
    """Least-squares settled value and amplitude of value = final + amplitude exp(-time/tau)."""
    basis = np.column_stack([np.ones_like(time), np.exp(-time / tau)])
    solution = np.linalg.lstsq(basis, value, rcond=None)[0]
    error = float(np.sum((basis @ solution - value) ** 2))
    return solution[0], solution[1], error


def step_response(table, step_start, step_end, stop):
    """Time constant of the frequency after a vtune step, the share of the step reached
    at once, and the step's size.

    The step's ramp runs from step_start to step_end, and the fit runs to stop.
    """
    time = column(table, "time")
    cross = rising_crossings(time, column(table, "vi"))
    before = frequency(time, table["vi"], step_start - WINDOW, step_start)
    # two cycles a point, which takes out any ripple at half the frequency
    middle = cross[1:-1]
    cycle = 2.0 / (cross[2:] - cross[:-2])
    # only points whose two cycles lie wholly between the ramp and stop
    after = (cross[:-2] > step_end + STEP_SKIP) & (cross[2:] < stop)
    if np.count_nonzero(after) < 8:
        raise BenchError(f"{np.count_nonzero(after)} cycles after the step, too few to fit")
    # time from the middle of the ramp
    t, f = middle[after] - 0.5 * (step_start + step_end), cycle[after]
    spans = (cross[2:] - cross[:-2])[after]
    span = t[-1] - t[0]
    # coarse search over the time constant, then golden section in its logarithm
    candidates = np.geomspace(span / 1000, span, 61)
    errors = [exponential_fit(t, f, tau)[2] for tau in candidates]
    best = int(np.argmin(errors))
    low = math.log(candidates[max(best - 1, 0)])
    high = math.log(candidates[min(best + 1, len(candidates) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if exponential_fit(t, f, math.exp(a))[2] < exponential_fit(t, f, math.exp(b))[2]:
            high = b
        else:
            low = a
    tau = math.exp(0.5 * (low + high))
    final, amplitude, _ = exponential_fit(t, f, tau)
    # each point is the mean over its two cycles, which scales an exponential up
    half = 0.5 * float(np.median(spans)) / tau
    amplitude *= half / math.sinh(half)
    change = final - before
    # judge the slow part by what the fitted points show of it, not by its extrapolation
    if abs(change) == 0 or abs(amplitude) * math.exp(-t[0] / tau) < LEAST_SLOW_SHARE * abs(change):
        raise BenchError("the frequency does not settle after the step: no time constant")
    immediate = (final + amplitude - before) / change
    return tau, immediate, change


def level_name(level):
    """0.3 V as v0p3, 1.0 V as v1p0."""
    text = f"{level:.2f}".rstrip("0")
    return "v" + (text + "0" if text.endswith(".") else text).replace(".", "p")


def analyse(folder, vdd):
    """Every figure of the bench from the tables in folder, and the rows of tuning.csv.

    vdd is the run's supply: the band search counts at the ladder's presets of it.
    """
    points = []
    capacitance = []
    lags = []
    for pair in range(PAIRS):
        table = read_table(os.path.join(folder, f"pair_{pair}"))
        pair_data = pair_points(table, pair)
        points += pair_data
        ends = {(p["band"], p["vtune"]): p["end"] for p in pair_data}
        capacitance.append(vtune_capacitance(table, ends[(2 * pair, 0.6)], ends[(2 * pair, 1.2)]))
        capacitance.append(vtune_capacitance(table, ends[(2 * pair + 1, 1.2)], ends[(2 * pair + 1, 0.6)]))
        # every run starts with I kicked first, and ends held at 0.3 V
        last = pair_data[-1]
        lags.append(quadrature_lag(table, last["end"] - WINDOW, last["end"]))
        if pair == STEP_BAND // 2:
            before = next(p for p in pair_data if (p["band"], p["vtune"]) == (STEP_BAND, STEP_FROM))
            after = next(p for p in pair_data if (p["band"], p["vtune"]) == (STEP_BAND, STEP_TO))
            step = step_response(table, before["end"], after["start"], after["end"])

    figures = {}
    curves, ranges, rows = {}, [], []
    for band in range(BANDS):
        band_data = sorted((p for p in points if p["band"] == band), key=lambda p: p["vtune"])
        levels = np.array([p["vtune"] for p in band_data])
        freqs = np.array([p["freq"] for p in band_data])
        try:
            slopes = band_search.level_slopes(levels, freqs)
        except band_search.SearchError as error:
            raise BenchError(f"band {band}: {error}") from None
        curves[band] = (levels, freqs)
        ranges.append((float(freqs.min()), float(freqs.max())))
        figures[f"kvco_b{band}_mhz_per_v"] = gain(band_data) / 1e6
        for level, freq, slope in zip(levels, freqs, slopes):
            figures[f"freq_b{band}_{level_name(level)}_ghz"] = freq / 1e9
            figures[f"slope_b{band}_{level_name(level)}_mhz_per_v"] = slope / 1e6
            rows.append((band, level, freq / 1e9, slope / 1e6))

    figures["fmin_ghz"] = min(r[0] for r in ranges) / 1e9
    figures["fmax_ghz"] = max(r[1] for r in ranges) / 1e9
    share, band = least_overlap(ranges)
    figures["overlap_pct"] = share
    figures["overlap_band"] = band
    figures["band_range_min_mhz"] = min(r[1] - r[0] for r in ranges) / 1e6
    centres = [ranges[b][0] + ranges[b][1] for b in range(BANDS)]
    figures["band_step_max_mhz"] = max(abs(centres[b] - centres[b + 1]) / 2 for b in range(BANDS - 1)) / 1e6
    figures["tank_swing_mvppd"] = min(p["tank"] for p in points) * 1e3
    outputs = [p["output"] for p in points]
    if all(o is not None for o in outputs):
        figures["swing_mvppd"] = min(outputs) * 1e3
    taps = [p["tap"] for p in points]
    if all(t is not None for t in taps):
        # differential peak at the sampler, half the peak-to-peak
        figures["tap_peak_mv"] = min(taps) * 1e3 / 2
    figures["vtune_cap_pf"] = max(capacitance) * 1e12

    tau, immediate, change = step
    figures["tuning_time_constant_ns"] = tau * 1e9
    figures["tuning_immediate_pct"] = immediate * 100
    figures["tuning_step_mhz"] = change / 1e6
    figures["q_lag_q_first_deg"] = quadrature_lag(read_table(os.path.join(folder, "mode")))
    # the run furthest from quadrature
    figures["q_lag_i_first_deg"] = max(lags, key=lambda lag: abs(lag - 90.0))

    try:
        figures.update(band_search.window_figures(band_search.lock_points(curves, vdd)))
        # every reference in the range, not only its ends and middle
        sweep = band_search.lock_points(curves, vdd, references=band_search.SWEEP_HZ)
        figures.update(band_search.sweep_figures(sweep))
    except band_search.SearchError as error:
        raise BenchError(f"band search: {error}") from None
    return figures, rows


def supply():
    """The run's supply from its corner, as signoff sets it for the post script."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise BenchError("SIGNOFF_VDD is not set: the band search needs the run's supply")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not (math.isfinite(vdd) and band_search.SUPPLY_RANGE_V[0] <= vdd <= band_search.SUPPLY_RANGE_V[1]):
        raise BenchError(f"SIGNOFF_VDD {text!r} lies outside {band_search.SUPPLY_RANGE_V[0]} "
                         f"to {band_search.SUPPLY_RANGE_V[1]} V")
    return vdd


def write_tuning(folder, rows):
    with open(os.path.join(folder, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "freq_ghz", "slope_mhz_per_v"])
        for band, level, freq, slope in rows:
            writer.writerow([band, f"{level:.2f}", f"{freq:.5f}", f"{slope:.1f}"])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    figures, rows = analyse(folder, supply())
    write_tuning(folder, rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"vco_bench: {error}", file=sys.stderr)
        sys.exit(1)
