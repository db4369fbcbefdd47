"""Jitter estimate pieces on records and spectra with known answers."""

import math

import numpy as np
import pytest

from cobquad import jitter
from cobquad.jitter import JitterError

PERIOD = 250e-12
CHARGE = 10e-15
CHARGE_MAX = 1e-12


def rises(count=400, period=PERIOD, start=3e-12, drift=0.0):
    """Rising crossings of a clock whose period grows by `drift` a cycle."""
    index = np.arange(count)
    return start + index * period + 0.5 * drift * index ** 2


def kick_times(count=24, first_cycle=10, spacing=8, reference=None):
    """Kicks every `spacing` cycles, the k-th at k / count of its cycle."""
    reference = rises() if reference is None else reference
    cycles = first_cycle + spacing * np.arange(count)
    fraction = np.arange(count) / count
    start = reference[cycles]
    return start + fraction * (reference[cycles + 1] - start), 2 * np.pi * fraction


# impulse sensitivity

def test_isf_from_a_cosine_record():
    reference = rises(drift=1e-15)
    times, phases = kick_times(reference=reference)
    shifts = (np.cos(phases) + 0.2) * CHARGE / CHARGE_MAX
    isf = jitter.impulse_sensitivity(times, shifts, reference, CHARGE, CHARGE_MAX)
    np.testing.assert_allclose(isf.phases, phases, atol=1e-9)
    assert isf.dc == pytest.approx(0.2, abs=1e-9)
    assert isf.rms == pytest.approx(math.sqrt(0.5 + 0.04), rel=0.01)
    assert isf.at([0.0, math.pi, 2 * math.pi])[1] == pytest.approx(-0.8, abs=1e-9)
    assert isf.at(np.pi / 2 + 2 * np.pi)[0] == pytest.approx(0.2, abs=0.01)


def test_isf_sign_follows_the_charge_and_the_shift():
    reference = rises()
    times, phases = kick_times(reference=reference)
    shifts = np.sin(phases) * CHARGE / CHARGE_MAX
    forward = jitter.impulse_sensitivity(times, shifts, reference, CHARGE, CHARGE_MAX)
    backward = jitter.impulse_sensitivity(times, -shifts, reference, -CHARGE, CHARGE_MAX)
    flipped = jitter.impulse_sensitivity(times, -shifts, reference, CHARGE, CHARGE_MAX)
    np.testing.assert_allclose(backward.values, forward.values)
    np.testing.assert_allclose(flipped.values, -forward.values)
    # a quarter cycle in: sin is at its peak
    assert forward.at(np.pi / 2)[0] == pytest.approx(1.0, abs=1e-9)


def test_isf_scales_with_the_charge_normalisation():
    reference = rises()
    times, phases = kick_times(reference=reference)
    shifts = np.cos(phases) * CHARGE / CHARGE_MAX
    once = jitter.impulse_sensitivity(times, shifts, reference, CHARGE, CHARGE_MAX)
    twice = jitter.impulse_sensitivity(times, shifts, reference, CHARGE, 2 * CHARGE_MAX)
    assert twice.rms == pytest.approx(2 * once.rms, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda t, s, r: (t[:6], s[:6], r), "at least 8"),
    (lambda t, s, r: (t, s[:-1], r), "24 kicks and 23"),
    (lambda t, s, r: (t, np.where(np.arange(s.size) == 3, np.nan, s), r), "NaN"),
    (lambda t, s, r: (t + 1.0, s, r), "outside"),
    (lambda t, s, r: (t[::4], s[::4], r), "at least 8"),
    (lambda t, s, r: (np.concatenate((t[:4], t[12:])), np.concatenate((s[:4], s[12:])), r), "gap"),
    (lambda t, s, r: (t, s, r[::-1]), "does not increase"),
])
def test_isf_rejects_bad_records(change, message):
    reference = rises()
    times, phases = kick_times(reference=reference)
    shifts = np.cos(phases) * CHARGE / CHARGE_MAX
    times, shifts, reference = change(times, shifts, reference)
    with pytest.raises(jitter.WaveformError, match=message):
        jitter.impulse_sensitivity(times, shifts, reference, CHARGE, CHARGE_MAX)


def test_isf_rejects_a_zero_charge_and_two_kicks_at_one_phase():
    reference = rises()
    times, phases = kick_times(reference=reference)
    shifts = np.cos(phases) * CHARGE / CHARGE_MAX
    with pytest.raises(JitterError, match="charge is zero"):
        jitter.impulse_sensitivity(times, shifts, reference, 0.0, CHARGE_MAX)
    times[5] = times[4] + (reference[90] - reference[10])
    with pytest.raises(JitterError, match="share one phase"):
        jitter.impulse_sensitivity(times, shifts, reference, CHARGE, CHARGE_MAX)


# phase shifts from a kicked and an unkicked copy

def local_period(times, reference):
    after = np.searchsorted(reference, times)
    return reference[after] - reference[after - 1]


def kicked_record(steps, fast, slow, taus=(0.3e-9, 1.4e-9), spacing=8, drift=2e-16):
    """Crossings of an unkicked copy and of a copy whose time error steps and decays."""
    reference = rises(drift=drift)
    times, _ = kick_times(count=len(steps), spacing=spacing, reference=reference)
    return (times, *kicked_record_at(times, steps, fast, slow, taus, drift))


def kicked_record_at(times, steps, fast, slow, taus=(0.3e-9, 1.4e-9), drift=2e-16):
    reference = rises(drift=drift)
    kicked = reference.copy()
    for kick, step, a, b in zip(times, steps, fast, slow):
        since = reference - kick
        after = since > 0
        elapsed = np.where(after, since, 0.0)
        kicked += np.where(after, step + a * np.exp(-elapsed / taus[0])
                           + b * np.exp(-elapsed / taus[1]), 0.0)
    return kicked, reference


def test_phase_shifts_of_steps_under_decays():
    generator = np.random.default_rng(5)
    steps = generator.uniform(-200e-15, 200e-15, 12)
    fast = generator.uniform(-100e-15, 100e-15, 12)
    slow = generator.uniform(-100e-15, 100e-15, 12)
    times, kicked, reference = kicked_record(steps, fast, slow)
    shifts, taus = jitter.kick_phase_shifts(times, kicked, reference, skip=0.5e-9)
    # a later crossing is a lagging phase
    np.testing.assert_allclose(shifts, -2 * np.pi * steps / local_period(times, reference),
                               rtol=0.01, atol=2e-6)
    np.testing.assert_allclose(taus, [0.3e-9, 1.4e-9], rtol=0.02)


def test_phase_shifts_leave_out_a_crossing_under_a_kick():
    steps = np.array([100e-15, -50e-15, 80e-15, -120e-15])
    reference = rises(drift=2e-16)
    times, _ = kick_times(count=4, reference=reference)
    # the third kick lands 2 ps after a crossing, which it already disturbs
    under = np.searchsorted(reference, times[2]) - 1
    times[2] = reference[under] + 2e-12
    kicked, reference = kicked_record_at(times, steps, [30e-15] * 4, [-40e-15] * 4)
    kicked[under] += 150e-15
    shifts, _ = jitter.kick_phase_shifts(times, kicked, reference, 0.5e-9,
                                         time_constants=[0.3e-9, 1.4e-9])
    np.testing.assert_allclose(shifts, -2 * np.pi * steps / local_period(times, reference),
                               rtol=1e-6)


def test_phase_shifts_with_known_time_constants():
    steps = np.array([100e-15, -50e-15, 80e-15, -120e-15])
    times, kicked, reference = kicked_record(steps, [30e-15] * 4, [-40e-15] * 4)
    shifts, _ = jitter.kick_phase_shifts(times, kicked, reference, 0.5e-9,
                                         time_constants=[0.3e-9, 1.4e-9])
    np.testing.assert_allclose(shifts, -2 * np.pi * steps / local_period(times, reference),
                               rtol=1e-6)


def test_phase_shifts_reject_bad_records():
    steps = np.array([100e-15, -50e-15, 80e-15, -120e-15])
    times, kicked, reference = kicked_record(steps, [0.0] * 4, [0.0] * 4)
    with pytest.raises(JitterError, match="quarter period"):
        jitter.kick_phase_shifts(times, kicked + 0.3 * PERIOD, reference, 0.5e-9)
    with pytest.raises(JitterError, match="settled crossings"):
        jitter.kick_phase_shifts(times, kicked, reference, 1.9e-9)
    with pytest.raises(JitterError, match="before the first kick"):
        jitter.kick_phase_shifts(times, kicked, reference[reference > times[0] - 1e-12], 0.5e-9)
    with pytest.raises(JitterError, match="modes"):
        jitter.kick_phase_shifts(times, kicked, reference, 0.5e-9, modes=4)
    with pytest.raises(jitter.WaveformError, match="does not increase"):
        jitter.kick_phase_shifts(times[::-1], kicked, reference, 0.5e-9)



def both_edge_record(steps, fast, slow, taus=(0.3e-9, 1.4e-9), spacing=4):
    """Rising and falling crossings of an unkicked copy and of a kicked one, kicks every
    `spacing` cycles."""
    full = rises()
    times, _ = kick_times(count=len(steps), spacing=spacing, reference=full)
    reference = rises(count=800, period=PERIOD / 2)
    kicked = reference.copy()
    for kick, step, a, b in zip(times, steps, fast, slow):
        since = reference - kick
        elapsed = np.where(since > 0, since, 0.0)
        kicked += np.where(since > 0, step + a * np.exp(-elapsed / taus[0])
                           + b * np.exp(-elapsed / taus[1]), 0.0)
    return times, kicked, reference


def test_phase_shifts_from_both_edges():
    steps = np.array([100e-15, -50e-15, 80e-15, -120e-15, 60e-15])
    times, kicked, reference = both_edge_record(steps, [30e-15] * 5, [-40e-15] * 5)
    shifts, _ = jitter.kick_phase_shifts(times, kicked, reference, 0.5e-9,
                                         time_constants=[0.3e-9, 1.4e-9], crossings_a_cycle=2)
    # the phase refers to the whole period, not to the half between crossings
    np.testing.assert_allclose(shifts, -2 * np.pi * steps / PERIOD, rtol=1e-6)
    halves, _ = jitter.kick_phase_shifts(times, kicked, reference, 0.5e-9,
                                         time_constants=[0.3e-9, 1.4e-9])
    np.testing.assert_allclose(halves, 2 * shifts, rtol=1e-6)


def test_phase_shifts_from_both_edges_with_fitted_decays():
    generator = np.random.default_rng(7)
    steps = generator.uniform(-200e-15, 200e-15, 12)
    fast = generator.uniform(-100e-15, 100e-15, 12)
    slow = generator.uniform(-100e-15, 100e-15, 12)
    times, kicked, reference = both_edge_record(steps, fast, slow)
    shifts, taus = jitter.kick_phase_shifts(times, kicked, reference, 0.5e-9, crossings_a_cycle=2)
    np.testing.assert_allclose(shifts, -2 * np.pi * steps / PERIOD, rtol=0.01, atol=2e-6)
    np.testing.assert_allclose(taus, [0.3e-9, 1.4e-9], rtol=0.02)


def test_kicks_one_nanosecond_apart_need_both_edges():
    steps = np.array([100e-15, -50e-15, 80e-15, -120e-15])
    times, kicked, reference = both_edge_record(steps, [0.0] * 4, [0.0] * 4)
    with pytest.raises(JitterError, match="settled crossings"):
        jitter.kick_phase_shifts(times, kicked[::2], reference[::2], 0.5e-9)
    with pytest.raises(JitterError, match="crossings_a_cycle"):
        jitter.kick_phase_shifts(times, kicked, reference, 0.5e-9, crossings_a_cycle=3)


def test_zero_crossings_of_both_edges_in_order():
    time = np.linspace(0.0, 1e-9, 20001)
    signal = np.sin(2 * np.pi * 4e9 * time - 0.5)
    found = jitter.zero_crossings(time, signal, after=0.1e-9)
    expected = (0.5 + np.pi * np.arange(8)) / (2 * np.pi * 4e9)
    expected = expected[(expected > 0.1e-9) & (expected < 1e-9)]
    np.testing.assert_allclose(found, expected, atol=1e-15)
    # a falling crossing comes between two rising ones
    assert np.all(np.diff(found) > 0.12e-9)
    assert jitter.zero_crossings(time, np.ones_like(time)).size == 0
    with pytest.raises(jitter.WaveformError):
        jitter.zero_crossings(time, signal[:-1])


# oscillator phase noise

def cosine_isf(offset=0.0, points=48):
    phases = 2 * np.pi * np.arange(points) / points
    return jitter.ImpulseSensitivity(phases, np.cos(phases) + offset, CHARGE_MAX)


def test_white_phase_noise_by_hand():
    # Gamma_rms^2 = 1/2: S_phi = 0.5 * 1e-22 / (1e-24 * (2 pi 1 MHz)^2)
    density = jitter.oscillator_phase_noise([1e6, 2e6], cosine_isf(), 1e-22)
    assert density[0] == pytest.approx(50.0 / (2 * np.pi * 1e6) ** 2, rel=2e-3)
    assert density[1] == pytest.approx(density[0] / 4, rel=1e-9)
    assert jitter.dbc_per_hz(density)[0] == pytest.approx(-121.98, abs=0.02)


def test_flicker_takes_the_dc_part():
    frequencies = np.array([1e5, 1e6])
    flicker = 1e-18 * 1e5 / frequencies
    without = jitter.oscillator_phase_noise(frequencies, cosine_isf(0.25), 0.0, flicker * 0)
    with_dc = jitter.oscillator_phase_noise(frequencies, cosine_isf(0.25), 0.0, flicker)
    assert without[0] == 0.0
    expected = 0.25 ** 2 * flicker / (CHARGE_MAX ** 2 * (2 * np.pi * frequencies) ** 2)
    np.testing.assert_allclose(with_dc, expected, rtol=1e-9)


def test_cyclostationary_white_noise():
    # density S0 cos^2 x under Gamma = cos x: mean cos^4 = 3/8
    phases = 2 * np.pi * np.arange(64) / 64
    stationary = jitter.oscillator_phase_noise([1e6], cosine_isf(points=64), 1e-22)
    gated = jitter.oscillator_phase_noise([1e6], cosine_isf(points=64), 1e-22 * np.cos(phases) ** 2,
                                          phases=phases)
    assert gated[0] / stationary[0] == pytest.approx(0.75, rel=0.01)


def test_cyclostationary_flicker_is_bounded_by_the_magnitude():
    # Gamma = cos x has no dc, but a density gives no sign: mean |cos| = 2 / pi
    phases = 2 * np.pi * np.arange(64) / 64
    frequencies = np.array([1e5, 1e6])
    rows = np.tile(1e-18 * 1e5 / frequencies, (phases.size, 1))
    density = jitter.oscillator_phase_noise(frequencies, cosine_isf(points=64), np.zeros(64),
                                            rows, phases=phases)
    expected = (2 / np.pi) ** 2 * rows[0] / (CHARGE_MAX ** 2 * (2 * np.pi * frequencies) ** 2)
    np.testing.assert_allclose(density, expected, rtol=0.01)


def test_cyclostationary_flicker_with_its_sign():
    # alpha follows the sign of cos x, as a tail's current does across a pair:
    # Gamma alpha = |cos x|, whose mean is 2 / pi; with the opposite sign the same
    phases = 2 * np.pi * np.arange(64) / 64
    frequencies = np.array([1e5])
    rows = np.full((64, 1), 1e-18)
    signs = np.where(np.cos(phases) >= 0, 1.0, -1.0)
    scale = 1e-18 / (CHARGE_MAX ** 2 * (2 * np.pi * 1e5) ** 2)
    signed = jitter.oscillator_phase_noise(frequencies, cosine_isf(points=64), np.zeros(64), rows,
                                           phases=phases, flicker_signs=signs)
    assert signed[0] == pytest.approx((2 / np.pi) ** 2 * scale, rel=0.01)
    # a sign that does not follow Gamma leaves no dc: sin x against cos x
    crossed = np.where(np.sin(phases) >= 0, 1.0, -1.0)
    cancelled = jitter.oscillator_phase_noise(frequencies, cosine_isf(points=64), np.zeros(64), rows,
                                              phases=phases, flicker_signs=crossed)
    assert cancelled[0] < 1e-3 * signed[0]
    with pytest.raises(JitterError, match="flicker_signs"):
        jitter.oscillator_phase_noise(frequencies, cosine_isf(points=64), np.zeros(64), rows,
                                      phases=phases, flicker_signs=0.5 * signs)


@pytest.mark.parametrize("call, message", [
    (lambda isf: jitter.oscillator_phase_noise([1e6], "isf", 1e-22), "ImpulseSensitivity"),
    (lambda isf: jitter.oscillator_phase_noise([0.0], isf, 1e-22), "positive"),
    (lambda isf: jitter.oscillator_phase_noise([1e6], isf, -1e-22), "negative"),
    (lambda isf: jitter.oscillator_phase_noise([1e6, 2e6], isf, 1e-22, [1e-20]), "match"),
    (lambda isf: jitter.oscillator_phase_noise([1e6], isf, [1e-22] * 3, phases=[0, 1, 2, 3]),
     "match the phases"),
    (lambda isf: jitter.oscillator_phase_noise([1e6], isf, [1e-22] * 4, [[1.0]] * 3,
                                               phases=[0, 1, 2, 3]), "4 rows of 1"),
    (lambda isf: jitter.oscillator_phase_noise([1e6], isf, [1e-22, np.nan], phases=[0, 1]), "NaN"),
])
def test_phase_noise_rejects_bad_input(call, message):
    with pytest.raises(jitter.WaveformError, match=message):
        call(cosine_isf())


def test_cycle_means_of_a_line_through_zero():
    phases = [0.0, np.pi]
    assert jitter.cycle_mean(phases, [1.0, -1.0]) == pytest.approx(0.0)
    assert jitter.cycle_mean_square(phases, [1.0, -1.0]) == pytest.approx(1 / 3)
    assert jitter.cycle_mean_magnitude(phases, [1.0, -1.0]) == pytest.approx(0.5)
    # order of the points does not matter
    assert jitter.cycle_mean_magnitude([np.pi, 0.0], [-1.0, 1.0]) == pytest.approx(0.5)


# ngspice noise tables

# one transistor and one kit resistor, as ngspice names their parts
SPECTRUM = """ frequency frequency inoise_spectrum onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8 \
onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id \
onoise_r.xa.xr1.x0.rbody onoise_r.xa.xr1.x0.rbody_1overf onoise_r.xa.xr1.x0.rbody_thermal \
onoise_spectrum
 1e4 1e4 1 5e-9 4e-9 3e-9 1e-9 0 1e-9 {total_1}
 1e6 1e6 1 {device_2} 4e-10 3e-9 1e-9 0 1e-9 {total_2}
"""


def spectrum_file(path, total_1=math.sqrt(26e-18), device_2=math.sqrt(9.16e-18),
                  total_2=math.sqrt(10.16e-18)):
    path.write_text(SPECTRUM.format(total_1=total_1, device_2=device_2, total_2=total_2))
    return path


def test_noise_table_keeps_the_parts_squared(tmp_path):
    table = jitter.read_noise_table(spectrum_file(tmp_path / "noise.txt"))
    np.testing.assert_allclose(table.frequencies, [1e4, 1e6])
    # the device's total is left out where its parts are listed
    assert sorted(table.parts) == [".m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf",
                                   ".m.xa.xm1.msky130_fd_pr__nfet_01v8.id",
                                   "_r.xa.xr1.x0.rbody_1overf", "_r.xa.xr1.x0.rbody_thermal"]
    np.testing.assert_allclose(table.parts[".m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf"],
                               [16e-18, 0.16e-18])
    np.testing.assert_allclose(table.total, [26e-18, 10.16e-18])
    assert table.flicker("_r.xa.xr1.x0.rbody_1overf")
    assert not table.flicker(".m.xa.xm1.msky130_fd_pr__nfet_01v8.id")


def test_integrated_noise_table(tmp_path):
    path = tmp_path / "total.txt"
    path.write_text(" onoise_total_r1 onoise_total_r1_thermal onoise_total_r2 onoise_total_r2_thermal "
                    "onoise_total inoise_total\n 3e-6 3e-6 4e-6 4e-6 5e-6 1\n")
    table = jitter.read_noise_table(path)
    assert table.frequencies is None
    assert sorted(table.parts) == ["_r1_thermal", "_r2_thermal"]
    assert table.total[0] == pytest.approx(25e-12)


@pytest.mark.parametrize("change, message", [
    (lambda path: spectrum_file(path, total_1=2 * math.sqrt(26e-18)), "do not add up"),
    (lambda path: spectrum_file(path, device_2="x"), "not numeric"),
    (lambda path: path.write_text(" frequency onoise.m.x.id\n 1e4 1e-9\n"), "no onoise_spectrum"),
    (lambda path: path.write_text(" frequency onoise_spectrum\n 1e4 1e-9\n"), "no noise contributions"),
    (lambda path: path.write_text(" frequency onoise_spectrum\n"), "no data rows"),
    (lambda path: path.write_text(" frequency onoise.m.x.id onoise_spectrum\n 1e4 1e-9\n"),
     "do not match"),
    (lambda path: path.write_text(" frequency onoise.m.x.id onoise_spectrum\n 1e4 nan 1e-9\n"), "NaN"),
    (lambda path: None, "no such file"),
])
def test_noise_table_rejects_bad_files(tmp_path, change, message):
    path = tmp_path / "noise.txt"
    change(path)
    with pytest.raises(JitterError, match=message):
        jitter.read_noise_table(path)


# edges

def test_edge_noise_takes_the_smaller_figure():
    # 1e-23 A^2/Hz over 20 ps on 10 fF: 1e-34 C^2, so 1e-6 V^2
    assert jitter.edge_noise_v2(1e-3, 1e-23, 10e-15, 20e-12) == pytest.approx(1e-6)
    assert jitter.edge_noise_v2(1e-3, 1e-23, 20e-15, 20e-12) == pytest.approx(0.25e-6)
    # a node that settles within its edge keeps its stationary noise
    assert jitter.edge_noise_v2(1e-8, 1e-23, 10e-15, 20e-12) == pytest.approx(1e-8)
    with pytest.raises(JitterError, match="capacitance must be positive"):
        jitter.edge_noise_v2(1e-3, 1e-23, 0.0, 20e-12)
    with pytest.raises(JitterError, match="negative"):
        jitter.edge_noise_v2(-1e-3, 1e-23, 10e-15, 20e-12)


def test_crossing_jitter_and_its_sampled_density():
    assert jitter.crossing_jitter_s(1e-3, 1e9) == pytest.approx(1e-12)
    assert jitter.crossing_jitter_s(1e-3, -2e9) == pytest.approx(0.5e-12)
    density = jitter.sampled_density(1e-12, 125e6)
    assert density == pytest.approx(1.6e-32)
    # the density over 0 to half the rate holds the whole variance
    assert jitter.integrate_density([1.0, 62.5e6], [density] * 2, 1.0, 62.5e6) == pytest.approx(
        1e-24, rel=1e-6)
    with pytest.raises(JitterError, match="slew is zero"):
        jitter.crossing_jitter_s(1e-3, 0.0)
    with pytest.raises(JitterError, match="negative"):
        jitter.sampled_density(-1e-12, 125e6)
    with pytest.raises(jitter.WaveformError, match="not a number"):
        jitter.crossing_jitter_s("1 mV", 1e9)


# integration

GRID = np.logspace(3, 9, 13)


def test_white_density_integrated_by_hand():
    value = jitter.integrate_density(GRID, np.full(GRID.size, 1e-12), 10e3, 40e6)
    assert value == pytest.approx(1e-12 * (40e6 - 10e3), rel=1e-9)


def test_falling_density_integrated_by_hand():
    # K / f^2 from 10 kHz to 40 MHz is K (1 / 10 kHz - 1 / 40 MHz)
    value = jitter.integrate_density(GRID, 1e-2 / GRID ** 2, 10e3, 40e6)
    assert value == pytest.approx(1e-2 * (1 / 10e3 - 1 / 40e6), rel=1e-9)
    # 1 / f gives a logarithm
    value = jitter.integrate_density(GRID, 1e-6 / GRID, 10e3, 40e6)
    assert value == pytest.approx(1e-6 * math.log(4000), rel=1e-9)


def test_rms_jitter_of_a_flat_phase_noise():
    flat = np.full(GRID.size, 1e-12)
    sigma = jitter.rms_jitter_s(GRID, flat, 4e9)
    assert sigma == pytest.approx(math.sqrt(1e-12 * (40e6 - 10e3)) / (2 * np.pi * 4e9), rel=1e-9)
    assert jitter.rms_jitter_s(GRID, 2 * flat, 4e9) == pytest.approx(math.sqrt(2) * sigma)
    assert jitter.rms_jitter_s(GRID, flat, 2e9) == pytest.approx(2 * sigma)


@pytest.mark.parametrize("frequencies, density, message", [
    (GRID[4:], np.ones(GRID.size - 4), "does not cover"),
    (GRID[:-3], np.ones(GRID.size - 3), "does not cover"),
    (GRID, -np.ones(GRID.size), "not negative"),
    (GRID, np.ones(GRID.size - 1), "13 frequencies and 12"),
    (GRID[::-1], np.ones(GRID.size), "does not increase"),
    (GRID, np.where(GRID > 1e6, np.inf, 1.0), "NaN or infinite"),
])
def test_integration_rejects_bad_spectra(frequencies, density, message):
    with pytest.raises(jitter.WaveformError, match=message):
        jitter.integrate_density(frequencies, density, 10e3, 40e6)


def test_integration_rejects_an_empty_band():
    with pytest.raises(JitterError, match="empty band"):
        jitter.integrate_density(GRID, np.ones(GRID.size), 40e6, 10e3)
