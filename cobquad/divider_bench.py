"""Post-processing of the divider bench: wrong divided periods and the TSPC delay.

The deck writes one table a tank frequency (divider_3p4, divider_4p6), each
with time, v(div16), v(div32) and v(div64). A div32 or div64 period is wrong
when it differs from N tank periods by more than half a tank period. Periods
that are missing from the window, because the chain stopped or divided by
more than N, count as wrong as well.
"""

import os
import sys
from pathlib import Path

import numpy as np

from cobquad import waveform

# tank frequency of each table
RUNS = {"3p4": 3.4e9, "4p6": 4.6e9}
# ratios judged, with their columns
RATIOS = {32: "v(div32)", 64: "v(div64)"}
# periods are taken from the first rising edge this long after reset falls
SETTLE = 2e-9
RESET_END = 3.1e-9
# fewest div64 periods a run must hold
LEAST_DIV64_PERIODS = 16


class BenchError(waveform.WaveformError):
    """A missing, short or garbled table."""


def wrong_periods(rise, tank_period, ratio, window_start, window_end):
    """Count divided periods that are wrong or missing in a window.

    rise holds the rising crossings of the divided clock. Each period between
    crossings after window_start is wrong when it differs from ratio tank
    periods by more than half a tank period. The window should hold
    floor(length / (ratio * tank_period)) - 1 whole periods after the first
    crossing; any shortfall counts as wrong too. Returns (wrong, periods).
    """
    if window_end <= window_start:
        raise BenchError(f"window {window_start:.6g} to {window_end:.6g} s is empty")
    rise = np.asarray(rise, dtype=float)
    rise = rise[(rise >= window_start) & (rise <= window_end)]
    nominal = ratio * tank_period
    expected = int(np.floor((window_end - window_start) / nominal)) - 1
    periods = np.diff(rise)
    wrong = int(np.count_nonzero(np.abs(periods - nominal) > 0.5 * tank_period))
    missing = max(expected - periods.size, 0)
    return wrong + missing, int(periods.size)


def edge_delays(clock_rise, divided_edges):
    """Delay from the latest clock rise before each divided edge to that edge.

    Every divided edge must follow a rising clock edge; one that comes before
    the first clock rise raises.
    """
    clock_rise = waveform.require_increasing(clock_rise, "clock rises")
    edges = np.asarray(divided_edges, dtype=float)
    if edges.size == 0:
        raise BenchError("no divided edges")
    index = np.searchsorted(clock_rise, edges, side="right") - 1
    if np.any(index < 0):
        raise BenchError("a divided edge comes before the first clock rise")
    return edges - clock_rise[index]


def analyse_run(path, tank_hz, vdd):
    """Figures of one table: wrong periods of div32 and div64, div32 delay after div16."""
    table = waveform.read_wrdata(path, ["v(div16)", *RATIOS.values()])
    time = table["time"]
    tank_period = 1.0 / tank_hz
    start = RESET_END + SETTLE
    end = float(time[-1])
    needed = start + (LEAST_DIV64_PERIODS + 1) * 64 * tank_period
    if end < needed:
        raise BenchError(f"{path}: ends at {end:.6g} s, needs {needed:.6g} s for "
                         f"{LEAST_DIV64_PERIODS} div64 periods")
    level = 0.5 * vdd
    result = {}
    for ratio, column in RATIOS.items():
        rise = waveform.crossings(time, table[column], level, "rise")
        wrong, periods = wrong_periods(rise, tank_period, ratio, start, end)
        result[f"wrong_{ratio}"] = wrong
        result[f"periods_{ratio}"] = periods

    # div32 edges after div16 rises, each direction
    div16_rise = waveform.crossings(time, table["v(div16)"], level, "rise")
    div16_rise = div16_rise[div16_rise > start - 16 * tank_period]
    for edge in waveform.EDGES:
        div32_edges = waveform.crossings(time, table["v(div32)"], level, edge)
        delay = edge_delays(div16_rise, div32_edges[div32_edges > start])
        result[f"delay_{edge}"] = float(np.mean(delay))
        result[f"delay_{edge}_max"] = float(np.max(delay))
    return result


def analyse(folder, vdd):
    """Figures of the whole bench from the run folder."""
    figures = {}
    errors = 0
    delays = []
    for tag, tank_hz in RUNS.items():
        run = analyse_run(Path(folder, f"divider_{tag}"), tank_hz, vdd)
        count = run["wrong_32"] + run["wrong_64"]
        errors += count
        figures[f"errors_{tag}"] = count
        figures[f"periods_div64_{tag}"] = run["periods_64"]
        for edge in waveform.EDGES:
            figures[f"tspc_delay_{edge}_ps_{tag}"] = 1e12 * run[f"delay_{edge}"]
            delays.append(run[f"delay_{edge}_max"])
    figures["errors"] = errors
    figures["tspc_delay_max_ps"] = 1e12 * max(delays)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not vdd_text:
        raise BenchError("SIGNOFF_VDD is not set")
    vdd = waveform.require_number(vdd_text, "SIGNOFF_VDD")
    for name, value in analyse(folder, vdd).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
