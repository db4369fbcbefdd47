"""I/Q error and duty from differential crossings, on pairs of known answer."""

import numpy as np
import pytest

from cobquad.iq_measure import delay, quadrature
from cobquad.waveform import WaveformError

PERIOD = 250e-12
EDGE = 20e-12
STEP = 1e-12
CYCLES = 12


def clock(t, lag_deg, duty_pct, period=PERIOD):
    """Trapezoid of +-1 whose rise crosses zero lag_deg into each period."""
    points_t, points_v = [], []
    start = lag_deg / 360.0 * period
    for k in range(-1, CYCLES + 2):
        rise = start + k * period
        fall = rise + duty_pct / 100.0 * period
        points_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        points_v += [-1.0, 1.0, 1.0, -1.0]
    return np.interp(t, points_t, points_v)


def pair(lag_deg, duty_i, duty_q):
    t = np.arange(0.0, CYCLES * PERIOD, STEP)
    return t, clock(t, 0.0, duty_i), clock(t, lag_deg, duty_q)


WINDOW = (0.5 * PERIOD, (CYCLES - 0.5) * PERIOD)


def test_known_pair_92_deg_40_60_duty():
    t, i, q = pair(92.0, 40.0, 60.0)
    found = quadrature(t, i, q, *WINDOW)
    assert found.cycles == CYCLES - 2
    assert found.lag_deg == pytest.approx(92.0, abs=0.01)
    assert found.error_deg == pytest.approx(2.0, abs=0.01)
    assert found.frequency_hz == pytest.approx(4e9, rel=1e-6)
    assert found.duty_i_pct == pytest.approx(40.0, abs=0.01)
    assert found.duty_q_pct == pytest.approx(60.0, abs=0.01)
    assert found.duties_pct == pytest.approx((40.0, 60.0, 60.0, 40.0), abs=0.01)
    assert (found.duty_min_pct, found.duty_max_pct) == pytest.approx((40.0, 60.0), abs=0.01)
    # Q falls at 92 + 216 deg, I at 144: 164 deg behind
    assert found.falling_lag_deg == pytest.approx(164.0, abs=0.01)
    assert found.falling_error_deg == pytest.approx(74.0, abs=0.01)
    assert found.worst_error_deg == pytest.approx(74.0, abs=0.01)


@pytest.mark.parametrize("lag, duty_i, duty_q, rising, falling, worst", [
    # falling worse, either sign
    (90.5, 50.0, 50.4, 0.5, 1.94, 1.94),
    (89.5, 50.4, 50.0, -0.5, -1.94, -1.94),
    # rising worse, either sign
    (91.2, 50.2, 50.0, 1.2, 0.48, 1.2),
    (88.8, 50.0, 50.2, -1.2, -0.48, -1.2),
    # opposite signs, the larger magnitude in both orders
    (90.4, 50.3, 50.0, 0.4, -0.68, -0.68),
    (89.6, 50.0, 50.3, -0.4, 0.68, 0.68),
])
def test_worst_of_rising_and_falling_error(lag, duty_i, duty_q, rising, falling, worst):
    t, i, q = pair(lag, duty_i, duty_q)
    found = quadrature(t, i, q, *WINDOW)
    assert found.error_deg == pytest.approx(rising, abs=0.01)
    assert found.falling_error_deg == pytest.approx(falling, abs=0.01)
    assert found.worst_error_deg == pytest.approx(worst, abs=0.01)


def test_q_leading_quadrature_gives_negative_error():
    t, i, q = pair(88.0, 50.0, 50.0)
    assert quadrature(t, i, q, *WINDOW).error_deg == pytest.approx(-2.0, abs=0.01)


def test_swapped_order_reads_i_behind_q():
    t, i, q = pair(92.0, 40.0, 60.0)
    found = quadrature(t, q, i, *WINDOW)
    assert found.lag_deg == pytest.approx(268.0, abs=0.01)
    assert (found.duty_i_pct, found.duty_q_pct) == pytest.approx((60.0, 40.0), abs=0.01)


@pytest.mark.parametrize("duty_i, duty_q, least, greatest", [
    (47.0, 53.0, 47.0, 53.0),
    (53.0, 46.0, 46.0, 54.0),
    (49.0, 51.5, 48.5, 51.5),
    (51.5, 49.0, 48.5, 51.5),
])
def test_worst_duty_of_four_phases_in_either_order(duty_i, duty_q, least, greatest):
    t, i, q = pair(90.0, duty_i, duty_q)
    found = quadrature(t, i, q, *WINDOW)
    assert found.duty_min_pct == pytest.approx(least, abs=0.01)
    assert found.duty_max_pct == pytest.approx(greatest, abs=0.01)


def test_delay_in_seconds():
    t, i, q = pair(7.2, 50.0, 50.0)
    assert delay(t, i, q, *WINDOW) == pytest.approx(5e-12, abs=1e-14)


def test_missing_q_edge_fails():
    t, i, q = pair(92.0, 50.0, 50.0)
    q[(t > 5.0 * PERIOD) & (t < 6.2 * PERIOD)] = -1.0
    with pytest.raises(WaveformError):
        quadrature(t, i, q, *WINDOW)


def test_extra_edge_fails():
    t, i, q = pair(92.0, 50.0, 50.0)
    i[(t > 5.1 * PERIOD) & (t < 5.15 * PERIOD)] = -1.0
    with pytest.raises(WaveformError):
        quadrature(t, i, q, *WINDOW)


def test_flat_q_fails():
    t, i, _ = pair(92.0, 50.0, 50.0)
    with pytest.raises(WaveformError):
        quadrature(t, i, np.full_like(t, 0.3), *WINDOW)


def test_too_few_cycles_fail():
    t, i, q = pair(92.0, 50.0, 50.0)
    with pytest.raises(WaveformError):
        quadrature(t, i, q, 0.5 * PERIOD, 3.5 * PERIOD)


@pytest.mark.parametrize("damage", ["nan", "short", "text", "window"])
def test_garbled_input_fails(damage):
    t, i, q = pair(92.0, 50.0, 50.0)
    window = WINDOW
    if damage == "nan":
        q[100] = np.nan
    elif damage == "short":
        q = q[:-10]
    elif damage == "text":
        q = ["high"] * t.size
    else:
        window = (0.5 * PERIOD, 2 * CYCLES * PERIOD)
    with pytest.raises(WaveformError):
        quadrature(t, i, q, *window)


def test_time_that_does_not_increase_fails():
    t, i, q = pair(92.0, 50.0, 50.0)
    t[50] = t[49]
    with pytest.raises(WaveformError):
        quadrature(t, i, q, *WINDOW)
