"""Post-processing of the pfd bench against sweeps with known answers."""

import numpy as np
import pytest

from cobquad import pfd_bench
from cobquad.waveform import WaveformError

PERIOD = pfd_bench.PERIOD
VDD = 1.8
STEP = 10e-12
PUMP = 200e-6


def ramp_wave(time, rises, falls, edge=50e-12):
    """0 to VDD square wave with linear edges centred on the given times."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((time - fall) / edge + 0.5, 0.0, 1.0)
        level += up - down
    return VDD * level


def sweep(dz_up=190.0, dz_dn=188.0, flag_up=95.0, flag_dn=85.0, up_charge=0.8e-12,
          swap_sides=False):
    """Bench data for a PFD with the given thresholds, as the deck writes it."""
    errors = np.array(pfd_bench.schedule())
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
    """Least |E| of the sweep at or above a threshold."""
    start, forward, backward = pfd_bench.sweep_parts()
    points = np.abs(np.array(forward + backward))
    return float(points[points >= threshold].min())


def test_known_thresholds_and_charge():
    result = pfd_bench.figures(sweep(), VDD)
    assert result["dz_up_deg"] == pytest.approx(least_point(190.0), abs=0.05)
    assert result["dz_dn_deg"] == pytest.approx(least_point(188.0), abs=0.05)
    assert result["dz_deg"] == pytest.approx(least_point(188.0), abs=0.05)
    assert result["q_up_200_pc"] == pytest.approx(0.8, rel=0.02)
    # DN passes 15 deg of 8 ns at 200 uA, and sinks
    assert result["q_dn_200_pc"] == pytest.approx(-PUMP * 15 / 360 * PERIOD * 1e12, rel=0.05)
    assert result["flag_up_deg"] == pytest.approx(least_point(95.0), abs=0.05)
    assert result["flag_dn_deg"] == pytest.approx(least_point(85.0), abs=0.05)


def test_each_side_lower_picks_its_own():
    first = pfd_bench.figures(sweep(dz_up=186.0, dz_dn=196.0), VDD)
    second = pfd_bench.figures(sweep(dz_up=196.0, dz_dn=186.0), VDD)
    assert first["dz_up_deg"] < first["dz_dn_deg"]
    assert second["dz_dn_deg"] < second["dz_up_deg"]
    assert first["dz_deg"] == pytest.approx(least_point(186.0), abs=0.05)
    assert second["dz_deg"] == pytest.approx(least_point(186.0), abs=0.05)


def test_flag_sides_in_both_orders():
    first = pfd_bench.figures(sweep(flag_up=80.0, flag_dn=100.0), VDD)
    second = pfd_bench.figures(sweep(flag_up=100.0, flag_dn=80.0), VDD)
    assert first["flag_up_deg"] < first["flag_dn_deg"]
    assert second["flag_dn_deg"] < second["flag_up_deg"]


def test_early_opening_reads_below_180():
    result = pfd_bench.figures(sweep(dz_dn=170.0), VDD)
    assert result["dz_deg"] < 180.0


def test_swapped_pump_shows_in_charge_sign():
    result = pfd_bench.figures(sweep(swap_sides=True), VDD)
    assert result["q_up_200_pc"] < 0.0 < result["q_dn_200_pc"]


def test_side_that_never_opens_raises():
    with pytest.raises(WaveformError):
        pfd_bench.figures(sweep(dz_up=400.0), VDD)


def test_missing_reference_edge_raises():
    data = sweep()
    data["v(ref_ck)"][data["time"] > 0.5e-6] = 0.0
    with pytest.raises(WaveformError):
        pfd_bench.figures(data, VDD)


def test_stopped_divider_raises():
    data = sweep()
    data["v(div32)"][data["time"] > 0.5e-6] = VDD
    with pytest.raises(WaveformError):
        pfd_bench.figures(data, VDD)


def test_missing_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pfd_bench.main(["pfd_bench"])


def test_garbled_file_raises(tmp_path, monkeypatch):
    (tmp_path / pfd_bench.DATA_FILE).write_text(
        "time v(ref_ck) v(div32) charge\n0 0 0 0\n1e-9 1.8 0 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pfd_bench.main(["pfd_bench"])


def test_no_run_folder_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(WaveformError):
        pfd_bench.main(["pfd_bench"])


def test_stimulus_places_edges_before_the_divided_rise():
    lines, stop = pfd_bench.stimulus_lines([30.0, -30.0], first_rise=10e-9)
    values = " ".join(line[2:] for line in lines).split()
    times = [float(v[:-1]) * 1e-9 for v in values[0::2]]
    # first cycle leads by 30 deg, the second lags by 30 deg
    first_rise = np.mean(times[1:3]) + pfd_bench.BUFFER_DELAY
    second_rise = np.mean(times[5:7]) + pfd_bench.BUFFER_DELAY
    assert first_rise == pytest.approx(10e-9 - PERIOD / 12, abs=1e-13)
    assert second_rise == pytest.approx(18e-9 + PERIOD / 12, abs=1e-13)
    assert stop > second_rise


def test_directions_turn_at_the_ends():
    errors = np.array(pfd_bench.schedule())
    forward, backward = pfd_bench.direction_masks(errors.size)
    assert errors[forward][0] == -210.0 and errors[forward][-1] == 210.0
    assert errors[backward][0] == 210.0 and errors[backward][-1] == -210.0
    assert np.all(np.diff(errors[forward]) > 0) and np.all(np.diff(errors[backward]) < 0)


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
