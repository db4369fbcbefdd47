import math
from pathlib import Path

import numpy as np
import pytest

from cobquad.acquisition import searched_band, voltage_for
from cobquad.loop_model import LinearLoop
from cobquad.loop_parameters import LoopParameters
from cobquad.step_compare import (
    StepError, fitted_run_response, judged_record, model_error_pct, phase_from_lock_rad,
    run_response, step_response,
)

CASES = Path(__file__).resolve().parent / "cases"
STEP = 41.7e-12
RESPONSE = STEP * np.array([1.0, 0.8, 0.4, 0.0, -0.2, -0.1, 0.0, 0.0])


def operating_point(corner="tt"):
    parameters = LoopParameters.from_json((CASES / f"model_{corner}.json").read_text())
    band = searched_band(parameters)
    return parameters, band, voltage_for(parameters, band, 4e9), parameters.extra["gain_code"]


# the metric

def test_equal_responses_agree():
    assert model_error_pct(RESPONSE, RESPONSE, STEP) == 0.0


def test_known_answer():
    # one cycle of four off by the whole step: sqrt(1/4) = 50%
    assert model_error_pct([1.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], 1.0) == pytest.approx(50.0)
    assert model_error_pct([1.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], -2.0) == pytest.approx(25.0)


def test_factor_of_two():
    rms = math.sqrt(np.mean(RESPONSE ** 2))
    assert model_error_pct(RESPONSE, 2 * RESPONSE, STEP) == pytest.approx(100 * rms / STEP)
    assert model_error_pct(RESPONSE, 2 * RESPONSE, STEP) > 20.0


def test_sign_flip():
    rms = math.sqrt(np.mean(RESPONSE ** 2))
    assert model_error_pct(RESPONSE, -RESPONSE, STEP) == pytest.approx(200 * rms / STEP)


def test_either_order():
    other = RESPONSE * 1.1
    assert model_error_pct(RESPONSE, other, STEP) == model_error_pct(other, RESPONSE, STEP)


@pytest.mark.parametrize("transistor, model, step", [
    (RESPONSE, RESPONSE[:-1], STEP),                       # unequal lengths
    (RESPONSE[:3], RESPONSE[:3], STEP),                    # too few cycles
    (np.r_[RESPONSE[:-1], np.nan], RESPONSE, STEP),        # a missing cycle
    (RESPONSE, RESPONSE, 0.0),
    (RESPONSE, RESPONSE, float("nan")),
    (RESPONSE, RESPONSE, "x"),
    ([[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0], [3.0, 4.0]], STEP),
    (["a"] * 8, RESPONSE, STEP),
])
def test_bad_responses_fail(transistor, model, step):
    with pytest.raises(StepError):
        model_error_pct(transistor, model, step)


# the model's own response

def test_step_response_starts_at_the_step_and_returns():
    parameters, band, vtune, gain = operating_point()
    response = step_response(parameters, band, vtune, gain, STEP, cycles=40)
    assert response.size == 40
    assert response[0] == pytest.approx(STEP, rel=1e-3)
    # a loop with about 40 deg of margin overshoots by a quarter of the step
    assert -0.35 * STEP < response.min() < -0.15 * STEP
    assert abs(response[-1]) < 0.1 * STEP


def test_small_steps_scale_and_keep_their_sign():
    parameters, band, vtune, gain = operating_point()
    small = step_response(parameters, band, vtune, gain, 1e-12, cycles=20)
    double = step_response(parameters, band, vtune, gain, 2e-12, cycles=20)
    negative = step_response(parameters, band, vtune, gain, -1e-12, cycles=20)
    assert model_error_pct(small, double / 2, 1e-12) < 0.5
    assert model_error_pct(small, -negative, 1e-12) < 0.5


def test_stepped_and_linear_models_agree():
    # the linear model's error response 1 / (s (1 + G)) at each reference edge
    parameters, band, vtune, gain = operating_point()
    loop = LinearLoop(parameters, band, vtune, gain)
    grid = np.concatenate([np.linspace(1.0, 1e5, 5000)[:-1], np.logspace(5, 10, 100000)])
    omega = 2 * np.pi * grid
    error = np.real(1.0 / (1j * omega * (1.0 + loop.open_loop(omega / (2 * np.pi)))))
    times = np.arange(24) * 8e-9 + 1e-15
    linear = [2 / np.pi * np.trapezoid(error * np.cos(omega * t), omega) for t in times]
    stepped = step_response(parameters, band, vtune, gain, 1e-12, cycles=24) / 1e-12
    assert linear[0] == pytest.approx(1.0, abs=0.01)
    assert model_error_pct(linear, stepped, 1.0) < 10.0


def test_bad_step_fails():
    parameters, band, vtune, gain = operating_point()
    for step in (0.0, float("inf"), 200e-12):
        with pytest.raises(StepError):
            step_response(parameters, band, vtune, gain, step)
    with pytest.raises(StepError):
        step_response(parameters, band, vtune, gain, STEP, cycles=2)


def test_unsettled_loop_fails():
    # 30 mV off the lock point the loop cannot settle in 20 cycles
    parameters, band, vtune, gain = operating_point()
    with pytest.raises(StepError):
        step_response(parameters, band, vtune + 0.03, gain, STEP, settle_cycles=20)


# a run started off lock, as the transistor bench makes it

def test_run_response_starts_at_its_initial_error():
    parameters, band, vtune, gain = operating_point()
    response = run_response(parameters, band, vtune, gain, 10e-12, STEP, 8, 32)
    assert response.size == 40
    assert response[0] == pytest.approx(10e-12, rel=1e-3)
    # the step lands on whatever error is left at the eighth edge
    assert response[8] - response[7] == pytest.approx(STEP, rel=0.2)
    assert abs(response[-1]) < 0.1 * STEP


def test_run_response_settled_start_is_the_step_response():
    parameters, band, vtune, gain = operating_point()
    settled = step_response(parameters, band, vtune, gain, STEP, cycles=32)
    run = run_response(parameters, band, vtune, gain, 0.0, STEP, 8, 32)
    assert np.max(np.abs(run[:8])) < 0.02 * STEP
    assert model_error_pct(run[8:], settled, STEP) < 2.0


def test_run_response_bad_input_fails():
    parameters, band, vtune, gain = operating_point()
    for initial, step, settle, after in ((0.0, 0.0, 8, 32), (200e-12, STEP, 8, 32),
                                         (0.0, STEP, 0, 32), (0.0, STEP, 8, 2.5)):
        with pytest.raises(StepError):
            run_response(parameters, band, vtune, gain, initial, step, settle, after)


# the start fitted to the record before the step

def test_fitted_start_recovers_a_known_run():
    parameters, band, vtune, gain = operating_point()
    known = run_response(parameters, band, vtune, gain, 12e-12, STEP, 8, 24, initial_v=-3e-3)
    fitted, start, offset = fitted_run_response(parameters, band, vtune, gain, known[:8], STEP, 24)
    assert start == pytest.approx(12e-12, abs=0.3e-12)
    assert offset == pytest.approx(-3e-3, abs=0.3e-3)
    assert model_error_pct(known[8:], fitted[8:], STEP) < 1.0


def test_fitted_start_keeps_the_step_a_prediction():
    # a record whose step is twice as large after the same start reads far off
    parameters, band, vtune, gain = operating_point()
    double = run_response(parameters, band, vtune, gain, 5e-12, 2 * STEP, 8, 24)
    fitted, _, _ = fitted_run_response(parameters, band, vtune, gain, double[:8], STEP, 24)
    assert model_error_pct(double[8:], fitted[8:], STEP) > 20.0


def test_fitted_start_needs_a_record():
    parameters, band, vtune, gain = operating_point()
    for before in ([1e-12, 2e-12], [1e-12, float("nan"), 1e-12, 1e-12]):
        with pytest.raises(StepError):
            fitted_run_response(parameters, band, vtune, gain, before, STEP, 24)


# the record judged against its last cycles, as the transistor bench judges its own

OUTPUT_HZ = 4e9
DEGREE = 1.0 / (360.0 * OUTPUT_HZ)


def test_judged_record_takes_the_last_cycles_mean_out():
    record = DEGREE * np.array([30.0, 20.0, 5.0, -12.0, -12.5, -11.5])
    judged = judged_record(record, 3, OUTPUT_HZ)
    assert judged / DEGREE == pytest.approx([42.0, 32.0, 17.0, 0.0, -0.5, 0.5], abs=1e-9)
    # the earlier cycles do not move the reference
    other = judged_record(np.r_[DEGREE * 80.0, record[1:]], 3, OUTPUT_HZ)
    assert other[1:] == pytest.approx(judged[1:], abs=1e-18)


def test_judged_record_wraps_around_half_a_cycle():
    record = DEGREE * np.array([90.0, 178.0, -178.0, 179.0, -179.0])
    judged = judged_record(record, 4, OUTPUT_HZ) / DEGREE
    assert judged == pytest.approx([-90.0, -2.0, 2.0, -1.0, 1.0], abs=1e-6)


@pytest.mark.parametrize("record, judged", [
    ([0.0, 1e-12, 2e-12, 3e-12], 0),
    ([0.0, 1e-12, 2e-12, 3e-12], 5),
    ([0.0, 1e-12, 2e-12, 3e-12], 2.5),
    ([0.0, 1e-12, float("nan"), 3e-12], 2),
    ([0.0, 1e-12], 1),
])
def test_judged_record_bad_input_fails(record, judged):
    with pytest.raises(StepError):
        judged_record(record, judged, OUTPUT_HZ)


def test_fitted_start_judged_recovers_a_known_run_still_on_its_tail():
    parameters, band, vtune, gain = operating_point()
    known = run_response(parameters, band, vtune, gain, 12e-12, STEP, 8, 24, initial_v=-3e-3)
    seen = judged_record(known, 10)
    # the tail leaves the judged cycles well off the lock point
    assert abs(np.mean(known[-10:])) > 0.05 * STEP
    fitted, start, offset = fitted_run_response(parameters, band, vtune, gain, seen[:8], STEP,
                                                24, judged=10)
    assert start == pytest.approx(12e-12, abs=0.3e-12)
    assert offset == pytest.approx(-3e-3, abs=0.3e-3)
    assert model_error_pct(seen[8:], fitted[8:], STEP) < 1.0
    # the same record read without the judged reference reads worse
    plain, _, _ = fitted_run_response(parameters, band, vtune, gain, seen[:8], STEP, 24)
    assert model_error_pct(seen[8:], plain[8:], STEP) > 2 * model_error_pct(seen[8:], fitted[8:],
                                                                            STEP)


# distance from the lock point, from C1's drift

def test_phase_from_lock_of_a_known_drift():
    # 0.5 uA into 48 pF: 83.3 uV a cycle; 2 uA/rad puts the loop 0.25 rad off
    drift = 0.5e-6 / 48e-12 * 8e-9
    capacitor = 0.8 + drift * np.arange(10)
    falling = phase_from_lock_rad(capacitor, 48e-12, 8e-9, 2e-6, -1)
    assert falling == pytest.approx(0.25, rel=1e-6)
    # the oscillator's gain sign turns the error over, C1 scales it
    assert phase_from_lock_rad(capacitor, 48e-12, 8e-9, 2e-6, 1) == pytest.approx(-0.25, rel=1e-6)
    assert phase_from_lock_rad(capacitor, 96e-12, 8e-9, 2e-6, -1) == pytest.approx(0.5, rel=1e-6)
    # a discharging C1 lies on the other side, a still one at the lock point
    assert phase_from_lock_rad(capacitor[::-1], 48e-12, 8e-9, 2e-6, -1) == pytest.approx(
        -0.25, rel=1e-6)
    assert phase_from_lock_rad(np.full(10, 0.8), 48e-12, 8e-9, 2e-6, -1) == pytest.approx(
        0.0, abs=1e-12)


@pytest.mark.parametrize("capacitor, c1, period, slope, sign", [
    ([0.8, 0.8, float("nan"), 0.8], 48e-12, 8e-9, 2e-6, -1),
    ([0.8, 0.8], 48e-12, 8e-9, 2e-6, -1),
    ([0.8] * 10, 0.0, 8e-9, 2e-6, -1),
    ([0.8] * 10, 48e-12, 8e-9, -2e-6, -1),
    ([0.8] * 10, 48e-12, 8e-9, 2e-6, 0),
    ([0.8] * 10, 48e-12, None, 2e-6, 1),
])
def test_phase_from_lock_bad_input_fails(capacitor, c1, period, slope, sign):
    with pytest.raises(StepError):
        phase_from_lock_rad(capacitor, c1, period, slope, sign)
