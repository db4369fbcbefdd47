import math
import os

import numpy as np
import pytest

from cobquad import vco_bench

STEP = 5e-12
RAMP = 0.2e-9
FIRST, HOLD, SWITCH = 10e-9, 4e-9, 5e-9
LEVELS = list(vco_bench.LEVELS)


def schedule():
    """Level and bit 0 of a run's staircase: (start of the ramp, level, bit)."""
    edges = [(0.0, LEVELS[0], 0)]
    time = FIRST
    for level in LEVELS[1:]:
        edges.append((time, level, 0))
        time += HOLD
    edges.append((time, LEVELS[-1], 1))
    time += SWITCH
    for level in LEVELS[-2::-1]:
        edges.append((time, level, 1))
        time += HOLD
    return edges, time


def staircase(time):
    edges, _ = schedule()
    vtune = np.full_like(time, LEVELS[0])
    bit = np.zeros_like(time)
    for (start, level, flag), (_, previous, _) in zip(edges[1:], edges[:-1]):
        vtune += np.clip((time - start) / RAMP, 0, 1) * (level - previous)
        if flag and not bit.any():
            bit = np.clip((time - start) / 50e-12, 0, 1) * 1.8
    return vtune, bit


def band_frequency(band, vtune):
    # falling with vtune and with band, gain -250 MHz/V, 40 MHz a band
    return 4.4e9 - 40e6 * band - 250e6 * (vtune - 0.3)


def phase_of(freq):
    return 2 * math.pi * np.concatenate([[0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * STEP)])


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")


def write_pair(folder, pair, capacitance=(1.2e-12, 1.2e-12), swing=(1.8, 0.7), settling=None,
               step_slow=None, q_lag_deg=90.0):
    """One run: band 2 pair up the staircase, then band 2 pair + 1 down it.

    settling adds a slow part after every edge; step_slow adds one after the
    step from 0.9 to 1.0 V of the even band only.
    """
    edges, end = schedule()
    time = np.arange(0, end + STEP / 2, STEP)
    vtune, bit = staircase(time)
    band = 2 * pair + (bit > 0.9)
    freq = band_frequency(band, vtune)
    slow = []
    if settling is not None:
        slow += [(start, *settling) for start, _, _ in edges[1:]]
    if step_slow is not None:
        start = next(t for (t, level, flag), (_, previous, _) in zip(edges[1:], edges[:-1])
                     if (previous, level, flag) == (0.9, 1.0, 0))
        slow.append((start, *step_slow))
    for start, size, tau in slow:
        after = time - start - RAMP / 2
        freq = freq + np.where(after > 0, size * np.exp(-np.clip(after, 0, None) / tau), 0)
    phase = phase_of(freq)
    load = np.where(bit > 0.9, capacitance[1], capacitance[0])
    columns = {
        "time": time,
        "vi": 0.5 * swing[0] * np.sin(phase),
        "vq": 0.5 * swing[0] * np.sin(phase - math.radians(q_lag_deg)),
        "v(vtune)": vtune,
        "v(b0)": bit,
        # the source delivers C dV/dt, which ngspice reads as negative
        "itune": -load * np.gradient(vtune, time),
    }
    if swing[1] is not None:
        columns["outi"] = 0.5 * swing[1] * np.sin(phase)
        columns["outq"] = 0.5 * swing[1] * 0.9 * np.sin(phase - math.radians(q_lag_deg))
        columns["tapi"] = 0.5 * np.sin(phase)
    write_table(os.path.join(folder, f"pair_{pair}"), columns)


def write_mode(folder, q_lag_deg):
    time = np.arange(0, 28e-9 + STEP / 2, STEP)
    phase = 2 * math.pi * 4.06e9 * time
    write_table(os.path.join(folder, "mode"), {
        "time": time, "vi": np.sin(phase), "vq": np.sin(phase - math.radians(q_lag_deg))})


def write_bench(folder, **pair_options):
    for pair in range(vco_bench.PAIRS):
        step_slow = (10e6, 0.6e-9) if pair == vco_bench.STEP_BAND // 2 else None
        write_pair(folder, pair, step_slow=step_slow, **pair_options)
    write_mode(folder, 90.0)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco")
    write_bench(folder)
    return folder


def test_figures_of_a_known_oscillator(bench):
    figures, rows = vco_bench.analyse(bench, 1.8)
    assert figures["fmax_ghz"] == pytest.approx(4.4, abs=1e-3)
    assert figures["fmin_ghz"] == pytest.approx(4.4 - 0.6 - 0.3, abs=1e-3)
    assert figures["kvco_b0_mhz_per_v"] == pytest.approx(-250, abs=1)
    assert figures["kvco_b15_mhz_per_v"] == pytest.approx(-250, abs=1)
    assert figures["freq_b3_v0p9_ghz"] == pytest.approx(4.4 - 0.12 - 0.15, abs=1e-4)
    assert figures["freq_b12_v1p2_ghz"] == pytest.approx(4.4 - 0.48 - 0.225, abs=1e-4)
    assert figures["slope_b3_v1p0_mhz_per_v"] == pytest.approx(-250, abs=1)
    assert figures["slope_b12_v1p5_mhz_per_v"] == pytest.approx(-250, abs=1)
    # 300 MHz bands 40 MHz apart overlap by 260 MHz
    assert figures["overlap_pct"] == pytest.approx(100 * 260 / 300, abs=0.5)
    assert figures["vtune_cap_pf"] == pytest.approx(1.2, rel=0.02)
    assert figures["tank_swing_mvppd"] == pytest.approx(1800, rel=0.01)
    assert figures["swing_mvppd"] == pytest.approx(700 * 0.9, rel=0.01)
    assert figures["tap_peak_mv"] == pytest.approx(500, rel=0.01)
    assert figures["q_lag_q_first_deg"] == pytest.approx(90, abs=0.5)
    assert figures["q_lag_i_first_deg"] == pytest.approx(90, abs=0.5)
    assert len(rows) == vco_bench.BANDS * len(LEVELS)


def test_band_search_on_a_known_oscillator(bench):
    figures, _ = vco_bench.analyse(bench, 1.8)
    # band 7 runs 4.0075 GHz at the 0.75 V search level and meets 4.0 GHz 30 mV higher
    assert figures["search_band_ref_mid"] == 7
    assert figures["lock_vtune_ref_mid_v"] == pytest.approx(0.78, abs=1e-3)
    assert figures["lock_slope_least_mhz_per_v"] == pytest.approx(250, abs=1)
    assert figures["window_ok"] == 1
    assert figures["window_sweep_unusable_pct"] == 0
    assert figures["window_sweep_slope_least_mhz_per_v"] == pytest.approx(250, abs=1)


def test_band_search_follows_the_supply(bench):
    figures, _ = vco_bench.analyse(bench, 1.89)
    # at 1.89 V the mid preset is 0.7875 V, where band 7 runs 3.998 GHz (255.9 counts) and
    # band 6 4.038 GHz, which meets 4.0 GHz at 0.94 V
    assert figures["search_band_ref_mid"] == 6
    assert figures["lock_vtune_ref_mid_v"] == pytest.approx(0.94, abs=1e-3)
    assert figures["window_ok"] == 1


def test_main_takes_the_supply_of_the_run(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench))
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    assert vco_bench.main() == 0
    assert "search_band_ref_mid = 6\n" in capsys.readouterr().out


@pytest.mark.parametrize("vdd", [None, "", "1,8", "nan", "0.9", "18"])
def test_main_needs_a_supply(bench, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(vco_bench.BenchError, match="SIGNOFF_VDD"):
        vco_bench.main()


def test_garbled_band_fails_the_search(tmp_path):
    # the run of bands 6 and 7 never leaves 0.3 V: no staircase, no curve
    write_bench(tmp_path)
    table = vco_bench.read_table(os.path.join(tmp_path, "pair_3"))
    table["v(vtune)"] = np.full_like(table["v(vtune)"], 0.3)
    write_table(os.path.join(tmp_path, "pair_3"), table)
    with pytest.raises(vco_bench.BenchError, match="run 3"):
        vco_bench.analyse(tmp_path, 1.8)


def test_step_response_of_a_known_oscillator(bench):
    figures, _ = vco_bench.analyse(bench, 1.8)
    # 25 MHz down, of which 10 MHz comes late with 0.6 ns
    assert figures["tuning_time_constant_ns"] == pytest.approx(0.6, rel=0.03)
    assert figures["tuning_immediate_pct"] == pytest.approx(60, abs=2)
    assert figures["tuning_step_mhz"] == pytest.approx(-25, abs=0.2)


def pair_step(folder, pair):
    table = vco_bench.read_table(os.path.join(folder, f"pair_{pair}"))
    points = vco_bench.pair_points(table, pair)
    before = next(p for p in points if (p["band"], p["vtune"]) == (2 * pair, 0.9))
    after = next(p for p in points if (p["band"], p["vtune"]) == (2 * pair, 1.0))
    return vco_bench.step_response(table, before["end"], after["start"], after["end"])


@pytest.mark.parametrize("tau, size", [(0.4e-9, 10e6), (1.0e-9, -12e6)])
def test_step_time_constant(tmp_path, tau, size):
    write_pair(tmp_path, 1, step_slow=(size, tau))
    found, immediate, change = pair_step(tmp_path, 1)
    assert found == pytest.approx(tau, rel=0.05)
    assert immediate == pytest.approx(1 + size / -25e6, abs=0.02)
    assert change == pytest.approx(-25e6, abs=0.1e6)


def test_step_without_settling_fails(tmp_path):
    write_pair(tmp_path, 1)
    with pytest.raises(vco_bench.BenchError, match="does not settle"):
        pair_step(tmp_path, 1)


def test_frequency_is_taken_at_the_end_of_each_level(tmp_path):
    # 20 MHz left after each edge, decaying with 0.3 ns, is below 50 kHz at the window
    write_pair(tmp_path, 2, settling=(20e6, 0.3e-9))
    points = vco_bench.pair_points(vco_bench.read_table(os.path.join(tmp_path, "pair_2")), 2)
    for point in points:
        assert point["freq"] == pytest.approx(band_frequency(point["band"], point["vtune"]), abs=0.05e6)


def test_levels_and_bands_of_a_run(tmp_path):
    write_pair(tmp_path, 5)
    points = vco_bench.pair_points(vco_bench.read_table(os.path.join(tmp_path, "pair_5")), 5)
    assert [(p["band"], p["vtune"]) for p in points] == (
        [(10, level) for level in LEVELS] + [(11, level) for level in LEVELS[::-1]])


def test_tuning_csv(bench):
    figures, rows = vco_bench.analyse(bench, 1.8)
    vco_bench.write_tuning(bench, rows)
    lines = open(os.path.join(bench, "tuning.csv")).read().split()
    assert lines[0] == "band,vtune_v,freq_ghz,slope_mhz_per_v"
    band, vtune, freq, slope = lines[1].split(",")
    assert (band, vtune) == ("0", "0.30")
    assert float(freq) == pytest.approx(4.4, abs=1e-3)
    assert float(slope) == pytest.approx(-250, abs=1)
    # every band's levels rise, odd bands too
    assert lines[len(LEVELS) + 1].split(",")[:2] == ["1", "0.30"]


def test_no_output_swing_without_buffers(tmp_path):
    write_bench(tmp_path, swing=(1.8, None))
    figures, _ = vco_bench.analyse(tmp_path, 1.8)
    assert "swing_mvppd" not in figures
    assert "tap_peak_mv" not in figures


@pytest.mark.parametrize("least", [1, 6])
def test_least_swing_over_runs(tmp_path, least):
    write_bench(tmp_path)
    write_pair(tmp_path, least, swing=(1.8, 0.6))
    write_pair(tmp_path, 7 - least, swing=(1.8, 0.65))
    figures, _ = vco_bench.analyse(tmp_path, 1.8)
    assert figures["swing_mvppd"] == pytest.approx(600 * 0.9, rel=0.01)


@pytest.mark.parametrize("largest", [(2, 0), (6, 1)])
def test_largest_vtune_load_over_bands(tmp_path, largest):
    write_bench(tmp_path)
    pair, side = largest
    capacitance = [1.2e-12, 1.2e-12]
    capacitance[side] = 1.5e-12
    write_pair(tmp_path, pair, capacitance=tuple(capacitance))
    figures, _ = vco_bench.analyse(tmp_path, 1.8)
    assert figures["vtune_cap_pf"] == pytest.approx(1.5, rel=0.02)


def test_quadrature_sign(tmp_path):
    write_mode(tmp_path, -90.0)
    write_pair(tmp_path, 0, q_lag_deg=90.0)
    early = vco_bench.quadrature_lag(vco_bench.read_table(os.path.join(tmp_path, "mode")))
    late = vco_bench.quadrature_lag(vco_bench.read_table(os.path.join(tmp_path, "pair_0")))
    assert early == pytest.approx(-90, abs=0.5)
    assert late == pytest.approx(90, abs=0.5)


@pytest.mark.parametrize("wrong", [0, 7])
def test_run_furthest_from_quadrature_is_reported(tmp_path, wrong):
    write_bench(tmp_path)
    write_pair(tmp_path, wrong, q_lag_deg=-88.0)
    write_pair(tmp_path, 3, q_lag_deg=95.0)
    figures, _ = vco_bench.analyse(tmp_path, 1.8)
    assert figures["q_lag_i_first_deg"] == pytest.approx(-88, abs=0.5)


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


def test_missing_run_fails(tmp_path):
    write_bench(tmp_path)
    os.remove(os.path.join(tmp_path, "pair_3"))
    with pytest.raises(vco_bench.BenchError, match="missing"):
        vco_bench.analyse(tmp_path, 1.8)


def test_missing_mode_run_fails(tmp_path):
    write_bench(tmp_path)
    os.remove(os.path.join(tmp_path, "mode"))
    with pytest.raises(vco_bench.BenchError, match="missing"):
        vco_bench.analyse(tmp_path, 1.8)


def test_garbled_table_fails(tmp_path):
    write_pair(tmp_path, 2)
    with open(os.path.join(tmp_path, "pair_2"), "a") as handle:
        handle.write("7e-08 nan-ish 0 0.3\n")
    with pytest.raises(vco_bench.BenchError):
        vco_bench.read_table(os.path.join(tmp_path, "pair_2"))


def test_stopped_oscillator_fails(tmp_path):
    write_pair(tmp_path, 0)
    table = vco_bench.read_table(os.path.join(tmp_path, "pair_0"))
    table["vi"] = np.zeros_like(table["vi"])
    with pytest.raises(vco_bench.BenchError, match="no oscillation"):
        vco_bench.pair_points(table, 0)


def test_short_run_fails(tmp_path):
    write_pair(tmp_path, 0)
    table = vco_bench.read_table(os.path.join(tmp_path, "pair_0"))
    keep = table["time"] < 30e-9
    with pytest.raises(vco_bench.BenchError, match="not the staircase"):
        vco_bench.pair_points({name: values[keep] for name, values in table.items()}, 0)


def test_short_level_fails(tmp_path):
    write_pair(tmp_path, 0)
    table = vco_bench.read_table(os.path.join(tmp_path, "pair_0"))
    # let vtune creep from 1 ns on, so that the first level is held only 1 ns
    creep = (table["time"] > 1e-9) & (table["time"] < FIRST)
    table["v(vtune)"][creep] += np.linspace(0, 0.01, np.count_nonzero(creep))
    with pytest.raises(vco_bench.BenchError, match="shorter than the window"):
        vco_bench.pair_points(table, 0)


def test_missing_bit_column_fails(tmp_path):
    write_pair(tmp_path, 0)
    table = vco_bench.read_table(os.path.join(tmp_path, "pair_0"))
    del table["v(b0)"]
    with pytest.raises(vco_bench.BenchError, match="v\\(b0\\) missing"):
        vco_bench.pair_points(table, 0)


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(vco_bench.BenchError):
        vco_bench.main()
