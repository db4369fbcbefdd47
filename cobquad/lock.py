"""Lock judgement from the reference edges and the oscillator's rising crossings."""

from dataclasses import dataclass

import numpy as np

from cobquad.waveform import (
    WaveformError,
    mean_periods,
    phase_at,
    require_increasing,
    require_number,
    require_whole,
    worst,
    wrap_degrees,
)


@dataclass(frozen=True)
class LockJudgement:
    """Per-cycle errors of a loop and the verdict over its last cycles.

    Cycle k runs from reference edge k to edge k + 1. Its period error is
    that of the mean oscillator period inside it, and its phase error is
    that of the phase sampled at edge k + 1, which closes it.
    """

    locked: bool
    times: np.ndarray               # s, the edge that closes each cycle
    period_error_ppm: np.ndarray    # against the nominal period
    phase_error_deg: np.ndarray     # wrapped, against the lock phase
    phase_lock_deg: float           # in [0, 360)
    worst_period_error_ppm: float   # largest magnitude over the judged cycles
    worst_phase_error_deg: float    # largest magnitude over the judged cycles
    cycles: int                     # judged cycles, the last of the run


def judge_lock(ref_times, rise_times, period_nominal, cycles=10, ppm=200.0,
               degrees=5.0, phase_lock=None):
    """Judge lock over the last `cycles` reference cycles.

    ref_times are the reference's rising edges, where the loop samples the
    oscillator; rise_times are the oscillator's rising crossings. The loop
    is locked when every judged cycle's mean period lies within `ppm` of
    period_nominal and every judged sampled phase lies within `degrees` of
    the lock phase: phase_lock, or the circular mean of the judged phases.
    """
    ref = require_increasing(ref_times, "ref_times")
    rise = require_increasing(rise_times, "rise_times")
    period_nominal = require_number(period_nominal, "period_nominal")
    ppm = require_number(ppm, "ppm")
    degrees = require_number(degrees, "degrees")
    if period_nominal <= 0.0:
        raise WaveformError(f"period_nominal must be positive, got {period_nominal}")
    if ppm <= 0.0 or degrees <= 0.0:
        raise WaveformError(f"limits must be positive, got {ppm} ppm and {degrees} deg")
    cycles = require_whole(cycles, "cycles")
    if ref.size < cycles + 1:
        raise WaveformError(
            f"{ref.size} reference edges, judging {cycles} cycles needs {cycles + 1}"
        )

    # per-cycle period and sampled phase
    period_error = (mean_periods(rise, ref) / period_nominal - 1.0) * 1e6
    phase = phase_at(ref[1:], rise)

    # lock phase from the judged cycles
    judged = slice(-cycles, None)
    if phase_lock is None:
        radians = np.radians(phase[judged])
        phase_lock = np.degrees(np.angle(np.mean(np.exp(1j * radians))))
    phase_lock = float(np.mod(require_number(phase_lock, "phase_lock"), 360.0))
    # rounding in mod can return 360 for a tiny negative angle
    if phase_lock >= 360.0:
        phase_lock = 0.0
    phase_error = wrap_degrees(phase - phase_lock)

    worst_period = worst(np.abs(period_error[judged]), "max")
    worst_phase = worst(np.abs(phase_error[judged]), "max")
    return LockJudgement(
        locked=bool(worst_period <= ppm and worst_phase <= degrees),
        times=ref[1:],
        period_error_ppm=period_error,
        phase_error_deg=phase_error,
        phase_lock_deg=phase_lock,
        worst_period_error_ppm=worst_period,
        worst_phase_error_deg=worst_phase,
        cycles=cycles,
    )
