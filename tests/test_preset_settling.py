"""Gain counts on a settling preset, on waveforms with known answers."""

import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cobquad import preset_settling as ps
from cobquad.block_measure import Choice
from cobquad.decks import SimulationError
from cobquad.loop_parameters import GAIN_TARGET_COUNT, GAIN_WINDOW, gain_code_for
from cobquad.waveform import WaveformError

REFERENCE = 125e6
PERIOD = 1.0 / REFERENCE
VDD = 1.8
LEVELS = (0.6, 0.75, 1.05)
# a straight band: -300 MHz/V through 4.0 GHz at the mid preset
KVCO = -300e6
CURVE = [[v, 4.0e9 + KVCO * (v - 0.75)] for v in (0.3, 0.6, 0.75, 0.9, 1.05, 1.5)]
# 0.3 V at 300 MHz/V over 4096 reference cycles, 64 f / f_ref counts a window
SETTLED_COUNTS = GAIN_WINDOW / 64 * 90e6 / REFERENCE


def sequencer_constant(name):
    text = (Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv").read_text()
    match = re.search(rf"localparam\s+logic\s+\[[^]]+\]\s+{name}\s*=\s*\d+'d(\d+);", text)
    assert match, f"{name} not found in the sequencer"
    return int(match.group(1))


def test_waits_follow_the_sequencer():
    assert ps.SETTLE_CYCLES == sequencer_constant("SettleCycles")
    assert ps.PRESET_SETTLE_CYCLES == sequencer_constant("PresetSettleCycles")


def test_schedule_waits_long_only_after_a_change_of_preset():
    stages = ps.gain_schedule(REFERENCE)
    assert [(s.name, s.level) for s in stages] == [
        ("gain_mid", "mid"), ("gain_high", "high"), ("release", "mid")]
    logic = 2 * PERIOD
    assert stages[0].wait_s == pytest.approx(ps.SETTLE_CYCLES * logic)
    assert stages[1].wait_s == pytest.approx(ps.PRESET_SETTLE_CYCLES * logic)
    assert stages[2].wait_s == pytest.approx(ps.PRESET_SETTLE_CYCLES * logic)
    assert stages[0].window_s == pytest.approx(32.768e-6)
    assert stages[2].window_s == 0.0


def test_schedule_with_band_15_counted_again_at_the_high_preset():
    stages = ps.gain_schedule(REFERENCE, recount_high=True)
    assert [(s.name, s.level) for s in stages][:2] == [("recount", "high"), ("gain_mid", "mid")]
    assert stages[0].window_s == pytest.approx(512 * PERIOD)
    # the mid count now follows a change of preset too
    assert stages[1].wait_s == pytest.approx(ps.PRESET_SETTLE_CYCLES * 2 * PERIOD)


def test_schedule_refuses_a_reference_that_is_not_positive():
    with pytest.raises(ValueError):
        ps.gain_schedule(0.0)


def pwl_values(line):
    return [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]


def test_hold_pins_swap_together_at_each_change():
    stages = ps.gain_schedule(REFERENCE)
    text, times, stop = ps.hold_sources(stages, 1e-6, VDD)
    lines = {line.split()[0]: line for line in text.splitlines()}
    mid, high = pwl_values(lines["Vhold_mid"]), pwl_values(lines["Vhold_high"])
    # mid held until the gain's high stage, then again for the release
    assert mid[1::2] == [VDD, VDD, 0.0, 0.0, VDD, VDD]
    assert high[1::2] == [0.0, 0.0, VDD, VDD, 0.0, 0.0]
    assert mid[2] == high[2] == pytest.approx(times[1][0])
    assert mid[6] == high[6] == pytest.approx(times[2][0])
    assert mid[-2] == high[-2] == pytest.approx(stop)
    # the high window opens its wait after the pins' change and lasts 4096 reference cycles
    begin, opens, closes = times[1]
    assert opens - begin == pytest.approx(ps.PRESET_SETTLE_CYCLES * 2 * PERIOD)
    assert closes - opens == pytest.approx(GAIN_WINDOW * PERIOD)


def test_window_mean_of_a_ramp():
    t = np.linspace(0.0, 10.0, 11)
    assert ps.window_mean(t, 2.0 * t, 2.5, 7.5) == pytest.approx(10.0)
    with pytest.raises(WaveformError):
        ps.window_mean(t, t, 5.0, 11.0)
    with pytest.raises(WaveformError):
        ps.window_mean(t, t, 6.0, 5.0)


def run_table(stages, tau, start=1e-6):
    """vtune settling with time constant tau from each hold change, presets ideal."""
    times, stop = ps.stage_times(stages, start)
    t = np.linspace(0.0, stop, 200001)
    target = {"mid": LEVELS[1], "high": LEVELS[2]}
    v = np.full_like(t, LEVELS[1])
    level = LEVELS[1]
    for stage, (begin, _, _) in zip(stages, times):
        after = t >= begin
        from_level = np.interp(begin, t, v)
        goal = target[stage.level]
        v[after] = goal + (from_level - goal) * np.exp(-(t[after] - begin) / tau)
        level = goal
    return {"time": t, "v(vtune)": v, "v(vpre_mid)": np.full_like(t, LEVELS[1]),
            "v(vpre_high)": np.full_like(t, LEVELS[2])}, times, level


def test_settled_vtune_counts_as_the_settled_curve():
    stages = ps.gain_schedule(REFERENCE)
    table, times, _ = run_table(stages, tau=10e-9)
    result = ps.counted(table, times, stages, CURVE, 5, REFERENCE, LEVELS)
    assert result.settled_difference == pytest.approx(SETTLED_COUNTS, rel=1e-6)
    assert result.difference == pytest.approx(SETTLED_COUNTS, rel=1e-3)
    # the lock point at the mid preset: 2048 counts there
    assert result.settled_count_mid == pytest.approx(GAIN_TARGET_COUNT, rel=1e-9)
    assert result.count_mid == pytest.approx(GAIN_TARGET_COUNT, abs=0.05)
    assert result.code == result.settled_code == gain_code_for(
        GAIN_TARGET_COUNT, GAIN_TARGET_COUNT - SETTLED_COUNTS) == 0
    assert abs(result.high_short_v) < 1e-4


def test_a_gentle_band_locking_low_takes_code_1():
    stages = ps.gain_schedule(REFERENCE)
    table, times, _ = run_table(stages, tau=10e-9)
    # -200 MHz/V: 60 MHz over the presets, 30.7 counts, code 2 from the difference alone
    for lock, code in ((0.75, 1), (0.85, 1), (0.95, 2)):
        curve = [[v, 4.0e9 - 200e6 * (v - lock)] for v, _ in CURVE]
        result = ps.counted(table, times, stages, curve, 5, REFERENCE, LEVELS)
        assert result.settled_difference == pytest.approx(30.72, abs=0.01)
        # the mid count runs over 2048 by the lock point's distance above the mid preset
        assert result.settled_count_mid - GAIN_TARGET_COUNT == pytest.approx(
            GAIN_WINDOW / 64 * 200e6 * (lock - 0.75) / REFERENCE, abs=1e-6)
        assert result.code == result.settled_code == code, lock


def test_a_slow_preset_reads_short_by_its_mean_shortfall():
    stages = ps.gain_schedule(REFERENCE)
    tau = 8e-6
    table, times, _ = run_table(stages, tau)
    result = ps.counted(table, times, stages, CURVE, 5, REFERENCE, LEVELS)
    begin, opens, closes = times[1]
    # mean of 0.3 V e^(-t/tau) over the window
    short = 0.3 * tau * (np.exp(-(opens - begin) / tau) - np.exp(-(closes - begin) / tau)) \
        / (closes - opens)
    assert result.high_short_v == pytest.approx(short, rel=2e-3)
    assert result.difference == pytest.approx(SETTLED_COUNTS * (1 - short / 0.3), rel=2e-3)
    assert result.difference < result.settled_difference


def test_vtune_beyond_the_curve_is_refused():
    stages = ps.gain_schedule(REFERENCE)
    table, times, _ = run_table(stages, tau=10e-9)
    short_curve = [point for point in CURVE if point[0] <= 0.9]
    with pytest.raises(WaveformError):
        ps.counted(table, times, stages, short_curve, 5, REFERENCE, LEVELS)


def test_a_few_mv_past_the_curve_go_on_along_its_end_slope():
    curve = [point for point in CURVE if point[0] <= 1.05]
    volts = np.array([1.0, 1.05, 1.058])
    frequency = ps.band_frequency(curve, volts)
    assert frequency == pytest.approx([4.0e9 + KVCO * (v - 0.75) for v in volts], rel=1e-9)
    with pytest.raises(WaveformError):
        ps.band_frequency(curve, np.array([1.0, 1.065]))


def test_only_a_fast_band_15_is_counted_again():
    tuning = SimpleNamespace(band_frequencies={15: 4.01e9, 14: 4.2e9})
    assert ps.recounts_high(tuning, REFERENCE, 15)
    assert not ps.recounts_high(tuning, 126e6, 15)
    assert not ps.recounts_high(tuning, REFERENCE, 14)


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        ps.read_run(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vtune) v(vpre_mid)\n0 0.75 0.75\n1e-9 0.75 0.75\n")
    with pytest.raises(SimulationError):
        ps.read_run(garbled)


def test_measure_runs_a_deck_for_each_reference(tmp_path, monkeypatch):
    """Each reference's code follows its own band's curve and its own reference."""
    stages = ps.gain_schedule(REFERENCE)
    table, times, _ = run_table(stages, tau=10e-9)
    ran = []

    def fake_run(text, tag, folder):
        ran.append(tag)
        assert "Xlpf vdd 0 vc vtune hold_low hold_mid hold_high" in text
        assert "Xfll vdd 0 0 0 0 ib_fll vc fll_cp" in text

    monkeypatch.setattr(ps.decks, "run", fake_run)
    monkeypatch.setattr(ps, "read_run", lambda path: table)
    monkeypatch.setattr(ps, "stage_times", lambda stages, start: (times, times[-1][2]))
    setting = SimpleNamespace(vdd=VDD, folder=tmp_path, preamble=lambda parents=(): "* models")
    steep = [[v, 4.1e9 + 2 * KVCO * (v - 0.75)] for v, _ in CURVE]
    high_reference = 128.125e6
    choices = [Choice(REFERENCE, 5, [], CURVE, 0.75, KVCO, KVCO, 0),
               Choice(high_reference, 4, [], steep, 0.75, 2 * KVCO, 2 * KVCO, 0)]
    tuning = SimpleNamespace(choices=choices, levels=LEVELS, band_frequencies={5: 4e9, 4: 4.1e9})
    results, first = ps.measure(setting, tuning)
    assert first[0] is table
    assert ran == ["preset_125000", "preset_128125"]
    assert results[REFERENCE].band == 5
    assert results[REFERENCE].settled_difference == pytest.approx(SETTLED_COUNTS, rel=1e-6)
    assert results[high_reference].band == 4
    assert results[high_reference].settled_difference == pytest.approx(
        2 * SETTLED_COUNTS * REFERENCE / high_reference, rel=1e-6)


FILTERS = {"r1_ohm": 4.08e3, "c1_f": 48e-12, "c2_f": 0.25e-12, "r3_ohm": 1e3, "c3_f": 0.1e-12}
VARACTORS = 1.8e-12


def test_network_settles_with_the_slow_time_constant():
    t = np.array([0.0, 10e-6, 20e-6, 200e-6])
    v = ps.network_response(t, FILTERS, VARACTORS, 35e3, 0.75, 1.05)
    assert v[0] == pytest.approx(0.75, abs=1e-9)
    assert v[-1] == pytest.approx(1.05, abs=1e-6)
    # one pole dominates, between (35 k + 4.08 k) C1 and the same with every capacitor
    tau = 10e-6 / math.log((1.05 - v[1]) / (1.05 - v[2]))
    ohms = 35e3 + 4.08e3
    assert ohms * 48e-12 < tau < ohms * (48e-12 + 0.35e-12 + VARACTORS)


def test_source_resistance_found_again_from_its_own_response():
    stages = ps.gain_schedule(REFERENCE)
    times, stop = ps.stage_times(stages, 1e-6)
    t = np.linspace(0.0, stop, 40001)
    v = np.full_like(t, 0.75)
    begin, _, _ = times[1]
    after = t >= begin
    v[after] = ps.network_response(t[after] - begin, FILTERS, VARACTORS, 60e3, 0.75, 1.05)
    table = {"time": t, "v(vtune)": v, "v(vpre_high)": np.full_like(t, 1.05)}
    assert ps.source_resistance(table, times, stages, FILTERS, VARACTORS) == pytest.approx(
        60e3, rel=1e-3)
    # a 6 k source is a tenth as slow, and is told apart
    v[after] = ps.network_response(t[after] - begin, FILTERS, VARACTORS, 6e3, 0.75, 1.05)
    assert ps.source_resistance(table, times, stages, FILTERS, VARACTORS) == pytest.approx(
        6e3, rel=1e-3)


def test_a_preset_that_never_moves_fits_no_resistance():
    stages = ps.gain_schedule(REFERENCE)
    times, stop = ps.stage_times(stages, 1e-6)
    t = np.linspace(0.0, stop, 4001)
    table = {"time": t, "v(vtune)": np.full_like(t, 0.75), "v(vpre_high)": np.full_like(t, 1.05)}
    with pytest.raises(WaveformError):
        ps.source_resistance(table, times, stages, FILTERS, VARACTORS)
