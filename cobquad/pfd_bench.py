"""Dead-zone thresholds, passed charge and 90-degree flag of the pfd bench.

The deck sweeps the divided-clock phase error one reference cycle at a
time and writes the reference and div32 at the PFD's inputs, the flag and
the running charge into the 0.9 V source at fll_cp's output. Each cycle's
phase error is measured from the edges, not taken from the stimulus, so the
reference buffer's delay and the divider's timing are part of the figure.

`python3 -m cobquad.pfd_bench --stimulus` prints the reference PWL, the
probe's constants and the stop time that the deck holds; without it the
module reads $SIGNOFF_DIR/pfd_sweep.txt and prints the figures.
"""

import os
import sys
from pathlib import Path

import numpy as np

from cobquad.waveform import WaveformError, crossings, read_wrdata, require_number

PERIOD = 8e-9
DATA_FILE = "pfd_sweep.txt"
COLUMNS = ("v(ref_ck)", "v(div32)", "v(flag)", "charge")

# a cycle passes charge above 5 fC; cycles held in the dead zone move under 0.5 fC
PASS_CHARGE = 5e-15
# phase error may move at most this much from one cycle to the next
MOST_STEP_DEG = 100.0
# a measured cycle may sit at most this far from its planned point
MOST_MISS_DEG = 3.0

# reference edge ramp, and the stimulus delay before the probe corrects it
EDGE = 0.3e-9
NOMINAL_DELAY = 2.69e-9
# cycle whose edges the probe measures
PROBE_CYCLE = 0

# warm-up: one cycle on the DN side, the one that the probe measures
WARM_UP = (-120.0,)
END_DEG = 210.0
# each direction's magnitudes on one side, far to near, the two interleaved:
# 2 deg apart together from 185 to 201 deg and from 86 to 94 deg, with
# single points at 176, 110 and 69 deg outside the fine steps; 176 stays
# below 180 deg within the largest miss
EDGE_POINTS = ((199.0, 195.0, 191.0, 187.0, 176.0),
               (201.0, 197.0, 193.0, 189.0, 185.0))
FLAG_POINTS = ((94.0, 90.0, 86.0, 69.0),
               (110.0, 92.0, 88.0))


def side_points(direction):
    """One direction's magnitudes on one side, far to near."""
    return list(EDGE_POINTS[direction]) + list(FLAG_POINTS[direction])


def sweep_parts():
    """Phase errors in degrees: the warm-up, then the two measured directions.

    Forward runs from -210 to +210 deg and backward from there back to
    -210 deg, each through 0 deg. The two directions' points interleave, so
    together they resolve 2 deg around the dead-zone edge and the flag.
    """
    forward_side = side_points(0)
    forward = ([-END_DEG] + [-x for x in forward_side] + [0.0]
               + list(reversed(forward_side)) + [END_DEG])
    backward_side = side_points(1)
    # opens at +END_DEG as well, so each direction reaches past 200 deg on both
    # sides however far the cycles miss their plan (1.3 deg low at ss and -40 C)
    backward = ([END_DEG] + backward_side + [0.0] + [-x for x in reversed(backward_side)]
                + [-END_DEG])
    return list(WARM_UP), forward, backward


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


def reference_rises(errors):
    """Rise of each reference edge, in the stimulus's own time: cycle 0's divided rise at 0."""
    errors = np.asarray(errors, float)
    return PERIOD * np.arange(errors.size) - errors / 360.0 * PERIOD


def stimulus_lines(errors=None):
    """PWL points of the reference source, rise at -E of each cycle, 50% duty.

    Returns the lines and the stop time, one period past the last divided
    rise at the nominal delay.
    """
    errors = schedule() if errors is None else errors
    rises = reference_rises(errors)
    if rises[0] - EDGE / 2 <= 0.0:
        raise WaveformError("the first reference edge starts before the stimulus")
    points = [(0.0, "0")]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"),
                   (fall - EDGE / 2, "{vdd}"), (fall + EDGE / 2, "0")]
    lines = []
    for start in range(0, len(points), 4):
        chunk = " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points[start:start + 4])
        lines.append("+ " + chunk)
    stop = NOMINAL_DELAY + len(errors) * PERIOD
    return lines, stop


def probe_offset(errors=None):
    """Time from the probed cycle's reference edge to its divided rise, as planned."""
    errors = schedule() if errors is None else errors
    return errors[PROBE_CYCLE] / 360.0 * PERIOD


def probe_stop(errors=None):
    """End of the probe run, 1 ns past the probed cycle's later edge at the nominal delay."""
    errors = schedule() if errors is None else errors
    rise = NOMINAL_DELAY + reference_rises(errors)[PROBE_CYCLE]
    return max(rise, NOMINAL_DELAY + PROBE_CYCLE * PERIOD) + 1e-9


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


def check_plan(errors, planned):
    """Raise when a measured cycle sits far from its planned point."""
    miss = np.abs(np.asarray(errors) - np.asarray(planned))
    worst = int(np.argmax(miss))
    if miss[worst] > MOST_MISS_DEG:
        raise WaveformError(
            f"cycle {worst} measured {errors[worst]:.1f} deg against {planned[worst]:.1f} planned")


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
    planned = schedule()
    count = len(planned)
    if ref_rise.size != count:
        raise WaveformError(f"{ref_rise.size} reference edges, the sweep has {count}")
    errors, anchors = cycle_errors(ref_rise, div_rise, planned[0])
    check_plan(errors, planned)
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
        print(f"* probe: cycle {PROBE_CYCLE}, reference {-probe_offset() * 1e9:.4f}n "
              f"after the divided rise, stop {probe_stop() * 1e9:.3f}n")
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
