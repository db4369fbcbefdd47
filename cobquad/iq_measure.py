"""I/Q error and duty cycle of the four phases, from the differential crossings of I and Q.

I and Q are the differential outputs of the two phase buffers. The error is
Q's delay behind I, in degrees of the period, less 90: positive when Q lags
by more than a quarter period. It is taken at the rising crossings and again
at the falling ones, which differ by the duty difference of I and Q; a
quarter-rate serializer times on both, so the worst of the two is the one
that counts. Each phase's duty is the share of its period that it spends
high; the inverted phases have the complements.
"""

from dataclasses import dataclass

import numpy as np

from cobquad.waveform import WaveformError, _signal, crossings, require_number

# full cycles that a figure averages at least
MINIMUM_CYCLES = 4
# cycle-to-cycle spread of the period that betrays a missing or extra edge
PERIOD_SPREAD = 0.02


@dataclass
class Quadrature:
    """Figures over the whole cycles of one window."""

    cycles: int
    period_s: float
    lag_deg: float
    duty_i_pct: float
    duty_q_pct: float
    falling_lag_deg: float

    @property
    def frequency_hz(self):
        return 1.0 / self.period_s

    @property
    def error_deg(self):
        """Error at the rising crossings."""
        return self.lag_deg - 90.0

    @property
    def falling_error_deg(self):
        return self.falling_lag_deg - 90.0

    @property
    def worst_error_deg(self):
        """The rising or falling crossings' error, whichever is larger in magnitude."""
        return max(self.error_deg, self.falling_error_deg, key=abs)

    @property
    def duties_pct(self):
        """Duty of the phases at 0, 90, 180 and 270 deg."""
        return (self.duty_i_pct, self.duty_q_pct, 100.0 - self.duty_i_pct,
                100.0 - self.duty_q_pct)

    @property
    def duty_min_pct(self):
        return min(self.duties_pct)

    @property
    def duty_max_pct(self):
        return max(self.duties_pct)


def _edges(t, v, start, stop, name):
    rises = crossings(t, v, 0.0, "rise")
    falls = crossings(t, v, 0.0, "fall")
    inside = lambda times: times[(times >= start) & (times <= stop)]
    rises, falls = inside(rises), inside(falls)
    if rises.size < MINIMUM_CYCLES + 1:
        raise WaveformError(f"{name}: {rises.size} rises in the window, needs "
                            f"{MINIMUM_CYCLES + 1} for {MINIMUM_CYCLES} cycles")
    periods = np.diff(rises)
    spread = np.max(np.abs(periods - periods.mean())) / periods.mean()
    if spread > PERIOD_SPREAD:
        raise WaveformError(f"{name}: periods spread by {100 * spread:.1f}% "
                            "(a missing or extra edge)")
    return rises, falls


def _one_in_each(times, rises, what):
    """The one time of `times` inside each cycle [rises[k], rises[k+1])."""
    found = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = times[(times >= begin) & (times < end)]
        if inside.size != 1:
            raise WaveformError(f"{inside.size} {what} in the cycle from {begin:.6e} s")
        found.append(inside[0])
    return np.array(found)


def _duty(rises, falls, name):
    cycle_falls = _one_in_each(falls, rises, f"{name} falls")
    return 100.0 * float(np.mean((cycle_falls - rises[:-1]) / np.diff(rises)))


def quadrature(t, i, q, start, stop):
    """I/Q lag and the duties of I and Q over the whole cycles of I in [start, stop].

    i and q are the differential signals (positive less negative output).
    Raises WaveformError if either has too few cycles, a missing or extra
    edge, or input that is not a finite signal on t.
    """
    t, i = _signal(t, i, "I")
    _, q = _signal(t, q, "Q")
    start = require_number(start, "start")
    stop = require_number(stop, "stop")
    if not (t[0] <= start < stop <= t[-1]):
        raise WaveformError(f"window {start:.6e} to {stop:.6e} s lies outside the "
                            f"simulated {t[0]:.6e} to {t[-1]:.6e} s")
    i_rises, i_falls = _edges(t, i, start, stop, "I")
    q_rises, q_falls = _edges(t, q, start, stop, "Q")
    periods = np.diff(i_rises)
    delays = _one_in_each(q_rises, i_rises, "Q rises") - i_rises[:-1]
    lag = 360.0 * float(np.mean(delays / periods))
    # falling crossings: I's whole cycles from fall to fall
    fall_periods = np.diff(i_falls)
    if fall_periods.size < MINIMUM_CYCLES:
        raise WaveformError(f"I: {i_falls.size} falls in the window, needs "
                            f"{MINIMUM_CYCLES + 1} for {MINIMUM_CYCLES} cycles")
    fall_delays = _one_in_each(q_falls, i_falls, "Q falls") - i_falls[:-1]
    falling_lag = 360.0 * float(np.mean(fall_delays / fall_periods))
    return Quadrature(cycles=int(periods.size), period_s=float(periods.mean()), lag_deg=lag,
                      duty_i_pct=_duty(i_rises, i_falls, "I"),
                      duty_q_pct=_duty(q_rises, q_falls, "Q"), falling_lag_deg=falling_lag)


def delay(t, first, second, start, stop):
    """Mean delay of second's rises behind first's, within one period, in seconds."""
    found = quadrature(t, first, second, start, stop)
    return found.lag_deg / 360.0 * found.period_s
