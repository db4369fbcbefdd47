"""Figures and verdict of one bench run at each corner of a crossing configuration.

Each corner's run is `signoff sim CONFIG BENCH --corner CORNER --out FOLDER/CORNER`,
with its output in FOLDER/CORNER.log and its exit code in FOLDER/CORNER.status.
The rows' limits and the corners come from the configuration; whether a row is
met comes from the lines that signoff prints for it. Exit 0 when every row is
met at every corner, 1 when a row is missed, 2 when a run is broken.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

MET, MISSED, BROKEN = 0, 1, 2
NO_VERDICT = "no verdict printed"
ROW_LINE = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): ")
FIGURE_LINE = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")
# printed beside the rows, where the bench gives them
EXTRA_FIGURES = (
    ("bw_121875_mhz", "bandwidth at 121.875 MHz", "MHz"),
    ("bw_128125_mhz", "bandwidth at 128.125 MHz", "MHz"),
    ("band", "band", ""),
    ("gain_code", "gain code", ""),
    ("detector_gain_ua_per_rad", "detector gain", "uA/rad"),
    ("pump_width_ps", "pump pulse", "ps"),
    ("kvco_mhz_per_v", "oscillator gain", "MHz/V"),
    ("r1_kohm", "R1", "kohm"),
    ("c1_pf", "C1", "pF"),
    ("cpu_minutes", "bench CPU", "min"),
)


class RunBroken(RuntimeError):
    """A corner's run left no verdict to read."""


def read_configuration(path, bench):
    """The corners and the rows that read the bench's figures."""
    with open(path, "rb") as handle:
        configuration = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in configuration.get("corner", [])}
    rows = [row for row in configuration.get("spec", [])
            if row["figure"].split(".", 1)[0] == bench]
    if not rows:
        raise RunBroken(f"{path} has no row on the {bench} bench")
    return corners, rows


def bench_figures(run_log):
    """Every 'name = number' line that the bench printed; the last of a name counts."""
    if not run_log.is_file():
        raise RunBroken(f"no bench output at {run_log}")
    figures = {}
    for line in run_log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match["name"]] = value
    return figures


def row_statuses(sim_log, corner):
    """Status of each row that signoff printed for the corner."""
    statuses = {}
    for line in sim_log.read_text(errors="replace").splitlines():
        match = ROW_LINE.match(line.strip())
        if match and re.search(rf"\bat {re.escape(corner)}\b", line):
            statuses[match["name"]] = match["status"].strip()
    return statuses


def last_line(path):
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    return lines[-1] if lines else "none"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def judge_corner(folder, bench, corner, rows):
    """Figures and row results of one corner's run; raises RunBroken when the run gives none."""
    sim_log = folder / f"{corner}.log"
    status_file = folder / f"{corner}.status"
    if not sim_log.is_file() or not status_file.is_file():
        raise RunBroken("the run did not finish (no log or exit code)")
    exit_code = status_file.read_text().strip()
    run = folder / corner / "spec" / bench / corner
    # a command bench's output is command.log, a deck's run.log
    logs = [run / name for name in ("command.log", "run.log") if (run / name).is_file()]
    bench_log = logs[0] if logs else run / "command.log"
    figures = bench_figures(bench_log)
    statuses = row_statuses(sim_log, corner)
    results = []
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        if figure not in figures:
            raise RunBroken(f"the bench printed no {figure} (signoff sim exit {exit_code}); "
                            f"its last line: {last_line(bench_log)}")
        status = statuses.get(row["name"])
        if status is None and not row.get("stretch", False):
            raise RunBroken(f"signoff printed no verdict for row {row['name']} "
                            f"(signoff sim exit {exit_code})")
        met = status is not None and status.startswith("met")
        results.append((row, figures[figure], status or NO_VERDICT, met))
    gating = [met for row, _, _, met in results if not row.get("stretch", False)]
    # a failed sim with every gating row met has failed for another reason
    if exit_code != "0" and all(gating):
        raise RunBroken(f"signoff sim exited {exit_code} with every row met; see {sim_log}")
    return figures, results, exit_code


def print_corner(name, corner, figures, results, exit_code):
    print(f"== {name}: {corner.get('process', '?')} transistors, res {corner.get('res', '?')}, "
          f"cap {corner.get('cap', '?')}, {corner.get('vdd', '?')} V, {corner.get('temp', '?')} C")
    for row, value, status, met in results:
        word = "met" if met else ("missed" if status != NO_VERDICT else "no verdict")
        if row.get("stretch", False):
            word += " (stretch, gates nothing)"
        unit = row.get("unit", "")
        print(f"  {row['name']:<16} {value:>10.4g} {unit:<4} {limit_text(row):<24} {word}"
              f"  [signoff: {status}]")
    for key, label, unit in EXTRA_FIGURES:
        if key in figures:
            print(f"  {label:<28} {figures[key]:>10.4g} {unit}")
    if exit_code != "0":
        print(f"  signoff sim exited {exit_code}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True, help="crossing configuration")
    parser.add_argument("--bench", required=True, help="bench that every corner ran")
    parser.add_argument("--folder", required=True, help="folder of the corners' runs")
    parser.add_argument("corners", nargs="+", help="corners, as the configuration names them")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)

    try:
        corners, rows = read_configuration(arguments.config, arguments.bench)
    except (OSError, KeyError, tomllib.TOMLDecodeError, RunBroken) as error:
        print(f"crossing BROKEN: {arguments.config}: {error}")
        return BROKEN

    missed, broken = [], []
    for name in arguments.corners:
        if name not in corners:
            broken.append(f"{name}: not a corner of {arguments.config}")
            continue
        try:
            figures, results, exit_code = judge_corner(folder, arguments.bench, name, rows)
        except RunBroken as error:
            print(f"== {name}: BROKEN, {error}")
            broken.append(f"{name}: {error}")
            continue
        print_corner(name, corners[name], figures, results, exit_code)
        missed += [f"{row['name']} at {name} ({value:.4g} {row.get('unit', '')}, "
                   f"{limit_text(row)})"
                   for row, value, _, met in results
                   if not met and not row.get("stretch", False)]

    # verdict
    if broken:
        print("crossing BROKEN: " + "; ".join(broken))
        return BROKEN
    if missed:
        print("crossing MISSED: " + "; ".join(missed))
        return MISSED
    print(f"crossing MET: every row at {', '.join(arguments.corners)}")
    return MET


if __name__ == "__main__":
    sys.exit(main())
