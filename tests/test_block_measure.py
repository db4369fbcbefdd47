"""Block measurements for the loop model, on signals with known answers."""

import math

import numpy as np
import pytest

from cobquad import block_measure as bm, pfd_bench
from cobquad.decks import SimulationError
from cobquad.loop_parameters import gain_code_for, preset_levels
from cobquad.waveform import WaveformError

VDD = 1.8


# deck pieces

def test_bias_block_ends_unused_currents_in_receivers():
    text = bm.bias_block("b", {"ib_sspd": "mine", "vpre_mid": "mid"})
    first = text.splitlines()[0].split()
    assert first[0] == "Xb" and first[-1] == "bias"
    assert first[3 + bm.BIAS_PORTS.index("ib_sspd")] == "mine"
    assert first[3 + bm.BIAS_PORTS.index("vpre_mid")] == "mid"
    receivers = [line for line in text.splitlines()[1:]]
    # every current output but the used one, and no voltage output
    assert len(receivers) == 10
    assert "Xb_ib_fll b_ib_fll 0 bias_receiver" in receivers
    assert not any("vswing" in line or "vpre" in line for line in receivers)


def test_segment_edges_sit_off_the_time_step_grid():
    segments = [bm.Segment(8, 0.3, 20e-9), bm.Segment(8, 0.45, 5e-9), bm.Segment(9, 0.45, 2.5e-9)]
    starts, stop = bm.segment_starts(segments)
    assert starts[0] == 0.0
    assert starts[1] == pytest.approx(20e-9 + bm.EDGE_OFFSET, abs=1e-18)
    assert starts[2] == pytest.approx(25e-9 + bm.EDGE_OFFSET, abs=1e-18)
    assert stop == pytest.approx(27.5e-9 + bm.EDGE_OFFSET, abs=1e-18)
    for start in starts[1:]:
        steps = start / bm.TIME_STEP
        assert abs(steps - round(steps)) > 0.1


def test_schedule_sources_follow_band_and_vtune():
    segments = [bm.Segment(8, 0.3, 20e-9), bm.Segment(9, 0.45, 5e-9)]
    text, starts, stop = bm.schedule_sources(segments, VDD)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert set(lines) == {"Vtune", "Vb0", "Vb1", "Vb2", "Vb3"}
    # band 8 to 9 raises b0 only; b3 stays high
    b0 = [float(x) for x in lines["Vb0"].split("pwl(")[1].rstrip(")").split()]
    assert b0[1::2] == [0.0, 0.0, VDD, VDD]
    b3 = [float(x) for x in lines["Vb3"].split("pwl(")[1].rstrip(")").split()]
    assert b3[1::2] == [VDD, VDD]
    tune = [float(x) for x in lines["Vtune"].split("pwl(")[1].rstrip(")").split()]
    assert tune[1::2] == [0.3, 0.3, 0.45, 0.45]
    assert tune[2] == pytest.approx(starts[1], rel=1e-6)


# oscillator cycles and settling

def test_cycle_means_of_a_ramp():
    t = np.linspace(0.0, 1.0, 1001)
    means = bm.cycle_means(t, 2.0 * t, [0.0, 0.5, 1.0])
    assert means == pytest.approx([0.5, 1.5])


def test_cycle_means_rejects_edges_outside():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(WaveformError):
        bm.cycle_means(t, t, [0.5, 1.5])


def tank(frequency=4.0e9, stop=20e-9, step=2e-12):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * np.pi * frequency * t + 0.4)


def test_oscillator_cycles_of_a_known_sine():
    t, v = tank(3.95e9)
    gate = 0.01 + 0.0 * t
    middle, frequency, gate_mean = bm.oscillator_cycles(t, v, gate)
    assert frequency == pytest.approx(3.95e9, rel=1e-4)
    assert gate_mean == pytest.approx(0.01, rel=1e-9)
    assert np.all(np.diff(middle) == pytest.approx(1 / 3.95e9, rel=1e-3))


def test_oscillator_cycles_of_a_dead_oscillator_raises():
    t = np.arange(0.0, 5e-9, 5e-12)
    with pytest.raises(WaveformError):
        bm.oscillator_cycles(t, 1e-3 * np.ones_like(t), np.zeros_like(t))


def settling(f0=3.88e9, slope=320e6, tau=9e-9, jump=0.03, cycles=40):
    middle = 40e-9 + np.arange(cycles) / 4e9
    gate = jump * np.exp(-(middle - 40e-9) / tau)
    return middle, f0 + slope * gate, gate


def settled_curve(v):
    # falls faster as vtune rises, as the oscillator's curves do
    return 4.1e9 - 300e6 * (v - 0.9) - 150e6 * (v - 0.9) ** 2


def hold(band, vtune, gate, curve=settled_curve, decay=0.0):
    # a hold whose gates sit at `gate` runs at the settled frequency of vtune - gate;
    # its cycles read the gates decaying by `decay` over the window
    times = np.linspace(0.0, 2e-9, 8)
    gates = gate * (1.0 + decay / 2 - decay * times / 2e-9)
    frequencies = np.array([curve(vtune - g) for g in gates])
    return bm.Hold(band, vtune, 0.0, 1.0, float(np.mean(frequencies)), float(np.mean(gates)),
                   float(gates[-1]), (times, frequencies, gates))


def test_settle_reads_each_hold_at_zero_gate_level():
    levels = bm.TUNING_LEVELS
    gates = [0.02 + 0.005 * k for k in range(len(levels))]
    holds = [hold(6, v, g) for v, g in zip(levels, gates)]
    curves = bm.settle(holds)
    assert list(curves) == [6]
    for (v, f), level in zip(curves[6], levels):
        assert v == level
        assert f == pytest.approx(settled_curve(level), abs=0.2e6)


def test_settle_with_gates_below_zero_and_bands_apart():
    levels = (0.6, 0.9, 1.2)
    holds = [hold(8, v, -0.06) for v in levels] + [hold(3, v, 0.03) for v in levels]
    curves = bm.settle(holds)
    for band in (8, 3):
        assert [f for _, f in curves[band]] == pytest.approx(
            [settled_curve(v) for v in levels], abs=0.5e6)


def test_settle_shifts_a_lone_point_by_the_fallback_gain():
    curves = bm.settle([hold(5, 0.9, 0.01)], fallback=300e6)
    assert curves[5][0][1] == pytest.approx(settled_curve(0.89) - 300e6 * 0.01, abs=1.0)
    assert curves[5][0][1] == pytest.approx(settled_curve(0.9), abs=0.1e6)
    uncorrected = bm.settle([hold(5, 0.9, 0.01)], fallback=0.0)
    assert uncorrected[5][0][1] == pytest.approx(settled_curve(0.89), abs=1.0)


def test_settle_accepts_gates_that_decay_and_rejects_a_frequency_that_moves():
    levels = (0.6, 0.9, 1.2)
    holds = [hold(6, v, 0.03, decay=0.8) for v in levels]
    curves = bm.settle(holds)
    assert [f for _, f in curves[6]] == pytest.approx([settled_curve(v) for v in levels],
                                                       abs=0.5e6)
    moving = hold(6, 1.2, 0.03)
    frequencies = moving.cycles[1] + np.linspace(0.0, 5e6, 8)
    holds[2] = bm.Hold(6, 1.2, 0.0, 1.0, float(np.mean(frequencies)), moving.mean_gate,
                       moving.gate_end, (moving.cycles[0], frequencies, moving.cycles[2]))
    with pytest.raises(WaveformError):
        bm.settle(holds)


def test_extended_frequency_runs_straight_past_the_ends():
    curve = [[v, 4.0e9 - 300e6 * v] for v in (0.3, 0.6, 0.9)]
    assert bm.extended_frequency(curve, 0.6) == pytest.approx(3.82e9)
    assert bm.extended_frequency(curve, 0.2) == pytest.approx(3.94e9)
    assert bm.extended_frequency(curve, 1.0) == pytest.approx(3.70e9)


def stepped_crossings(before, after, delay_share, tau, edge=20e-9, stop=40e-9):
    """Rising crossings of an oscillator whose frequency steps at edge: a share at
    once and the rest with time constant tau."""
    t = np.arange(0.0, stop, 0.1e-12)
    late = np.clip(t - edge, 0.0, None)
    slow = delay_share * (after - before)
    phase = before * t + (after - before) * late - slow * tau * (1.0 - np.exp(-late / tau))
    return np.interp(np.arange(1.0, np.floor(phase[-1])), phase, t)


@pytest.mark.parametrize("before, after", [(4.0e9, 3.95e9), (3.95e9, 4.0e9)])
def test_step_delay_is_the_step_response_first_moment(before, after):
    rises = stepped_crossings(before, after, 0.2, 2e-9)
    assert bm.step_delay(rises, 20e-9, 39e-9, before, after) == pytest.approx(0.4e-9, rel=2e-3)
    immediate = stepped_crossings(before, after, 0.0, 2e-9)
    assert bm.step_delay(immediate, 20e-9, 39e-9, before, after) == pytest.approx(0.0, abs=2e-12)


def test_step_delay_rejects_no_step_and_a_window_outside():
    rises = stepped_crossings(4.0e9, 3.95e9, 0.2, 2e-9)
    with pytest.raises(WaveformError):
        bm.step_delay(rises, 20e-9, 39e-9, 4.0e9, 4.0e9)
    with pytest.raises(WaveformError):
        bm.step_delay(rises, 20e-9, 45e-9, 4.0e9, 3.95e9)


def test_step_capacitance_from_a_known_charge():
    # 1.7 pF charged by 0.15 V, of which the gates still hold 0.015 V
    t = np.linspace(0.0, 5e-9, 501)
    charge = 1.7e-12 * (0.15 - 0.015)
    current = -np.full_like(t, charge / 5e-9)
    assert bm.step_capacitance(t, current, 0.0, 5e-9, 0.15, 0.015) == pytest.approx(1.7e-12)
    assert bm.step_capacitance(t, -current, 0.0, 5e-9, -0.15, -0.015) == pytest.approx(1.7e-12)
    with pytest.raises(WaveformError):
        bm.step_capacitance(t, current, 0.0, 5e-9, 0.15, 0.14)


# band search, gain code and lock point

TABLE = {band: 4.25e9 - 36e6 * band for band in range(16)}


def table_measure(asked=None, table=TABLE):
    def measure(bands):
        if asked is not None:
            asked.append(list(bands))
        return {band: table[band] for band in bands}
    return measure


@pytest.mark.parametrize("target", [3.70e9, 3.90e9, 4.0e9, 4.1e9, 4.26e9, 4.03e9])
def test_search_keeps_the_highest_band_above_the_target(target):
    [(code, trials)], _ = bm.search_steps([target], table_measure())
    above = [band for band, frequency in TABLE.items() if frequency > target]
    assert code == (max(above) if above else 0)
    assert [band for band, _ in trials][0] == 8
    assert len(trials) == 4


def test_search_trials_follow_the_decisions():
    [(code, trials)], _ = bm.search_steps([4.0e9], table_measure())
    assert code == 6
    assert [band for band, _ in trials] == [8, 4, 6, 7]
    assert trials[1] == (4, TABLE[4])


def test_search_steps_try_each_step_once_for_every_search():
    asked = []
    targets = [4.0e9, 3.9e9, 4.1e9]
    searches, frequencies = bm.search_steps(targets, table_measure(asked))
    for target, search in zip(targets, searches):
        assert search == bm.search_steps([target], table_measure())[0][0]
    # step 1 tries band 8 once; no band is asked for twice
    assert asked[0] == [8]
    flat = [band for step in asked for band in step]
    assert len(flat) == len(set(flat))
    assert set(frequencies) == set(flat)


def test_search_with_an_extra_edge_keeps_a_band_a_count_slow():
    # band 7 runs 3.998 GHz, 255.9 counts at 125 MHz: kept only when each window
    # catches one edge more
    assert bm.search_target(125e6) == 4.0e9
    assert bm.search_target(125e6, extra_edge=True) == pytest.approx(4.0e9 * 255 / 256)
    [(code, _)], _ = bm.search_steps([bm.search_target(125e6)], table_measure())
    assert code == 6
    [(code, _)], _ = bm.search_steps([bm.search_target(125e6, extra_edge=True)], table_measure())
    assert code == 7
    # at 125.5 MHz band 7 reads 254.9 counts: the edge more does not reach 256
    [(code, _)], _ = bm.search_steps([bm.search_target(125.5e6, extra_edge=True)], table_measure())
    assert code == 6


def test_search_steps_fail_on_a_band_left_out():
    with pytest.raises(WaveformError):
        bm.search_steps([4.0e9], lambda bands: {})


def quadratic_curve(levels=bm.TUNING_LEVELS):
    # f = 4.1 GHz - 300 MHz/V (v - 0.9) - 100 MHz/V^2 (v - 0.9)^2
    return [[v, 4.1e9 - 300e6 * (v - 0.9) - 100e6 * (v - 0.9) ** 2] for v in levels]


def test_frequency_and_slope_of_a_quadratic_curve():
    curve = quadratic_curve()
    assert bm.frequency_at(curve, 1.0) == pytest.approx(4.1e9 - 30e6 - 1e6, rel=1e-12)
    assert bm.slope_at(curve, 1.0) == pytest.approx(-300e6 - 20e6, rel=1e-9)
    assert bm.slope_at(curve, 0.5) == pytest.approx(-300e6 + 80e6, rel=1e-9)


def test_vtune_for_a_target_on_a_falling_and_a_rising_curve():
    curve = quadratic_curve()
    target = 4.1e9 - 300e6 * 0.2 - 100e6 * 0.04
    assert bm.vtune_for(curve, target) == pytest.approx(1.1, abs=1e-6)
    rising = [[v, 8.2e9 - f] for v, f in curve]
    assert bm.vtune_for(rising, 8.2e9 - target) == pytest.approx(1.1, abs=1e-6)
    assert bm.vtune_for(list(reversed(curve)), target) == pytest.approx(1.1, abs=1e-6)


def test_vtune_for_rejects_an_unreachable_target_and_a_folded_curve():
    curve = quadratic_curve()
    with pytest.raises(WaveformError):
        bm.vtune_for(curve, 4.5e9)
    folded = [[0.3, 4.0e9], [0.6, 4.1e9], [0.9, 4.0e9]]
    with pytest.raises(WaveformError):
        bm.vtune_for(folded, 4.05e9)
    # a fold away from the target does not matter
    hump = [[0.3, 4.107e9], [0.45, 4.118e9], [0.6, 4.111e9], [0.75, 4.083e9], [0.9, 4.039e9],
            [1.05, 3.990e9], [1.2, 3.951e9]]
    vtune = bm.vtune_for(hump, 4.0e9)
    assert 0.9 < vtune < 1.05
    assert bm.frequency_at(hump, vtune) == pytest.approx(4.0e9, rel=1e-9)
    with pytest.raises(WaveformError):
        bm.vtune_for([[0.9, 4.0e9]], 4.0e9)
    with pytest.raises(WaveformError):
        bm.frequency_at([[0.3, "x"], [0.6, 4e9]], 0.4)


def test_choose_reads_lock_point_and_gain_code_from_the_curve():
    curve = quadratic_curve()
    choice = bm.choose(125e6, curve, 6, [(8, 3.9e9)], (0.6, 0.9, 1.2))
    assert bm.frequency_at(curve, choice.vtune) == pytest.approx(4.0e9, rel=1e-9)
    # 0.9 to 1.2 V: -300 MHz/V less 100 MHz/V^2 x 0.3 V
    assert choice.preset_kvco_hz_per_v == pytest.approx(-330e6, rel=1e-9)
    # 99 MHz over the two presets is 50.7 counts at 125 MHz: code 0
    assert choice.gain_code == 0
    shallow = bm.choose(125e6, [[v, 0.4 * f + 2.4e9] for v, f in curve], 6, [], (0.6, 0.9, 1.2))
    assert shallow.preset_kvco_hz_per_v == pytest.approx(-132e6, rel=1e-9)
    # 39.6 MHz is 20.3 counts: code 2, the highest chosen
    assert shallow.gain_code == 2


def test_end_estimate_keeps_clear_of_the_presets():
    levels = (0.6, 0.9, 1.2)
    assert bm.end_estimate(4.0e9, 4.0e9, levels) == pytest.approx(0.975)
    assert bm.end_estimate(4.0e9, 3.94e9, levels) == pytest.approx(1.1)
    assert bm.end_estimate(4.0e9, 3.0e9, levels) == pytest.approx(1.45)
    # the ladder at 1.8 V: a target met at the mid preset moves 75 mV above it
    assert bm.end_estimate(4.0e9, 4.0e9, preset_levels(1.8)) == pytest.approx(0.825)


def test_end_segments_climb_from_a_cold_start():
    segments = bm.end_segments(10, (0.975,), (0.6, 0.9, 1.2))
    assert [(s.band, s.vtune) for s in segments] == [(10, 0.6), (10, 0.9), (10, 0.975), (10, 1.2)]
    assert segments[0].hold == bm.COLD_START
    assert all(s.hold == bm.LEVEL_HOLD for s in segments[1:])


def test_oscillator_deck_gives_each_schedule_its_own_oscillator():
    class Deck:
        vdd = VDD

        def preamble(self, parents=()):
            return "* preamble"

    text = bm.oscillator_deck(Deck(), [[bm.Segment(8, 0.9, 12e-9)],
                                      bm.end_segments(3, (0.8,), (0.6, 0.9, 1.2))], "x.txt")
    assert text.count(" qvco\n") == 2
    # eight trim pins at the code before trim, 128
    assert "Vo1_t7 o1_t7 0 1.8" in text and "Vo1_t6 o1_t6 0 0" in text
    assert "Vo0_t0 o0_t0 0 0" in text and "Vo0_t8" not in text
    assert "o0_t5 o0_t6 o0_t7\n+ o0_ib_vco_i" in text
    assert "Vo0_tune o0_vtune 0 pwl(" in text and "Vo1_tune o1_vtune 0 pwl(" in text
    assert "wrdata x.txt o0_tank o0_common o0_gate o0_itune o1_tank o1_common o1_gate o1_itune" in text
    # the longer schedule sets the run's length
    _, stop = bm.segment_starts(bm.end_segments(3, (0.8,), (0.6, 0.9, 1.2)))
    assert f"tran {bm.TIME_STEP} {stop:.7e} 0 {bm.TIME_STEP}" in text


# sampling detector

def test_detector_schedule_and_case_charges():
    assert bm.detector_schedule(["a", "b", "c"]) == ["a", "a", "a", "b", "c", "a"]
    charges = [5e-15, 1e-15, 2e-15, -3e-15, 4e-15, 2.02e-15]
    assert list(bm.case_charges(charges, 3)) == [2e-15, -3e-15, 4e-15]


def test_case_charges_rejects_a_pump_with_memory_and_a_short_run():
    with pytest.raises(WaveformError):
        bm.case_charges([1e-15, 1e-15, 20e-15, -3e-15, 4e-15, 10e-15], 3)
    with pytest.raises(WaveformError):
        bm.case_charges([1e-15, 1e-15, 2e-15, -3e-15, 2e-15], 3)


def test_stepped_source_changes_before_each_edge():
    line = bm.stepped_source("phase", [0.0, 0.0, 1.5])
    values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.0, 0.0, 0.0, 0.0, 1.5]
    change = bm.SOURCE_DELAY + 2 * bm.REFERENCE_PERIOD - 3.5e-9 + bm.EDGE_OFFSET
    assert times[3] == pytest.approx(change, rel=1e-6)


def test_cycle_charges_of_known_pulses():
    t = np.arange(0.0, 40e-9, 10e-12)
    edges = np.array([2e-9, 10e-9, 18e-9])
    current = np.zeros_like(t)
    for edge, amplitude in zip(edges, (10e-6, -20e-6, 5e-6)):
        current[(t >= edge + 0.5e-9) & (t < edge + 1.5e-9)] = amplitude
    charges = bm.cycle_charges(t, current, edges)
    assert charges == pytest.approx([10e-15, -20e-15, 5e-15], rel=2e-2)


def characteristic_charges(offset, peak, lock_deg, slope, phases=bm.SWEEP_DEGREES):
    # offset + peak sin(x - x0) has its rising zero at x0 + asin(-offset/peak)
    return [offset + slope * peak * math.sin(math.radians(p - lock_deg)) for p in phases]


@pytest.mark.parametrize("slope", [1, -1])
def test_characteristic_of_a_sine_with_offset(slope):
    charges = characteristic_charges(-0.3e-15, 2.0e-15, 300.0, slope)
    offset, peak, lock = bm.characteristic(bm.SWEEP_DEGREES, charges, slope)
    assert offset == pytest.approx(-0.3e-15, rel=1e-9)
    assert peak == pytest.approx(2.0e-15, rel=1e-9)
    shift = math.degrees(math.asin(0.3 / 2.0))
    assert lock == pytest.approx((300.0 + slope * shift) % 360.0, abs=1e-6)
    # the other slope lies half a cycle away, less the shift twice
    _, _, other = bm.characteristic(bm.SWEEP_DEGREES, charges, -slope)
    assert (other - lock) % 360.0 == pytest.approx((180.0 - 2 * slope * shift) % 360.0, abs=1e-6)


def test_characteristic_rejects_garbled_sweeps():
    charges = characteristic_charges(0.0, 2e-15, 10.0, 1)
    with pytest.raises(WaveformError):
        bm.characteristic([0.0, 90.0, 200.0, 270.0], charges, 1)
    with pytest.raises(WaveformError):
        bm.characteristic(bm.SWEEP_DEGREES, charges[:-1], 1)
    with pytest.raises(WaveformError):
        bm.characteristic(bm.SWEEP_DEGREES, [3e-15, 3.5e-15, 3e-15, 2.5e-15], 1)
    with pytest.raises(WaveformError):
        bm.characteristic(bm.SWEEP_DEGREES, charges, 0)


def test_held_match_finds_the_instant_the_hold_keeps():
    t = np.arange(0.0, 2e-9, 1e-12)
    tap = np.sin(2 * np.pi * 4e9 * t)
    fall = 1.0e-9
    # the sampler holds the tap's value 60 ps before its opening edge
    held = np.where(t < fall, tap, np.sin(2 * np.pi * 4e9 * (fall - 60e-12)))
    assert bm.held_match(t, tap, held, fall) == pytest.approx(fall - 60e-12, abs=1e-12)
    with pytest.raises(WaveformError):
        bm.held_match(t, tap, np.full_like(t, 3.0), fall)


def test_tap_lock_phase_moves_the_sampled_phase_to_the_lock():
    t = np.arange(0.0, 2e-9, 1e-12)
    tap = np.sin(2 * np.pi * 4e9 * t)
    # 30 ps after a rising crossing: 43.2 deg, then 25 deg on to the lock
    sample = 1.0e-9 + 30e-12
    assert bm.tap_lock_phase(t, tap, sample, 100.0, 125.0) == pytest.approx(68.2, abs=0.2)
    # lock behind the coarse case, and a wrap below zero
    assert bm.tap_lock_phase(t, tap, sample, 125.0, 100.0) == pytest.approx(18.2, abs=0.2)
    assert bm.tap_lock_phase(t, tap, sample, 100.0, 40.0) == pytest.approx(343.2, abs=0.2)
    # the inverted tap reads half a cycle on
    assert bm.tap_lock_phase(t, -tap, sample, 100.0, 125.0) == pytest.approx(248.2, abs=0.2)


def test_tap_lock_phase_fails_without_data():
    t = np.arange(0.0, 2e-9, 1e-12)
    tap = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(WaveformError):
        bm.tap_lock_phase(t, tap, 3e-9, 100.0, 125.0)
    with pytest.raises(WaveformError):
        bm.tap_lock_phase(t, np.full_like(t, 0.2), 1e-9, 100.0, 125.0)
    with pytest.raises(WaveformError):
        bm.tap_lock_phase(t, tap, float("nan"), 100.0, 125.0)
    with pytest.raises(WaveformError):
        bm.tap_lock_phase(t, tap, 1e-9, None, 125.0)
    with pytest.raises(WaveformError):
        bm.tap_lock_phase(t[:0], tap[:0], 1e-9, 100.0, 125.0)


# frequency pump

def square(t, spans):
    v = np.zeros_like(t)
    for start, end in spans:
        v[(t >= start) & (t < end)] = VDD
    return v


def test_pulses_and_their_mean_current():
    t = np.arange(0.0, 30e-9, 5e-12)
    spans = [(2e-9, 5.5e-9), (10e-9, 13.5e-9)]
    found = bm.pulses(t, square(t, spans), VDD / 2)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(2e-9, abs=5e-12)
    assert found[1][1] == pytest.approx(13.5e-9, abs=5e-12)
    current = np.where(square(t, spans) > 0, 200e-6, 0.0)
    # a spike at each pulse's start lies outside the window
    current[(t >= 2e-9) & (t < 2.2e-9)] = 1e-3
    assert bm.pulse_current(t, current, found) == pytest.approx(200e-6, rel=1e-6)


def test_pulse_current_rejects_short_and_missing_pulses():
    t = np.arange(0.0, 10e-9, 5e-12)
    with pytest.raises(WaveformError):
        bm.pulse_current(t, np.zeros_like(t), [(2e-9, 3e-9)])
    with pytest.raises(WaveformError):
        bm.pulse_current(t, np.zeros_like(t), [])


def test_pulse_currents_keep_each_pulse():
    t = np.arange(0.0, 30e-9, 5e-12)
    spans = [(2e-9, 6e-9), (10e-9, 14e-9), (18e-9, 22e-9)]
    # the pump's sink drifting as the unsettled cell did
    levels = (-164e-6, -220e-6, -245e-6)
    current = np.zeros_like(t)
    for (start, end), level in zip(spans, levels):
        current[(t >= start) & (t < end)] = level
    each = bm.pulse_currents(t, current, spans)
    assert each == pytest.approx(levels, rel=1e-6)
    assert bm.pulse_current(t, current, spans) == pytest.approx(np.mean(levels), rel=1e-6)


def test_settled_spread_passes_a_settled_pump():
    assert bm.settled_spread([500e-6, 505e-6], 0.03, "sink") == pytest.approx(5 / 502.5)
    assert bm.settled_spread([505e-6, 500e-6], 0.03, "sink") == pytest.approx(5 / 502.5)
    # a negative side is judged by its magnitude
    assert bm.settled_spread([-500e-6, -505e-6], 0.03, "sink") == pytest.approx(5 / 502.5)


def test_settled_spread_rejects_drift_in_either_order():
    with pytest.raises(WaveformError, match="not settled"):
        bm.settled_spread([164e-6, 220e-6, 245e-6], 0.03, "sink")
    with pytest.raises(WaveformError, match="not settled"):
        bm.settled_spread([245e-6, 220e-6, 164e-6], 0.03, "sink")
    # 4% apart is past a 3% band, 2% within it
    with pytest.raises(WaveformError):
        bm.settled_spread([490e-6, 510e-6], 0.03, "source")
    assert bm.settled_spread([495e-6, 505e-6], 0.03, "source") == pytest.approx(0.02)


def test_settled_spread_rejects_missing_and_garbled_pulses():
    for values in ([], [500e-6], [500e-6, float("nan")], [500e-6, "x"], [1e-6, -1e-6]):
        with pytest.raises(WaveformError):
            bm.settled_spread(values, 0.03, "sink")


# filter

def zero_branch(frequency, r1=6.8e3, c1=40e-12, c2=0.52e-12):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def test_fit_zero_branch_recovers_the_filter():
    frequency = np.geomspace(1e3, 1e8, 101)
    r1, c1, c2 = bm.fit_zero_branch(frequency, zero_branch(frequency))
    assert r1 == pytest.approx(6.8e3, rel=1e-3)
    assert c1 == pytest.approx(40e-12, rel=1e-3)
    assert c2 == pytest.approx(0.52e-12, rel=1e-2)
    r1, c1, c2 = bm.fit_zero_branch(frequency, zero_branch(frequency, 13.6e3, 20e-12, 1e-12))
    assert r1 == pytest.approx(13.6e3, rel=1e-3)
    assert c1 == pytest.approx(20e-12, rel=1e-3)
    assert c2 == pytest.approx(1e-12, rel=1e-2)


def test_fit_zero_branch_rejects_another_network():
    frequency = np.geomspace(1e3, 1e8, 101)
    with pytest.raises(WaveformError):
        bm.fit_zero_branch(frequency, np.full(frequency.shape, 1e-3 + 0j))
    with pytest.raises(WaveformError):
        bm.fit_zero_branch(frequency, zero_branch(frequency)[:-1])


def test_fit_shunt_of_a_resistor_beside_a_capacitor():
    frequency = np.geomspace(1e3, 1e8, 51)
    admittance = 1e-3 + 2j * np.pi * frequency * 0.21e-12
    conductance, capacitance = bm.fit_shunt(frequency, admittance)
    assert conductance == pytest.approx(1e-3, rel=1e-9)
    assert capacitance == pytest.approx(0.21e-12, rel=1e-9)
    with pytest.raises(WaveformError):
        bm.fit_shunt(frequency, -admittance)


def test_read_sweep_reads_and_rejects(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency  a  b\n 1e3 1 2\n 1e4 3 4\n")
    table = bm.read_sweep(good, ["a", "b"])
    assert list(table["frequency"]) == [1e3, 1e4]
    assert list(table["b"]) == [2.0, 4.0]
    with pytest.raises(WaveformError):
        bm.read_sweep(tmp_path / "missing.txt", ["a"])
    with pytest.raises(WaveformError):
        bm.read_sweep(good, ["c"])
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency  a\n 1e3 x\n 1e4 3\n")
    with pytest.raises(WaveformError):
        bm.read_sweep(bad, ["a"])
    timed = tmp_path / "timed.txt"
    timed.write_text(" time  a\n 0 1\n 1 2\n")
    with pytest.raises(WaveformError):
        bm.read_sweep(timed, ["a"])


# pfd deck

class FakeSetting:
    def preamble(self, parents=()):
        return "* models and cells\n* parents " + " ".join(parents)


def test_pfd_deck_text_puts_the_preamble_in_place_of_the_includes():
    deck = "title\n.include ../spice/divider.spice\n.include ../spice/pfd_dz.spice\nVdd vdd 0 1.8\n"
    text = bm.pfd_deck_text(FakeSetting(), deck)
    assert ".include" not in text
    assert text.count("* models and cells") == 1
    assert "* parents divider" in text
    assert text.startswith("title\n* models and cells")
    assert text.rstrip().endswith("Vdd vdd 0 1.8")


def test_pfd_deck_text_without_an_include_fails():
    with pytest.raises(SimulationError):
        bm.pfd_deck_text(FakeSetting(), "title\nVdd vdd 0 1.8\n")


def test_read_holds_of_a_stepped_tank():
    segments = [bm.Segment(8, 0.3, 20e-9), bm.Segment(8, 0.45, 5e-9), bm.Segment(9, 0.45, 2.5e-9)]
    starts, stop = bm.segment_starts(segments)
    frequencies = (4.10e9, 4.05e9, 4.00e9)
    gates = (0.02, 0.03, 0.01)
    t = np.arange(0.0, stop, 2e-12)
    index = np.searchsorted(starts, t, side="right") - 1
    phase = np.cumsum(np.array(frequencies)[index]) * 2e-12
    table = {"time": t, "tank": np.sin(2 * np.pi * phase + 0.3),
             "gate": np.array(gates)[index]}
    holds = bm.read_holds(table, segments)
    assert [h.band for h in holds] == [8, 8, 9]
    assert [h.mean_frequency for h in holds] == pytest.approx(frequencies, rel=2e-4)
    assert [h.mean_gate for h in holds] == pytest.approx(gates, rel=1e-6)
    assert holds[1].start == pytest.approx(starts[1])


def test_read_holds_rejects_a_hold_too_short_to_read():
    segments = [bm.Segment(8, 0.3, 20e-9), bm.Segment(8, 0.45, 1.6e-9)]
    _, stop = bm.segment_starts(segments)
    t = np.arange(0.0, stop, 2e-12)
    table = {"time": t, "tank": np.sin(2 * np.pi * 4e9 * t), "gate": np.zeros_like(t)}
    with pytest.raises(WaveformError):
        bm.read_holds(table, segments)


# holds counted in windows of cycles

def test_window_frequencies_count_cycles_over_their_time():
    cycles = [1e9, 1e9, 1e9, 2e9, 2e9, 2e9]
    assert bm.window_frequencies(cycles, 2, 3) == pytest.approx([1e9, 2e9])
    # a window's frequency is its cycles over their time, not the mean of the cycles'
    assert bm.window_frequencies([1e9, 2e9, 4e9], 1, 3) == pytest.approx([3 / 1.75e-9])
    # only the last windows count
    assert bm.window_frequencies([9e9] + cycles, 2, 3) == pytest.approx([1e9, 2e9])


def test_window_change_keeps_its_sign_in_either_order():
    rising = [4.000e9] * 3 + [4.003e9] * 3
    assert bm.window_change(rising, 3) == pytest.approx(3e6, rel=1e-3)
    assert bm.window_change(rising[::-1], 3) == pytest.approx(-3e6, rel=1e-3)


@pytest.mark.parametrize("cycles", [
    [4e9] * 5,                                  # too few for two windows
    [4e9] * 5 + [float("nan")],
    [4e9] * 5 + [0.0],
    [4e9] * 5 + [-4e9],
    [[4e9] * 3, [4e9] * 3],                     # not one value a cycle
    ["fast"] * 6,
    None,
])
def test_window_frequencies_reject_missing_and_garbled_cycles(cycles):
    with pytest.raises(WaveformError):
        bm.window_frequencies(cycles, 2, 3)


def settled_level(vtune):
    return 4.1e9 - 300e6 * (vtune - 0.9)


def oscillator(frequency, calls=None, step=2e-12):
    """A run of a schedule on a tank whose frequency(segment, time since its edge) is given."""
    def run(segments):
        if calls is not None:
            calls.append(list(segments))
        starts, stop = bm.segment_starts(segments)
        t = np.arange(0.0, stop, step)
        index = np.searchsorted(starts, t, side="right") - 1
        hertz = np.empty_like(t)
        for k, segment in enumerate(segments):
            inside = index == k
            hertz[inside] = frequency(segment, t[inside] - starts[k])
        phase = np.cumsum(hertz) * step
        table = {"time": t, "tank": np.sin(2 * np.pi * phase + 0.3), "gate": np.zeros_like(t)}
        return bm.read_holds(table, segments), table
    return run


def settling_at(slow=None, tau=0.2e-9, slow_tau=2e-9, jump=20e6, ramp=None):
    """Every level settles with tau from `jump` above; `slow` levels with slow_tau, and
    `ramp` {vtune: Hz/s} levels never stop moving."""
    def frequency(segment, since):
        ramp_rate = (ramp or {}).get(segment.vtune)
        if ramp_rate is not None:
            return settled_level(segment.vtune) + ramp_rate * since
        constant = slow_tau if segment.vtune in (slow or ()) else tau
        return settled_level(segment.vtune) + jump * np.exp(-since / constant)
    return frequency


LEVELS = (0.3, 0.45, 0.6, 0.75)


def test_a_settled_staircase_passes_in_one_run_with_its_frequencies():
    calls, notes = [], []
    segments = bm.staircase(5, LEVELS)
    holds, _, curves, final = bm.settled_run(oscillator(settling_at(), calls), segments,
                                             report=notes.append)
    assert len(calls) == 1 and notes == [] and final == segments
    assert [v for v, _ in curves[5]] == list(LEVELS)
    assert [f for _, f in curves[5]] == pytest.approx([settled_level(v) for v in LEVELS],
                                                      abs=0.05e6)
    assert [h.mean_frequency for h in holds] == pytest.approx(
        [settled_level(v) for v in LEVELS], abs=0.05e6)


def test_a_drifting_level_is_held_twice_its_cycles_and_then_reads_near_settled():
    calls, notes = [], []
    segments = bm.staircase(5, LEVELS)
    first, _ = oscillator(settling_at(slow={0.45}))(segments)
    first_error = first[1].mean_frequency - settled_level(0.45)
    holds, _, curves, final = bm.settled_run(oscillator(settling_at(slow={0.45}), calls),
                                             segments, tag="curve", report=notes.append)
    assert len(calls) == 2
    # only the drifting level grows, to 24 cycles at its own frequency
    assert [s.hold for k, s in enumerate(calls[1]) if k != 1] == \
        [s.hold for k, s in enumerate(segments) if k != 1]
    first_cycles = round(bm.LEVEL_HOLD * settled_level(0.45))
    assert calls[1][1].hold * settled_level(0.45) == pytest.approx(2 * first_cycles, abs=0.5)
    assert final == calls[1]
    assert len(notes) == 1 and "band 5 at 0.45 V" in notes[0]
    assert f"held {2 * first_cycles} cycles in place of {first_cycles}" in notes[0]
    error = curves[5][1][1] - settled_level(0.45)
    assert 0.0 < error < first_error / 4
    assert abs(error) < 2e6


def test_a_level_that_never_settles_fails_at_the_most_cycles():
    calls = []
    segments = bm.staircase(5, LEVELS)
    run = oscillator(settling_at(ramp={0.45: 2e6 / 1e-9}), calls)
    with pytest.raises(bm.Unsettled) as failed:
        bm.settled_run(run, segments, report=lambda text: None)
    first_cycles = round(bm.LEVEL_HOLD * settled_level(0.45))
    assert [c[1].cycles for c in calls] == [0, 2 * first_cycles, 4 * first_cycles,
                                            bm.MOST_HOLD_CYCLES]
    # each at the frequency read in the run before
    assert calls[1][1].hold * settled_level(0.45) == pytest.approx(2 * first_cycles, rel=1e-3)
    assert calls[3][1].hold * settled_level(0.45) < bm.MOST_HOLD_CYCLES
    assert failed.value.band == 5 and failed.value.vtune == 0.45
    # 2 MHz/ns over the 3 cycles between the two windows
    change = 2e6 / 1e-9 * 3 / settled_level(0.45)
    assert failed.value.change == pytest.approx(change, rel=0.02)
    assert failed.value.cycles == bm.MOST_HOLD_CYCLES
    assert "band 5 at 0.45 V" in str(failed.value)
    assert f"{failed.value.change / 1e6:+.2f} MHz" in str(failed.value)


@pytest.mark.parametrize("rates, worst", [
    ({0.45: 2e15, 0.6: 4e15}, 0.6),
    ({0.45: 4e15, 0.6: 2e15}, 0.45),
])
def test_the_last_run_names_the_level_that_moves_most(rates, worst):
    run = oscillator(settling_at(ramp=rates))
    with pytest.raises(bm.Unsettled) as failed:
        bm.settled_run(run, bm.staircase(5, LEVELS), runs=1)
    assert failed.value.vtune == worst


def test_a_level_that_never_settles_stops_the_bench(monkeypatch):
    run = oscillator(settling_at(ramp={0.45: 2e15}))
    monkeypatch.setattr(bm, "run_oscillator", lambda setting, segments, tag: run(segments))
    with pytest.raises(SimulationError, match=r"curve: band 5 at 0.45 V still moves \+1\.4\d MHz"):
        bm.oscillator_settled(None, bm.staircase(5, LEVELS), "curve")


def test_longer_holds_grow_only_the_holds_that_move():
    segments = bm.staircase(5, LEVELS)
    holds, _ = oscillator(settling_at())(segments)
    longer, grown = bm.longer_holds(segments, holds, [0.0, 2e6, -0.5e6, -3e6])
    assert longer[0] == segments[0] and longer[2] == segments[2]
    assert [index for index, _, _ in grown] == [1, 3]
    cycles = [round(bm.LEVEL_HOLD * settled_level(v)) for v in (0.45, 0.75)]
    assert [(before, now) for _, before, now in grown] == [(n, 2 * n) for n in cycles]
    assert [longer[k].hold * settled_level(v) for k, v in ((1, 0.45), (3, 0.75))] == \
        pytest.approx([2 * n for n in cycles], rel=1e-4)
    assert [longer[k].cycles for k in (1, 3)] == [2 * n for n in cycles]
    # a hold already at the most cycles that still moves fails
    at_most = [bm.Segment(5, v, bm.MOST_HOLD_CYCLES / settled_level(v), bm.MOST_HOLD_CYCLES)
               for v in LEVELS]
    holds, _ = oscillator(settling_at())(at_most)
    with pytest.raises(bm.Unsettled):
        bm.longer_holds(at_most, holds, [0.0, 0.0, 0.0, -1.2e6])
    with pytest.raises(WaveformError):
        bm.longer_holds(segments, holds[:3], [0.0] * 4)


def test_settled_run_rejects_a_run_that_reads_other_holds():
    segments = bm.staircase(5, LEVELS)
    holds, table = oscillator(settling_at())(segments)
    with pytest.raises(WaveformError):
        bm.settled_run(lambda schedule: (holds[:2], table), segments)


def test_read_holds_rejects_a_garbled_or_missing_table():
    segments = bm.staircase(5, LEVELS)
    _, table = oscillator(settling_at())(segments)
    for missing in ("time", "tank", "gate"):
        with pytest.raises(WaveformError):
            bm.read_holds({k: v for k, v in table.items() if k != missing}, segments)
    garbled = dict(table, gate=np.where(table["time"] > 9e-9, np.nan, table["gate"]))
    with pytest.raises(WaveformError):
        bm.read_holds(garbled, segments)
    with pytest.raises(WaveformError):
        bm.read_holds(dict(table, tank=np.zeros_like(table["tank"])), segments)
    with pytest.raises(WaveformError):
        bm.read_holds(table, [])


def test_settle_holds_rejects_holds_without_cycles():
    good = hold(6, 0.9, 0.01)
    with pytest.raises(WaveformError):
        bm.settle_holds([])
    for cycles in ((), (good.cycles[0][:4], good.cycles[1][:4], good.cycles[2][:4]),
                   (good.cycles[0], good.cycles[1], good.cycles[2][:5])):
        with pytest.raises(WaveformError):
            bm.settle_holds([bm.Hold(6, 0.9, 0.0, 1.0, good.mean_frequency, good.mean_gate,
                                     good.gate_end, cycles)])
    with pytest.raises(WaveformError):
        bm.settle_holds([bm.Hold(6, 0.9, 0.0, 1.0, float("nan"), good.mean_gate,
                                 good.gate_end, good.cycles)])


# recorded parameter sets

def parameters_json(corner="tt"):
    from cobquad.loop_parameters import LoopParameters

    values = dict(corner=corner, tuning_curves={7: [[0.6, 4.1e9], [1.2, 3.95e9]]},
                  tuning_time_constant_s=0.25e-9, varactor_capacitance_f=1.9e-12,
                  detector_gain_a_per_rad=2.7e-6, detector_offset_a=-0.3e-6, pump_width_s=1e-9,
                  sample_delay_s=0.28e-9, fll_source_a=196e-6, fll_sink_a=203e-6,
                  dead_zone_up_deg=193.0, dead_zone_dn_deg=191.0, passed_charge_up_c=0.8e-12,
                  passed_charge_dn_c=0.1e-12, flag_up_deg=106.0, flag_dn_deg=90.0, r1_ohm=6.8e3,
                  c1_f=40e-12, c2_f=0.52e-12, r3_ohm=1e3, c3_f=0.21e-12, preset_v=(0.6, 0.9, 1.2),
                  window_v=(0.3, 1.5), run="bench run", extra={"loaded_shift_ppm": -2000.0})
    return LoopParameters(**values).to_json()


def test_record_merges_every_band_and_names_its_run(tmp_path):
    from cobquad.loop_parameters import LoopParameters

    run = tmp_path / "loop_parameters.json"
    run.write_text(parameters_json())
    curves = {band: [[0.3, 4.3e9 - 30e6 * band], [1.5, 4.0e9 - 30e6 * band]] for band in range(16)}
    text = bm.record(run, curves, "tt", "make model-parameters", "2026-12-20")
    recorded = LoopParameters.from_json(text)
    assert sorted(recorded.tuning_curves) == list(range(16))
    # block curves moved by the whole cell's -2000 ppm
    (low, low_hz), (high, high_hz) = recorded.tuning_curves[5]
    assert (low, high) == (0.3, 1.5)
    assert (low_hz, high_hz) == pytest.approx((4.15e9 * 0.998, 3.85e9 * 0.998), rel=1e-12)
    assert recorded.extra["bench_tuning_curves"] == {"7": [[0.6, 4.1e9], [1.2, 3.95e9]]}
    assert recorded.run == "make model-parameters, 2026-12-20"
    assert recorded.source == "schematic"
    assert recorded.detector_gain_a_per_rad == 2.7e-6


def test_record_takes_the_corners_trim_step(tmp_path):
    from cobquad.loop_parameters import LoopParameters

    curves = {band: [[0.3, 4.3e9], [1.5, 4.0e9]] for band in range(16)}
    steps = {}
    for corner in ("ss", "tt", "ff"):
        run = tmp_path / f"{corner}.json"
        run.write_text(parameters_json(corner))
        text = bm.record(run, curves, corner, "make model-parameters", "2026-12-22")
        steps[corner] = LoopParameters.from_json(text).iq_trim_step_deg
    assert steps == {"tt": 0.33, "ss": 0.42, "ff": 0.28}


def test_record_rejects_a_run_without_the_whole_cell_load(tmp_path):
    from cobquad.loop_parameters import LoopParameters

    curves = {band: [[0.3, 4.3e9], [1.5, 4.0e9]] for band in range(16)}
    run = tmp_path / "loop_parameters.json"
    for extra in ({}, {"loaded_shift_ppm": "garbled"}, {"loaded_shift_ppm": float("nan")}):
        parameters = LoopParameters.from_json(parameters_json())
        parameters.extra = extra
        run.write_text(parameters.to_json())
        with pytest.raises(SimulationError):
            bm.record(run, curves, "tt", "make model-parameters", "2026-12-22")


def test_record_rejects_a_corner_without_a_trim_step(tmp_path):
    run = tmp_path / "loop_parameters.json"
    run.write_text(parameters_json("hot"))
    curves = {band: [[0.3, 4.3e9], [1.5, 4.0e9]] for band in range(16)}
    with pytest.raises(SimulationError):
        bm.record(run, curves, "hot", "make model-parameters", "2026-12-22")
    with pytest.raises(SimulationError):
        bm.record(run, curves, "hot", "make model-parameters", "2026-12-22", process="sf")


def test_record_takes_a_crossings_trim_step_from_its_process(tmp_path):
    from cobquad.loop_parameters import LoopParameters

    curves = {band: [[0.3, 4.3e9], [1.5, 4.0e9]] for band in range(16)}
    steps = {}
    for process in ("ss", "ff"):
        run = tmp_path / f"{process}_hot.json"
        run.write_text(parameters_json("hot"))
        text = bm.record(run, curves, "hot", "make crossing-parameters", "2026-12-26", process)
        recorded = LoopParameters.from_json(text)
        assert recorded.corner == "hot"
        steps[process] = recorded.iq_trim_step_deg
    assert steps == {"ss": 0.42, "ff": 0.28}


def test_record_rejects_a_missing_band_and_another_corner(tmp_path):
    run = tmp_path / "loop_parameters.json"
    run.write_text(parameters_json())
    curves = {band: [[0.3, 4.3e9], [1.5, 4.0e9]] for band in range(15)}
    with pytest.raises(SimulationError):
        bm.record(run, curves, "tt", "make model-parameters", "2026-12-20")
    curves[15] = [[0.3, 4.3e9], [1.5, 4.0e9]]
    with pytest.raises(SimulationError):
        bm.record(run, curves, "ss", "make model-parameters", "2026-12-20")
    with pytest.raises(SimulationError):
        bm.record(tmp_path / "missing.json", curves, "tt", "make model-parameters", "2026-12-20")


def tuning_with(band, frequency, high=None, extra_edge=()):
    # a curve falling 40 MHz from the mid preset to the high one, unless given
    high = frequency - 40e6 if high is None else high
    curves = {band: [[0.6, frequency + 20e6], [0.75, frequency], [1.05, high]]}
    return bm.Tuning({band: frequency}, [], curves, 0.2e-9, 1.9e-12, 1.1, 1.1, {},
                     {125e6: (band, [])}, (0.6, 0.75, 1.05), extra_edge)


@pytest.mark.parametrize("band, frequency, failed", [
    (0, 3.98e9, True), (0, 4.02e9, False), (15, 4.05e9, True), (15, 3.98e9, False),
    (7, 3.98e9, False), (7, 4.02e9, False),
])
def test_reference_fail_only_on_an_outer_band_on_the_wrong_side(band, frequency, failed):
    assert tuning_with(band, frequency).reference_fail(125e6) == failed


def test_reference_fail_with_an_extra_edge_passes_band_0_a_count_slow():
    # band 0 at 3.998 GHz reads 255.9 counts at 125 MHz, 256 with the edge more
    assert tuning_with(0, 3.998e9).reference_fail(125e6)
    assert not tuning_with(0, 3.998e9, extra_edge=(125e6,)).reference_fail(125e6)
    assert tuning_with(0, 3.98e9, extra_edge=(125e6,)).reference_fail(125e6)


def test_reference_fail_counts_band_15_again_at_the_high_preset():
    # fast at the mid preset, in reach at the high one: no failure
    assert not tuning_with(15, 4.02e9, high=3.98e9).reference_fail(125e6)
    assert tuning_with(15, 4.02e9, high=4.01e9).reference_fail(125e6)


# the model bench's worst cases

def model_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Times:
    def __init__(self, settled, flag):
        self.settled_s, self.flag_s = settled, flag


def test_worst_times_takes_the_worst_in_either_order_and_counts_a_miss_as_the_run():
    from cobquad.acquisition import AcquisitionError

    bench = model_bench()
    results = {"a": Times(1.2e-6, 1.5e-6), "b": Times(1.9e-6, 1.3e-6)}
    for order in (["a", "b"], ["b", "a"]):
        assert bench.worst_times(lambda case: results[case], order, 65e-6) == (1.9e-6, 1.5e-6, {})

    def run(case):
        if case == "c":
            raise AcquisitionError("phase not settled")
        return results[case]

    settled, flag, failures = bench.worst_times(run, ["a", "c", "b"], 65e-6)
    assert (settled, flag) == (65e-6, 65e-6)
    assert failures == {"c": "phase not settled"}


def test_extra_edge_reference_from_the_corner(monkeypatch):
    bench = model_bench()
    monkeypatch.delenv("SIGNOFF_EXTRA_EDGE_REFERENCE_KHZ", raising=False)
    assert bench.extra_edge_references() == ()
    monkeypatch.setenv("SIGNOFF_EXTRA_EDGE_REFERENCE_KHZ", "127875")
    assert bench.extra_edge_references() == (127.875e6,)
    # garbled, one of the three references already searched, or no reference at all
    for text in ("127.875 MHz", "125000", "12787.5", "1278750"):
        monkeypatch.setenv("SIGNOFF_EXTRA_EDGE_REFERENCE_KHZ", text)
        with pytest.raises(SimulationError):
            bench.extra_edge_references()


def test_lock_errors_keep_inside_the_band_reach():
    from cobquad.loop_parameters import LoopParameters

    bench = model_bench()
    parameters = LoopParameters.from_json(parameters_json())
    # band 7 runs 4.1 GHz at 0.6 V and 3.95 GHz at 1.2 V, 0.3 to 1.5 V by the curve's ends
    parameters.window_v = (0.6, 1.2)
    above, below = bench.lock_errors(parameters, 7, 125e6)
    assert above == pytest.approx(0.02)
    assert below == pytest.approx(0.99 * (3.95 / 4.0 - 1.0))
    from cobquad.loop_model import ModelError

    parameters.window_v = (0.6, 0.9)
    with pytest.raises(ModelError):
        bench.lock_errors(parameters, 7, 121e6)


def test_pfd_deck_text_ends_the_sweep_early():
    deck = ("title\n.include ../spice/divider.spice\n.control\ntran 10p 6.357n 0 20p\n"
            "reset\ntran 10p 322.690n 0 20p\nwrdata x.txt v(a)\n.endc\n")
    text = bm.pfd_deck_text(FakeSetting(), deck, stop=178.69e-9)
    runs = [line for line in text.splitlines() if line.startswith("tran")]
    assert runs == ["tran 10p 6.357n 0 20p", "tran 10p 178.690n 0 20p"]
    with pytest.raises(SimulationError):
        bm.pfd_deck_text(FakeSetting(), "title\n.include ../spice/divider.spice\n", stop=1e-9)


# pfd sweep's forward pass

PFD_PUMP = 200e-6


def pfd_wave(time, rises, edge=50e-12):
    """0 to VDD square wave of half-period pulses from each rise."""
    level = np.zeros_like(time)
    for rise in rises:
        level += (np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
                  - np.clip((time - rise - pfd_bench.PERIOD / 2) / edge + 0.5, 0.0, 1.0))
    return VDD * level


def pfd_sweep(dz_up=190.0, dz_dn=188.0, flag_up=89.0, flag_dn=87.0, up_charge=0.8e-12, cycles=None):
    """pfd deck data for a PFD with the given thresholds; UP passes a fixed charge, DN
    sinks PFD_PUMP from 3 deg short of its threshold."""
    errors = np.array(pfd_bench.schedule())[:cycles]
    period, step = pfd_bench.PERIOD, 10e-12
    anchors = 3e-9 + period * np.arange(errors.size)
    ref_rise = anchors - errors / 360.0 * period
    time = np.arange(0.0, anchors[-1] + period, step)
    current, flag = np.zeros_like(time), np.zeros_like(time)
    for error, anchor, rise in zip(errors, anchors, ref_rise):
        if error >= dz_up:
            current[(time >= anchor - period / 2) & (time < anchor)] += up_charge / (period / 2)
        if -error >= dz_dn:
            current[(time >= anchor + (dz_dn - 3.0) / 360.0 * period) & (time < rise)] -= PFD_PUMP
        if error >= flag_up or -error >= flag_dn:
            flag[(time >= anchor - period / 4) & (time < anchor + 3 * period / 4)] = VDD
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * step)))
    return {"time": time, "v(ref_ck)": pfd_wave(time, ref_rise), "v(div32)": pfd_wave(time, anchors),
            "v(flag)": flag, "charge": charge}


def test_forward_pass_ends_within_the_bench_sweep():
    count, stop = bm.forward_cycles()
    start, forward, _ = pfd_bench.sweep_parts()
    assert count == len(start) + len(forward) == 22
    assert stop == pytest.approx(pfd_bench.NOMINAL_DELAY + 22 * pfd_bench.PERIOD)
    assert stop < pfd_bench.stimulus_lines()[1]


def test_forward_figures_of_known_thresholds():
    count, _ = bm.forward_cycles()
    result = bm.forward_figures(pfd_sweep(cycles=count), VDD)
    # forward points on each side: 176, 187, 191, 195, 199 and 69, 86, 90, 94 deg
    assert result["dz_up_deg"] == pytest.approx(191.0, abs=0.05)
    assert result["dz_dn_deg"] == pytest.approx(191.0, abs=0.05)
    assert result["q_up_200_pc"] == pytest.approx(0.8, rel=0.02)
    # DN sinks 15 deg of 8 ns at 200 uA
    assert result["q_dn_200_pc"] == pytest.approx(-PFD_PUMP * 15 / 360 * 8e-9 * 1e12, rel=0.05)
    assert result["flag_up_deg"] == pytest.approx(90.0, abs=0.05)
    assert result["flag_dn_deg"] == pytest.approx(90.0, abs=0.05)
    # the backward pass, where the whole sweep ran, changes nothing
    whole = bm.forward_figures(pfd_sweep(), VDD)
    assert whole == pytest.approx(result, rel=1e-9)


def test_forward_figures_keep_each_side_apart():
    first = bm.forward_figures(pfd_sweep(dz_up=186.0, dz_dn=196.0), VDD)
    second = bm.forward_figures(pfd_sweep(dz_up=196.0, dz_dn=186.0), VDD)
    assert first["dz_up_deg"] == pytest.approx(187.0, abs=0.05)
    assert first["dz_dn_deg"] == pytest.approx(199.0, abs=0.05)
    assert second["dz_up_deg"] == pytest.approx(199.0, abs=0.05)
    assert second["dz_dn_deg"] == pytest.approx(187.0, abs=0.05)


def test_forward_figures_fail_on_a_short_or_garbled_run():
    count, _ = bm.forward_cycles()
    with pytest.raises(WaveformError, match="reference edges"):
        bm.forward_figures(pfd_sweep(cycles=count - 1), VDD)
    data = pfd_sweep(cycles=count)
    data["v(ref_ck)"] = np.zeros_like(data["time"])
    with pytest.raises(WaveformError):
        bm.forward_figures(data, VDD)
    data = pfd_sweep(dz_up=230.0, cycles=count)
    with pytest.raises(WaveformError, match="UP side"):
        bm.forward_figures(data, VDD)


# divider fed from a clock in the pfd deck

DIVIDER = """* divider
.subckt divider vdd vss inp inn ib rst div8 div16 div32 div64
Xcml vdd vss inp inn half_p half_n ib cml_div2
Xconvert vdd vss half_p half_n div2 cml2cmos
Xdiv4 vdd vss div2 rst div4 tspc_div2
Xdiv8 vdd vss div4 rst div8 tspc_div2
Xdiv16 vdd vss div8 rst div16 tspc_div2
Xdiv32 vdd vss div16 rst div32 tspc_div2
Xdiv64 vdd vss div32 rst div64 tspc_div2
.ends divider
"""


def test_divider_from_clock_keeps_the_stages_after_div4():
    lines = bm.divider_from_clock(DIVIDER).splitlines()
    assert lines[0] == ".subckt divider_from_div4 vdd vss inp inn ib rst div8 div16 div32 div64"
    assert lines[-1] == ".ends divider_from_div4"
    stages = [line.split()[0] for line in lines if line.endswith("tspc_div2")]
    assert stages == ["Xdiv8", "Xdiv16", "Xdiv32", "Xdiv64"]
    assert not any("cml" in line for line in lines)
    # 1 GHz, high half a period less its edge, inverted onto div4
    clock = next(line for line in lines if line.startswith("Vclock")).split()
    assert float(clock[-1].rstrip(")")) == pytest.approx(1e-9)
    assert float(clock[-2]) == pytest.approx(0.45e-9)
    assert "Xclock clock_b vss vss vdd vdd div4 sky130_fd_sc_hd__inv_1" in lines
    assert "Xib_receiver ib vss bias_receiver" in lines


def test_divider_from_clock_fails_on_a_chain_it_cannot_feed():
    with pytest.raises(SimulationError, match="no divider"):
        bm.divider_from_clock(DIVIDER.replace("divider", "chain"))
    broken = DIVIDER.replace("Xdiv16 vdd vss div8 rst div16 tspc_div2",
                             "Xdiv16 vdd vss div8 rst div16 cml_div2")
    with pytest.raises(SimulationError, match="not fed"):
        bm.divider_from_clock(broken)
    with pytest.raises(SimulationError, match="ports"):
        bm.divider_from_clock(DIVIDER.replace(" div64\n", "\n", 1))


def test_clocked_divider_renames_the_instance_and_adds_its_cell():
    deck = ("title\nXdiv vdd 0 inp inn ib_div rst div8 div16 div32 div64 divider\n"
            "Cdiv8 div8 0 5f\n.control\ntran 10p 1n\n.endc\n.end\n")
    text = bm.clocked_divider(deck, DIVIDER)
    assert "Xdiv vdd 0 inp inn ib_div rst div8 div16 div32 div64 divider_from_div4" in text
    assert text.index(".subckt divider_from_div4") < text.index(".control")
    assert text.index(".subckt bias_receiver") < text.index(".control")
    with pytest.raises(SimulationError, match="2 divider instances"):
        bm.clocked_divider(deck.replace("Cdiv8 div8 0 5f",
                                        "Xdiv2 vdd 0 a b c d e f g h divider"), DIVIDER)
    with pytest.raises(SimulationError, match="control"):
        bm.clocked_divider(deck.replace(".control", "*"), DIVIDER)


def test_clocked_divider_on_the_pfd_bench_deck():
    text = bm.pfd_deck_text(FakeSetting(), bm.PFD_DECK.read_text(), stop=bm.forward_cycles()[1])
    text = bm.clocked_divider(text, (bm.ROOT / "spice" / "divider.spice").read_text())
    assert text.count("divider_from_div4") == 3


def test_lock_on_three_reads_the_slope_at_the_zero():
    # q = 2 + 0.5 x - 0.01 x^2 at -10, 0, 10 deg: the line's zero is at -8/3 deg,
    # where the parabola's slope is 0.5533, 1.1067 times the centre's
    charges = [2 + 0.5 * x - 0.01 * x * x for x in (-10.0, 0.0, 10.0)]
    offset, share = bm.lock_on_three(10.0, *charges, 1)
    assert offset == pytest.approx(-8.0 / 3.0, rel=1e-9)
    assert share == pytest.approx(1.0 + 0.02 * (8.0 / 3.0) / 0.5, rel=1e-9)
    # a falling characteristic locks at the same point with the same share
    falling = [-q for q in charges]
    assert bm.lock_on_three(10.0, *falling, -1) == pytest.approx((offset, share), rel=1e-9)
    # a straight line needs no correction
    assert bm.lock_on_three(10.0, -1.0, 0.5, 2.0, 1) == pytest.approx((-10.0 / 3.0, 1.0))


def test_lock_on_three_refuses_bad_input():
    with pytest.raises(WaveformError):
        bm.lock_on_three(10.0, 1.0, 0.0, -1.0, 1)       # slope of the wrong sign
    with pytest.raises(WaveformError):
        bm.lock_on_three(10.0, 10.0, 11.0, 12.0, 1)     # zero 110 deg away
    with pytest.raises(WaveformError):
        bm.lock_on_three(10.0, "x", 0.0, 1.0, 1)


def test_code_offsets_of_known_charges():
    # middle code: 0.3 fC offset, 2 fC of sine at the phase; code 0 scales the sine
    # by 0.64 and carries its own 0.1 fC
    middle_offset, sine = 0.3e-15, 2.0e-15
    centres = {2: middle_offset + sine, 0: 0.1e-15 + 0.64 * sine}
    gains = {2: 5.0e-6, 0: 3.2e-6}
    offsets = bm.code_offsets(centres, gains, middle_offset)
    assert offsets[2] == pytest.approx(0.3e-15, rel=1e-9)
    assert offsets[0] == pytest.approx(0.1e-15, rel=1e-9)
    # a code whose slope reads the other way takes the sine off with its sign
    flipped = bm.code_offsets({2: 0.3e-15 - sine, 3: -0.2e-15 - 1.18 * sine},
                              {2: -5.0e-6, 3: -5.9e-6}, middle_offset)
    assert flipped[3] == pytest.approx(-0.2e-15, rel=1e-9)


def test_code_offsets_fail_without_the_middle_code_or_a_gain():
    with pytest.raises(WaveformError):
        bm.code_offsets({0: 1e-15}, {0: 3e-6}, 0.0)
    with pytest.raises(WaveformError):
        bm.code_offsets({2: 1e-15, 0: 1e-15}, {2: 5e-6}, 0.0)
    with pytest.raises(WaveformError):
        bm.code_offsets({2: 1e-15}, {2: 0.0}, 0.0)
    with pytest.raises(WaveformError):
        bm.code_offsets({2: float("nan")}, {2: 5e-6}, 0.0)


# frequency pump's sink against vc

def test_sink_shares_known_line():
    volts = [0.1 + 0.05 * k for k in range(19)]
    sink = [1e-3 * (v - 0.4) for v in volts]
    curve, floor = bm.sink_shares(volts, sink)
    shares = dict((round(v, 3), share) for v, share in curve)
    assert shares[0.65] == pytest.approx(0.5, rel=1e-9)
    assert shares[0.9] == pytest.approx(1.0, rel=1e-9)
    assert shares[0.2] == pytest.approx(-0.4, rel=1e-9)
    assert floor == pytest.approx(0.4, abs=1e-9)


def test_sink_shares_takes_the_highest_turn():
    volts = [0.1, 0.2, 0.3, 0.4, 0.5, 0.9]
    sink = [1.0, -1.0, 1.0, -1.0, 1.0, 2.0]
    _, floor = bm.sink_shares(volts, sink)
    assert floor == pytest.approx(0.45)
    _, floor = bm.sink_shares(volts, [2.0] * 6)
    assert floor is None


def test_sink_shares_rejects_bad_sweeps():
    volts = [0.1, 0.5, 1.0]
    with pytest.raises(WaveformError):
        bm.sink_shares(volts, [-1e-4, -2e-4, -3e-4])      # a source, the sign swapped
    with pytest.raises(WaveformError):
        bm.sink_shares(volts[::-1], [1e-4, 2e-4, 3e-4])   # vc falling
    with pytest.raises(WaveformError):
        bm.sink_shares(volts, [1e-4, 2e-4])
    with pytest.raises(WaveformError):
        bm.sink_shares(volts, [1e-4, float("nan"), 3e-4])
    with pytest.raises(WaveformError):
        bm.sink_shares([0.1, 0.5, 0.8], [1e-4, 2e-4, 3e-4])   # 0.9 V outside


def test_read_sweep_takes_a_dc_scale(tmp_path):
    sweep = tmp_path / "sink.txt"
    sweep.write_text(" v-sweep  sink\n 0.1 -1e-4\n 0.2 2e-4\n")
    table = bm.read_sweep(sweep, ["sink"], scale="v-sweep")
    assert list(table["v-sweep"]) == [0.1, 0.2]
    with pytest.raises(WaveformError):
        bm.read_sweep(sweep, ["sink"])
