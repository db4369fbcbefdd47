import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cobquad import band_search
from cobquad.loop_parameters import LoopParameters, gain_code_for

LEVELS = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
# the ladder's low, mid and high presets at 1.8 V
PRESETS = (0.6, 0.75, 1.05)


def falling_bands(top=4.3e9, step=40e6, gain=-250e6):
    """Straight curves, a band step apart at every level."""
    return {band: (LEVELS, top - step * band + gain * (LEVELS - 0.9)) for band in range(16)}


def flat(frequencies):
    """frequency(band, level) of bands that do not tune."""
    return lambda band, level: frequencies[band]


def straight(top=4.3e9, step=40e6, gain=-250e6):
    """frequency(band, level) of the straight curves of falling_bands."""
    return lambda band, level: top - step * band + gain * (level - 0.9)


def nominal(outcomes):
    found = [outcome for outcome in outcomes if outcome.nominal]
    assert len(found) == 1
    return found[0]


def recorded(corner):
    """A corner's recorded curves as the vco bench hands them over, and its supply."""
    parameters = LoopParameters.for_corner(corner)
    curves = {band: tuple(np.array(curve).T) for band, curve in parameters.tuning_curves.items()}
    return curves, parameters.preset_v


def test_slopes_of_a_parabola_are_exact_inside():
    freq = 4.2e9 - 300e6 * LEVELS + 80e6 * LEVELS**2
    slopes = band_search.level_slopes(LEVELS, freq)
    assert slopes[1:-1] == pytest.approx(-300e6 + 160e6 * LEVELS[1:-1], rel=1e-9)


def test_end_slopes_are_the_line_to_the_neighbour():
    freq = 4.2e9 - 300e6 * LEVELS + 80e6 * LEVELS**2
    slopes = band_search.level_slopes(LEVELS, freq)
    assert slopes[0] == pytest.approx((freq[1] - freq[0]) / 0.3)
    assert slopes[-1] == pytest.approx((freq[-1] - freq[-2]) / 0.3)


def test_slopes_on_uneven_levels():
    levels = np.array([0.3, 0.5, 1.0, 1.1])
    freq = 4e9 + 200e6 * levels - 50e6 * levels**2
    slopes = band_search.level_slopes(levels, freq)
    assert slopes[1:-1] == pytest.approx(200e6 - 100e6 * levels[1:-1], rel=1e-9)


def test_end_slopes_keep_the_sign_of_a_bent_curve():
    # flat at the ends, steep in the middle, as the varactor makes it
    levels = np.array([0.3, 0.6, 0.75, 0.9, 1.05, 1.2, 1.5])
    freq = np.array([4.092, 4.062, 4.020, 3.969, 3.920, 3.885, 3.859]) * 1e9
    assert np.all(band_search.level_slopes(levels, freq) < 0)


def test_curve_passes_through_the_levels_and_follows_a_parabola():
    freq = 4.2e9 - 300e6 * LEVELS + 80e6 * LEVELS**2
    assert band_search.curve_at(LEVELS, freq, 0.9)[0] == pytest.approx(freq[2])
    value, slope = band_search.curve_at(LEVELS, freq, 1.05)
    assert value == pytest.approx(4.2e9 - 300e6 * 1.05 + 80e6 * 1.05**2, rel=1e-12)
    assert slope == pytest.approx(-300e6 + 160e6 * 1.05, rel=1e-9)


def test_curve_slope_between_levels_of_a_straight_line():
    value, slope = band_search.curve_at(LEVELS, 4.2e9 - 250e6 * LEVELS, 0.4)
    assert value == pytest.approx(4.2e9 - 100e6)
    assert slope == pytest.approx(-250e6)


def test_reach_on_a_falling_and_a_rising_curve():
    level, slope = band_search.reach(LEVELS, 4.2e9 - 250e6 * (LEVELS - 0.3), 4.0e9)
    assert level == pytest.approx(1.1, abs=1e-9)
    assert slope == pytest.approx(-250e6)
    level, slope = band_search.reach(LEVELS, 3.8e9 + 250e6 * (LEVELS - 0.3), 4.0e9)
    assert level == pytest.approx(1.1, abs=1e-9)
    assert slope == pytest.approx(250e6)


def test_reach_beyond_the_curve():
    assert band_search.reach(LEVELS, 4.2e9 - 250e6 * (LEVELS - 0.3), 4.5e9) == (None, None)
    assert band_search.reach(LEVELS, 4.2e9 - 250e6 * (LEVELS - 0.3), 3.8e9) == (None, None)


def test_window_count():
    assert band_search.TARGET_COUNT == 256
    assert band_search.window_count(4.0e9, 125e6) == 256
    # 0.2% slow reads 255, or 256 with the extra edge
    assert band_search.window_count(4.0e9 * 0.998, 125e6) == 255
    assert band_search.window_count(4.0e9 * 0.998, 125e6, extra_edge=True) == 256
    assert band_search.window_count(4.1e9, 128.125e6) == 256


def test_readings_of_a_count():
    assert band_search.readings(255.4) == (255, 256)
    assert band_search.readings(256.0) == (256,)
    # the gain's window is eight times longer
    assert band_search.exact_count(4.0e9, 125e6, 4096) == pytest.approx(2048)


def test_supply_presets_are_the_ladder_taps():
    assert band_search.supply_presets(1.8) == pytest.approx(PRESETS)
    assert band_search.supply_presets(1.89) == pytest.approx((0.63, 0.7875, 1.1025))
    assert band_search.supply_presets(1.71)[1] == pytest.approx(0.7125)


def test_search_keeps_the_lowest_band_at_or_above_the_target():
    at_search = [4.3e9 - 40e6 * band for band in range(16)]
    # 4.0 GHz lies between band 7 (4.02) and band 8 (3.98), from band 8 down the bits
    found = band_search.outcomes(flat(at_search), 125e6, PRESETS)
    assert [(outcome.band, outcome.ref_fail) for outcome in found] == [(7, False)]
    trials = [(band, window) for band, _, window, _ in found[0].counts]
    assert trials == [(8, 512), (4, 512), (6, 512), (7, 512), (7, 4096), (7, 4096)]
    # band 5 sits exactly on 4.1 GHz, and a count of 256 keeps it
    assert nominal(band_search.outcomes(flat(at_search), 128.125e6, PRESETS)).band == 5
    # 3.9 GHz lies between band 9 (3.94) and band 10 (3.90 less 1 kHz), which may read 256
    at_search[10] -= 1e3
    found = band_search.outcomes(flat(at_search), 121.875e6, PRESETS)
    assert nominal(found).band == 9
    assert {outcome.band for outcome in found} == {9, 10}


def test_search_agrees_with_every_target():
    at_search = [4.45e9 - 47e6 * band for band in range(16)]
    for target in np.linspace(3.75e9, 4.44e9, 70):
        reference = target / 32
        fast_enough = [b for b in range(16) if band_search.window_count(at_search[b], reference) >= 256]
        assert nominal(band_search.outcomes(flat(at_search), reference, PRESETS)).band == max(fast_enough)


def test_trials_and_gain_counts_at_the_supply_presets():
    # at 1.71 V the ladder puts the mid preset at 0.7125 V and the high one at 0.9975 V
    low, mid, high = band_search.supply_presets(1.71)
    found = nominal(band_search.outcomes(straight(), 125e6, (low, mid, high)))
    assert all(level == pytest.approx(mid) for _, level, window, _ in found.counts if window == 512)
    (band_a, at_a, window_a, count_mid), (band_b, at_b, window_b, count_high) = found.counts[-2:]
    assert (band_a, band_b, window_a, window_b) == (found.band, found.band, 4096, 4096)
    assert (at_a, at_b) == pytest.approx((mid, high))
    # 250 MHz/V over 0.285 V is 36.5 counts at 125 MHz: code 1
    assert count_mid - count_high == pytest.approx(36.5, abs=1)
    assert found.gain == gain_code_for(count_mid, count_high) == 1


def test_gain_code_edges_and_its_highest_code():
    # lock three quarters of the way to the high preset: whole differences of 42 and
    # more take 0, 33 to 41 take 1, anything less takes 2
    def code(difference):
        mid = 2048 + 0.75 * difference
        return gain_code_for(mid, mid - difference)

    differences = (0, 20, 27, 28, 32, 33, 41, 42, 80)
    assert [code(count) for count in differences] == [2, 2, 2, 2, 2, 1, 1, 0, 0]
    assert code(32.4) == 2 and code(32.6) == 1
    assert code(41.4) == 1 and code(41.6) == 0


def test_gain_code_two_drops_to_one_when_the_lock_lies_low():
    # 30 counts between the presets, halfway 15 counts past the mid preset
    assert gain_code_for(2048 + 16, 2048 + 16 - 30) == 2
    assert gain_code_for(2048 + 15, 2048 + 15 - 30) == 2
    assert gain_code_for(2048 + 14, 2048 + 14 - 30) == 1
    # a lock point below the mid preset
    assert gain_code_for(2048 - 3, 2048 - 33 + 3) == 1
    # the excess over the target alone places the lock point, whichever count is higher
    assert gain_code_for(2048 + 16, 2048 + 16 + 30) == 2
    assert gain_code_for(2048 + 14, 2048 + 14 + 30) == 1
    # codes 1 and 0 stay wherever the lock point lies
    assert gain_code_for(2048 - 5, 2048 - 5 - 36) == 1
    assert gain_code_for(2048 - 5, 2048 - 5 - 45) == 0


def test_gain_rule_equals_the_rtl(tmp_path):
    root = Path(__file__).resolve().parent.parent
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    binary = tmp_path / "gain.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(root / "tests" / "cases" / "gain_rule_sequencer.sv"),
                    str(root / "rtl" / "sequencer.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                           text=True).stdout.splitlines()
    assert "done" in lines
    rows = [[int(word) for word in line.split()[1:]] for line in lines if line.startswith("gain ")]
    assert [(row[0], row[1]) for row in rows] == [
        (difference, excess) for difference in range(81) for excess in range(-24, 57)]
    for difference, excess, below, above in rows:
        mid = 2048 + excess
        assert below == gain_code_for(mid, mid - difference), (difference, excess)
        assert above == gain_code_for(mid, mid + difference), (difference, excess)
    # both halves of the rule are reached: code 2 kept and code 2 dropped to 1
    assert {row[2] for row in rows if row[0] <= 32} == {1, 2}


def test_gain_codes_from_the_readings_and_a_slack():
    # 270 MHz/V over 0.3 V is 41.5 counts at 125 MHz, on the edge between codes 1 and 0
    frequency = straight(gain=-270e6)
    assert band_search.gain_codes(frequency, 4, 125e6, PRESETS) == {0, 1}
    # 240 MHz/V is 36.9 counts: code 1 however the counts read, and with two counts of slack
    frequency = straight(gain=-240e6)
    assert band_search.gain_codes(frequency, 4, 125e6, PRESETS) == {1}
    assert band_search.gain_codes(frequency, 4, 125e6, PRESETS, slack=2) == {1}
    # 200 MHz/V is 30.7 counts: code 2, or 1 as well with 2.5 counts of slack (33)
    frequency = straight(gain=-200e6)
    assert band_search.gain_codes(frequency, 4, 125e6, PRESETS) == {2}
    assert band_search.gain_codes(frequency, 4, 125e6, PRESETS, slack=2.5) == {1, 2}


def test_supply_moves_the_mid_preset_and_the_band():
    # 600 MHz/V: the mid preset 37.5 mV higher at 1.89 V runs every band 22.5 MHz slower
    curves = falling_bands(gain=-600e6)
    reference = 4.025e9 / 32
    # band 9 runs 4.030 GHz at 0.75 V (256.3 counts), and only 4.0075 at 0.7875 V (254.9)
    at_18 = band_search.lock_points(curves, 1.8, references=[reference])
    at_189 = band_search.lock_points(curves, 1.89, references=[reference])
    assert [(lock.band, lock.nominal) for lock in at_18] == [(9, True)]
    assert [(lock.band, lock.nominal) for lock in at_189] == [(8, True)]
    assert at_18[0].vtune == pytest.approx(0.9 - 0.085 / 0.6, abs=1e-6)
    assert at_189[0].vtune == pytest.approx(0.9 - 0.045 / 0.6, abs=1e-6)


def test_search_ends_at_band_0_out_of_reach():
    at_search = [4.3e9 - 40e6 * band for band in range(16)]
    found = band_search.outcomes(flat(at_search), 4.5e9 / 32, PRESETS)
    assert [(outcome.band, outcome.ref_fail, outcome.gain) for outcome in found] == [(0, True, None)]
    # no trial kept its bit, so band 0 itself is counted last, at the mid preset
    assert found[0].counts[-1][:3] == (0, 0.75, 512)


def test_end_bands_in_reach():
    at_search = [4.3e9 - 40e6 * band for band in range(16)]
    # band 0 runs 4.30 GHz: a hair fast counts 256, 0.2% slow counts 255
    # (a band that does not tune leaves the gain code to how its counts read)
    found = band_search.outcomes(flat(at_search), 4.299e9 / 32, PRESETS)
    assert {(outcome.band, outcome.ref_fail) for outcome in found} == {(0, False)}
    assert band_search.outcomes(flat(at_search), 4.31e9 / 32, PRESETS)[0].ref_fail
    # band 15 runs 3.70 GHz, here at every level: exactly 32 times the reference counts 256
    found = band_search.outcomes(flat(at_search), 3.7e9 / 32, PRESETS)
    assert [(outcome.band, outcome.ref_fail) for outcome in found] == [(15, False)]
    # 0.3% fast counts 256.7: read as 256 it is kept, read as 257 it is counted again at
    # the high preset, where a band that does not tune may read 257 once more
    found = band_search.outcomes(flat(at_search), 3.69e9 / 32, PRESETS)
    assert {(outcome.band, outcome.ref_fail) for outcome in found} == {(15, False), (15, True)}
    assert nominal(found).band == 15 and not nominal(found).ref_fail
    # 0.5% fast counts 257.4 at the mid preset and again at the high one
    found = band_search.outcomes(flat(at_search), 3.68e9 / 32, PRESETS)
    assert [(outcome.band, outcome.ref_fail) for outcome in found] == [(15, True)]


def test_band_15_still_fast_is_counted_again_at_the_high_preset():
    # band 15 runs 3.92 GHz at the 0.75 V mid preset (257.3 counts at 121.875 MHz) and
    # 3.845 GHz at the 1.05 V high preset (252.4): the search keeps it
    curves = falling_bands(top=4.4825e9)
    frequency = straight(top=4.4825e9)
    found = band_search.outcomes(frequency, 121.875e6, PRESETS)
    assert [(outcome.band, outcome.ref_fail) for outcome in found] == [(15, False)]
    windows = [(band, level, window) for band, level, window, _ in found[0].counts]
    assert windows == [(8, 0.75, 512), (12, 0.75, 512), (14, 0.75, 512), (15, 0.75, 512),
                       (15, 1.05, 512), (15, 0.75, 4096), (15, 1.05, 4096)]
    assert found[0].counts[3][3] == 257 and found[0].counts[4][3] == 252
    locks = band_search.lock_points(curves, 1.8)
    low = [lock for lock in locks if lock.reference == 121.875e6]
    assert [(lock.band, lock.out_of_reach) for lock in low] == [(15, False)]
    # it meets 3.9 GHz 20 MHz above its mid-preset frequency, 80 mV up
    assert low[0].vtune == pytest.approx(0.83, abs=1e-6)
    assert low[0].usable


def test_band_15_counting_256_is_not_counted_again():
    # exactly 32 times the reference at the mid preset: 256, not over it
    frequency = straight(top=4.4625e9)
    assert frequency(15, 0.75) == 3.9e9
    found = band_search.outcomes(frequency, 121.875e6, PRESETS)
    assert [(outcome.band, outcome.ref_fail) for outcome in found] == [(15, False)]
    assert [window for _, level, window, _ in found[0].counts if level == 1.05] == [4096]


def test_band_15_still_fast_at_the_high_preset_is_out_of_reach():
    # band 15 runs 3.95 GHz at the mid preset and 3.92 at the high one at 100 MHz/V: 257.3
    # counts there, so the search ends in ref_fail; the curve meets 3.9 GHz at 1.25 V
    curves = {band: (LEVELS, 3.95e9 + 40e6 * (15 - band) - 100e6 * (LEVELS - 0.75)) for band in range(16)}
    found = band_search.outcomes(lambda band, level: band_search.Curve(*curves[band]).at(level)[0],
                                 121.875e6, PRESETS)
    assert [(outcome.band, outcome.ref_fail) for outcome in found] == [(15, True)]
    assert found[0].counts[-1][:3] == (15, 1.05, 512)
    locks = band_search.lock_points(curves, 1.8)
    low = next(lock for lock in locks if lock.reference == 121.875e6)
    assert low.out_of_reach and low.vtune == pytest.approx(1.25, abs=1e-6)
    figures = band_search.window_figures(locks)
    assert figures["search_out_of_reach"] >= 1
    assert figures["window_ok"] == 0


def test_window_fails_when_the_search_ends_out_of_reach():
    # band 15 meets 3.9 GHz at 1.3 V, but at the high preset it still counts 260
    curves = falling_bands(top=4.6e9)
    locks = band_search.lock_points(curves, 1.8)
    low = next(k for k in locks if k.reference == 121.875e6 and k.nominal)
    assert low.band == 15 and low.out_of_reach
    assert low.vtune == pytest.approx(1.3, abs=1e-6)
    figures = band_search.window_figures(locks)
    assert figures["search_out_of_reach"] >= 1
    assert figures["window_ok"] == 0


def test_recorded_ff_curves_keep_band_13_or_14_at_121_875():
    # at ff band 14 runs 3.893 GHz at the 0.7875 V mid preset, 255.5 counts: read as 255
    # it is slow and the search keeps band 13, whose 257.9 counts are fast; read as 256
    # it keeps band 14
    curves, presets = recorded("ff")
    assert presets == pytest.approx(band_search.supply_presets(1.89))
    locks = band_search.lock_points(curves, 1.89, references=[121.875e6])
    assert [(lock.band, lock.nominal, lock.out_of_reach) for lock in locks] == \
        [(13, True, False), (14, False, False)]
    assert all(lock.usable for lock in locks)
    assert locks[0].vtune == pytest.approx(0.894, abs=0.005)
    found = nominal(band_search.outcomes(
        lambda band, level: band_search.Curve(*curves[band]).at(level)[0], 121.875e6, presets))
    assert [(band, count) for band, level, window, count in found.counts
            if window == 512 and band in (13, 14)] == [(14, 255), (13, 257)]


def test_recorded_ff_curves_recount_band_15_at_119_875():
    # at 119.875 MHz band 15 counts 257.4 at the mid preset, still fast, and 251.7 at
    # the 1.1025 V high preset, where the search keeps it. A search held at the mid
    # preset without that count would report it out of reach.
    curves, presets = recorded("ff")
    locks = band_search.lock_points(curves, 1.89, references=[119.875e6])
    assert [(lock.band, lock.out_of_reach, lock.usable) for lock in locks] == [(15, False, True)]
    assert locks[0].vtune == pytest.approx(0.869, abs=0.005)
    found = nominal(band_search.outcomes(
        lambda band, level: band_search.Curve(*curves[band]).at(level)[0], 119.875e6, presets))
    assert [(band, level, count > 256) for band, level, window, count in found.counts
            if window == 512 and band == 15] == [(15, presets[1], True), (15, presets[2], False)]


def test_recorded_ff_curves_choose_band_11_at_125():
    # band 11 runs 4.007 GHz at the 0.7875 V mid preset, 256.5 counts, and band 12 runs
    # 3.966 GHz there, 253.9 counts: band 11 is the only band the search keeps
    curves, _ = recorded("ff")
    locks = [lock for lock in band_search.lock_points(curves, 1.89) if lock.reference == 125e6]
    assert [lock.band for lock in locks if lock.nominal] == [11]
    assert {lock.band for lock in locks} == {11}
    assert band_search.window_figures(band_search.lock_points(curves, 1.89))["search_band_ref_mid"] == 11
    # held at 1.8 V the mid preset is 0.75 V, where band 11 runs 4.017 GHz, still band 11
    at_18 = band_search.lock_points(curves, 1.8, references=[125e6])
    assert [lock.band for lock in at_18 if lock.nominal] == [11]


def test_recorded_curves_leave_a_usable_window_at_every_corner():
    for corner, vdd in (("tt", 1.8), ("ss", 1.71), ("ff", 1.89)):
        curves, _ = recorded(corner)
        assert band_search.window_figures(band_search.lock_points(curves, vdd))["window_ok"] == 1


def test_lock_points_of_straight_curves():
    locks = band_search.lock_points(falling_bands(), 1.8)
    mid = next(k for k in locks if k.reference == 125e6 and k.nominal)
    # band 8 runs 4.0175 GHz at the 0.75 V mid preset, so it meets 4.0 GHz
    # 17.5 MHz further up at 250 MHz/V
    assert mid.band == 8
    assert mid.vtune == pytest.approx(0.82, abs=1e-6)
    assert mid.slope == pytest.approx(-250e6)
    # one nominal lock point a reference; at 125 MHz every reading gives band 8
    assert sorted(lock.reference for lock in locks if lock.nominal) == sorted(band_search.REFERENCES_HZ)
    assert [lock.band for lock in locks if lock.reference == 125e6] == [8]
    # 250 MHz/V over 0.3 V is 38.4 counts at 125 MHz: code 1
    assert mid.gains == (1,)


def test_window_figures_of_straight_curves():
    figures = band_search.window_figures(band_search.lock_points(falling_bands(), 1.8))
    assert figures["search_band_ref_mid"] == 8
    assert figures["lock_vtune_ref_mid_v"] == pytest.approx(0.82, abs=1e-6)
    assert figures["lock_slope_ref_mid_mhz_per_v"] == pytest.approx(-250)
    assert figures["lock_slope_least_mhz_per_v"] == pytest.approx(250)
    assert figures["lock_unreached"] == 0
    assert figures["search_out_of_reach"] == 0
    assert figures["window_ok"] == 1


def test_window_fails_on_a_flat_curve():
    curves = falling_bands(gain=-150e6)
    assert band_search.window_figures(band_search.lock_points(curves, 1.8))["window_ok"] == 0


def test_window_fails_when_the_lock_level_leaves_the_usable_part():
    # 150 MHz between bands at 200 MHz/V: 4.1 GHz falls to band 4, which meets it at 1.4 V
    curves = falling_bands(top=4.8e9, step=150e6, gain=-200e6)
    figures = band_search.window_figures(band_search.lock_points(curves, 1.8))
    assert figures["lock_vtune_ref_high_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["lock_vtune_max_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["window_ok"] == 0


def test_window_fails_when_a_reference_is_out_of_reach():
    curves = falling_bands(top=4.8e9)
    figures = band_search.window_figures(band_search.lock_points(curves, 1.8))
    assert figures["lock_unreached"] > 0
    assert figures["window_ok"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lock_level_and_least_slope_in_both_orders(order):
    locks = [
        band_search.Lock(121.875e6, 9, 1.25, -300e6),
        band_search.Lock(125e6, 7, 0.95, -180e6),
        band_search.Lock(128.125e6, 5, 0.47, -260e6),
    ][::order]
    figures = band_search.window_figures(locks)
    # 1.25 V lies 0.05 V inside the top end, 0.47 V 0.07 V inside the bottom
    assert figures["lock_vtune_worst_v"] == pytest.approx(1.25)
    assert figures["lock_slope_least_mhz_per_v"] == pytest.approx(180)
    assert figures["lock_vtune_min_v"] == pytest.approx(0.47)
    assert figures["lock_vtune_max_v"] == pytest.approx(1.25)
    assert figures["window_ok"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lock_level_is_the_nearest_to_an_end(order):
    locks = [
        band_search.Lock(121.875e6, 9, 1.27, -300e6),
        band_search.Lock(125e6, 7, 0.9, -300e6),
        band_search.Lock(128.125e6, 5, 0.45, -300e6),
    ][::order]
    assert band_search.window_figures(locks)["lock_vtune_worst_v"] == pytest.approx(1.27)


def test_window_figures_name_the_nominal_lock_point():
    locks = [
        band_search.Lock(121.875e6, 10, 0.6, -300e6, nominal=False),
        band_search.Lock(121.875e6, 9, 1.0, -300e6),
        band_search.Lock(125e6, 7, 0.9, -300e6),
        band_search.Lock(128.125e6, 5, 0.8, -300e6),
    ]
    figures = band_search.window_figures(locks)
    assert figures["search_band_ref_low"] == 9
    assert figures["lock_vtune_min_v"] == pytest.approx(0.6)
    with pytest.raises(band_search.SearchError, match="nominal"):
        band_search.window_figures(locks[:1] + locks[2:])


def test_garbled_curves_fail():
    with pytest.raises(band_search.SearchError):
        band_search.level_slopes(LEVELS, [4e9, 3.9e9, float("nan"), 3.7e9, 3.6e9])
    with pytest.raises(band_search.SearchError):
        band_search.level_slopes([0.3, 0.9], [4e9, 3.9e9])
    with pytest.raises(band_search.SearchError):
        band_search.level_slopes([0.3, 0.9, 0.6], [4e9, 3.9e9, 3.8e9])
    with pytest.raises(band_search.SearchError):
        band_search.curve_at(LEVELS, 4e9 - 250e6 * LEVELS, 1.6)


def test_missing_band_fails():
    curves = falling_bands()
    del curves[11]
    with pytest.raises(band_search.SearchError, match="band 11"):
        band_search.lock_points(curves, 1.8)


@pytest.mark.parametrize("garble", ["nan", "short", "falling_levels", "not_a_pair", "zero"])
def test_garbled_band_fails_the_search(garble):
    curves = falling_bands()
    levels, freqs = curves[6]
    curves[6] = {
        "nan": (levels, np.where(levels == 0.9, np.nan, freqs)),
        "short": (levels[:2], freqs[:2]),
        "falling_levels": (levels[::-1], freqs),
        "not_a_pair": freqs,
        "zero": (levels, freqs * 0),
    }[garble]
    with pytest.raises(band_search.SearchError, match="band 6"):
        band_search.lock_points(curves, 1.8)


def test_curve_that_misses_a_preset_fails():
    # measured up to 1.0 V only: the high preset, 1.1025 V at 1.89 V, lies beyond it
    curves = {band: (LEVELS[:3], freqs[:3]) for band, (_, freqs) in falling_bands().items()}
    curves = {band: (np.array([0.3, 0.6, 1.0]), freqs) for band, (_, freqs) in curves.items()}
    with pytest.raises(band_search.SearchError, match="outside the curve"):
        band_search.lock_points(curves, 1.89)


@pytest.mark.parametrize("vdd", [float("nan"), 0.0, 18.0, "1.8 V", None])
def test_garbled_supply_fails(vdd):
    with pytest.raises(band_search.SearchError, match="supply"):
        band_search.lock_points(falling_bands(), vdd)


def test_garbled_presets_fail():
    for presets in [(0.6, 0.75), (0.75, 0.6, 1.05), (0.6, float("nan"), 1.05), None]:
        with pytest.raises(band_search.SearchError, match="presets"):
            band_search.outcomes(straight(), 125e6, presets)


def test_no_lock_points_fail():
    with pytest.raises(band_search.SearchError):
        band_search.window_figures([])


def test_sweep_of_straight_curves_is_usable():
    locks = band_search.lock_points(falling_bands(), 1.8, references=band_search.SWEEP_HZ)
    figures = band_search.sweep_figures(locks)
    assert len({lock.reference for lock in locks}) == 251
    assert figures["window_sweep_unusable_pct"] == 0
    assert figures["window_sweep_slope_least_mhz_per_v"] == pytest.approx(250)
    # one band step and one count, 40 and 16 MHz at 250 MHz/V, above the mid preset at most
    assert 0.90 < figures["window_sweep_vtune_max_v"] <= 0.75 + 56e6 / 250e6


def test_sweep_counts_the_unusable_share_of_references():
    locks = [
        band_search.Lock(122e6, 9, 1.0, -300e6),
        band_search.Lock(123e6, 8, 1.2, -150e6),
        band_search.Lock(124e6, 8, 1.35, -250e6),
        band_search.Lock(124e6, 9, 1.0, -250e6, nominal=False),
        band_search.Lock(125e6, 7, None, None),
        band_search.Lock(126e6, 7, 0.9, -300e6),
        band_search.Lock(126e6, 6, 1.36, -300e6, nominal=False),
    ]
    figures = band_search.sweep_figures(locks)
    # every reference but 122 MHz has a reading of its counts that locks unusably
    assert figures["window_sweep_unusable_pct"] == pytest.approx(80)
    assert figures["window_sweep_slope_least_mhz_per_v"] == pytest.approx(150)
    assert figures["window_sweep_vtune_max_v"] == pytest.approx(1.36)
    assert band_search.sweep_figures(locks[::-1]) == figures


def test_sweep_without_lock_points_fails():
    with pytest.raises(band_search.SearchError):
        band_search.sweep_figures([])
