"""Post-processing of the pfd bench against sweeps with known answers."""

import re
from pathlib import Path

import numpy as np
import pytest

from cobquad import pfd_bench
from cobquad.waveform import WaveformError

PERIOD = pfd_bench.PERIOD
VDD = 1.8
STEP = 10e-12
PUMP = 200e-6
DECK = Path(__file__).resolve().parents[1] / "benches" / "pfd.sp"


def ramp_wave(time, rises, falls, edge=50e-12):
    """0 to VDD square wave with linear edges centred on the given times."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((time - fall) / edge + 0.5, 0.0, 1.0)
        level += up - down
    return VDD * level


def sweep(dz_up=190.0, dz_dn=188.0, flag_up=89.0, flag_dn=87.0, up_charge=0.8e-12,
          swap_sides=False, errors=None):
    """Bench data for a PFD with the given thresholds, as the deck writes it."""
    errors = np.array(pfd_bench.schedule() if errors is None else errors)
    start = 3e-9
    anchors = start + PERIOD * np.arange(errors.size)
    ref_rise = anchors - errors / 360.0 * PERIOD
    time = np.arange(0.0, anchors[-1] + PERIOD, STEP)
    ref = ramp_wave(time, ref_rise, ref_rise + PERIOD / 2)
    div = ramp_wave(time, anchors, anchors + PERIOD / 2)

    # pump current: UP a half period, DN from 3 deg short of its threshold to its end
    current = np.zeros_like(time)
    flag = np.zeros_like(time)
    for error, anchor, rise in zip(errors, anchors, ref_rise):
        sign = -1.0 if swap_sides else 1.0
        if error >= dz_up:
            inside = (time >= anchor - PERIOD / 2) & (time < anchor)
            current[inside] += sign * up_charge / (PERIOD / 2)
        if -error >= dz_dn:
            inside = (time >= anchor + (dz_dn - 3.0) / 360.0 * PERIOD) & (time < rise)
            current[inside] -= sign * PUMP
        if error >= flag_up or -error >= flag_dn:
            flag[(time >= anchor - PERIOD / 4) & (time < anchor + 3 * PERIOD / 4)] = VDD
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * STEP)))
    return {"time": time, "v(ref_ck)": ref, "v(div32)": div, "v(flag)": flag, "charge": charge}


def least_point(threshold):
    """Least |E| of the measured sweep at or above a threshold."""
    start, forward, backward = pfd_bench.sweep_parts()
    points = np.abs(np.array(forward + backward))
    return float(points[points >= threshold].min())


def test_known_thresholds_and_charge():
    result = pfd_bench.figures(sweep(), VDD)
    assert least_point(190.0) == 191.0 and least_point(188.0) == 189.0
    assert result["dz_up_deg"] == pytest.approx(191.0, abs=0.05)
    assert result["dz_dn_deg"] == pytest.approx(189.0, abs=0.05)
    assert result["dz_deg"] == pytest.approx(189.0, abs=0.05)
    assert result["q_up_200_pc"] == pytest.approx(0.8, rel=0.02)
    # DN passes 15 deg of 8 ns at 200 uA, and sinks
    assert result["q_dn_200_pc"] == pytest.approx(-PUMP * 15 / 360 * PERIOD * 1e12, rel=0.05)
    assert result["flag_up_deg"] == pytest.approx(90.0, abs=0.05)
    assert result["flag_dn_deg"] == pytest.approx(88.0, abs=0.05)


def test_each_side_lower_picks_its_own():
    first = pfd_bench.figures(sweep(dz_up=186.0, dz_dn=196.0), VDD)
    second = pfd_bench.figures(sweep(dz_up=196.0, dz_dn=186.0), VDD)
    assert first["dz_up_deg"] == pytest.approx(187.0, abs=0.05)
    assert first["dz_dn_deg"] == pytest.approx(197.0, abs=0.05)
    assert second["dz_up_deg"] == pytest.approx(197.0, abs=0.05)
    assert second["dz_dn_deg"] == pytest.approx(187.0, abs=0.05)
    assert first["dz_deg"] == pytest.approx(187.0, abs=0.05)
    assert second["dz_deg"] == pytest.approx(187.0, abs=0.05)


def test_flag_sides_in_both_orders():
    first = pfd_bench.figures(sweep(flag_up=87.0, flag_dn=93.0), VDD)
    second = pfd_bench.figures(sweep(flag_up=93.0, flag_dn=87.0), VDD)
    assert first["flag_up_deg"] == pytest.approx(88.0, abs=0.05)
    assert first["flag_dn_deg"] == pytest.approx(94.0, abs=0.05)
    assert second["flag_up_deg"] == pytest.approx(94.0, abs=0.05)
    assert second["flag_dn_deg"] == pytest.approx(88.0, abs=0.05)


def test_flag_outside_the_fine_steps_reads_beyond_its_bounds():
    # a flag at 65 deg reads 69, and one at 105 deg reads 110
    low = pfd_bench.figures(sweep(flag_up=65.0, flag_dn=65.0), VDD)
    high = pfd_bench.figures(sweep(flag_up=105.0, flag_dn=105.0), VDD)
    assert low["flag_up_deg"] == pytest.approx(69.0, abs=0.05) and low["flag_up_deg"] < 70.0
    assert high["flag_dn_deg"] == pytest.approx(110.0, abs=0.05)


def test_early_opening_reads_below_180():
    result = pfd_bench.figures(sweep(dz_dn=160.0), VDD)
    assert result["dz_dn_deg"] == pytest.approx(176.0, abs=0.05)
    assert result["dz_deg"] < 180.0
    # the point below 180 deg stays there within the largest miss
    start, forward, backward = pfd_bench.sweep_parts()
    below = [abs(x) for x in forward + backward if 150.0 < abs(x) < 180.0]
    assert below and max(below) + pfd_bench.MOST_MISS_DEG < 180.0


def test_swapped_pump_shows_in_charge_sign():
    result = pfd_bench.figures(sweep(swap_sides=True), VDD)
    assert result["q_up_200_pc"] < 0.0 < result["q_dn_200_pc"]


def test_side_that_never_opens_raises():
    with pytest.raises(WaveformError):
        pfd_bench.figures(sweep(dz_up=400.0), VDD)


def test_flag_that_never_trips_raises():
    with pytest.raises(WaveformError):
        pfd_bench.figures(sweep(flag_dn=400.0), VDD)


def test_missing_reference_edge_raises():
    data = sweep()
    data["v(ref_ck)"][data["time"] > 0.2e-6] = 0.0
    with pytest.raises(WaveformError):
        pfd_bench.figures(data, VDD)


def test_stopped_divider_raises():
    data = sweep()
    data["v(div32)"][data["time"] > 0.2e-6] = VDD
    with pytest.raises(WaveformError):
        pfd_bench.figures(data, VDD)


def test_cycle_far_from_its_plan_raises():
    # the 12th cycle 5 deg off its planned point
    errors = np.array(pfd_bench.schedule())
    errors[12] += 5.0
    with pytest.raises(WaveformError, match="planned"):
        pfd_bench.figures(sweep(errors=errors), VDD)


def test_missing_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pfd_bench.main(["pfd_bench"])


def test_garbled_file_raises(tmp_path, monkeypatch):
    (tmp_path / pfd_bench.DATA_FILE).write_text(
        "time v(ref_ck) v(div32) v(flag) charge\n0 0 0 0 0\n1e-9 1.8 0 0 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pfd_bench.main(["pfd_bench"])


def test_missing_column_raises(tmp_path, monkeypatch):
    (tmp_path / pfd_bench.DATA_FILE).write_text(
        "time v(ref_ck) v(div32) charge\n0 0 0 0\n1e-9 1.8 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pfd_bench.main(["pfd_bench"])


def test_no_run_folder_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(WaveformError):
        pfd_bench.main(["pfd_bench"])


def test_stimulus_places_edges_around_the_divided_rise():
    lines, stop = pfd_bench.stimulus_lines([-30.0, 30.0])
    values = " ".join(line[2:] for line in lines).split()
    times = [float(v[:-1]) * 1e-9 for v in values[0::2]]
    # the first cycle lags by 30 deg, the second leads by 30 deg
    assert np.mean(times[1:3]) == pytest.approx(PERIOD / 12, abs=1e-13)
    assert np.mean(times[5:7]) == pytest.approx(PERIOD - PERIOD / 12, abs=1e-13)
    assert times[2] - times[1] == pytest.approx(pfd_bench.EDGE, abs=1e-13)
    assert np.mean(times[3:5]) - np.mean(times[1:3]) == pytest.approx(PERIOD / 2, abs=1e-13)
    assert stop == pytest.approx(pfd_bench.NOMINAL_DELAY + 2 * PERIOD)


def test_stimulus_refuses_an_edge_before_its_start():
    with pytest.raises(WaveformError):
        pfd_bench.stimulus_lines([10.0, -30.0])


def test_probe_aims_at_its_planned_cycle():
    cycle = pfd_bench.PROBE_CYCLE
    errors = [-30.0] * cycle + [-140.0, -210.0]
    # divided rise 3.11 ns before the reference, which comes 1 ns before the probe stops
    assert pfd_bench.probe_offset(errors) == pytest.approx(-140.0 / 360.0 * PERIOD)
    assert pfd_bench.probe_stop(errors) == pytest.approx(
        pfd_bench.NOMINAL_DELAY + cycle * PERIOD + 140.0 / 360.0 * PERIOD + 1e-9)
    # a leading probe cycle stops 1 ns after its divided rise
    leading = [-30.0] * cycle + [40.0, -20.0]
    assert pfd_bench.probe_offset(leading) == pytest.approx(40.0 / 360.0 * PERIOD)
    assert pfd_bench.probe_stop(leading) == pytest.approx(
        pfd_bench.NOMINAL_DELAY + cycle * PERIOD + 1e-9)


def test_directions_turn_at_the_ends():
    errors = np.array(pfd_bench.schedule())
    forward, backward = pfd_bench.direction_masks(errors.size)
    assert errors[forward][0] == -210.0 and errors[forward][-1] == 210.0
    assert errors[backward][-1] == -210.0
    assert np.flatnonzero(backward)[0] == np.flatnonzero(forward)[-1] + 1
    assert np.all(np.diff(errors[forward]) > 0) and np.all(np.diff(errors[backward]) < 0)
    assert not np.any(forward & backward)


def test_directions_interleave_to_2_deg():
    start, forward, backward = pfd_bench.sweep_parts()
    for low, high in ((185.0, 201.0), (86.0, 94.0)):
        for side in (-1.0, 1.0):
            points = sorted({side * x for x in forward + backward if low <= side * x <= high})
            assert points[0] == low and points[-1] == high
            assert np.max(np.diff(points)) == 2.0
            # each direction alone steps 4 deg
            for direction in (forward, backward):
                own = sorted(side * x for x in direction if low <= side * x <= high)
                assert np.max(np.diff(own)) <= 4.0


def test_steps_stay_within_the_unwrap_limit():
    # two neighbours that each miss their plan still step within the limit
    errors = np.array(pfd_bench.schedule())
    most = pfd_bench.MOST_STEP_DEG - 2 * pfd_bench.MOST_MISS_DEG
    assert np.max(np.abs(np.diff(errors))) <= most


def test_charge_read_within_each_direction():
    # twice the UP charge on the way back reads as the mean of both directions
    data = sweep()
    errors = np.array(pfd_bench.schedule())
    forward, backward = pfd_bench.direction_masks(errors.size)
    turn = 3e-9 + PERIOD * (np.flatnonzero(backward)[0] - 0.7)
    current = np.gradient(data["charge"], data["time"])
    current[data["time"] > turn] *= 2.0
    data["charge"] = np.concatenate(
        ([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * STEP)))
    result = pfd_bench.figures(data, VDD)
    assert result["q_up_200_pc"] == pytest.approx(1.2, rel=0.03)


def test_deck_holds_the_generated_stimulus():
    text = DECK.read_text()
    lines, stop = pfd_bench.stimulus_lines()
    body = text[text.index("Vref ref_src 0 pwl(\n") + len("Vref ref_src 0 pwl(\n"):
                text.index("+ ) td={ref_delay}")]
    assert body.splitlines() == lines
    assert f".param ref_delay={pfd_bench.NOMINAL_DELAY * 1e9:.4f}n" in text
    # probe on the planned cycle, then the sweep to its stop
    runs = re.findall(r"^tran 10p ([0-9.]+)n 0 20p$", text, re.M)
    assert [float(x) for x in runs] == pytest.approx(
        [pfd_bench.probe_stop() * 1e9, stop * 1e9], abs=1e-3)
    rises = re.findall(r"when v\((\w+)\)=\$&half rise=(\d+)", text)
    assert rises == [("div32", str(pfd_bench.PROBE_CYCLE + 1)),
                     ("ref_ck", str(pfd_bench.PROBE_CYCLE + 1))]
    assert f"- ({pfd_bench.probe_offset():.4e})" in text
    assert f"let delay = {pfd_bench.NOMINAL_DELAY:.4e} +" in text
