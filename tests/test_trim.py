"""Production trim and the frequency curve."""

import pytest

from ilcm import trim


def power_law(points, scale=1e5, slope=0.9):
    return trim.Curve((x, scale * x ** slope) for x in points)


def test_units_count_offset_and_base():
    assert trim.units(0, 0) == 6 * 384
    assert trim.units(15, 255) == 21 * 639
    assert trim.units(2, 128) == 8 * 512


@pytest.mark.parametrize("trim_value,code", [(-1, 0), (16, 0), (0, 256), (0, -1)])
def test_units_out_of_range(trim_value, code):
    with pytest.raises(ValueError):
        trim.units(trim_value, code)


def test_curve_interpolates_a_power_law_exactly():
    curve = power_law([2000, 5000, 14000])
    print("power law through three points")
    for x in (2500, 4000, 9000, 13000):
        assert curve.frequency(x) == pytest.approx(1e5 * x ** 0.9, rel=1e-12)
        assert curve.units_for(1e5 * x ** 0.9) == pytest.approx(x, rel=1e-12)


def test_curve_points_in_either_order():
    forward = trim.Curve([(2000, 0.5e9), (8000, 1.5e9)])
    backward = trim.Curve([(8000, 1.5e9), (2000, 0.5e9)])
    assert forward.frequency(4000) == backward.frequency(4000)
    assert forward.frequency(4000) > 0.5e9


@pytest.mark.parametrize("points", [[(2000, 1e9)], [(2000, 1e9), (3000, 0.9e9)], [(2000, 1e9), (2000, 1.1e9)],
                                    [(0, 1e9), (3000, 1.1e9)]])
def test_curve_refuses_bad_points(points):
    with pytest.raises(ValueError):
        trim.Curve(points)


def test_trim_puts_the_target_code_nearest_mid_range():
    # f = 1e5 x: N = 8 needs x = 8000; trim 10 gives code 116, trim 9 gives 149.3
    curve = trim.Curve([(1000, 1e8), (20000, 2e9)])
    assert trim.target_code(curve, 10, 8) == pytest.approx(8000 / 16 - 384)
    assert trim.choose_trim(curve, 8) == 10
    assert trim.nearest_code(curve, 10, 8) == 116


def test_nearest_code_rounds_to_the_closer_frequency():
    # f = 8e4 x and x = 8 (384 + c) at trim 2, so f = 6.4e5 (384 + c)
    curve = trim.Curve([(1000, 8e7), (20000, 1.6e9)])
    assert trim.nearest_code(curve, 2, 6.4e5 * 400.3 / 1e8) == 16
    assert trim.nearest_code(curve, 2, 6.4e5 * 400.7 / 1e8) == 17
