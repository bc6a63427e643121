"""Production trim and the frequency curve."""

import pytest

from ilcm import trim


def power_law(points, scale=1e5, slope=0.9):
    return trim.Curve((x, scale * x ** slope) for x in points)


def test_units_follow_the_bias_mirror():
    # 88 fixed mirror devices of 16 a unit, so 5.5 units beside the trim's
    assert trim.units(0, 0) == 5.5 * 384
    assert trim.units(15, 255) == 20.5 * 639
    assert trim.units(2, 128) == 7.5 * 512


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


@pytest.mark.parametrize("codes,chosen", [({3: 140, 4: 120}, 4), ({3: 120, 4: 140}, 3), ({3: 117, 4: 138}, 4),
                                          ({3: 138, 4: 117}, 3), ({7: 99, 8: 156}, 8), ({7: 156, 8: 99}, 7)])
def test_choose_takes_the_code_nearest_mid_range_in_either_order(codes, chosen):
    assert trim.choose(codes) == chosen


def test_choose_takes_the_lower_trim_on_a_tie_and_passes_over_err():
    assert trim.choose({5: 138, 4: 118}) == 4
    assert trim.choose({4: 118, 5: 138}) == 4
    assert trim.choose({2: None, 3: 250}) == 3
    assert trim.ranked({2: None, 3: 250, 1: 128}) == [1, 3, 2]


@pytest.mark.parametrize("codes", [{}, {2: None, 3: None}, {16: 128}, {3: 256}, {-1: 100}])
def test_choose_refuses_no_usable_trim(codes):
    with pytest.raises(ValueError):
        trim.choose(codes)


@pytest.mark.parametrize("goal,code", [(1.6000e9, 40), (1.6015e9, 40), (1.6017e9, 41), (1.6030e9, 41),
                                       (1.5990e9, 40), (1.6040e9, 41), (1.6016e9, 40)])
def test_nearest_code_between_two(goal, code):
    # Code 40 runs at 1.6000 GHz and code 41 at 1.6032 GHz, so 1.6016 GHz is the tie
    assert trim.nearest_code(40, 1.6e9, 1.6032e9, goal) == code


@pytest.mark.parametrize("low,low_hz,high_hz,goal", [(255, 1e9, 1.1e9, 1e9), (-1, 1e9, 1.1e9, 1e9),
                                                     (40, 1.1e9, 1e9, 1e9), (40, 1e9, 1e9, 1e9),
                                                     (40, 0.0, 1e9, 1e9), (40, 1e9, 1.1e9, float("nan"))])
def test_nearest_code_refuses_bad_input(low, low_hz, high_hz, goal):
    with pytest.raises(ValueError):
        trim.nearest_code(low, low_hz, high_hz, goal)
