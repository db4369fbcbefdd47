import math
import os

import numpy as np
import pytest

from cobquad import vco_bench

STEP = 5e-12
EDGE = 0.2e-9
LEVELS = [0.3, 0.6, 0.9, 1.2, 1.5]
EDGES = [8e-9, 13e-9, 18e-9, 23e-9]


def staircase(time):
    level = np.full_like(time, LEVELS[0])
    for start, low, high in zip(EDGES, LEVELS, LEVELS[1:]):
        ramp = np.clip((time - start) / EDGE, 0, 1)
        level += ramp * (high - low)
    return level


def band_frequency(band, vtune):
    # falling with vtune and with band, gain -250 MHz/V, 40 MHz a band
    return 4.4e9 - 40e6 * band - 250e6 * (vtune - 0.3)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def write_band(folder, band, capacitance=1.2e-12, swing=(1.8, 0.7), q_lag_deg=90.0):
    time = np.arange(0, 28e-9 + STEP / 2, STEP)
    vtune = staircase(time)
    freq = band_frequency(band, vtune)
    phase = 2 * math.pi * np.concatenate([[0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * STEP)])
    columns = {
        "time": time,
        "vi": 0.5 * swing[0] * np.sin(phase),
        "vq": 0.5 * swing[0] * np.sin(phase - math.radians(q_lag_deg)),
        "v(vtune)": vtune,
        # the source delivers C dV/dt, which ngspice reads as negative
        "itune": -capacitance * np.gradient(vtune, time),
    }
    if swing[1] is not None:
        columns["outi"] = 0.5 * swing[1] * np.sin(phase)
        columns["outq"] = 0.5 * swing[1] * 0.9 * np.sin(phase - math.radians(q_lag_deg))
        columns["tapi"] = 0.5 * np.sin(phase)
    write_table(os.path.join(folder, f"band_{band}"), columns)


def write_mode(folder, kick, q_lag_deg):
    time = np.arange(0, 30e-9 + STEP / 2, STEP)
    phase = 2 * math.pi * 4.06e9 * time
    write_table(os.path.join(folder, f"mode_{kick}"), {
        "time": time, "vi": np.sin(phase), "vq": np.sin(phase - math.radians(q_lag_deg))})


@pytest.fixture
def bench(tmp_path):
    for band in range(vco_bench.BANDS):
        write_band(tmp_path, band)
    write_mode(tmp_path, 0, 90.0)
    write_mode(tmp_path, 1, 90.0)
    return tmp_path


def test_figures_of_a_known_oscillator(bench):
    figures, rows = vco_bench.analyse(bench)
    assert figures["fmax_ghz"] == pytest.approx(4.4, abs=1e-3)
    assert figures["fmin_ghz"] == pytest.approx(4.4 - 0.6 - 0.3, abs=1e-3)
    assert figures["kvco_b0_mhz_per_v"] == pytest.approx(-250, abs=2)
    assert figures["kvco_b15_mhz_per_v"] == pytest.approx(-250, abs=2)
    # 300 MHz bands 40 MHz apart overlap by 260 MHz
    assert figures["overlap_pct"] == pytest.approx(100 * 260 / 300, abs=0.5)
    assert figures["vtune_cap_pf"] == pytest.approx(1.2, rel=0.02)
    assert figures["tank_swing_mvppd"] == pytest.approx(1800, rel=0.01)
    assert figures["swing_mvppd"] == pytest.approx(700 * 0.9, rel=0.01)
    assert figures["tap_peak_mv"] == pytest.approx(500, rel=0.01)
    assert figures["q_lag_q_first_deg"] == pytest.approx(90, abs=0.5)
    assert len(rows) == vco_bench.BANDS * len(LEVELS)


def test_tuning_csv(bench):
    figures, rows = vco_bench.analyse(bench)
    vco_bench.write_tuning(bench, rows)
    lines = open(os.path.join(bench, "tuning.csv")).read().split()
    assert lines[0] == "band,vtune_v,freq_ghz"
    band, vtune, freq = lines[1].split(",")
    assert (band, vtune) == ("0", "0.30")
    assert float(freq) == pytest.approx(4.4, abs=1e-3)


def test_no_output_swing_without_buffers(tmp_path):
    for band in range(vco_bench.BANDS):
        write_band(tmp_path, band, swing=(1.8, None))
    write_mode(tmp_path, 0, 90.0)
    write_mode(tmp_path, 1, 90.0)
    figures, _ = vco_bench.analyse(tmp_path)
    assert "swing_mvppd" not in figures
    assert "tap_peak_mv" not in figures


def test_least_swing_over_bands(tmp_path):
    for band in range(vco_bench.BANDS):
        write_band(tmp_path, band, swing=(1.8, 0.9 if band == 3 else 0.7))
    write_band(tmp_path, 5, swing=(1.8, 0.6))
    write_mode(tmp_path, 0, 90.0)
    write_mode(tmp_path, 1, 90.0)
    figures, _ = vco_bench.analyse(tmp_path)
    assert figures["swing_mvppd"] == pytest.approx(600 * 0.9, rel=0.01)


def test_quadrature_sign(tmp_path):
    write_mode(tmp_path, 0, 90.0)
    write_mode(tmp_path, 1, -90.0)
    late = vco_bench.quadrature_lag(vco_bench.read_table(os.path.join(tmp_path, "mode_0")))
    early = vco_bench.quadrature_lag(vco_bench.read_table(os.path.join(tmp_path, "mode_1")))
    assert late == pytest.approx(90, abs=0.5)
    assert early == pytest.approx(-90, abs=0.5)


def test_overlap_in_both_orders():
    assert vco_bench.overlap_percent(4.0, 4.3, 4.2, 4.4) == pytest.approx(50)
    assert vco_bench.overlap_percent(4.2, 4.4, 4.0, 4.3) == pytest.approx(50)
    assert vco_bench.overlap_percent(4.0, 4.2, 4.3, 4.5) < 0
    assert vco_bench.least_overlap([(4.0, 4.3), (4.2, 4.4), (4.35, 4.6)]) == pytest.approx((25, 1))
    assert vco_bench.least_overlap([(4.35, 4.6), (4.2, 4.4), (4.0, 4.3)]) == pytest.approx((25, 0))


def test_gain_keeps_its_sign():
    rising = [{"vtune": v, "freq": 4e9 + 2e8 * v} for v in LEVELS]
    falling = [{"vtune": v, "freq": 4e9 - 2e8 * v} for v in LEVELS]
    assert vco_bench.gain(rising) == pytest.approx(2e8)
    assert vco_bench.gain(falling) == pytest.approx(-2e8)


def test_missing_band_fails(bench):
    os.remove(os.path.join(bench, "band_7"))
    with pytest.raises(vco_bench.BenchError, match="missing"):
        vco_bench.analyse(bench)


def test_garbled_table_fails(bench):
    with open(os.path.join(bench, "band_2"), "a") as handle:
        handle.write("2.8e-08 nan-ish 0 0.3\n")
    with pytest.raises(vco_bench.BenchError):
        vco_bench.analyse(bench)


def test_stopped_oscillator_fails(tmp_path):
    time = np.arange(0, 28e-9, STEP)
    write_table(os.path.join(tmp_path, "band_0"), {
        "time": time, "vi": np.zeros_like(time), "vq": np.zeros_like(time),
        "v(vtune)": staircase(time), "itune": np.zeros_like(time)})
    with pytest.raises(vco_bench.BenchError, match="no oscillation"):
        vco_bench.band_points(vco_bench.read_table(os.path.join(tmp_path, "band_0")))


def test_short_run_fails(tmp_path):
    time = np.arange(0, 20e-9, STEP)
    wave = np.sin(2 * math.pi * 4e9 * time)
    write_table(os.path.join(tmp_path, "band_0"), {
        "time": time, "vi": wave, "vq": wave, "v(vtune)": staircase(time), "itune": 0 * time})
    with pytest.raises(vco_bench.BenchError, match="before"):
        vco_bench.band_points(vco_bench.read_table(os.path.join(tmp_path, "band_0")))


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(vco_bench.BenchError):
        vco_bench.main()


@pytest.mark.parametrize("largest", [2, 13])
def test_largest_vtune_load_over_bands(tmp_path, largest):
    for band in range(vco_bench.BANDS):
        write_band(tmp_path, band, capacitance=1.5e-12 if band == largest else 1.2e-12)
    write_mode(tmp_path, 0, 90.0)
    write_mode(tmp_path, 1, 90.0)
    figures, _ = vco_bench.analyse(tmp_path)
    assert figures["vtune_cap_pf"] == pytest.approx(1.5, rel=0.02)
