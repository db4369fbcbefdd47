import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from cobquad.loop_model import (
    DETECTOR_PERIOD_S,
    SOURCES,
    LinearLoop,
    ModelError,
    oscillator_frequency_hz,
    oscillator_gain_hz_per_v,
)
from cobquad.loop_parameters import LoopParameters

CASES = Path(__file__).resolve().parent / "cases"
KVCO = -300e6
KD = 2e-6


def textbook(r1=1.5e3, c1=40e-12, reference_hz=1e13, **changes):
    """A charge-pump loop of R1 and C1 alone, no lag, and a sampling delay of T/2.

    The detector's figure is its mean current over DETECTOR_PERIOD_S, so it
    is scaled to give KD at the reference in use.
    """
    figures = dict(
        corner="tt",
        tuning_curves={8: [[0.0, 4.3e9], [2.0, 4.3e9 + 2.0 * KVCO]]},
        tuning_time_constant_s=0.0,
        varactor_capacitance_f=0.0,
        detector_gain_a_per_rad=KD / reference_hz / DETECTOR_PERIOD_S,
        detector_offset_a=0.0,
        pump_width_s=1e-9,
        sample_delay_s=0.0,
        fll_source_a=200e-6,
        fll_sink_a=200e-6,
        dead_zone_up_deg=190.0,
        dead_zone_dn_deg=190.0,
        passed_charge_up_c=0.8e-12,
        passed_charge_dn_c=20e-15,
        flag_up_deg=90.0,
        flag_dn_deg=90.0,
        r1_ohm=r1,
        c1_f=c1,
        c2_f=0.0,
        r3_ohm=0.0,
        c3_f=0.0,
        preset_v=(0.6, 0.9, 1.2),
        window_v=(0.3, 1.5),
    )
    figures.update(changes)
    return LoopParameters(**figures)


def loop_of(parameters, reference_hz=1e13, gain_code=2):
    return LinearLoop(parameters, 8, 1.0, gain_code, reference_hz=reference_hz)


def hand_figures(r1=1.5e3, c1=40e-12):
    """Crossover, margin and -3 dB bandwidth of K (1 + s R1 C1) / (s^2 C1)."""
    k = KD * 2 * math.pi * abs(KVCO)
    kr = k * r1
    omega_c = math.sqrt((kr ** 2 + math.sqrt(kr ** 4 + 4 * (k / c1) ** 2)) / 2)
    margin = math.degrees(math.atan(omega_c * r1 * c1))
    omega_n = math.sqrt(k / c1)
    zeta = r1 / 2 * math.sqrt(k * c1)
    a = 1 + 2 * zeta ** 2
    omega_3db = omega_n * math.sqrt(a + math.sqrt(a ** 2 + 1))
    return omega_c / (2 * math.pi), margin, omega_3db / (2 * math.pi)


def case(corner):
    return LoopParameters.from_json((CASES / f"model_{corner}.json").read_text())


# textbook loop

@pytest.mark.parametrize("r1", [1.5e3, 6.8e3])
def test_textbook_loop(r1):
    crossover, margin, bandwidth = hand_figures(r1=r1)
    loop = loop_of(textbook(r1=r1))
    assert loop.crossover_hz() == pytest.approx(crossover, rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.01)
    assert loop.bandwidth_hz() == pytest.approx(bandwidth, rel=1e-4)


def test_hand_figures_of_the_first_case():
    # R1 1.5 k worked by hand: K = 3770 A/V/s, w^2 = 1.116e14, so 1.681 MHz and atan(0.634)
    crossover, margin, bandwidth = hand_figures()
    assert crossover == pytest.approx(1.681e6, rel=1e-3)
    assert margin == pytest.approx(32.37, abs=0.01)
    assert bandwidth > crossover


def test_open_loop_equation():
    loop = loop_of(textbook())
    f = np.array([1e5, 1e6, 1e7])
    s = 2j * np.pi * f
    k = KD * 2 * math.pi * abs(KVCO)
    expected = k * (1 + s * 1.5e3 * 40e-12) / (s ** 2 * 40e-12) * np.exp(-s * 1e-13 / 2)
    np.testing.assert_allclose(loop.open_loop(f), expected, rtol=1e-9)


def test_sampling_delay_costs_its_phase_only():
    # the same loop at 125 MHz: |G| is unchanged and the margin loses 360 fc T/2
    fast = loop_of(textbook())
    sampled = loop_of(textbook(reference_hz=125e6), reference_hz=125e6)
    crossover = fast.crossover_hz()
    assert sampled.crossover_hz() == pytest.approx(crossover, rel=1e-6)
    lost = 360.0 * crossover * 8e-9 / 2
    assert fast.phase_margin_deg() - sampled.phase_margin_deg() == pytest.approx(lost, abs=0.01)
    assert lost == pytest.approx(2.42, abs=0.01)


def test_tuning_lag_costs_its_phase():
    fast = loop_of(textbook())
    lagged = loop_of(textbook(tuning_time_constant_s=8e-9))
    crossover = lagged.crossover_hz()
    expected = math.degrees(math.atan(2 * math.pi * crossover * 8e-9))
    angle = np.angle(lagged.open_loop(crossover) / fast.open_loop(crossover), deg=True)
    assert -angle == pytest.approx(expected, abs=1e-6)


def test_gain_code_scales_the_detector():
    parameters = textbook()
    low = loop_of(parameters, gain_code=0)
    high = loop_of(parameters, gain_code=3)
    ratio = abs(high.open_loop(1e6)) / abs(low.open_loop(1e6))
    assert ratio == pytest.approx(1.18 / 0.64, rel=1e-9)


def test_detector_charge_follows_the_reference_period():
    # one pulse's charge is fixed: a longer reference period gives less mean current
    parameters = textbook(reference_hz=125e6)
    nominal = LinearLoop(parameters, 8, 1.0, 2, reference_hz=125e6)
    slow = LinearLoop(parameters, 8, 1.0, 2, reference_hz=121.875e6)
    assert slow.detector_gain / nominal.detector_gain == pytest.approx(121.875 / 125, rel=1e-12)
    assert nominal.detector_gain == pytest.approx(KD, rel=1e-12)


def test_closed_loop_unity_at_dc():
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    assert abs(loop.closed_loop(1e2)) == pytest.approx(1.0, abs=1e-6)
    assert abs(loop.closed_loop(50e6)) < 0.2


def test_filter_as_built():
    # at 100 MHz C2 and the R3 branch carry the current: Z = 1 / (Y1 (1 + s R3 Ct) + s Ct)
    parameters = case("tt")
    loop = LinearLoop(parameters, 6, 0.958, 0)
    f = 100e6
    s = 2j * math.pi * f
    y1 = s * 0.5e-12 + 1 / (6.8e3 + 1 / (s * 40e-12))
    ct = 0.2e-12 + 1.7e-12
    expected = 1 / (y1 * (1 + s * 1e3 * ct) + s * ct)
    assert loop.filter_impedance(f) == pytest.approx(expected, rel=1e-12)
    # at 1 kHz the capacitors all add up
    low = loop.filter_impedance(1e3)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 1e3 * (40e-12 + 0.5e-12 + ct)), rel=1e-3)


# noise transfer

def test_oscillator_noise_is_high_passed():
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    assert loop.noise_transfer("oscillator_phase", 10e3) < 1e-4
    assert loop.noise_transfer("oscillator_phase", 50e6) == pytest.approx(1.0, abs=0.1)
    # 40 dB a decade well inside the band
    ratio = (loop.noise_transfer("oscillator_phase", 20e3)
             / loop.noise_transfer("oscillator_phase", 10e3))
    assert ratio == pytest.approx(16.0, rel=0.05)


def test_reference_noise_is_low_passed_with_unity_gain():
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    scale = (2 * math.pi * 4e9) ** 2
    assert loop.noise_transfer("reference_time", 10e3) / scale == pytest.approx(1.0, abs=1e-4)
    assert loop.noise_transfer("reference_time", 60e6) / scale < 0.05
    f = np.logspace(4, 7.5, 30)
    np.testing.assert_allclose(loop.noise_transfer("reference_time", f),
                               scale * np.abs(loop.closed_loop(f)) ** 2, rtol=1e-12)


def test_current_noise_refers_to_the_detector():
    # inside the band the loop cancels i_n with Kd phi: phi = i_n / Kd
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    kd = 2.95e-6 * 0.64
    assert loop.noise_transfer("vc_current", 2e3) * kd ** 2 == pytest.approx(1.0, abs=1e-3)


def test_tuning_noise_is_free_running_fm_far_out():
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    f = 60e6
    free = (2 * math.pi * abs(loop.kvco_hz_per_v) / (2 * math.pi * f)) ** 2
    lag = 1 / (1 + (2 * math.pi * f * 8e-9) ** 2)
    assert loop.noise_transfer("vtune_voltage", f) == pytest.approx(free * lag, rel=0.2)


def test_resistor_sources_in_the_textbook_loop():
    # with R1 and C1 alone the R1 source reaches vtune whole
    f = np.logspace(4, 8, 9)
    loop = loop_of(textbook())
    np.testing.assert_allclose(loop.noise_transfer("r1_voltage", f),
                               loop.noise_transfer("vtune_voltage", f), rtol=1e-9)
    # with no capacitance on vtune the R3 source reaches it whole too
    loop = loop_of(textbook(r3_ohm=1e3, c2_f=0.5e-12))
    np.testing.assert_allclose(loop.noise_transfer("r3_voltage", f),
                               loop.noise_transfer("vtune_voltage", f), rtol=1e-9)


def test_r1_noise_in_the_built_filter():
    # v_n in series with R1 equals a current v_n / (R1 + 1/sC1) into vc
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    f = np.array([1e5, 3e6, 3e7])
    branch = np.abs(6.8e3 + 1 / (2j * np.pi * f * 40e-12)) ** 2
    np.testing.assert_allclose(loop.noise_transfer("r1_voltage", f),
                               loop.noise_transfer("vc_current", f) / branch, rtol=1e-9)


def test_white_reference_jitter_inside_the_band():
    # 1e-30 s^2/Hz over 10 to 100 kHz, all inside the band: sqrt(1e-30 * 9e4) = 0.3 ps
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    grid = np.logspace(3, 6, 31)
    jitter = loop.integrated_jitter_s({"reference_time": (grid, np.full(grid.size, 1e-30))},
                                      f_low=10e3, f_high=100e3)
    assert jitter == pytest.approx(3e-13, rel=1e-3)


def test_oscillator_jitter_against_quadrature():
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    level = 1e-8  # rad^2/Hz at 1 MHz, falling as 1/f^2

    def density(f):
        return level * (1e6 / f) ** 2

    grid = np.logspace(3, 8, 2001)
    result = loop.integrated_jitter_s({"oscillator_phase": density(grid)}, frequencies=grid)
    variance, _ = quad(lambda x: density(x) * loop.noise_transfer("oscillator_phase", x),
                       10e3, 40e6, limit=400, points=[1e6, 4e6, 8e6])
    expected = math.sqrt(variance) / (2 * math.pi * 4e9)
    assert result == pytest.approx(expected, rel=2e-3)


def test_jitter_by_source_adds_in_power():
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    grid = np.logspace(3, 8, 501)
    spectra = {"oscillator_phase": 1e-8 * (1e6 / grid) ** 2,
               "vc_current": np.full(grid.size, 1e-24)}
    parts = loop.jitter_by_source_s(spectra, frequencies=grid)
    total = loop.integrated_jitter_s(spectra, frequencies=grid)
    assert set(parts) == set(spectra)
    assert total == pytest.approx(math.hypot(*parts.values()), rel=1e-12)


# bad inputs

def test_unknown_source_fails():
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    with pytest.raises(ModelError):
        loop.noise_transfer("divider_phase", 1e6)
    assert "vc_current" in SOURCES


@pytest.mark.parametrize("grid, density", [
    (np.logspace(4.5, 8, 10), np.ones(10)),           # starts above f_low
    (np.logspace(3, 7, 10), np.ones(10)),             # stops below f_high
    (np.logspace(3, 8, 10), np.ones(9)),              # lengths differ
    (np.logspace(3, 8, 10)[::-1], np.ones(10)),       # decreasing
    (np.logspace(3, 8, 10), np.r_[np.ones(9), np.nan]),
    (np.logspace(3, 8, 10), -np.ones(10)),
])
def test_bad_spectrum_fails(grid, density):
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    with pytest.raises(ModelError):
        loop.integrated_jitter_s({"oscillator_phase": (grid, density)})


def test_bad_spectra_fail():
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    grid = np.logspace(3, 8, 10)
    with pytest.raises(ModelError):
        loop.integrated_jitter_s({})
    with pytest.raises(ModelError):
        loop.integrated_jitter_s({"oscillator_phase": np.ones(10)})  # no grid
    with pytest.raises(ModelError):
        loop.integrated_jitter_s({"flicker": (grid, np.ones(10))})
    with pytest.raises(ModelError):
        loop.integrated_jitter_s({"oscillator_phase": (grid, np.ones(10))}, f_low=1e6, f_high=1e5)


@pytest.mark.parametrize("change", [
    {"detector_gain_a_per_rad": 0.0},
    {"r1_ohm": -1.0},
    {"c1_f": float("nan")},
    {"tuning_curves": {6: [[0.9, 4e9]]}},
    {"tuning_curves": {6: [[0.9, 4e9], [0.6, 4.1e9]]}},
    {"tuning_curves": {6: [[0.6, 4.1e9], [1.2, "x"]]}},
    {"tuning_curves": {5: [[0.6, 4.1e9], [1.2, 3.9e9]]}},
    {"tuning_curves": {6: [[0.6, 4e9], [1.2, 4e9]]}},  # flat
])
def test_bad_parameters_fail(change):
    parameters = dataclasses.replace(case("tt"), **change)
    with pytest.raises(ModelError):
        LinearLoop(parameters, 6, 0.958, 0)


@pytest.mark.parametrize("band, vtune, code", [(6, 1.6, 0), (6, 0.9, 4), (6, 0.9, -1),
                                               (16, 0.9, 0)])
def test_bad_operating_point_fails(band, vtune, code):
    with pytest.raises(ModelError):
        LinearLoop(case("tt"), band, vtune, code)


def test_bad_frequency_fails():
    loop = LinearLoop(case("tt"), 6, 0.958, 0)
    for f in (0.0, -1e6, float("nan")):
        with pytest.raises(ModelError):
            loop.open_loop(f)


def test_tuning_curve_reads():
    parameters = case("tt")
    assert oscillator_frequency_hz(parameters, 8, 0.9) == pytest.approx(3.9416e9, rel=1e-6)
    # the curve falls with vtune: the oscillator's gain is negative
    assert oscillator_gain_hz_per_v(parameters, 8, 0.9) < -250e6
    with pytest.raises(ModelError):
        oscillator_frequency_hz(parameters, 8, 0.2)


def test_measured_gain_scale_replaces_the_design_scale():
    # code 3 measured at 1.15 in place of the design's 1.18: the loop gain
    # falls by 1.15 / 1.18; code 0, not measured, keeps 0.64
    design = textbook()
    measured = textbook(measured_gain_scales={3: 1.15})
    assert measured.gain_scale(3) == 1.15 and measured.gain_scale(0) == 0.64
    ratio = abs(loop_of(measured, gain_code=3).open_loop(1e6)) / abs(
        loop_of(design, gain_code=3).open_loop(1e6))
    assert ratio == pytest.approx(1.15 / 1.18, rel=1e-9)
    # written and read back with its integer codes
    again = LoopParameters.from_json(measured.to_json())
    assert again.measured_gain_scales == {3: 1.15}
