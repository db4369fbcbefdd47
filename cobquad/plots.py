"""Figures of the oscillator tuning curves and of a lock transient."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.figure import Figure

from cobquad.waveform import WaveformError, require_increasing

TUNING_COLUMNS = ("band", "vtune_v", "freq_ghz")
LOCK_COLUMNS = ("cycle", "time_ns", "phase_error_deg", "period_error_ppm", "vtune_v")
NOISE_SUFFIX = "_dbc_hz"
SIZE_INCHES = (6.4, 4.2)
DPI = 100


def read_table(csv_path, columns):
    """Read the named numeric columns of a CSV file with a header row."""
    path = Path(csv_path)
    if not path.exists():
        raise WaveformError(f"{path}: no such file")
    if not path.is_file():
        raise WaveformError(f"{path}: not a regular file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise WaveformError(f"{path}: empty file")
        header = [field.strip().lower() for field in header]
        missing = [name for name in columns if name not in header]
        if missing:
            raise WaveformError(f"{path}: no column {', '.join(missing)}; has {', '.join(header)}")
        doubled = [name for name in columns if header.count(name) > 1]
        if doubled:
            raise WaveformError(f"{path}: column {', '.join(doubled)} appears more than once")
        index = [header.index(name) for name in columns]
        rows = []
        for number, row in enumerate(reader, start=2):
            if not any(field.strip() for field in row):
                continue
            if len(row) != len(header):
                raise WaveformError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
            try:
                values = [float(row[k]) for k in index]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not numeric: {','.join(row)[:60]!r}") from None
            if not np.all(np.isfinite(values)):
                raise WaveformError(f"{path}:{number}: NaN or infinite value")
            rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, needs at least 2")
    table = np.array(rows)
    return {name: table[:, k] for k, name in enumerate(columns)}


def plot_tuning(csv_path, png_path):
    """Plot frequency against tuning voltage, one line per band; return the figure."""
    table = read_table(csv_path, TUNING_COLUMNS)
    bands = table["band"]
    if np.any(bands != np.round(bands)):
        raise WaveformError(f"{csv_path}: band numbers must be whole")

    figure = Figure(figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    axes = figure.add_subplot()
    codes = np.unique(bands).astype(int)
    for position, band in enumerate(codes):
        rows = bands == band
        if np.count_nonzero(rows) < 2:
            raise WaveformError(f"{csv_path}: band {band} has fewer than 2 points")
        order = np.argsort(table["vtune_v"][rows])
        colour = colormaps["viridis"](position / max(codes.size - 1, 1))
        axes.plot(table["vtune_v"][rows][order], table["freq_ghz"][rows][order],
                  color=colour, linewidth=1.2, label=str(band))
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator tuning by band", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(title="band", fontsize=7, title_fontsize=8, ncol=2 if codes.size > 8 else 1,
                loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    figure.savefig(png_path, dpi=DPI)
    return figure


def plot_lock(csv_path, png_path):
    """Plot phase error and vtune against time over a lock transient; return the figure."""
    table = read_table(csv_path, LOCK_COLUMNS)
    time_ns = require_increasing(table["time_ns"], f"{csv_path}: time_ns")

    figure = Figure(figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    phase_axes, vtune_axes = figure.subplots(2, 1, sharex=True)
    phase_axes.plot(time_ns, table["phase_error_deg"], marker="o", markersize=2.5, linewidth=1.0)
    phase_axes.axhline(0.0, color="grey", linewidth=0.6)
    phase_axes.set_ylabel("phase error (deg)")
    phase_axes.set_title("Lock transient", fontsize=10)
    vtune_axes.plot(time_ns, table["vtune_v"], color="tab:red", marker="o", markersize=2.5,
                    linewidth=1.0)
    vtune_axes.set_ylabel("vtune (V)")
    vtune_axes.set_xlabel("time (ns)")
    for axes in (phase_axes, vtune_axes):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    figure.savefig(png_path, dpi=DPI)
    return figure


def read_spectrum(csv_path):
    """Read a phase noise table: frequency_hz, then columns named NAME_dbc_hz.

    Lines that start with '#' are comments. Returns the frequencies and a
    dict of each column's values, in the file's order.
    """
    path = Path(csv_path)
    if not path.exists():
        raise WaveformError(f"{path}: no such file")
    if not path.is_file():
        raise WaveformError(f"{path}: not a regular file")
    rows = [row for row in csv.reader(line for line in path.read_text().splitlines()
                                      if line.strip() and not line.lstrip().startswith("#"))]
    if not rows:
        raise WaveformError(f"{path}: empty file")
    header = [field.strip().lower() for field in rows[0]]
    if header[0] != "frequency_hz":
        raise WaveformError(f"{path}: first column must be frequency_hz, is {header[0]}")
    names = header[1:]
    if "total" + NOISE_SUFFIX not in names:
        raise WaveformError(f"{path}: no column total{NOISE_SUFFIX}")
    odd = [name for name in names if not name.endswith(NOISE_SUFFIX) or name == NOISE_SUFFIX]
    if odd:
        raise WaveformError(f"{path}: columns must end in {NOISE_SUFFIX}: {', '.join(odd)}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column appears more than once")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}: row {number}: {len(row)} fields, header has {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise WaveformError(f"{path}: row {number}: not numeric: {','.join(row)[:60]!r}") from None
    if len(values) < 2:
        raise WaveformError(f"{path}: {len(values)} data rows, needs at least 2")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: NaN or infinite value")
    frequencies = require_increasing(table[:, 0], f"{path}: frequency_hz")
    if frequencies[0] <= 0.0:
        raise WaveformError(f"{path}: frequencies must be positive")
    return frequencies, {name: table[:, k + 1] for k, name in enumerate(names)}


def plot_phase_noise(csv_path, png_path):
    """Plot the output's phase noise estimate, in total and by source; return the figure."""
    frequencies, columns = read_spectrum(csv_path)

    figure = Figure(figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    axes = figure.add_subplot()
    sources = [name for name in columns if name not in ("total" + NOISE_SUFFIX,)]
    for position, name in enumerate(sources):
        label = name[:-len(NOISE_SUFFIX)].replace("_", " ")
        if name == "free_running" + NOISE_SUFFIX:
            axes.semilogx(frequencies, columns[name], color="grey", linestyle="--", linewidth=1.0,
                          label=label)
            continue
        colour = colormaps["tab10"](position % 10)
        axes.semilogx(frequencies, columns[name], color=colour, linewidth=1.0, label=label)
    axes.semilogx(frequencies, columns["total" + NOISE_SUFFIX], color="black", linewidth=2.0,
                  label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise estimate at the 4 GHz output, by source", fontsize=10)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    figure.savefig(png_path, dpi=DPI)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cobquad.plots", description=__doc__)
    parser.add_argument("kind", choices=("tuning", "lock", "phase-noise"), help="figure to draw")
    parser.add_argument("csv_path", help="input table")
    parser.add_argument("png_path", help="output image")
    arguments = parser.parse_args(argv)
    plot = {"tuning": plot_tuning, "lock": plot_lock, "phase-noise": plot_phase_noise}[arguments.kind]
    try:
        plot(arguments.csv_path, arguments.png_path)
    except WaveformError as error:
        print(f"cobquad.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
