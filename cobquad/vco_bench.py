"""Post-processing of the vco bench: tuning curves, overlap, gain, swing, mode.

The deck writes one table a band (band_0 to band_15: time, vi, vq, v(vtune),
itune, and outi, outq and tapi at the phase and tap buffer outputs) and one
a starting kick (mode_0, Q kicked a quarter period before I; mode_1, after).
"""

import csv
import os
import sys

import numpy as np

BANDS = 16

# vtune staircase of the deck: level, end of its step (s)
STEPS = [(0.3, 8e-9), (0.6, 13e-9), (0.9, 18e-9), (1.2, 23e-9), (1.5, 28e-9)]
# measure over the last 3 ns of each step, clear of the next edge
WINDOW = 3e-9
GUARD = 0.05e-9
# mid-window gain from the 0.6 and 1.2 V points
GAIN_LOW, GAIN_HIGH = 0.6, 1.2
# vtune charge from just before the 0.6 to 0.9 V edge to just before 1.2 to 1.5 V
CHARGE_START, CHARGE_END, CHARGE_SWING = 12.9e-9, 22.9e-9, 0.6
# mode runs: phase taken over their last 5 ns
MODE_WINDOW = 5e-9
# fewest rising crossings for a frequency
MIN_CROSSINGS = 6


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


def band_points(table):
    """Frequency (Hz) and least tank and output swings (V) at each step."""
    time = table["time"]
    for name in ("vi", "vq", "itune"):
        if name not in table:
            raise BenchError(f"column {name} missing")
    points = []
    for level, end in STEPS:
        start, stop = end - WINDOW, end - GUARD
        if time[-1] < stop:
            raise BenchError(f"run ends at {time[-1]:.3g} s, before the {level} V step")
        freq = frequency(time, table["vi"], start, stop)
        tank = min(peak_to_peak(time, table[c], start, stop) for c in ("vi", "vq"))
        outputs = [peak_to_peak(time, table[c], start, stop) for c in ("outi", "outq") if c in table]
        tap = peak_to_peak(time, table["tapi"], start, stop) if "tapi" in table else None
        points.append({"vtune": level, "freq": freq, "tank": tank,
                       "output": min(outputs) if outputs else None, "tap": tap})
    return points


def vtune_capacitance(table):
    """Large-signal vtune load from the charge that the staircase draws."""
    time, current = table["time"], table["itune"]
    inside = (time >= CHARGE_START) & (time <= CHARGE_END)
    if np.count_nonzero(inside) < 2:
        raise BenchError("no samples for the vtune charge")
    t, i = time[inside], current[inside]
    # the source's current is positive into its + node, so a charging load reads negative
    charge = -float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    return charge / CHARGE_SWING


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


def quadrature_lag(table):
    """Phase by which Q lags I at the end of a run, degrees in (-180, 180]."""
    time = table["time"]
    end = time[-1]
    start = end - MODE_WINDOW
    freq = frequency(time, table["vi"], start, end)
    cross_i = rising_crossings(time, table["vi"])
    cross_i = cross_i[(cross_i >= start) & (cross_i <= end)]
    cross_q = rising_crossings(time, table["vq"])
    lags = []
    for t_i in cross_i[:-1]:
        later = cross_q[cross_q >= t_i]
        if len(later):
            lags.append((later[0] - t_i) * freq * 360.0)
    if not lags:
        raise BenchError("no Q crossing after an I crossing")
    lag = float(np.median(lags)) % 360.0
    return lag - 360.0 if lag > 180.0 else lag


def analyse(folder):
    """Every figure of the bench from the tables in folder."""
    points, ranges = [], []
    figures = {}
    capacitance = []
    rows = []
    for band in range(BANDS):
        table = read_table(os.path.join(folder, f"band_{band}"))
        band_data = band_points(table)
        freqs = [p["freq"] for p in band_data]
        ranges.append((min(freqs), max(freqs)))
        points.append(band_data)
        figures[f"kvco_b{band}_mhz_per_v"] = gain(band_data) / 1e6
        capacitance.append(vtune_capacitance(table))
        rows += [(band, p["vtune"], p["freq"] / 1e9) for p in band_data]
    figures["fmin_ghz"] = min(r[0] for r in ranges) / 1e9
    figures["fmax_ghz"] = max(r[1] for r in ranges) / 1e9
    share, band = least_overlap(ranges)
    figures["overlap_pct"] = share
    figures["overlap_band"] = band
    figures["band_range_min_mhz"] = min(r[1] - r[0] for r in ranges) / 1e6
    steps = [ranges[b][0] + ranges[b][1] for b in range(BANDS)]
    figures["band_step_max_mhz"] = max(abs(steps[b] - steps[b + 1]) / 2 for b in range(BANDS - 1)) / 1e6
    figures["tank_swing_mvppd"] = min(p["tank"] for band_data in points for p in band_data) * 1e3
    outputs = [p["output"] for band_data in points for p in band_data]
    if all(o is not None for o in outputs):
        figures["swing_mvppd"] = min(outputs) * 1e3
    taps = [p["tap"] for band_data in points for p in band_data]
    if all(t is not None for t in taps):
        # differential peak at the sampler, half the peak-to-peak
        figures["tap_peak_mv"] = min(taps) * 1e3 / 2
    figures["vtune_cap_pf"] = max(capacitance) * 1e12
    for kick, name in ((0, "q_first"), (1, "i_first")):
        lag = quadrature_lag(read_table(os.path.join(folder, f"mode_{kick}")))
        figures[f"q_lag_{name}_deg"] = lag
    return figures, rows


def write_tuning(folder, rows):
    with open(os.path.join(folder, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "freq_ghz"])
        for band, level, freq in rows:
            writer.writerow([band, f"{level:.2f}", f"{freq:.5f}"])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    figures, rows = analyse(folder)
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
