"""Figures of the spur bench: oscillator gain, lock phase, detector gain, pump offset, ripple and spur.

Every function raises SpurError (a WaveformError) on input it cannot measure.
Phases are in degrees of the oscillator, charges in coulombs per reference cycle.
"""

import math
import re

import numpy as np

from cobquad import waveform

REFERENCE_HZ = 125e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ


class SpurError(waveform.WaveformError):
    """A figure of the spur bench that cannot be made."""


def oscillator_frequency(t, v, t_start):
    """Mean frequency of v's rising zero crossings after t_start."""
    rises = waveform.crossings(t, v, 0.0, "rise")
    rises = rises[rises >= t_start]
    if rises.size < 8:
        raise SpurError(f"{rises.size} oscillator cycles after {t_start:.3g} s, needs 8")
    return (rises.size - 1) / (rises[-1] - rises[0])


def oscillator_gain(v_low, f_low, v_high, f_high):
    """Signed gain in Hz/V from two points of the tuning curve."""
    v_low = waveform.require_number(v_low, "v_low")
    v_high = waveform.require_number(v_high, "v_high")
    f_low = waveform.require_number(f_low, "f_low")
    f_high = waveform.require_number(f_high, "f_high")
    if v_high == v_low:
        raise SpurError("the two tuning voltages are equal")
    if f_low <= 0.0 or f_high <= 0.0:
        raise SpurError(f"oscillator frequency not positive: {f_low}, {f_high}")
    return (f_high - f_low) / (v_high - v_low)


def lock_phase(phases_deg, charges, slope_sign):
    """Phase where the charge per cycle crosses zero with the given slope sign.

    phases_deg is a sweep over one oscillator cycle in increasing order and
    charges the net charge per reference cycle at each. The sweep wraps, so
    the step from the last point to the first counts. slope_sign +1 picks a
    crossing from negative to positive charge, -1 the other. A sweep with
    no such crossing, or with two, raises.
    """
    phases = waveform.require_increasing(phases_deg, "phases_deg", minimum=4)
    if phases[-1] - phases[0] >= 360.0:
        raise SpurError("the phase sweep spans a whole cycle or more")
    values = np.asarray(charges, dtype=float)
    if values.shape != phases.shape or not np.all(np.isfinite(values)):
        raise SpurError("charges do not match the phases, or hold NaN")
    if slope_sign not in (1, -1):
        raise SpurError(f"slope_sign must be +1 or -1, got {slope_sign!r}")

    # each step, the last one wrapping
    found = []
    for index in range(phases.size):
        following = (index + 1) % phases.size
        p1, p2 = phases[index], phases[following]
        if following == 0:
            p2 += 360.0
        q1, q2 = values[index], values[following]
        if slope_sign * q1 < 0.0 <= slope_sign * q2:
            found.append(p1 + (p2 - p1) * (-q1) / (q2 - q1))
    if len(found) != 1:
        raise SpurError(f"{len(found)} lock points of slope {slope_sign:+d} in the sweep, needs 1")
    return float(np.mod(found[0], 360.0))


def detector_gain(charge_plus, charge_minus, step_deg, period=REFERENCE_PERIOD):
    """Gain in A/rad, averaged over the reference period, from charges at +/- step_deg."""
    charge_plus = waveform.require_number(charge_plus, "charge_plus")
    charge_minus = waveform.require_number(charge_minus, "charge_minus")
    step_deg = waveform.require_number(step_deg, "step_deg")
    period = waveform.require_number(period, "period")
    if step_deg <= 0.0 or period <= 0.0:
        raise SpurError("step and period must be positive")
    return (charge_plus - charge_minus) / (2.0 * math.radians(step_deg)) / period


def periodic_ripple(t, v, frequency, t_stop, cycles, tolerance=0.2, floor=20e-6,
                    smooth=250e-12):
    """Ripple amplitude at frequency over the last `cycles` periods before t_stop.

    The waveform first passes a boxcar of `smooth` seconds, one oscillator
    period: a free-running oscillator's own ripple on vtune lies off the
    reference's harmonics and would leak into the tone. The boxcar's small
    loss at the reference frequency is put back. A straight line through the
    first and last periods' means is then taken out: a slow drift left by
    the start-up is not ripple, and a ramp would leak into the tone.
    The amplitude of each of the last two periods is measured as well; when
    they differ by more than `tolerance` of the whole figure and by more than
    `floor` volts, the ripple has not settled and the function raises.
    Returns (amplitude, drift in volts per period).
    """
    cycles = waveform.require_whole(cycles, "cycles", minimum=2)
    frequency = waveform.require_number(frequency, "frequency")
    smooth = waveform.require_number(smooth, "smooth")
    if frequency <= 0.0 or smooth <= 0.0:
        raise SpurError("frequency and boxcar must be positive")
    period = 1.0 / frequency
    t_stop = waveform.require_number(t_stop, "t_stop")
    start = t_stop - cycles * period
    t = waveform.require_increasing(t, "time")
    values = np.asarray(v, dtype=float)
    if values.shape != t.shape or not np.all(np.isfinite(values)):
        raise SpurError("the ripple waveform does not match its time vector, or holds NaN")
    if start - smooth < t[0] or t_stop > t[-1] * (1 + 1e-9):
        raise SpurError(f"window {start:.4g} to {t_stop:.4g} s lies outside the run")

    # trailing boxcar on a uniform grid
    taps = 50
    step = smooth / taps
    grid = np.arange(start - smooth, t_stop + step / 2, step)
    fine = np.interp(grid, t, values)
    smoothed = np.concatenate((fine[:taps - 1], np.convolve(fine, np.ones(taps) / taps, "valid")))
    loss = math.sin(math.pi * frequency * smooth) / (math.pi * frequency * smooth)

    # line through the first and last periods' means
    inside = (grid >= start) & (grid < start + period)
    mean_first = float(np.mean(smoothed[inside]))
    inside = (grid >= t_stop - period) & (grid < t_stop)
    mean_last = float(np.mean(smoothed[inside]))
    slope = (mean_last - mean_first) / ((cycles - 1) * period)
    flat = smoothed - slope * (grid - start)

    amplitude = waveform.tone_amplitude(grid, flat, frequency, start, cycles) / loss
    last = waveform.tone_amplitude(grid, flat, frequency, t_stop - period, 1) / loss
    before = waveform.tone_amplitude(grid, flat, frequency, t_stop - 2 * period, 1) / loss
    if abs(last - before) > max(tolerance * amplitude, floor):
        raise SpurError(
            f"ripple not periodic: {before * 1e3:.4f} mV then {last * 1e3:.4f} mV"
        )
    return amplitude, slope * period


def cycle_charges(log, cycles):
    """Charges q_0 to q_(cycles-1) from the measures of a stepped run."""
    cycles = waveform.require_whole(cycles, "cycles")
    values = []
    for cycle in range(cycles):
        name = f"q_{cycle}"
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise SpurError(f"measure {name} missing from the log")
        values.append(float(match.group(1)))
    return values


def sequence_charges(log, count, opening, tolerance=0.05, floor=0.5e-15):
    """Charge per cycle of each case from the measures q_CYCLE of a stepped run.

    The run's cycles are case 0 `opening` times, then case 0, case 1, ...,
    case count-1, and case 0 again, so case k is cycle k + opening. The last
    cycle repeats case 0; the two must agree within `tolerance` or `floor`
    coulombs, or the pump has not settled. The floor of 0.5 fC, 0.02 rad at
    the nominal gain, admits the pump's memory of about 1% of the step from
    the case before, which the last case, 45 degrees away, leaves.
    """
    count = waveform.require_whole(count, "count")
    opening = waveform.require_whole(opening, "opening")
    values = cycle_charges(log, opening + count + 1)
    first, repeat = values[opening], values[-1]
    if abs(first - repeat) > max(tolerance * abs(first), floor):
        raise SpurError(f"case 0 gives {first:.4g} C, then {repeat:.4g} C when repeated")
    return values[opening:-1]


def level_charges(log, cycles, tolerance=0.05, floor=0.5e-15):
    """Charge per cycle at each level of an offset run, from its measures q_CYCLE.

    The run's cycles hold each level twice, after two opening cycles at the
    locked voltage and before a closing pair at it: cycles 0 and 1 lock,
    2 and 3 the first level, and so on, the last two lock again. Only the
    second cycle of each pair counts, since the step to the next level lands
    in the first. The closing cycle must repeat cycle 1 within `tolerance` or
    `floor` coulombs, or the pump has not settled. Returns one charge a level.
    """
    cycles = waveform.require_whole(cycles, "cycles", minimum=6)
    if cycles % 2:
        raise SpurError(f"an offset run has an even number of cycles, not {cycles}")
    values = cycle_charges(log, cycles)
    first, repeat = values[1], values[-1]
    if abs(first - repeat) > max(tolerance * abs(first), floor):
        raise SpurError(f"the locked voltage gives {first:.4g} C, then {repeat:.4g} C at the end")
    return values[3:-2:2]


def pulse_current(charge, width):
    """Mean current in A during a pump pulse of `width` seconds that moves `charge`."""
    charge = waveform.require_number(charge, "charge")
    width = waveform.require_number(width, "width")
    if width <= 0.0:
        raise SpurError(f"pump pulse width not positive: {width}")
    return charge / width


def crossing_delay(reference_edge, sample_edge, source_time, lock_deg, slope_sign, frequency):
    """Delay from the reference edge to the oscillator crossing that the loop locks on.

    The bench's sine is sin(2 pi f (t - source_time) + phase). At the lock
    phase its crossing of the locking edge (rising for slope +1, falling for
    -1) nearest to the sampling edge is the effective sampling instant.
    """
    for name, value in (("reference_edge", reference_edge), ("sample_edge", sample_edge),
                        ("source_time", source_time), ("lock_deg", lock_deg),
                        ("frequency", frequency)):
        waveform.require_number(value, name)
    if slope_sign not in (1, -1):
        raise SpurError(f"slope_sign must be +1 or -1, got {slope_sign!r}")
    period = 1.0 / frequency
    edge_deg = 0.0 if slope_sign > 0 else 180.0
    first = source_time + (edge_deg - lock_deg) / 360.0 * period
    turns = round((sample_edge - first) / period)
    return first + turns * period - reference_edge


def divided_phase(t, reference, divided, level, t_start, t_stop, period=REFERENCE_PERIOD):
    """Mean phase in degrees of the reference's rising edges after div32's nearest rise.

    Takes the reference's rises in [t_start, t_stop); positive when div32
    leads, as in the loop bench. A reference rise with no div32 rise within
    half a period raises, as does a window without a reference rise.
    """
    period = waveform.require_number(period, "period")
    if period <= 0.0:
        raise SpurError("period must be positive")
    references = waveform.crossings(t, reference, level, "rise")
    references = references[(references >= t_start) & (references < t_stop)]
    dividers = waveform.crossings(t, divided, level, "rise")
    if references.size == 0 or dividers.size == 0:
        raise SpurError(f"{references.size} reference and {dividers.size} divided rises in the window")
    phases = []
    for edge in references:
        nearest = dividers[np.argmin(np.abs(dividers - edge))]
        if abs(edge - nearest) > period / 2:
            raise SpurError(f"no divided rise within half a period of the reference edge at {edge:.4g} s")
        phases.append(360.0 * (edge - nearest) / period)
    return float(np.mean(phases))


def spur_dbc(kvco_hz_per_v, ripple_v, frequency=REFERENCE_HZ):
    """Reference spur of narrowband FM from the ripple on vtune."""
    return waveform.fm_spur_dbc(kvco_hz_per_v, ripple_v, frequency)
