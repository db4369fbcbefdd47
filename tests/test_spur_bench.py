"""Spur bench figures on signals with known answers."""

import math

import numpy as np
import pytest

from cobquad import spur_bench
from cobquad.spur_bench import SpurError


# oscillator frequency and gain

def test_oscillator_frequency_of_a_known_sine():
    t = np.arange(0.0, 14e-9, 5e-12)
    v = np.sin(2 * np.pi * 4.02e9 * t + 0.3)
    assert spur_bench.oscillator_frequency(t, v, 8e-9) == pytest.approx(4.02e9, rel=1e-4)


def test_oscillator_frequency_of_a_dead_oscillator_raises():
    t = np.arange(0.0, 14e-9, 5e-12)
    with pytest.raises(SpurError):
        spur_bench.oscillator_frequency(t, 1e-3 * np.ones_like(t), 8e-9)


def test_oscillator_gain_sign_and_size_in_both_orders():
    assert spur_bench.oscillator_gain(0.8, 4.10e9, 1.0, 4.02e9) == pytest.approx(-400e6)
    assert spur_bench.oscillator_gain(1.0, 4.02e9, 0.8, 4.10e9) == pytest.approx(-400e6)
    assert spur_bench.oscillator_gain(0.8, 3.98e9, 1.0, 4.02e9) == pytest.approx(200e6)


@pytest.mark.parametrize("args", [(0.9, 4e9, 0.9, 4.1e9), (0.8, 0.0, 1.0, 4e9), (0.8, "x", 1.0, 4e9)])
def test_oscillator_gain_rejects_bad_points(args):
    with pytest.raises(spur_bench.waveform.WaveformError):
        spur_bench.oscillator_gain(*args)


# lock point

SWEEP = [45.0 * k for k in range(8)]


def charge_curve(lock_deg, scale=12e-15):
    """A saturating detector curve that rises through zero at lock_deg."""
    return [scale * math.tanh(2 * math.sin(math.radians(p - lock_deg))) for p in SWEEP]


def test_lock_phase_picks_the_crossing_of_the_asked_slope():
    # 45-degree steps on a saturating curve: the coarse point is within a few degrees
    charges = charge_curve(80.0)
    assert spur_bench.lock_phase(SWEEP, charges, 1) == pytest.approx(80.0, abs=5.0)
    assert spur_bench.lock_phase(SWEEP, charges, -1) == pytest.approx(260.0, abs=5.0)


def test_lock_phase_across_the_wrap():
    charges = charge_curve(340.0)
    assert spur_bench.lock_phase(SWEEP, charges, 1) == pytest.approx(340.0, abs=5.0)
    assert spur_bench.lock_phase(SWEEP, charges, -1) == pytest.approx(160.0, abs=5.0)


def test_lock_phase_exact_on_a_line():
    phases = [0.0, 10.0, 20.0, 30.0]
    charges = [-2e-15, -1e-15, 1e-15, 4e-15]
    assert spur_bench.lock_phase(phases, charges, 1) == pytest.approx(15.0)


def test_lock_phase_without_a_crossing_raises():
    with pytest.raises(SpurError):
        spur_bench.lock_phase(SWEEP, [1e-15] * 8, 1)


def test_lock_phase_rejects_garbled_input():
    with pytest.raises(SpurError):
        spur_bench.lock_phase(SWEEP, charge_curve(80.0)[:-1], 1)
    with pytest.raises(SpurError):
        spur_bench.lock_phase(SWEEP, [float("nan")] * 8, 1)
    with pytest.raises(SpurError):
        spur_bench.lock_phase(SWEEP, charge_curve(80.0), 0)
    with pytest.raises(spur_bench.waveform.WaveformError):
        spur_bench.lock_phase(SWEEP[::-1], charge_curve(80.0), 1)


# detector gain

def test_detector_gain_of_24_fc_per_radian_is_3_ua():
    step = 10.0
    charge = 24e-15 * math.radians(step)
    gain = spur_bench.detector_gain(charge, -charge, step)
    assert gain == pytest.approx(3e-6, rel=1e-9)
    # swapped charges give the opposite sign
    assert spur_bench.detector_gain(-charge, charge, step) == pytest.approx(-3e-6, rel=1e-9)


def test_detector_gain_rejects_a_zero_step():
    with pytest.raises(SpurError):
        spur_bench.detector_gain(1e-15, -1e-15, 0.0)


# ripple

def ripple_wave(amplitude, ramp_per_cycle=0.0, growth=0.0, cycles=10):
    f = spur_bench.REFERENCE_HZ
    t = np.arange(0.0, cycles / f + 1e-13, 10e-12)
    # the last cycle's ripple larger by `growth`
    envelope = amplitude * (1.0 + growth * (t * f >= cycles - 1))
    v = 0.9 + envelope * np.sin(2 * np.pi * f * t + 0.7) + ramp_per_cycle * t * f
    # a second harmonic and the oscillator's own ripple off the reference harmonics
    v += 0.5 * amplitude * np.sin(4 * np.pi * f * t) + 3e-3 * np.sin(2 * np.pi * 4.05e9 * t)
    return t, v, cycles / f


def test_periodic_ripple_of_a_known_tone():
    t, v, stop = ripple_wave(150e-6)
    amplitude, drift = spur_bench.periodic_ripple(t, v, spur_bench.REFERENCE_HZ, stop, 4)
    assert amplitude == pytest.approx(150e-6, rel=0.02)
    assert abs(drift) < 1e-6


def test_periodic_ripple_takes_out_a_drift():
    t, v, stop = ripple_wave(150e-6, ramp_per_cycle=100e-6)
    amplitude, drift = spur_bench.periodic_ripple(t, v, spur_bench.REFERENCE_HZ, stop, 4)
    assert amplitude == pytest.approx(150e-6, rel=0.02)
    assert drift == pytest.approx(100e-6, rel=0.02)


def test_periodic_ripple_that_still_grows_raises():
    t, v, stop = ripple_wave(150e-6, growth=1.0)
    with pytest.raises(SpurError):
        spur_bench.periodic_ripple(t, v, spur_bench.REFERENCE_HZ, stop, 4)


def test_periodic_ripple_outside_the_run_raises():
    t, v, stop = ripple_wave(150e-6)
    with pytest.raises(SpurError):
        spur_bench.periodic_ripple(t, v, spur_bench.REFERENCE_HZ, stop + 8e-9, 4)
    with pytest.raises(SpurError):
        spur_bench.periodic_ripple(t, v[:-1], spur_bench.REFERENCE_HZ, stop, 4)


# charges from a stepped run

LOG = """
q_0 = 3.00e-15 from= 1.0e-09 to= 9.0e-09
q_1 = 1.20e-15 from= 9.0e-09 to= 1.7e-08
q_2 = 1.00e-15 from= 1.7e-08 to= 2.5e-08
q_3 = -5.00e-15 from= 2.5e-08 to= 3.3e-08
q_4 = 1.01e-15 from= 3.3e-08 to= 4.1e-08
"""


def test_sequence_charges_gives_one_charge_a_case():
    assert spur_bench.sequence_charges(LOG, 2, 2) == pytest.approx([1.00e-15, -5.00e-15])


def test_sequence_charges_after_one_opening_cycle():
    # case 0 at cycle 1, case 2 at cycle 3, case 0 repeated at cycle 4
    assert spur_bench.sequence_charges(LOG, 3, 1) == pytest.approx([1.20e-15, 1.00e-15, -5.00e-15])
    # case 0 repeated at cycle 3 differs from cycle 1
    with pytest.raises(SpurError):
        spur_bench.sequence_charges(LOG, 2, 1)


def test_sequence_charges_with_a_missing_measure_raises():
    with pytest.raises(SpurError):
        spur_bench.sequence_charges(LOG, 3, 2)
    with pytest.raises(SpurError):
        spur_bench.sequence_charges(LOG.replace("q_3 =", "q_3 : failed"), 2, 2)
    with pytest.raises(spur_bench.waveform.WaveformError):
        spur_bench.sequence_charges(LOG, 2, 0)


def test_sequence_charges_whose_repeat_differs_raises():
    with pytest.raises(SpurError):
        spur_bench.sequence_charges(LOG.replace("q_4 = 1.01e-15", "q_4 = 2.00e-15"), 2, 2)


# crossing delay and spur

def test_crossing_delay_for_each_edge():
    f = 4e9
    # rising crossing of sin(2 pi f (t - 1 ns) + 90 deg) is at 1 ns - 62.5 ps, plus whole periods
    delay = spur_bench.crossing_delay(0.9e-9, 1.2e-9, 1e-9, 90.0, 1, f)
    assert delay == pytest.approx(1.1875e-9 - 0.9e-9, abs=1e-15)
    # falling crossings at 1.0625 and 1.3125 ns; the later one is nearer the sample
    delay = spur_bench.crossing_delay(0.9e-9, 1.2e-9, 1e-9, 90.0, -1, f)
    assert delay == pytest.approx(1.3125e-9 - 0.9e-9, abs=1e-15)


def test_spur_of_the_limit_ripple_is_minus_40_dbc():
    ripple = 0.01 * 2 * 125e6 / 220e6
    assert spur_bench.spur_dbc(220e6, ripple) == pytest.approx(-40.0, abs=1e-9)
    assert spur_bench.spur_dbc(-220e6, ripple) == pytest.approx(-40.0, abs=1e-9)
    assert spur_bench.spur_dbc(220e6, 2 * ripple) == pytest.approx(-40.0 + 6.0206, abs=1e-3)


def test_spur_without_ripple_raises():
    with pytest.raises(spur_bench.waveform.WaveformError):
        spur_bench.spur_dbc(220e6, 0.0)


# offset run

def offset_log(charges):
    return "\n".join(f"q_{k} = {q:.4e} from= 0 to= 0" for k, q in enumerate(charges))


# lock pair, four level pairs (the first of each carries the step), closing lock pair
OFFSET_CYCLES = [4e-15, 1.0e-15, 9e-15, 3.0e-15, -9e-15, -2.0e-15, 9e-15, 5.0e-15,
                 9e-15, -7.0e-15, 9e-15, 1.02e-15]


def test_level_charges_keeps_the_second_cycle_of_each_level():
    charges = spur_bench.level_charges(offset_log(OFFSET_CYCLES), 12)
    assert charges == pytest.approx([3.0e-15, -2.0e-15, 5.0e-15, -7.0e-15])


def test_level_charges_whose_closing_cycle_differs_raises():
    cycles = OFFSET_CYCLES[:-1] + [2.0e-15]
    with pytest.raises(SpurError):
        spur_bench.level_charges(offset_log(cycles), 12)


def test_level_charges_with_a_missing_or_garbled_measure_raises():
    with pytest.raises(SpurError):
        spur_bench.level_charges(offset_log(OFFSET_CYCLES), 14)
    with pytest.raises(SpurError):
        spur_bench.level_charges(offset_log(OFFSET_CYCLES).replace("q_5 =", "q_5 : failed"), 12)
    with pytest.raises(SpurError):
        spur_bench.level_charges(offset_log(OFFSET_CYCLES[:-1]), 11)


def test_pulse_current_of_3_fc_in_1_ns_is_3_ua_with_its_sign():
    assert spur_bench.pulse_current(3e-15, 1e-9) == pytest.approx(3e-6, rel=1e-9)
    assert spur_bench.pulse_current(-3e-15, 0.5e-9) == pytest.approx(-6e-6, rel=1e-9)


def test_pulse_current_rejects_a_bad_width_or_charge():
    with pytest.raises(SpurError):
        spur_bench.pulse_current(3e-15, 0.0)
    with pytest.raises(SpurError):
        spur_bench.pulse_current(3e-15, -1e-9)
    with pytest.raises(spur_bench.waveform.WaveformError):
        spur_bench.pulse_current("x", 1e-9)
    with pytest.raises(spur_bench.waveform.WaveformError):
        spur_bench.pulse_current(float("nan"), 1e-9)


# divided clock against the reference

def square(t, first_rise, period=8e-9, high=1.8):
    """Logic square wave of 50% duty rising at first_rise + k period."""
    return np.where(np.mod(t - first_rise, period) < period / 2, high, 0.0)


def test_divided_phase_of_a_lagging_and_a_leading_div32():
    t = np.arange(0.0, 26e-9, 5e-12)
    reference = square(t, 2.15e-9)
    # div32 0.2 ns after the reference: -9 deg of 8 ns, within the 5 ps grid
    late = spur_bench.divided_phase(t, reference, square(t, 2.35e-9), 0.9, 10e-9, 26e-9)
    assert late == pytest.approx(-9.0, abs=0.3)
    # the other order: div32 0.4 ns before, +18 deg
    early = spur_bench.divided_phase(t, reference, square(t, 1.75e-9), 0.9, 10e-9, 26e-9)
    assert early == pytest.approx(18.0, abs=0.3)


def test_divided_phase_without_edges_or_with_a_dead_divider_raises():
    t = np.arange(0.0, 26e-9, 5e-12)
    reference = square(t, 2.15e-9)
    with pytest.raises(SpurError):
        spur_bench.divided_phase(t, reference, np.zeros_like(t), 0.9, 10e-9, 26e-9)
    # div32 running at half the rate: one reference edge finds none within half a period
    with pytest.raises(SpurError):
        spur_bench.divided_phase(t, reference, square(t, 2.15e-9, 16e-9), 0.9, 10e-9, 26e-9)
    with pytest.raises(SpurError):
        spur_bench.divided_phase(t, reference, square(t, 2.2e-9), 0.9, 30e-9, 40e-9)
    with pytest.raises(spur_bench.waveform.WaveformError):
        spur_bench.divided_phase(t, reference[:-1], square(t, 2.2e-9), 0.9, 10e-9, 26e-9)
