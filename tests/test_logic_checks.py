import dataclasses
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from checks import (  # noqa: E402
    OBSERVED_WIDTH, BenchError, Checks, Sample, band_count, beyond_reach, curve_frequency,
    cycles_between_changes, decode, edges_between, expected_bands, expected_gains,
    expected_trims, first_span, first_time, flag_level, judge, level_share, listed_misses,
    locked_levels, trim_then_lock,
    logic_step3_end,
    mean_frequency, model_step3_cycles, rate_ratio, reference_range_cases, reset_unknowns,
    sequence, spans,
    step3_levels, step3_timing, tally,
)
from cobquad.iq_search import CODE_BEFORE_TRIM, two_pass_search  # noqa: E402
from cobquad.pins import AnalogOutputs, LogicOutputs  # noqa: E402


def sample(time, step, lock=False, pins=LogicOutputs(), changed=None):
    return Sample(time, step, lock, False, False, False, pins, changed)


# observed word

def test_decode_reads_each_end_of_the_word():
    low = decode(0.0, 1)
    assert low.pins.div_reset and not low.lock
    assert not any([low.pins.swap, low.pins.clear, low.pins.guard, low.pins.bypass])
    high = decode(0.0, 1 << (OBSERVED_WIDTH - 1))
    assert high.lock and not high.pins.div_reset and not high.lol


def test_decode_fields():
    # band 6, trim 193 (both ends of its eight bits), gain 1, guard, sample_en, fll_en,
    # step 4, ref_fail
    word = (6 << 20) | (193 << 12) | (1 << 10) | (1 << 6) | (1 << 5) | (1 << 3)
    word |= (4 << 24) | (1 << 28)
    result = decode(1e-6, word)
    assert (result.pins.band, result.pins.trim, result.pins.gain) == (6, 193, 1)
    assert result.pins.fll_en and result.pins.sample_en and result.pins.guard
    assert not result.pins.bypass and not result.pins.hold_mid
    assert result.step == 4 and result.ref_fail and not result.trim_limit
    assert result.time == 1e-6


@pytest.mark.parametrize("word", [-1, 1 << OBSERVED_WIDTH, "12", None, 1.0])
def test_decode_rejects_a_garbled_word(word):
    with pytest.raises(BenchError):
        decode(0.0, word)


# runs and edges

def test_spans_and_sequence():
    samples = [sample(0, 1), sample(1, 1), sample(2, 3), sample(3, 3), sample(4, 5)]
    assert spans(samples) == [(1, 0, 2), (3, 2, 4), (5, 4, 4)]
    assert sequence(samples) == [1, 3, 5]


def test_first_span_of_a_step():
    samples = [sample(0, 1), sample(1, 3), sample(2, 3), sample(3, 4), sample(4, 3)]
    assert first_span(samples, 3) == (1, 3)
    assert first_span(samples, 4) == (3, 4)
    assert first_span(samples, 2) is None


def test_first_time_after():
    samples = [sample(0, 1, True), sample(1, 1, False), sample(2, 1, True)]
    assert first_time(samples, lambda s: s.lock) == 0
    assert first_time(samples, lambda s: s.lock, after=0) == 2
    assert first_time(samples, lambda s: s.step == 4) is None


def test_edges_between_counts_from_start_to_before_end():
    edges = [0.0, 8e-9, 16e-9, 24e-9]
    assert edges_between(edges, 0.0, 24e-9) == 3
    assert edges_between(edges, 1e-9, 25e-9) == 3
    assert edges_between(edges, 30e-9, 40e-9) == 0


def test_cycles_between_changes_on_the_clock_edges():
    edges = [index * 16e-9 for index in range(100)]
    # changes half a picosecond before or after the 2nd and the 60th edge
    assert cycles_between_changes(edges, 32e-9 - 0.5e-12, 960e-9 + 0.5e-12) == 58
    assert cycles_between_changes(edges, 32e-9 + 0.5e-12, 960e-9 - 0.5e-12) == 58
    assert cycles_between_changes(edges, 960e-9, 32e-9) == -58
    assert cycles_between_changes(edges, 32e-9, 48e-9) == 1


def test_mean_frequency_known_and_doubled():
    edges = [index * 8e-9 for index in range(101)]
    assert mean_frequency(edges) == pytest.approx(125e6, rel=1e-9)
    assert mean_frequency(edges[::2]) == pytest.approx(62.5e6, rel=1e-9)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [1e-9, 1e-9]])
def test_mean_frequency_rejects_too_few_or_unordered_edges(edges):
    with pytest.raises(BenchError):
        mean_frequency(edges)


def test_rate_ratio_from_start():
    reference = [index * 8e-9 for index in range(200)]
    halved = reference[::2]
    assert rate_ratio(halved, reference, 0.0) == pytest.approx(0.5, rel=1e-9)
    assert rate_ratio(reference, halved, 0.0) == pytest.approx(2.0, rel=1e-9)
    # a slower stretch before start is left out
    early = [index * 20e-9 for index in range(10)]
    late = [200e-9 + index * 16e-9 for index in range(50)]
    assert rate_ratio(early + late, reference, 200e-9) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(BenchError):
        rate_ratio(halved, reference, 2e-6)


LOCKED = LogicOutputs(band=6, trim=CODE_BEFORE_TRIM, gain=1, hold_mid=False, fll_en=True, sample_en=True,
                      bypass=False, guard=True, clear=False)


def test_locked_levels_exact():
    assert locked_levels(LOCKED, 6, 1)
    assert not locked_levels(LOCKED, 7, 1)
    assert not locked_levels(LOCKED, 6, 0)


@pytest.mark.parametrize("change", [
    {"trim": CODE_BEFORE_TRIM - 1}, {"trim": CODE_BEFORE_TRIM + 1}, {"hold_low": True}, {"hold_mid": True}, {"hold_high": True}, {"fll_en": False},
    {"sample_en": False}, {"bypass": True}, {"guard": False}, {"clear": True}, {"swap": True},
    {"div_reset": True},
])
def test_locked_levels_any_pin_off(change):
    assert not locked_levels(dataclasses.replace(LOCKED, **change), 6, 1)


# step 3

OPENING = LogicOutputs(band=6, gain=1, hold_mid=False, fll_en=True, sample_en=False,
                       bypass=False, guard=True, clear=True)
PLAIN = LogicOutputs(band=6, gain=1, hold_mid=False, fll_en=True, sample_en=False,
                     bypass=True, guard=False, clear=False)


def test_step3_levels_opening_and_plain():
    assert step3_levels(OPENING, 6, 1, True) and not step3_levels(OPENING, 6, 1, False)
    assert step3_levels(PLAIN, 6, 1, False) and not step3_levels(PLAIN, 6, 1, True)
    assert not step3_levels(PLAIN, 7, 1, False)
    assert not step3_levels(PLAIN, 6, 2, False)


@pytest.mark.parametrize("change", [
    {"hold_low": True}, {"hold_mid": True}, {"hold_high": True}, {"fll_en": False},
    {"sample_en": True}, {"bypass": False}, {"guard": True}, {"clear": True}, {"swap": True},
    {"div_reset": True},
])
def test_step3_levels_any_pin_off(change):
    assert not step3_levels(dataclasses.replace(PLAIN, **change), 6, 1, False)


@pytest.mark.parametrize("change", [{"bypass": True}, {"guard": False}, {"clear": False},
                                    {"sample_en": True}, {"hold_mid": True}])
def test_step3_levels_opening_pin_off(change):
    assert not step3_levels(dataclasses.replace(OPENING, **change), 6, 1, True)


def step3_record(first, second, changes=(0.98e-6, 1.012e-6, 1.908e-6)):
    """Step 2, then step 3 in two level runs, then step 4; samples every 16 ns."""
    records = [sample(0.976e-6, 2, pins=LogicOutputs(band=6, gain=1), changed=0.5e-6)]
    time = 0.992e-6
    while time < 1.92e-6:
        if time < changes[1]:
            records.append(sample(time, 3, pins=first, changed=changes[0]))
        else:
            records.append(sample(time, 3, pins=second, changed=changes[1]))
        time += 16e-9
    records.append(sample(time, 4, pins=LOCKED, changed=changes[2]))
    return records


def test_step3_timing_from_the_logic_changes():
    timing = step3_timing(step3_record(OPENING, PLAIN), 1)
    assert timing.runs == ["opening", "plain"]
    assert timing.opening_s == pytest.approx(32e-9)
    assert timing.length_s == pytest.approx(928e-9)


def test_step3_timing_runs_in_the_wrong_order_or_without_an_opening():
    timing = step3_timing(step3_record(PLAIN, OPENING), 1)
    assert timing.runs == ["plain", "opening"] and timing.opening_s is None
    timing = step3_timing(step3_record(PLAIN, PLAIN), 1)
    assert timing.runs == ["plain"] and timing.opening_s is None
    changed = dataclasses.replace(PLAIN, guard=True)
    assert step3_timing(step3_record(OPENING, changed), 1).runs == ["opening", "other"]


def test_step3_timing_rejects_a_broken_record():
    records = step3_record(OPENING, PLAIN)
    with pytest.raises(BenchError):
        step3_timing(records, 0)
    with pytest.raises(BenchError):
        step3_timing(records[:-1], 1)
    records[-1] = dataclasses.replace(records[-1], changed=None)
    with pytest.raises(BenchError):
        step3_timing(records, 1)


class ScriptedLoop:
    """A loop whose flag is set in the listed reference cycles of step 3."""

    def __init__(self, flagged):
        self.flagged = flagged
        self.reference_period = 8e-9
        self.time = 1e-6
        self.cycles = 0
        self.pins = []

    def advance(self, pins, duration):
        self.cycles += 1
        self.time += duration
        self.pins.append(pins)
        return AnalogOutputs((), (), (), self.cycles in self.flagged, False, False)


@pytest.mark.parametrize("flagged, cycles", [
    (set(), 116), ({90}, 122), (set(range(1, 101)), 132), ({116}, 148), ({84}, 116),
    ({85}, 117),
])
def test_model_step3_cycles(flagged, cycles):
    loop = ScriptedLoop(flagged)
    assert model_step3_cycles(loop, 6, 1) == cycles
    assert loop.cycles == cycles


def test_model_step3_opens_for_four_cycles():
    loop = ScriptedLoop(set())
    model_step3_cycles(loop, 6, 1)
    assert [not pins.bypass and pins.guard and pins.clear for pins in loop.pins[:5]] == \
        [True, True, True, True, False]
    assert all(step3_levels(pins, 6, 1, False) for pins in loop.pins[4:])


def test_model_step3_cycles_at_the_timeout():
    assert model_step3_cycles(ScriptedLoop(set(range(1, 5000))), 6, 1) is None


# the logic's own step-3 end at its pins

# div64 rises every 16 ns from 0.5 ns; step 3's pins change on rise 10
RISES = [0.5e-9 + 16e-9 * index for index in range(200)]
ENTERED = RISES[10]


def test_flag_level_just_before_a_time():
    changes = [(0.0, False), (100e-9, True), (200e-9, False)]
    assert flag_level(changes, 50e-9) is False
    assert flag_level(changes, 100e-9) is False
    assert flag_level(changes, 150e-9) is True
    assert flag_level(changes, 250e-9) is False
    with pytest.raises(BenchError):
        flag_level(changes, 0.0)
    with pytest.raises(BenchError):
        flag_level([], 1e-9)


def test_logic_step3_end_at_the_least_length_with_the_flag_clear():
    rule = logic_step3_end(RISES, [(0.0, False)], ENTERED)
    assert rule.end == RISES[10 + 58] and not rule.run_bound


def test_logic_step3_end_sixteen_samples_behind_two_flops():
    # the flag falls between rises 79 and 80: first clear sample at rise 80, seen at 82,
    # the sixteenth seen at 97, pins one rise later
    fall = RISES[79] + 8e-9
    rule = logic_step3_end(RISES, [(0.0, True), (fall, False)], ENTERED)
    assert rule.end == RISES[98] and rule.run_bound
    # one flop fewer ends a rise earlier, a longer run a rise later
    assert logic_step3_end(RISES, [(0.0, True), (fall, False)], ENTERED, flops=1).end == RISES[97]
    assert logic_step3_end(RISES, [(0.0, True), (fall, False)], ENTERED, run=17).end == RISES[99]


def test_logic_step3_end_run_may_begin_before_the_least_length():
    # clear from rise 40: the run is complete well before rise 68
    changes = [(0.0, True), (RISES[39] + 8e-9, False)]
    rule = logic_step3_end(RISES, changes, ENTERED)
    assert rule.end == RISES[68] and not rule.run_bound
    # a flag sample set late restarts the run
    changes += [(RISES[60] + 8e-9, True), (RISES[61] + 8e-9, False)]
    assert logic_step3_end(RISES, changes, ENTERED).end == RISES[80]


def test_logic_step3_end_rejects_a_broken_record():
    with pytest.raises(BenchError):
        logic_step3_end(RISES, [(0.0, False)], ENTERED + 3e-9)
    with pytest.raises(BenchError):
        logic_step3_end(RISES[:60], [(0.0, False)], ENTERED)
    with pytest.raises(BenchError):
        logic_step3_end(RISES, [(1e-6, False)], ENTERED)
    with pytest.raises(BenchError):
        logic_step3_end(RISES, [(0.0, False)], RISES[1])


# band, gain and trim that the search may choose

def flat_curves(frequencies):
    return {band: [[0.3, f], [0.9, f], [1.5, f]] for band, f in enumerate(frequencies)}


def test_curve_frequency_interpolates_and_rejects_outside():
    curve = [[0.6, 4.1e9], [1.2, 3.9e9]]
    assert curve_frequency(curve, 0.9) == pytest.approx(4.0e9)
    assert curve_frequency(list(reversed(curve)), 0.6) == pytest.approx(4.1e9)
    with pytest.raises(BenchError):
        curve_frequency(curve, 1.3)
    with pytest.raises(BenchError):
        curve_frequency([[0.9, 4e9]], 0.9)


def test_band_count_is_256_at_four_gigahertz():
    curves = flat_curves([4.0e9] * 16)
    assert band_count(curves, 3, 125e6) == pytest.approx(256.0)
    assert band_count(curves, 3, 62.5e6) == pytest.approx(512.0)
    assert band_count(curves, 3, 125e6, window=2048) == pytest.approx(1024.0)


def test_expected_bands_highest_band_reaching_the_target():
    # 40 MHz steps down from 4.30 GHz: band 7 is 4.02 GHz (257.3), band 8 3.98 (254.7)
    curves = flat_curves([4.30e9 - 40e6 * band for band in range(16)])
    assert expected_bands(curves, 125e6) == {7}
    # at 128.125 MHz the target is 4.1 GHz: band 5 is 4.10 GHz exactly, band 6 4.06
    assert expected_bands(curves, 128.125e6) == {5}


def test_expected_bands_allows_both_readings_of_a_count_near_the_target():
    frequencies = [4.30e9 - 40e6 * band for band in range(16)]
    frequencies[8] = 4.0e9 - 1e6            # 255.94: may read 256
    assert expected_bands(flat_curves(frequencies), 125e6) == {7, 8}


def test_expected_bands_needs_every_band():
    curves = flat_curves([4.0e9] * 16)
    del curves[15]
    with pytest.raises(BenchError):
        expected_bands(curves, 125e6)


def test_beyond_reach_above_below_and_inside():
    # 40 MHz steps down from 4.30 GHz to 3.70 GHz at band 15
    curves = flat_curves([4.30e9 - 40e6 * band for band in range(16)])
    assert beyond_reach(curves, 125e6) is None
    assert beyond_reach(curves, 134e6) is None           # band 0 counts 256.7
    assert beyond_reach(curves, 135e6) == "above"        # 254.8 reads at most 255
    assert beyond_reach(curves, 114e6) == "below"        # band 15 counts 259.6
    assert beyond_reach(curves, 116e6) is None           # 255.2 may read 256
    frequencies = [4.30e9 - 40e6 * band for band in range(16)]
    frequencies[0] = 4.32e9 - 1e6                        # 255.94 at 135 MHz may read 256
    assert beyond_reach(flat_curves(frequencies), 135e6) is None
    del curves[15]
    with pytest.raises(BenchError):
        beyond_reach(curves, 145e6)


def test_beyond_reach_reads_band_15_at_the_high_preset():
    # band 15 falls from 3.70 GHz at the mid preset to 3.64 GHz at the high one
    curves = flat_curves([4.30e9 - 40e6 * band for band in range(16)])
    curves[15] = [[0.3, 3.76e9], [0.75, 3.70e9], [1.05, 3.64e9], [1.5, 3.60e9]]
    presets = (0.6, 0.75, 1.05)
    # 115 MHz: 257.4 counts at the mid preset, 253.2 at the high one
    assert beyond_reach(curves, 115e6, presets) is None
    # 113 MHz: 257.7 at the high preset
    assert beyond_reach(curves, 113e6, presets) == "below"
    # band 0 is still judged at the mid preset
    assert beyond_reach(curves, 135e6, presets) == "above"


def test_expected_bands_count_band_15_again_at_the_high_preset():
    # band 15 still fast at the mid preset (257.4 counts at 115 MHz) but slow at the high one
    curves = flat_curves([4.30e9 - 40e6 * band for band in range(16)])
    curves[15] = [[0.3, 3.76e9], [0.75, 3.70e9], [1.05, 3.64e9], [1.5, 3.60e9]]
    presets = (0.6, 0.75, 1.05)
    assert expected_bands(curves, 115e6, presets) == {15}
    # still fast at the high preset: no band in use, and ref_fail
    assert expected_bands(curves, 113e6, presets) == set()


def test_expected_bands_on_the_recorded_ff_curves():
    from cobquad.loop_parameters import LoopParameters

    parameters = LoopParameters.for_corner("ff")
    curves, presets = parameters.tuning_curves, parameters.preset_v
    # band 14 counts 255.5 at the 0.7875 V mid preset: read as 255 it is slow and band 13
    # is kept, read as 256 band 14 is kept
    assert expected_bands(curves, 121.875e6, presets) == {13, 14}
    assert beyond_reach(curves, 121.875e6, presets) is None
    # band 15 counts 257.4 at the mid preset and is kept at the high one
    assert expected_bands(curves, 119.875e6, presets) == {15}
    assert beyond_reach(curves, 119.875e6, presets) is None
    # band 12 counts 253.9 at the mid preset, slow at either reading
    assert expected_bands(curves, 125e6, presets) == {11}


def linear_curves(kvco, lock=0.975):
    """Every band straight through 4 GHz at lock, by default three quarters of the way
    from the mid preset to the high one."""
    return {band: [[0.6, 4.0e9 + kvco * (0.6 - lock)], [1.2, 4.0e9 + kvco * (1.2 - lock)]]
            for band in range(16)}


# 195 MHz/V over 0.3 V is 29.95 counts at 125 MHz; the code changes at 32.5 and 41.5
# counts, that is 212 and 270 MHz/V, and stops at 2
@pytest.mark.parametrize("kvco, code", [(-320e6, 0), (-240e6, 1), (-195e6, 2), (-150e6, 2)])
def test_expected_gains_from_the_counts_at_the_presets(kvco, code):
    gains = expected_gains(linear_curves(kvco), 4, 125e6)
    assert code in gains
    assert len(gains) <= 2


def test_expected_gains_drop_code_2_for_a_lock_point_low_between_the_presets():
    # 195 MHz/V, 29.95 counts: the lock point 0.12 V past the mid preset (12 counts over
    # the target) takes code 1, 0.18 V past it (18 counts) code 2, two counts of slack
    # either way
    assert expected_gains(linear_curves(-195e6, lock=0.87), 4, 125e6) == {1}
    assert expected_gains(linear_curves(-195e6, lock=0.93), 4, 125e6) == {2}
    assert expected_gains(linear_curves(-195e6, lock=0.7), 4, 125e6) == {1}
    # codes 1 and 0 keep wherever the lock point lies
    assert expected_gains(linear_curves(-240e6, lock=0.7), 4, 125e6) == {1}


def test_expected_gains_aim_at_195_not_265():
    # 240 MHz/V: 0.82 gives 197 MHz/V; toward 265 it would be code 2
    assert expected_gains(linear_curves(-240e6), 4, 125e6) == {1}
    # 270 MHz/V reads 41.5 counts over the 0.3 V, on the edge between codes 1 and 0
    assert expected_gains(linear_curves(-270e6), 4, 125e6) == {0, 1}


def test_expected_gains_counts_between_the_mid_and_high_presets():
    # flat below the mid preset: a mean from the low one would read half the gain
    presets = (0.6, 0.9, 1.2)
    curves = {band: [[0.6, 4.05e9], [0.9, 4.05e9], [1.2, 4.05e9 - 300e6 * 0.3]] for band in range(16)}
    assert expected_gains(curves, 4, 125e6, presets) == {0}
    # presets half as far apart read half the counts, 23: code 2, the highest chosen
    assert expected_gains(curves, 4, 125e6, (0.6, 0.9, 1.05)) == {2}


def test_expected_gains_halved_gain_moves_the_code():
    assert expected_gains(linear_curves(-414e6), 4, 125e6).isdisjoint(
        expected_gains(linear_curves(-207e6), 4, 125e6))


def test_expected_trims_centred():
    # both nulls on code 128: each pass ends at 128, or at 126 with the null read just below
    assert expected_trims(0.0, 0.125, 0.0) == {(127, False), (128, False), (129, False)}


def test_expected_trims_odd_crossing_sets_the_lsb():
    # error 0.375 deg, offset 2: the passes null at 109 and 141 and end at 108 and 140;
    # the error is zero at 125
    assert expected_trims(0.375, 0.125, 2.0) == {(125, False)}
    # the error's sign moves it the other way, twice the step half as far
    assert expected_trims(-0.375, 0.125, 2.0) == {(131, False)}
    assert expected_trims(0.375, 0.25, 2.0) == {(127, False)}


def test_expected_trims_offset_cancels():
    # nulls on even codes 112 and 144: 127 to 129 as for a centred detector
    assert {trim for trim, _ in expected_trims(0.0, 0.125, 2.0)} == {127, 128, 129}


def test_expected_trims_flags_a_pass_at_a_limit():
    # one pass at each end: the trim is 0 + 127 + 1
    assert expected_trims(0.0, 0.125, 20.0) == {(128, True)}
    # both passes at the top or at the bottom
    assert expected_trims(-20.0, 0.125, 0.0) == {(255, True)}
    assert expected_trims(20.0, 0.125, 0.0) == {(1, True)}
    with pytest.raises(BenchError):
        expected_trims(0.0, 0.0, 0.0)


@pytest.mark.parametrize("raw, step, offset", [
    (0.375, 0.125, 2.0), (-1.3, 0.125, 0.7), (2.2, 0.4, -1.1), (0.0, 0.125, 0.0),
    (-6.0, 0.125, 3.0), (9.0, 0.1, 0.0), (-12.0, 0.125, 6.0), (18.0, 0.1, 0.0),
])
def test_expected_trims_hold_the_search_on_the_model_comparator(raw, step, offset):
    def decide(code, swapped):
        error = raw + (code - CODE_BEFORE_TRIM) * step
        return int((-error if swapped else error) + offset > 0.0)

    found = two_pass_search(decide)
    assert (found.code, found.at_limit) in expected_trims(raw, step, offset)


# a pin's share of time high

def test_level_share_of_a_recorded_pin():
    changes = [(0.0, False), (1.0, True), (3.0, False), (4.0, True)]
    assert level_share(changes, 0.0, 5.0) == pytest.approx(0.6)
    assert level_share(changes, 2.0, 3.5) == pytest.approx(1.0 / 1.5)
    assert level_share(changes, 1.5, 2.5) == pytest.approx(1.0)
    assert level_share(changes, 3.2, 3.9) == 0.0


def test_level_share_refuses_an_empty_span_or_no_level():
    with pytest.raises(BenchError):
        level_share([(0.0, True)], 2.0, 2.0)
    with pytest.raises(BenchError):
        level_share([(1.0, True)], 0.5, 2.0)
    with pytest.raises(BenchError):
        level_share([], 0.5, 2.0)


# the first trim search and lock

def trim_record(steps, locks):
    """Samples every 16 ns, each changed on its own step's first sample; div64 rises every 16 ns."""
    samples, changed = [], None
    for number, (step, lock) in enumerate(zip(steps, locks)):
        time = 16e-9 * number + 8e-9
        if number == 0 or steps[number - 1] != step or locks[number - 1] != lock:
            changed = 16e-9 * number + 0.5e-9
        samples.append(sample(time, step, lock, changed=changed))
    return samples, [16e-9 * number + 0.5e-9 for number in range(len(steps) + 1)]


def test_trim_then_lock_times_step5_and_finds_lock():
    samples, rises = trim_record([4] * 3 + [5] * 6 + [6] * 3, [False] * 9 + [True] * 3)
    found = trim_then_lock(samples, rises)
    assert (found.cycles, found.lock_in_trim, found.lock_step) == (6, False, 6)


def test_trim_then_lock_sees_lock_in_the_trim():
    samples, rises = trim_record([4] * 3 + [5] * 6 + [6] * 3, [False] * 4 + [True] * 8)
    found = trim_then_lock(samples, rises)
    assert found.lock_in_trim and found.lock_step == 5


def test_trim_then_lock_refuses_a_record_without_a_whole_step5():
    samples, rises = trim_record([4] * 3 + [5] * 6, [False] * 9)
    with pytest.raises(BenchError):
        trim_then_lock(samples, rises)
    samples, rises = trim_record([4] * 3 + [6] * 6, [False] * 9)
    with pytest.raises(BenchError):
        trim_then_lock(samples, rises)


# tally of checks

def test_checks_write_one_line_each(tmp_path):
    path = tmp_path / "checks.jsonl"
    logged = []
    checks = Checks("case", path, log=logged.append)
    assert checks.check("first", True, "fine") is True
    assert checks.check("second", 0) is False
    records = [json.loads(line) for line in path.read_text().splitlines()]
    assert records == [
        {"check": "case.first", "passed": True, "detail": "fine"},
        {"check": "case.second", "passed": False, "detail": ""},
    ]
    assert "FAIL" in logged[1]


def line(name, passed):
    return json.dumps({"check": name, "passed": passed, "detail": ""})


def test_tally_failed_missing_and_unexpected():
    lines = [line("a.one", True), line("a.two", False), line("b.other", True), ""]
    failed, missing, unexpected = tally(lines, ["a.one", "a.two", "a.three"])
    assert failed == ["a.two"]
    assert missing == ["a.three"]
    assert unexpected == ["b.other"]


def test_tally_a_check_failing_once_fails():
    for lines in ([line("a", True), line("a", False)], [line("a", False), line("a", True)]):
        assert tally(lines, ["a"])[0] == ["a"]


@pytest.mark.parametrize("bad", [
    "not json", json.dumps({"check": "a"}), json.dumps({"passed": True}),
    json.dumps({"check": "a", "passed": "yes"}), json.dumps(["a", True]),
])
def test_tally_rejects_a_garbled_line(bad):
    with pytest.raises(BenchError):
        tally([line("a", True), bad], ["a"])


def test_tally_needs_expected_checks():
    with pytest.raises(BenchError):
        tally([line("a", True)], [])


# reset test

def reset_text(counts):
    lines = [f"reset_case ref {index % 3} div {index // 3 % 3} reg {index // 9 % 3} "
             f"inputs {index // 27} unknowns = {count}" for index, count in enumerate(counts)]
    return "\n".join(lines + [f"reset_cases = {len(counts)}"])


def test_reset_unknowns_sums_the_cases():
    assert reset_unknowns(reset_text([0] * 54)) == 0
    assert reset_unknowns(reset_text([0] * 53 + [3])) == 3
    assert reset_unknowns(reset_text([2] + [0] * 53)) == 2


@pytest.mark.parametrize("text", [
    reset_text([0] * 54).replace("reset_cases = 54", ""),
    reset_text([0] * 53) .replace("reset_cases = 53", "reset_cases = 54"),
    reset_text([0] * 54).replace("unknowns = 0", "unknowns = x", 1),
    reset_text([0] * 54).replace("reset_cases = 54", "reset_cases = many"),
    reset_text([0, 0]).replace("ref 1", "ref 0"),
    "",
])
def test_reset_unknowns_rejects_missing_or_garbled_output(text):
    with pytest.raises(BenchError):
        reset_unknowns(text)


def test_reset_test_counts_known_unknowns(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    binary = tmp_path / "known.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests" / "cases" / "logic_reset_known.sv"),
                    str(ROOT / "tests" / "logic" / "reset_test.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True).stdout
    assert reset_unknowns(output) == 1197


# listed misses from the open items
def test_listed_misses_reads_only_its_own_keys():
    text = ("cobquad:spec:power   waits for the logic's power\n"
            "logic-case-reference_135_tt.ref_fail   band 0 reaches 135.8 MHz at tt\n"
            "\n"
            "datasheet   not written yet\n")
    assert listed_misses(text) == {"reference_135_tt.ref_fail": "band 0 reaches 135.8 MHz at tt"}


@pytest.mark.parametrize("text", [
    "logic-case-reference_135_tt.ref_fail\n",
    "logic-case-   no check named\n",
    "logic-case-a.b   one\nlogic-case-a.b   two\n",
])
def test_listed_misses_refuses_garbled_rows(text):
    with pytest.raises(BenchError):
        listed_misses(text)


def test_judge_excuses_only_listed_failures():
    expected = ["a.one", "a.two", "b.one"]
    counted, still, stale = judge(["a.one", "b.one"], [], [], {"a.one": "known"}, expected)
    assert counted == ["b.one"] and still == ["a.one"] and stale == []


def test_judge_counts_missing_and_unexpected_even_if_listed_elsewhere():
    expected = ["a.one", "a.two"]
    counted, still, stale = judge([], ["a.two"], ["c.one"], {}, expected)
    assert counted == ["a.two", "c.one"] and still == [] and stale == []


@pytest.mark.parametrize("failed", [[], ["a.two"]])
def test_judge_reports_a_listed_check_that_passes(failed):
    counted, still, stale = judge(failed, [], [], {"a.one": "known"}, ["a.one", "a.two"])
    assert stale == ["a.one"] and still == []
    assert counted == failed


def test_judge_refuses_a_listed_check_no_case_names():
    with pytest.raises(BenchError):
        judge([], [], [], {"z.nine": "known"}, ["a.one"])


# the recorded corners and crossings over the reference range, every band and code the
# logic may reach; a point that misses is a listed miss in signoff/pending

RANGE_MISSES = {
    "ss_cold": "reference-range-cold",
    "ff_high_passives": "reference-range-high-passives",
}


def test_range_misses_are_listed_in_pending():
    pending = (ROOT / "signoff" / "pending").read_text()
    keys = {line.split()[0] for line in pending.splitlines() if line.strip()}
    assert set(RANGE_MISSES.values()) <= keys


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=pytest.mark.xfail(
        name in RANGE_MISSES, strict=True, reason=f"listed miss: {RANGE_MISSES.get(name)}"))
    for name in ("tt", "ss", "ff", "ff_hot_high", "ff_hot", "ss_cold", "ss_low_passives",
                 "ff_high_passives")])
def test_recorded_corners_hold_the_bandwidth_over_the_reference_range(corner):
    """Each point's recorded parameters, the reference in 125 kHz steps, every band the
    search may keep (each count read as the integer below or above) and every gain code
    within two counts: the linear loop stays inside 3 to 6 MHz with 45 deg of margin."""
    from cobquad.loop_parameters import LoopParameters

    cases = reference_range_cases(LoopParameters.for_corner(corner))
    assert len({case.reference_hz for case in cases}) == 51
    low = min(cases, key=lambda case: case.bandwidth_hz)
    high = max(cases, key=lambda case: case.bandwidth_hz)
    assert low.bandwidth_hz >= 3e6, low
    assert high.bandwidth_hz <= 6e6, high
    assert min(case.margin_deg for case in cases) >= 45.0

