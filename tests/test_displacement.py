import math

import numpy as np
import pytest

from cobquad.displacement import (
    DisplacementError,
    displacement_from_edges,
    periods_from_edges,
    phase_displacement,
    worst_displacement,
)

LOCKED = 250e-12


def test_known_answer():
    # 251 ps against 250 ps: 2 pi * 1 / 250 = 0.025133 rad
    value = phase_displacement([251e-12], LOCKED)
    assert value[0] == pytest.approx(2 * math.pi / 250, rel=1e-9)
    assert value[0] == pytest.approx(0.025133, abs=1e-6)


def test_short_and_long_periods_displace_alike():
    values = phase_displacement([249e-12, 251e-12, 250e-12], LOCKED)
    np.testing.assert_allclose(values, [2 * math.pi / 250, 2 * math.pi / 250, 0.0], atol=1e-12)


def test_a_doubled_period_is_two_pi():
    assert phase_displacement([500e-12], LOCKED)[0] == pytest.approx(2 * math.pi, rel=1e-12)


def test_from_edges():
    edges = np.cumsum([0.0, 250e-12, 252e-12, 250e-12, 245e-12])
    np.testing.assert_allclose(periods_from_edges(edges), [250e-12, 252e-12, 250e-12, 245e-12],
                               rtol=1e-9)
    values = displacement_from_edges(edges, LOCKED)
    np.testing.assert_allclose(values, 2 * math.pi * np.array([0, 2, 0, 5]) / 250, atol=1e-9)


@pytest.mark.parametrize("periods, index", [
    ([250e-12, 253e-12, 251e-12], 1),
    ([251e-12, 253e-12, 250e-12][::-1], 1),
    ([246e-12, 253e-12], 0),
    ([253e-12, 246e-12], 1),
])
def test_worst_in_either_order(periods, index):
    worst, where = worst_displacement(periods, LOCKED)
    assert where == index
    assert worst == pytest.approx(2 * math.pi * abs(periods[index] - LOCKED) / LOCKED, rel=1e-9)


@pytest.mark.parametrize("periods", [[], [float("nan")], [250e-12, -1e-12], [[250e-12]], ["x"],
                                     None])
def test_bad_periods_fail(periods):
    with pytest.raises(DisplacementError):
        phase_displacement(periods, LOCKED)


@pytest.mark.parametrize("locked", [0.0, -250e-12, float("inf"), "x", None])
def test_bad_locked_period_fails(locked):
    with pytest.raises(DisplacementError):
        phase_displacement([250e-12], locked)


@pytest.mark.parametrize("edges", [[0.0], [0.0, 250e-12, 250e-12], [0.0, 250e-12, 100e-12],
                                   [0.0, float("nan")]])
def test_bad_edges_fail(edges):
    with pytest.raises(DisplacementError):
        displacement_from_edges(edges, LOCKED)
