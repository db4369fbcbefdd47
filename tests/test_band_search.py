import numpy as np
import pytest

from cobquad import band_search

LEVELS = np.array([0.3, 0.6, 0.9, 1.2, 1.5])


def falling_bands(top=4.3e9, step=40e6, gain=-250e6):
    """Straight curves, a band step apart at every level."""
    return {band: (LEVELS, top - step * band + gain * (LEVELS - 0.9)) for band in range(16)}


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


def test_search_keeps_the_lowest_band_at_or_above_the_target():
    at_search = [4.3e9 - 40e6 * band for band in range(16)]
    # 4.0 GHz lies between band 7 (4.02) and band 8 (3.98)
    assert band_search.search(at_search, 125e6) == 7
    # band 5 sits exactly on 4.1 GHz, and a count of 256 keeps it
    assert band_search.search(at_search, 128.125e6) == 5
    # 3.9 GHz lies between band 9 (3.94) and band 10 (3.90 less 1 kHz)
    at_search[10] -= 1e3
    assert band_search.search(at_search, 121.875e6) == 9
    assert band_search.search(at_search, 121.875e6, extra_edge=True) == 10


def test_search_agrees_with_every_target():
    at_search = [4.45e9 - 47e6 * band for band in range(16)]
    for target in np.linspace(3.7e9, 4.5e9, 81):
        reference = target / 32
        fast_enough = [b for b in range(16) if band_search.window_count(at_search[b], reference) >= 256]
        expected = max(fast_enough) if fast_enough else 0
        assert band_search.search(at_search, reference) == expected


def test_search_ends_at_a_limit_when_the_reference_is_out_of_reach():
    at_search = [4.3e9 - 40e6 * band for band in range(16)]
    assert band_search.search(at_search, 4.5e9 / 32) == 0
    assert band_search.out_of_reach(at_search, 0, 4.5e9 / 32)
    assert band_search.search(at_search, 3.5e9 / 32) == 15
    assert band_search.out_of_reach(at_search, 15, 3.5e9 / 32)


def test_end_bands_in_reach():
    at_search = [4.3e9 - 40e6 * band for band in range(16)]
    # band 15 runs 3.70 GHz: 0.3% fast still counts 256, 0.5% fast counts 257
    assert not band_search.out_of_reach(at_search, 15, 3.69e9 / 32)
    assert band_search.out_of_reach(at_search, 15, 3.68e9 / 32)
    # band 0 runs 4.30 GHz: a hair fast counts 256, 0.2% slow counts 255
    assert not band_search.out_of_reach(at_search, 0, 4.299e9 / 32)
    assert band_search.out_of_reach(at_search, 0, 4.31e9 / 32)
    assert not band_search.out_of_reach(at_search, 7, 4.0e9 / 32)


def test_window_fails_when_the_search_ends_out_of_reach():
    # band 15 meets 3.9 GHz at 1.3 V, but at the search level it still counts above the target
    curves = falling_bands(top=4.6e9)
    locks = band_search.lock_points(curves)
    low = next(k for k in locks if k.reference == 121.875e6 and not k.extra_edge)
    assert low.band == 15 and low.out_of_reach
    assert low.vtune == pytest.approx(1.3, abs=1e-6)
    figures = band_search.window_figures(locks)
    assert figures["search_out_of_reach"] >= 1
    assert figures["window_ok"] == 0


def test_lock_points_of_straight_curves():
    locks = band_search.lock_points(falling_bands())
    mid = next(k for k in locks if k.reference == 125e6 and not k.extra_edge)
    # band 8 runs 4.0175 GHz at the 0.75 V search level, so it meets 4.0 GHz
    # 17.5 MHz further up at 250 MHz/V
    assert mid.band == 8
    assert mid.vtune == pytest.approx(0.82, abs=1e-6)
    assert mid.slope == pytest.approx(-250e6)
    assert len(locks) == 6


def test_window_figures_of_straight_curves():
    figures = band_search.window_figures(band_search.lock_points(falling_bands()))
    assert figures["search_band_ref_mid"] == 8
    assert figures["lock_vtune_ref_mid_v"] == pytest.approx(0.82, abs=1e-6)
    assert figures["lock_slope_ref_mid_mhz_per_v"] == pytest.approx(-250)
    assert figures["lock_slope_least_mhz_per_v"] == pytest.approx(250)
    assert figures["lock_unreached"] == 0
    assert figures["search_out_of_reach"] == 0
    assert figures["window_ok"] == 1


def test_window_fails_on_a_flat_curve():
    curves = falling_bands(gain=-150e6)
    assert band_search.window_figures(band_search.lock_points(curves))["window_ok"] == 0


def test_window_fails_when_the_lock_level_leaves_the_usable_part():
    # 150 MHz between bands at 200 MHz/V: 4.1 GHz falls to band 4, which meets it at 1.4 V
    curves = falling_bands(top=4.8e9, step=150e6, gain=-200e6)
    figures = band_search.window_figures(band_search.lock_points(curves))
    assert figures["lock_vtune_ref_high_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["lock_vtune_max_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["window_ok"] == 0


def test_window_fails_when_a_reference_is_out_of_reach():
    curves = falling_bands(top=4.8e9)
    figures = band_search.window_figures(band_search.lock_points(curves))
    assert figures["lock_unreached"] > 0
    assert figures["window_ok"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lock_level_and_least_slope_in_both_orders(order):
    locks = [
        band_search.Lock(121.875e6, False, 9, 1.25, -300e6),
        band_search.Lock(125e6, False, 7, 0.95, -180e6),
        band_search.Lock(128.125e6, False, 5, 0.47, -260e6),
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
        band_search.Lock(121.875e6, False, 9, 1.27, -300e6),
        band_search.Lock(125e6, False, 7, 0.9, -300e6),
        band_search.Lock(128.125e6, False, 5, 0.45, -300e6),
    ][::order]
    assert band_search.window_figures(locks)["lock_vtune_worst_v"] == pytest.approx(1.27)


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
        band_search.lock_points(curves)


def test_no_lock_points_fail():
    with pytest.raises(band_search.SearchError):
        band_search.window_figures([])


def test_sweep_of_straight_curves_is_usable():
    locks = band_search.lock_points(falling_bands(), references=band_search.SWEEP_HZ)
    figures = band_search.sweep_figures(locks)
    assert len(locks) == 2 * 251
    assert figures["window_sweep_unusable_pct"] == 0
    assert figures["window_sweep_slope_least_mhz_per_v"] == pytest.approx(250)
    # one band step, 40 MHz at 250 MHz/V, above the search level at most
    assert 0.90 < figures["window_sweep_vtune_max_v"] <= 0.91


def test_sweep_counts_the_unusable_share():
    locks = [
        band_search.Lock(122e6, False, 9, 1.0, -300e6),
        band_search.Lock(123e6, False, 8, 1.2, -150e6),
        band_search.Lock(124e6, False, 8, 1.35, -250e6),
        band_search.Lock(125e6, False, 7, None, None),
    ]
    figures = band_search.sweep_figures(locks)
    assert figures["window_sweep_unusable_pct"] == pytest.approx(75)
    assert figures["window_sweep_slope_least_mhz_per_v"] == pytest.approx(150)
    assert figures["window_sweep_vtune_max_v"] == pytest.approx(1.35)
    assert band_search.sweep_figures(locks[::-1]) == figures


def test_sweep_without_lock_points_fails():
    with pytest.raises(band_search.SearchError):
        band_search.sweep_figures([])
