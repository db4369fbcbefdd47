"""Dead-zone thresholds, passed charge and 90-degree flag of the pfd bench.

The deck sweeps the divided-clock phase error one reference cycle at a
time and writes the reference and div32 at the PFD's inputs, the flag and
the running charge into the 0.9 V source at fll_cp's output. Each cycle's
phase error is measured from the edges, not taken from the stimulus, so the
reference buffer's delay and the divider's timing are part of the figure.

`python3 -m cobquad.pfd_bench --stimulus` prints the reference PWL that the
deck holds; without it the module reads $SIGNOFF_DIR/pfd_sweep.txt and
prints the figures.
"""

import os
import sys
from pathlib import Path

import numpy as np

from cobquad.waveform import WaveformError, crossings, read_wrdata, require_number

PERIOD = 8e-9
DATA_FILE = "pfd_sweep.txt"
COLUMNS = ("v(ref_ck)", "v(div32)", "v(flag)", "charge")

# a cycle passes charge above 5 fC, 25 ps of the 200 uA pump
PASS_CHARGE = 5e-15
# phase error may move at most this much from one cycle to the next
MOST_STEP_DEG = 90.0

# stimulus: divided-clock rise of cycle 0, reference edge time and ramp
FIRST_DIVIDED_RISE = 2.84e-9
EDGE = 0.3e-9
# reference buffer's delay at tt, taken off the source's edges
BUFFER_DELAY = 0.15e-9
WARM_CYCLES = 4
WARM_DEG = -20.0


def side_points(parity):
    """One side's magnitudes, far to near; the two directions' fine steps interleave."""
    fine_edge = [210.0] + [float(x) for x in range(206 - parity, 171, -2)]
    fine_flag = [float(x) for x in range(112 - 2 * parity, 75, -4)]
    return fine_edge + [140.0] + fine_flag + [30.0]


def sweep_parts():
    """Phase errors in degrees: warm-up and lead-in, then the two measured directions.

    Warm-up near -20 deg, a lead-in to -210 deg, then -210 to +210 deg and
    back. The two directions' fine steps interleave, so together they
    resolve 1 deg from 172 to 206 deg and 2 deg from 76 to 112 deg.
    """
    start = [WARM_DEG] * WARM_CYCLES + [-90.0, -150.0]
    forward_near = side_points(0)
    forward = [-x for x in forward_near] + list(reversed(forward_near))
    backward_near = side_points(1)
    backward = list(backward_near) + [-x for x in reversed(backward_near)]
    return start, forward, backward


def schedule():
    """Phase error of every reference cycle, in degrees."""
    start, forward, backward = sweep_parts()
    return start + forward + backward


def direction_masks(count):
    """Masks of the forward and backward cycles among count cycles."""
    start, forward, backward = sweep_parts()
    if count != len(start) + len(forward) + len(backward):
        raise WaveformError(f"{count} cycles, the sweep has {len(schedule())}")
    first = np.zeros(count, bool)
    first[len(start):len(start) + len(forward)] = True
    second = np.zeros(count, bool)
    second[len(start) + len(forward):] = True
    return first, second


def stimulus_lines(errors=None, first_rise=FIRST_DIVIDED_RISE):
    """PWL points of the reference source: rise at -E of each cycle, 50% duty."""
    errors = schedule() if errors is None else errors
    points = [(0.0, "0")]
    for k, error in enumerate(errors):
        rise = first_rise + k * PERIOD - error / 360.0 * PERIOD - BUFFER_DELAY
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"),
                   (fall - EDGE / 2, "{vdd}"), (fall + EDGE / 2, "0")]
    lines = []
    for start in range(0, len(points), 4):
        chunk = " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points[start:start + 4])
        lines.append("+ " + chunk)
    stop = first_rise + len(errors) * PERIOD + PERIOD / 2
    return lines, stop


def cycle_errors(ref_rise, div_rise, start_deg):
    """Phase error of each reference edge, continuous from start_deg.

    E is positive when the reference leads: a reference edge E degrees
    before a div32 rise. The error is unwrapped from cycle to cycle, so
    errors beyond 180 deg keep their side. Returns the errors and, for
    each, the time of the div32 rise that it is measured against.
    """
    if ref_rise.size < 2 or div_rise.size < 2:
        raise WaveformError("fewer than two edges of ref or div32")
    errors, anchors = [], []
    previous = require_number(start_deg, "start_deg")
    for t in ref_rise:
        expected = t + previous / 360.0 * PERIOD
        index = int(np.argmin(np.abs(div_rise - expected)))
        error = (div_rise[index] - t) / PERIOD * 360.0
        if abs(error - previous) > MOST_STEP_DEG:
            raise WaveformError(
                f"phase error jumps from {previous:.1f} to {error:.1f} deg at {t:.4g} s")
        errors.append(error)
        anchors.append(div_rise[index])
        previous = error
    return np.array(errors), np.array(anchors)


def cycle_charges(time, charge, errors, anchors):
    """Charge into the output over each cycle's pump window.

    UP passes from about -180 deg to the divided rise, DN from about
    +180 deg to the reference edge, so the window depends on the side.
    """
    result = []
    for error, anchor in zip(errors, anchors):
        if error >= 0.0:
            start, stop = anchor - 0.65 * PERIOD, anchor + 0.15 * PERIOD
        else:
            start, stop = anchor + 0.3 * PERIOD, anchor + 0.8 * PERIOD
        if start < time[0] or stop > time[-1]:
            raise WaveformError(f"cycle at {anchor:.4g} s lies outside the data")
        result.append(np.interp(stop, time, charge) - np.interp(start, time, charge))
    return np.array(result)


def cycle_flags(time, flag, anchors, vdd):
    """Flag level after both of a cycle's samples, 0.45 period past the divided rise."""
    at = anchors + 0.45 * PERIOD
    if at[-1] > time[-1]:
        raise WaveformError("last cycle's flag lies outside the data")
    return np.interp(at, time, flag) > vdd / 2


def least_magnitude(errors, mask, side):
    """Least |E| on one side among the cycles in mask, or raise."""
    chosen = np.abs(errors[mask & (np.sign(errors) == side)])
    if chosen.size == 0:
        name = "UP" if side > 0 else "DN"
        raise WaveformError(f"no cycle on the {name} side met the condition")
    return float(chosen.min())


def charge_at(errors, charges, target, directions):
    """Charge per cycle at the target error, interpolated within each direction, averaged."""
    values = []
    for chosen in directions:
        e, q = errors[chosen], charges[chosen]
        order = np.argsort(e)
        e, q = e[order], q[order]
        if not e[0] <= target <= e[-1]:
            raise WaveformError(f"sweep does not reach {target:.0f} deg")
        values.append(float(np.interp(target, e, q)))
    return float(np.mean(values))


def figures(data, vdd):
    """All figures of the bench from the sweep data."""
    time = data["time"]
    ref_rise = crossings(time, data["v(ref_ck)"], vdd / 2, "rise")
    div_rise = crossings(time, data["v(div32)"], vdd / 2, "rise")
    count = len(schedule())
    if ref_rise.size != count:
        raise WaveformError(f"{ref_rise.size} reference edges, the sweep has {count}")
    errors, anchors = cycle_errors(ref_rise, div_rise, WARM_DEG)
    charges = cycle_charges(time, data["charge"], errors, anchors)
    flags = cycle_flags(time, data["v(flag)"], anchors, vdd)

    # measured cycles and the two directions
    forward, backward = direction_masks(count)
    measured = forward | backward

    passing = measured & (np.abs(charges) > PASS_CHARGE)
    flagged = measured & flags
    result = {
        "dz_up_deg": least_magnitude(errors, passing, +1),
        "dz_dn_deg": least_magnitude(errors, passing, -1),
        "q_up_200_pc": charge_at(errors, charges, 200.0, (forward, backward)) * 1e12,
        "q_dn_200_pc": charge_at(errors, charges, -200.0, (forward, backward)) * 1e12,
        "flag_up_deg": least_magnitude(errors, flagged, +1),
        "flag_dn_deg": least_magnitude(errors, flagged, -1),
    }
    result["dz_deg"] = min(result["dz_up_deg"], result["dz_dn_deg"])
    return result


def main(argv):
    if argv[1:] == ["--stimulus"]:
        lines, stop = stimulus_lines()
        print("\n".join(lines))
        print(f"* stop {stop * 1e9:.3f}n")
        return 0
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    vdd = require_number(os.environ.get("SIGNOFF_VDD", "1.8"), "SIGNOFF_VDD")
    data = read_wrdata(Path(folder) / DATA_FILE, COLUMNS)
    for name, value in figures(data, vdd).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
