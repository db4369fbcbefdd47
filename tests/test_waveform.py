import math
from pathlib import Path

import numpy as np
import pytest

from cobquad.waveform import (
    WaveformError,
    average_power,
    charge,
    count_pulses,
    crossings,
    edge_spur,
    fm_spur_dbc,
    mean_periods,
    phase_at,
    read_wrdata,
    tone_amplitude,
    worst,
    wrap_degrees,
)

CASES = Path(__file__).parent / "cases"
RC_PULSE = CASES / "waveform_rc_pulse.txt"
RC_NAMES = ["v(in)", "v(mid)", "v(xload.n)", "v(out)", "i(vin)"]


def sine(frequency, phase_deg, cycles=20, points_per_cycle=50, offset=0.0, amplitude=1.0):
    t = np.arange(cycles * points_per_cycle + 1) / (frequency * points_per_cycle)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + np.radians(phase_deg))


def square(period, high, t_end, edge=20e-12, step=5e-12):
    """Square wave, 0 to 1, first rise starting at 0, edges of `edge` seconds."""
    t = np.arange(0.0, t_end + step / 2, step)
    position = np.mod(t, period)
    v = np.clip(position / edge, 0.0, 1.0) - np.clip((position - high) / edge, 0.0, 1.0)
    return t, v


# reader on a real ngspice file

def test_read_wrdata_columns():
    data = read_wrdata(RC_PULSE, RC_NAMES)
    assert set(data) == {"time", *RC_NAMES}
    assert data["time"].size == 239
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(20e-9)
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(in)"].max() == pytest.approx(1.8)


def test_read_wrdata_names_case_insensitive():
    lower = read_wrdata(RC_PULSE, ["v(xload.n)"])
    upper = read_wrdata(RC_PULSE, ["V(XLOAD.N)"])
    np.testing.assert_array_equal(lower["v(xload.n)"], upper["V(XLOAD.N)"])
    assert read_wrdata(RC_PULSE, "I(Vin)")["I(Vin)"].size == 239


def test_read_wrdata_pulse_edges():
    # pulse rises from 1.0 to 1.1 ns and falls from 6.0 to 6.1 ns, period 10 ns
    data = read_wrdata(RC_PULSE, ["v(in)"])
    rise = crossings(data["time"], data["v(in)"], 0.9, "rise")
    fall = crossings(data["time"], data["v(in)"], 0.9, "fall")
    np.testing.assert_allclose(rise, [1.05e-9, 11.05e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall, [6.05e-9, 16.05e-9], rtol=0, atol=1e-15)


def test_read_wrdata_charge_balance():
    # all charge drawn from the source sits on the three capacitors at the end
    data = read_wrdata(RC_PULSE, RC_NAMES)
    stored = 1e-12 * data["v(mid)"][-1] + 0.5e-12 * data["v(xload.n)"][-1] + 0.2e-12 * data["v(out)"][-1]
    delivered = -charge(data["time"], data["i(vin)"], 0.0, 20e-9)
    assert delivered == pytest.approx(stored, rel=0.01)


def garbled(tmp_path, edit):
    lines = RC_PULSE.read_text().splitlines(keepends=True)
    path = tmp_path / "garbled.txt"
    path.write_text("".join(edit(lines)))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:5] + [" 1.0e-09  0.1  garbage  0.0  0.0  0.0\n"] + lines[6:], "not numeric"),
    (lambda lines: lines[:5] + [" 1.0e-09  0.1  0.2\n"] + lines[6:], "fields"),
    (lambda lines: lines[:5] + [lines[5].replace("0.00000000e+00", "nan", 2)] + lines[6:], "NaN"),
    (lambda lines: lines[:2], "data rows"),
    (lambda lines: lines[:1], "data rows"),
    (lambda lines: [], "empty"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: lines[:5] + [lines[4]] + lines[5:], "does not increase"),
    (lambda lines: lines[:1] + lines[1:][::-1], "does not increase"),
])
def test_read_wrdata_garbled(tmp_path, edit, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(garbled(tmp_path, edit), RC_NAMES)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(in)"])
    with pytest.raises(WaveformError, match="not a regular file"):
        read_wrdata(tmp_path, ["v(in)"])
    with pytest.raises(WaveformError, match="no column"):
        read_wrdata(RC_PULSE, ["v(in)", "v(xload.y)"])
    with pytest.raises(WaveformError, match="no column"):
        read_wrdata(RC_PULSE, ["in"])


def test_read_wrdata_duplicate_column(tmp_path):
    path = garbled(tmp_path, lambda lines: [lines[0].replace("v(mid)", "v(in)")] + lines[1:])
    with pytest.raises(WaveformError, match="appears 2 times"):
        read_wrdata(path, ["v(in)"])


# crossings

def test_crossings_sine():
    frequency, phase = 4e9, 30.0
    t, v = sine(frequency, phase)
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    # rising zeros where 2 pi f t + phase = 2 pi k
    expected_rise = (np.arange(1, 21) - phase / 360) / frequency
    expected_fall = (np.arange(0, 20) + 0.5 - phase / 360) / frequency
    # linear interpolation at 50 points a cycle places a sine's zero within 2 fs
    np.testing.assert_allclose(rise, expected_rise, rtol=0, atol=5e-15)
    np.testing.assert_allclose(fall, expected_fall, rtol=0, atol=5e-15)


def test_crossings_square_level():
    # 20 ps edges: the 0.25 level is crossed 5 ps into the rise and 15 ps into the fall
    t, v = square(period=1e-9, high=0.4e-9, t_end=3e-9)
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [5e-12, 1.005e-9, 2.005e-9], atol=1e-16)
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [0.415e-9, 1.415e-9, 2.415e-9], atol=1e-16)


def test_crossings_sample_on_level_counted_once():
    t = np.arange(6.0)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0, 1.0])
    np.testing.assert_array_equal(crossings(t, v, 1.0, "rise"), [1.0, 5.0])
    np.testing.assert_array_equal(crossings(t, v, 1.0, "fall"), [3.0])


def test_crossings_none():
    t = np.linspace(0, 1e-9, 11)
    assert crossings(t, np.zeros(11), 0.5, "rise").size == 0


@pytest.mark.parametrize("edge", ["up", "Rise", "", None])
def test_crossings_bad_edge(edge):
    t, v = sine(1e9, 0.0)
    with pytest.raises(WaveformError, match="edge"):
        crossings(t, v, 0.0, edge)


@pytest.mark.parametrize("t, v, level, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "points"),
    ([0.0], [0.0], 0.5, "points"),
    ([], [], 0.5, "points"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "does not increase"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "does not increase"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5, "NaN"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], 0.5, "NaN"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan, "finite"),
    ([0.0, 1.0, 2.0], ["0", "x", "0"], 0.5, "numeric"),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [2.0, 3.0]], 0.5, "one-dimensional"),
])
def test_crossings_bad_input(t, v, level, message):
    with pytest.raises(WaveformError, match=message):
        crossings(t, v, level, "rise")


# phase

def test_phase_at_quadrature():
    # cos leads sin by 90 deg: read 90, not 270
    frequency = 4e9
    t, v = sine(frequency, 90.0)
    rise = crossings(t, v, 0.0, "rise")
    samples = np.arange(2, 18) / frequency
    np.testing.assert_allclose(phase_at(samples, rise), 90.0, atol=0.01)
    # falling edges or a lagging clock read 270, so a swap shows
    np.testing.assert_allclose(phase_at(samples, crossings(t, v, 0.0, "fall")), 270.0, atol=0.01)
    t, v = sine(frequency, -90.0)
    np.testing.assert_allclose(phase_at(samples, crossings(t, v, 0.0, "rise")), 270.0, atol=0.01)


@pytest.mark.parametrize("phase", [0.5, 45.0, 135.0, 200.0, 359.0])
def test_phase_at_known(phase):
    frequency = 4e9
    t, v = sine(frequency, phase)
    rise = crossings(t, v, 0.0, "rise")
    assert phase_at(5 / frequency, rise) == pytest.approx(phase, abs=0.01)


def test_phase_at_uneven_cycles():
    # interpolates within the cycle that encloses each sample
    rise = np.array([0.0, 1.0, 3.0, 4.0])
    np.testing.assert_allclose(phase_at([0.0, 0.25, 1.5, 2.5, 3.5, 4.0], rise),
                               [0.0, 90.0, 90.0, 270.0, 180.0, 0.0])


def test_phase_at_outside():
    rise = np.array([1.0, 2.0, 3.0])
    with pytest.raises(WaveformError, match="outside"):
        phase_at([0.5], rise)
    with pytest.raises(WaveformError, match="outside"):
        phase_at(3.5, rise)
    with pytest.raises(WaveformError, match="points"):
        phase_at([], rise)
    with pytest.raises(WaveformError, match="points"):
        phase_at([1.5], [1.0])
    with pytest.raises(WaveformError, match="does not increase"):
        phase_at([1.5], [1.0, 2.0, 2.0])
    with pytest.raises(WaveformError, match="NaN"):
        phase_at([np.nan], rise)


def test_wrap_degrees():
    angles = [0.0, 180.0, -180.0, 190.0, -181.0, 359.0, 540.0, -540.0, 90.0, -90.0]
    expected = [0.0, 180.0, 180.0, -170.0, 179.0, -1.0, 180.0, 180.0, 90.0, -90.0]
    np.testing.assert_allclose(wrap_degrees(angles), expected)
    assert wrap_degrees(270.0) == pytest.approx(-90.0)
    # just above 180 must not come back as -180
    assert -180.0 < wrap_degrees(np.nextafter(180.0, 200.0)) <= 180.0
    with pytest.raises(WaveformError, match="NaN"):
        wrap_degrees([10.0, np.nan])
    with pytest.raises(WaveformError, match="points"):
        wrap_degrees([])


# periods and pulses

def test_mean_periods_constant():
    # 4 GHz clock in 125 MHz windows: 250 ps, not 125 or 500
    rise = 10e-12 + np.arange(200) * 250e-12
    edges = np.arange(5) * 8e-9
    np.testing.assert_allclose(mean_periods(rise, edges), 250e-12, rtol=1e-12)


def test_mean_periods_chirp():
    # frequency f0 + a t: whole cycles between t1 and t2 run at f((t1 + t2) / 2)
    f0, slope = 3.9e9, 2e9 / 40e-9
    n = np.arange(1, 160)
    rise = (-f0 + np.sqrt(f0**2 + 2 * slope * n)) / slope
    edges = np.arange(5) * 8e-9
    periods = mean_periods(rise, edges)
    for k, period in enumerate(periods):
        inside = rise[(rise >= edges[k]) & (rise < edges[k + 1])]
        middle = 0.5 * (inside[0] + inside[-1])
        assert period == pytest.approx(1 / (f0 + slope * middle), rel=1e-9)
    assert np.all(np.diff(periods) < 0)


def test_mean_periods_window_bounds():
    # a crossing on an edge belongs to the window that it opens
    rise = np.array([0.0, 1.0, 2.0, 3.0, 4.5, 6.0, 7.5])
    np.testing.assert_allclose(mean_periods(rise, [0.0, 3.0, 7.6]), [1.0, 1.5])


def test_mean_periods_too_few():
    rise = np.arange(10) * 1.0
    with pytest.raises(WaveformError, match="window 1 .* 1 crossings"):
        mean_periods(rise, [0.0, 4.5, 5.5])
    with pytest.raises(WaveformError, match="0 crossings"):
        mean_periods(rise, [20.0, 30.0])
    with pytest.raises(WaveformError, match="does not increase"):
        mean_periods(rise, [5.0, 0.0])
    with pytest.raises(WaveformError, match="points"):
        mean_periods(rise, [0.0])


def test_count_pulses():
    t, v = square(period=1e-9, high=0.5e-9, t_end=10e-9)
    assert count_pulses(t, v, 0.5, 0.0, 10e-9) == 10
    assert count_pulses(t, v, 0.5, 2.5e-9, 6.5e-9) == 4
    assert count_pulses(t, v, 0.5, 0.5e-9, 0.9e-9) == 0
    assert count_pulses(t, np.zeros_like(t), 0.5, 0.0, 10e-9) == 0
    assert count_pulses(t, v, 1.5, 0.0, 10e-9) == 0


def test_count_pulses_bad_window():
    t, v = square(period=1e-9, high=0.5e-9, t_end=10e-9)
    with pytest.raises(WaveformError, match="empty window"):
        count_pulses(t, v, 0.5, 5e-9, 5e-9)
    with pytest.raises(WaveformError, match="empty window"):
        count_pulses(t, v, 0.5, 6e-9, 5e-9)
    with pytest.raises(WaveformError, match="outside"):
        count_pulses(t, v, 0.5, 5e-9, 12e-9)
    with pytest.raises(WaveformError, match="finite"):
        count_pulses(t, v, 0.5, np.nan, 5e-9)


# charge and power

def test_charge_known():
    t = np.linspace(0.0, 10e-9, 101)
    assert charge(t, np.full_like(t, 1e-3), 2e-9, 4e-9) == pytest.approx(2e-12, rel=1e-12)
    # a ramp integrates exactly, ends between samples included
    ramp = 1e6 * t
    a, b = 1.234e-9, 7.891e-9
    assert charge(t, ramp, a, b) == pytest.approx(1e6 * (b**2 - a**2) / 2, rel=1e-12)
    assert charge(t, -ramp, a, b) == pytest.approx(-1e6 * (b**2 - a**2) / 2, rel=1e-12)


def test_average_power_known():
    # 5 mA with a 2 mA ripple over whole cycles at 1.8 V: 9 mW
    t = np.linspace(0.0, 10e-9, 2001)
    i = 5e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert average_power(t, i, 1.8, 1e-9, 9e-9) == pytest.approx(9e-3, rel=1e-6)
    assert average_power(t, i, np.full_like(t, 1.8), 1e-9, 9e-9) == pytest.approx(9e-3, rel=1e-6)
    # current drawn in one half only: half the power
    half = np.where(t < 5e-9, 4e-3, 0.0)
    assert average_power(t, half, 1.8, 0.0, 10e-9) == pytest.approx(3.6e-3, rel=2e-3)


def test_charge_power_bad_input():
    t = np.linspace(0.0, 10e-9, 101)
    i = np.full_like(t, 1e-3)
    with pytest.raises(WaveformError, match="empty window"):
        charge(t, i, 4e-9, 4e-9)
    with pytest.raises(WaveformError, match="outside"):
        charge(t, i, -1e-9, 4e-9)
    with pytest.raises(WaveformError, match="NaN"):
        charge(t, np.where(t > 5e-9, np.nan, i), 0.0, 4e-9)
    with pytest.raises(WaveformError, match="points"):
        charge(t, i[:-1], 0.0, 4e-9)
    with pytest.raises(WaveformError, match="positive"):
        average_power(t, i, 0.0, 0.0, 4e-9)
    with pytest.raises(WaveformError, match="positive"):
        average_power(t, i, -1.8, 0.0, 4e-9)
    with pytest.raises(WaveformError, match="not a number"):
        average_power(t, i, "vdd", 0.0, 4e-9)
    with pytest.raises(WaveformError, match="points"):
        average_power(t, i, np.full(50, 1.8), 0.0, 4e-9)


# tones and spurs

def test_tone_amplitude_known():
    # offset, tone and third harmonic on uneven time steps
    generator = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 100e-9], generator.uniform(0.0, 100e-9, 6000))))
    frequency = 125e6
    v = (0.9 + 0.25 * np.sin(2 * np.pi * frequency * t + 0.3)
         + 0.05 * np.sin(2 * np.pi * 3 * frequency * t))
    assert tone_amplitude(t, v, frequency, 4e-9, 10) == pytest.approx(0.25, rel=5e-3)
    assert tone_amplitude(t, v, 3 * frequency, 4e-9, 30) == pytest.approx(0.05, rel=5e-3)
    assert tone_amplitude(t, v, 2 * frequency, 4e-9, 20) == pytest.approx(0.0, abs=1e-3)


def test_tone_amplitude_bad_input():
    t, v = sine(125e6, 0.0, cycles=10)
    with pytest.raises(WaveformError, match="whole number"):
        tone_amplitude(t, v, 125e6, 0.0, 2.5)
    with pytest.raises(WaveformError, match="whole number"):
        tone_amplitude(t, v, 125e6, 0.0, 0)
    with pytest.raises(WaveformError, match="whole number"):
        tone_amplitude(t, v, 125e6, 0.0, True)
    with pytest.raises(WaveformError, match="not a number"):
        tone_amplitude(t, v, 125e6, 0.0, "two")
    with pytest.raises(WaveformError, match="positive"):
        tone_amplitude(t, v, 0.0, 0.0, 2)
    with pytest.raises(WaveformError, match="outside"):
        tone_amplitude(t, v, 125e6, 0.0, 11)
    with pytest.raises(WaveformError, match="NaN"):
        tone_amplitude(t, np.where(t > 1e-9, v, np.nan), 125e6, 0.0, 2)


def test_fm_spur_dbc_hand_value():
    # 220 MHz/V, 1 mV at 125 MHz: 20 log10(220e6 * 1e-3 / 250e6) = -61.11 dBc
    assert fm_spur_dbc(220e6, 1e-3, 125e6) == pytest.approx(-61.1103, abs=1e-3)
    assert fm_spur_dbc(-220e6, 1e-3, 125e6) == pytest.approx(-61.1103, abs=1e-3)
    assert fm_spur_dbc(220e6, 2e-3, 125e6) - fm_spur_dbc(220e6, 1e-3, 125e6) == pytest.approx(
        20 * math.log10(2))


@pytest.mark.parametrize("arguments, message", [
    ((0.0, 1e-3, 125e6), "zero"),
    ((220e6, 0.0, 125e6), "positive"),
    ((220e6, -1e-3, 125e6), "positive"),
    ((220e6, 1e-3, 0.0), "positive"),
    ((220e6, np.nan, 125e6), "finite"),
    ((None, 1e-3, 125e6), "not a number"),
])
def test_fm_spur_dbc_bad_input(arguments, message):
    with pytest.raises(WaveformError, match=message):
        fm_spur_dbc(*arguments)


# worst

@pytest.mark.parametrize("values", [[1.0, 3.0, -2.0], [-2.0, 3.0, 1.0], [3.0, -2.0, 1.0]])
def test_worst_both_orders(values):
    assert worst(values, "max") == 3.0
    assert worst(values, "min") == -2.0
    assert worst(np.array(values), "max") == 3.0


@pytest.mark.parametrize("values, kind, message", [
    ([], "max", "points"),
    ([1.0, np.nan], "max", "NaN"),
    ([np.nan, 1.0], "min", "NaN"),
    ([1.0, None], "max", "NaN"),
    ([1.0, "high"], "max", "numeric"),
    ([1.0, 2.0], "mean", "kind"),
    ([1.0, 2.0], "MAX", "kind"),
    (3.0, "max", "sequence"),
])
def test_worst_bad_input(values, kind, message):
    with pytest.raises(WaveformError, match=message):
        worst(values, kind)


# reference spur from edge times

def modulated_edges(amplitude, harmonic=1, periods=10, drift=0.0, ratio=32):
    index = np.arange(periods * ratio)
    period = 8e-9 / ratio
    return (index * period + drift * index ** 2
            + amplitude * np.sin(2 * np.pi * harmonic * index / ratio + 0.3))


def test_edge_spur_known():
    # 50 fs peak at 4 GHz: index pi * 4e9 * 50e-15, -64.04 dBc
    spur, peak_to_peak = edge_spur(modulated_edges(50e-15), 125e6)
    assert spur == pytest.approx(20 * np.log10(np.pi * 4e9 * 50e-15), abs=0.2)
    assert peak_to_peak == pytest.approx(100e-15, rel=0.05)


def test_edge_spur_doubles():
    small, _ = edge_spur(modulated_edges(50e-15), 125e6)
    large, _ = edge_spur(modulated_edges(100e-15), 125e6)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_edge_spur_ignores_harmonic_and_drift():
    # a pattern at twice the reference and a slow drift leave the fundamental alone
    clean, _ = edge_spur(modulated_edges(50e-15), 125e6)
    edges = modulated_edges(50e-15, drift=1e-18) + modulated_edges(80e-15, harmonic=2) \
        - modulated_edges(0.0)
    spur, _ = edge_spur(edges, 125e6)
    assert spur == pytest.approx(clean, abs=0.3)


def test_edge_spur_under_a_settling_tail():
    # the loop bench's window: 60 deg of 4 GHz (41.7 ps) decaying with the
    # filter zero's 196 ns, from 256 ns after the step; an 8 fs ripple reads
    # -80 dBc with it, and the tail alone lies far below
    edges = modulated_edges(8e-15)
    tail = 41.7e-12 * np.exp(-(edges + 256e-9) / 196e-9)
    ripple, _ = edge_spur(edges + tail, 125e6)
    assert ripple == pytest.approx(20 * np.log10(np.pi * 4e9 * 8e-15), abs=1.0)
    alone, _ = edge_spur(modulated_edges(0.0) + tail, 125e6)
    assert alone < ripple - 15.0


def test_edge_spur_no_modulation():
    with pytest.raises(WaveformError, match="no time error"):
        edge_spur(modulated_edges(0.0), 125e6)


@pytest.mark.parametrize("edges, reference, message", [
    (modulated_edges(50e-15, periods=1), 125e6, "need 2"),
    (modulated_edges(50e-15)[::8], 125e6, "need at least 8"),
    (modulated_edges(50e-15)[::-1], 125e6, "does not increase"),
    (modulated_edges(50e-15), -125e6, "positive"),
    (np.array([0.0, np.nan] + [1e-9] * 20), 125e6, "NaN"),
])
def test_edge_spur_bad_input(edges, reference, message):
    with pytest.raises(WaveformError, match=message):
        edge_spur(edges, reference)
