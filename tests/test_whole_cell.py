import pytest

from cobquad import whole_cell


def test_shifted_curves_scale_every_band():
    curves = {5: [[0.5, 4.0e9], [0.9, 3.9e9]], 6: [[0.5, 3.8e9]]}
    moved = whole_cell.shifted_curves(curves, 1.0 - 1900e-6)
    assert moved[5][0] == [0.5, pytest.approx(4.0e9 * 0.9981)]
    assert moved[5][1][1] == pytest.approx(3.9e9 - 3.9e9 * 1900e-6)
    assert moved[6][0][1] < curves[6][0][1]
    assert curves[5][0][1] == 4.0e9


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan")])
def test_shifted_curves_reject_a_bad_ratio(ratio):
    with pytest.raises(ValueError):
        whole_cell.shifted_curves({5: [[0.5, 4.0e9]]}, ratio)


def test_trim_bits_hold_code_128_by_default():
    assert whole_cell.trim_bits() == [0, 0, 0, 0, 0, 0, 0, 1]
    assert whole_cell.trim_bits(3) == [1, 1, 0, 0, 0, 0, 0, 0]
    assert whole_cell.TRIM_NAMES == ["t0", "t1", "t2", "t3", "t4", "t5", "t6", "t7"]
