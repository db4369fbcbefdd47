"""The loop's response to a phase step, on transistors against the model."""

import math
from dataclasses import replace

import numpy as np

from cobquad.acquisition import AcquisitionModel, sequencer_pins
from cobquad.loop_model import DIVISION, REFERENCE_HZ, ModelError

LEAST_CYCLES = 4
SETTLE_CYCLES = 400
SETTLED_RAD = 1e-4


class StepError(ModelError):
    """Responses that cannot be compared, or a loop that does not settle."""


def _response(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise StepError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise StepError(f"{name} must be one value a cycle")
    if array.size < LEAST_CYCLES:
        raise StepError(f"{name} has {array.size} cycles, needs {LEAST_CYCLES}")
    if not np.all(np.isfinite(array)):
        raise StepError(f"{name} has missing cycles (NaN or infinite)")
    return array


def model_error_pct(transistor, model, step):
    """RMS difference of two step responses, as a percentage of the step.

    Each response is the phase error at every reference cycle from the
    first moved edge on, in the unit of `step`. The figure is the root mean
    square of their difference over those cycles, divided by |step|.
    """
    a = _response(transistor, "transistor response")
    b = _response(model, "model response")
    if a.size != b.size:
        raise StepError(f"responses cover {a.size} and {b.size} cycles")
    try:
        step = float(step)
    except (TypeError, ValueError):
        raise StepError(f"step is not a number: {step!r}") from None
    if not math.isfinite(step) or step == 0.0:
        raise StepError(f"step must be finite and non-zero, got {step!r}")
    return 100.0 * math.sqrt(float(np.mean((a - b) ** 2))) / abs(step)


def step_response(parameters, band, vtune, gain_code, step_s, cycles=40,
                  reference_hz=REFERENCE_HZ, settle_cycles=SETTLE_CYCLES, seed=1):
    """The time-stepped model's phase error, in seconds, at each reference edge after a step.

    The loop runs locked (dead zone and guard on, sampling pump on) from
    every capacitor at vtune until its sampled phase stands still. Every
    reference edge from the next one on then moves step_s later. Value k is
    the output's timing error at edge k against the settled one, so value
    0 equals step_s and the loop pulls the error back to zero.
    """
    if not isinstance(cycles, int) or cycles < LEAST_CYCLES:
        raise StepError(f"cycles must be a whole number of at least {LEAST_CYCLES}")
    step_s = float(step_s)
    if not math.isfinite(step_s) or step_s == 0.0:
        raise StepError(f"step must be finite and non-zero, got {step_s!r}")
    period = 1.0 / reference_hz
    output_hz = DIVISION * reference_hz
    if abs(step_s) * output_hz >= 0.5:
        raise StepError("a step of half an output cycle or more has no defined error")

    model = AcquisitionModel(parameters, reference_hz, seed)
    pins = sequencer_pins(band, gain_code, 4)
    model.pins = replace(model.pins, gain=gain_code)
    model.start_at(vtune, divided_lag_deg=0.0, sampled_phase_rad=0.0, band=band)
    model.record(output_hz)
    for _ in range(settle_cycles):
        out = model.advance(pins, period)
        if out.activity:
            raise StepError("the dead zone passed a pulse while the loop settled")
    last = [sample.phase_rad for sample in model.samples[-20:]]
    if len(last) < 20 or max(last) - min(last) > SETTLED_RAD:
        raise StepError(f"the loop has not settled in {settle_cycles} reference cycles")
    settled = last[-1]

    first = len(model.samples)
    model.set_reference(reference_hz, phase_step=step_s)
    while len(model.samples) < first + cycles:
        model.advance(pins, period)
    errors = []
    for sample in model.samples[first:first + cycles]:
        turn = (sample.phase_rad - settled + math.pi) % (2 * math.pi) - math.pi
        errors.append(turn / (2 * math.pi * output_hz))
    return np.array(errors)


def run_response(parameters, band, vtune, gain_code, initial_s, step_s, settle_cycles,
                 step_cycles, reference_hz=REFERENCE_HZ, seed=1, initial_v=0.0):
    """The model's phase error, in seconds, at every reference edge of a run
    started off lock in phase.

    The loop starts locked (dead zone and guard on, sampling pump on) with
    every capacitor at vtune + initial_v and the output's timing error
    initial_s at the first edge. After settle_cycles edges every later edge moves step_s
    later, for step_cycles more. Value k is the timing error at edge k
    against the lock point, so value 0 is initial_s; this is the record a
    transistor run of the same plan gives.
    """
    for name, value in (("settle_cycles", settle_cycles), ("step_cycles", step_cycles)):
        if not isinstance(value, int) or value < 1:
            raise StepError(f"{name} must be a whole number of at least 1")
    step_s, initial_s = float(step_s), float(initial_s)
    if not math.isfinite(step_s) or step_s == 0.0:
        raise StepError(f"step must be finite and non-zero, got {step_s!r}")
    period = 1.0 / reference_hz
    output_hz = DIVISION * reference_hz
    for name, value in (("step", step_s), ("initial error", initial_s)):
        if not math.isfinite(value) or abs(value) * output_hz >= 0.5:
            raise StepError(f"{name} of half an output cycle or more has no defined error")

    model = AcquisitionModel(parameters, reference_hz, seed, band=band)
    pins = sequencer_pins(band, gain_code, 4)
    model.pins = replace(model.pins, gain=gain_code)
    model.start_at(vtune + float(initial_v), divided_lag_deg=0.0,
                   sampled_phase_rad=2 * math.pi * output_hz * initial_s, band=band)
    model.record(output_hz)
    while len(model.samples) < settle_cycles:
        model.advance(pins, period)
    model.set_reference(reference_hz, phase_step=step_s)
    while len(model.samples) < settle_cycles + step_cycles:
        model.advance(pins, period)
    return np.array([sample.phase_rad / (2 * math.pi * output_hz)
                     for sample in model.samples[:settle_cycles + step_cycles]])


def judged_record(record_s, judged, output_hz=DIVISION * REFERENCE_HZ):
    """A record of timing errors referred to the circular mean of its last `judged` values.

    The transistor bench judges its phase against the mean of the last
    cycles it runs, since it cannot see the lock point itself; a model's
    record judged the same way compares with it like for like, whether or
    not the loop has reached its lock point by then.
    """
    record = _response(record_s, "record")
    if isinstance(judged, bool) or not isinstance(judged, (int, np.integer)) or judged < 1:
        raise StepError(f"judged cycles must be a whole number of at least 1, got {judged!r}")
    if judged > record.size:
        raise StepError(f"{judged} judged cycles in a record of {record.size}")
    turn = 2 * math.pi * output_hz
    centre = np.angle(np.mean(np.exp(1j * turn * record[-judged:])))
    wrapped = (turn * record - centre + math.pi) % (2 * math.pi) - math.pi
    return wrapped / turn


def phase_from_lock_rad(capacitor_v, c1_f, period_s, detector_slope_a_per_rad, kvco_sign):
    """Sampled phase against the lock point, from the drift of the filter's C1.

    capacitor_v holds C1's mean voltage over each of the last reference
    cycles. At the lock point the pumps' mean current is zero, so C1
    stands still; a loop still on its slow tail charges C1 with the
    detector's current at its phase error. The detector pushes the
    frequency back against the oscillator's gain sign, so the error is
    -sign x current / slope (rad), in the sense of the bench's record.
    """
    values = _response(capacitor_v, "C1 voltages")
    for name, value in (("C1", c1_f), ("period", period_s),
                        ("detector slope", detector_slope_a_per_rad)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
            raise StepError(f"{name} must be positive, got {value!r}")
    if kvco_sign not in (1, -1):
        raise StepError(f"kvco_sign must be +1 or -1, got {kvco_sign!r}")
    drift = np.polyfit(np.arange(values.size), values, 1)[0] / period_s
    current = c1_f * drift
    return -kvco_sign * current / detector_slope_a_per_rad


def fitted_run_response(parameters, band, vtune, gain_code, before_s, step_s, step_cycles,
                        reference_hz=REFERENCE_HZ, judged=None):
    """The model's run from the start that best matches a measured record before the step.

    before_s holds the measured timing error at each edge before the step.
    The start's timing error and its filter voltage (a frequency error)
    are fitted to it by least squares; the model then runs on through the
    step, so what follows the step is the model's own prediction. With
    `judged` the model's record is referred to the mean of its last
    `judged` edges (judged_record), before the fit as after, as the
    transistor bench refers its own. Returns the whole record, the start's
    error and its voltage offset.
    """
    from scipy.optimize import least_squares

    before = _response(before_s, "record before the step")
    settle = before.size

    def run(start):
        record = run_response(parameters, band, vtune, gain_code, start[0] * 1e-12, step_s,
                              settle, step_cycles, reference_hz, initial_v=start[1] * 1e-3)
        if judged is None:
            return record
        return judged_record(record, judged, DIVISION * reference_hz)

    def residual(start):
        return (run(start)[:settle] - before) * 1e12

    guess = np.array([before[0] * 1e12, 0.0])
    result = least_squares(residual, guess, x_scale=[1.0, 1.0], diff_step=1e-3, max_nfev=60)
    return run(result.x), result.x[0] * 1e-12, result.x[1] * 1e-3
