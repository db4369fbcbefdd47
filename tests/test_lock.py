import numpy as np
import pytest

from cobquad.lock import judge_lock
from cobquad.waveform import WaveformError

REF_PERIOD = 8e-9
RATIO = 32
PERIOD = REF_PERIOD / RATIO
REF_EDGES = np.arange(21) * REF_PERIOD


def oscillator(phase_deg, ppm=0.0):
    """Rising crossings of a clock whose phase at time t is phase_deg(t).

    phase_deg is a number or a slow function of time; ppm stretches the period.
    """
    period = PERIOD * (1 + ppm * 1e-6)
    phase = phase_deg if callable(phase_deg) else (lambda t: np.full_like(t, phase_deg))
    index = np.arange(-2, 21 * RATIO + 2)
    t = index * period
    # solve t = (m - phase(t) / 360) * period
    for _ in range(30):
        t = (index - phase(t) / 360) * period
    return t


def ramp(start_deg, stop_deg, t_start=10 * REF_PERIOD, t_stop=20 * REF_PERIOD):
    """Phase that holds at start_deg, then moves linearly to stop_deg."""
    def phase(t):
        fraction = np.clip((t - t_start) / (t_stop - t_start), 0.0, 1.0)
        return start_deg + (stop_deg - start_deg) * fraction
    return phase


def test_locked_clock():
    result = judge_lock(REF_EDGES, oscillator(30.0), PERIOD)
    assert result.locked
    assert result.phase_lock_deg == pytest.approx(30.0, abs=1e-6)
    assert result.worst_period_error_ppm == pytest.approx(0.0, abs=1e-3)
    assert result.worst_phase_error_deg == pytest.approx(0.0, abs=1e-6)
    assert result.cycles == 10
    assert result.period_error_ppm.size == result.phase_error_deg.size == 20
    np.testing.assert_array_equal(result.times, REF_EDGES[1:])


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_frequency_off(ppm):
    result = judge_lock(REF_EDGES, oscillator(30.0, ppm=ppm), PERIOD)
    assert not result.locked
    # a slow clock has a long period: the error keeps its sign
    np.testing.assert_allclose(result.period_error_ppm, ppm, atol=0.01)
    assert result.worst_period_error_ppm == pytest.approx(300.0, abs=0.01)


def test_frequency_within_limit_drifts_in_phase():
    # 150 ppm passes the period check but moves the sampled phase 1.7 deg a cycle
    result = judge_lock(REF_EDGES, oscillator(30.0, ppm=150.0), PERIOD)
    assert not result.locked
    assert result.worst_period_error_ppm == pytest.approx(150.0, abs=0.01)
    phase_step = np.diff(result.phase_error_deg)
    np.testing.assert_allclose(phase_step, -150e-6 * RATIO * 360, atol=1e-3)


@pytest.mark.parametrize("start, stop", [(30.0, 44.0), (44.0, 30.0)])
def test_phase_wobble(start, stop):
    # 14 deg over the judged cycles: 6.3 deg from the mean, at 122 ppm
    result = judge_lock(REF_EDGES, oscillator(ramp(start, stop)), PERIOD)
    assert not result.locked
    assert result.worst_period_error_ppm == pytest.approx(14 / 360 / (10 * RATIO) * 1e6, rel=1e-3)
    assert result.worst_period_error_ppm < 200.0
    assert result.worst_phase_error_deg == pytest.approx(6.3, abs=0.05)
    # phases sampled at the closing edges, 1.4 deg apart: mean 0.55 of the way
    assert result.phase_lock_deg == pytest.approx(start + 0.55 * (stop - start), abs=0.05)


@pytest.mark.parametrize("start, stop", [(30.0, 36.0), (36.0, 30.0)])
def test_phase_wobble_within_limit(start, stop):
    result = judge_lock(REF_EDGES, oscillator(ramp(start, stop)), PERIOD)
    assert result.locked
    assert result.worst_phase_error_deg == pytest.approx(2.7, abs=0.05)


def test_lock_phase_across_zero():
    # phases 358.4 to 2 deg: the circular mean sits near 0, an arithmetic one near 180
    result = judge_lock(REF_EDGES, oscillator(ramp(-2.0, 2.0)), PERIOD)
    assert result.locked
    assert wrap_to_zero(result.phase_lock_deg) == pytest.approx(0.2, abs=0.05)
    assert result.worst_phase_error_deg < 2.0


def wrap_to_zero(angle):
    return (angle + 180.0) % 360.0 - 180.0


def test_given_lock_phase():
    locked_at_37 = oscillator(37.0)
    assert judge_lock(REF_EDGES, locked_at_37, PERIOD, phase_lock=37.0).locked
    assert judge_lock(REF_EDGES, locked_at_37, PERIOD, phase_lock=37.0 + 360.0).locked
    result = judge_lock(REF_EDGES, locked_at_37, PERIOD, phase_lock=30.0)
    assert not result.locked
    np.testing.assert_allclose(result.phase_error_deg, 7.0, atol=1e-6)
    result = judge_lock(REF_EDGES, locked_at_37, PERIOD, phase_lock=44.0)
    assert not result.locked
    np.testing.assert_allclose(result.phase_error_deg, -7.0, atol=1e-6)
    # a tiny negative lock phase reads 0, not 360
    assert judge_lock(REF_EDGES, oscillator(0.0), PERIOD, phase_lock=-1e-17).phase_lock_deg == 0.0
    # 2 deg against 358 deg is 4 deg, not 356
    result = judge_lock(REF_EDGES, oscillator(2.0), PERIOD, phase_lock=358.0)
    assert result.locked
    assert result.worst_phase_error_deg == pytest.approx(4.0, abs=1e-6)


def test_early_cycles_not_judged():
    # 500 deg of drift in the first ten cycles, then steady at 30 deg
    settling = ramp(530.0, 30.0, t_start=0.0, t_stop=10 * REF_PERIOD)
    result = judge_lock(REF_EDGES, oscillator(settling), PERIOD)
    assert result.locked
    assert result.period_error_ppm[0] == pytest.approx(500 / 360 / (10 * RATIO) * 1e6, rel=0.01)
    assert not judge_lock(REF_EDGES, oscillator(settling), PERIOD, cycles=12).locked


def test_limits_follow_arguments():
    result = judge_lock(REF_EDGES, oscillator(30.0, ppm=300.0), PERIOD, ppm=400.0, degrees=30.0)
    assert result.locked
    result = judge_lock(REF_EDGES, oscillator(30.0, ppm=300.0), PERIOD, cycles=1, ppm=250.0)
    assert not result.locked


def test_too_few_reference_edges():
    with pytest.raises(WaveformError, match="needs 11"):
        judge_lock(REF_EDGES[:10], oscillator(30.0), PERIOD)
    assert judge_lock(REF_EDGES[:11], oscillator(30.0), PERIOD).locked


@pytest.mark.parametrize("change, message", [
    (dict(period_nominal=0.0), "positive"),
    (dict(period_nominal=np.nan), "finite"),
    (dict(cycles=0), "whole number"),
    (dict(cycles=2.5), "whole number"),
    (dict(ppm=-200.0), "positive"),
    (dict(degrees=0.0), "positive"),
    (dict(phase_lock=np.nan), "finite"),
    (dict(phase_lock="lock"), "not a number"),
])
def test_bad_arguments(change, message):
    arguments = dict(ref_times=REF_EDGES, rise_times=oscillator(30.0), period_nominal=PERIOD)
    arguments.update(change)
    with pytest.raises(WaveformError, match=message):
        judge_lock(**arguments)


def test_bad_edges():
    rise = oscillator(30.0)
    # oscillator stopped through cycle 15
    stopped = rise[(rise < 15 * REF_PERIOD) | (rise > 16 * REF_PERIOD)]
    with pytest.raises(WaveformError, match="window 15 .* 0 crossings"):
        judge_lock(REF_EDGES, stopped, PERIOD)
    # stopped for part of cycle 15: a long mean period
    paused = rise[(rise < 15.2 * REF_PERIOD) | (rise > 15.9 * REF_PERIOD)]
    result = judge_lock(REF_EDGES, paused, PERIOD)
    assert not result.locked
    assert result.period_error_ppm[15] > 1e6
    # reference runs past the last oscillator crossing
    with pytest.raises(WaveformError, match="outside"):
        judge_lock(np.append(REF_EDGES, 22 * REF_PERIOD), rise, PERIOD)
    with pytest.raises(WaveformError, match="NaN"):
        judge_lock(np.where(REF_EDGES == REF_EDGES[5], np.nan, REF_EDGES), rise, PERIOD)
    with pytest.raises(WaveformError, match="does not increase"):
        judge_lock(REF_EDGES[::-1], rise, PERIOD)
    with pytest.raises(WaveformError, match="does not increase"):
        judge_lock(REF_EDGES, np.sort(np.append(rise, rise[40])), PERIOD)
