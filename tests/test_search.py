"""Search model."""

import random

import pytest

from ilcm import search


def test_cycle_counts():
    assert search.search_cycles(2) == 256 + 3 * (44 + 256 + 4) + 5 * (4 + 256 + 4) + 1 == 2489
    for win, width in enumerate((16, 64, 256, 1024)):
        assert search.search_cycles(win) == 256 + 3 * (44 + width + 4) + 5 * (4 + width + 4) + 1
    result = search.run_search(lambda code: 0, 10, 2)
    assert result.cycles == 2489
    assert result.release_cycles == 2491


def test_targets():
    assert search.target(8, 0) == 32
    assert search.target(10, 2) == 640
    assert search.target(16, 3) == 4096
    assert search.target(13, 1) == 208


def test_window_count_definition():
    # 1.0075 GHz over 16 cycles: 40.3 cnt_clk periods
    freq = 40.3 / (16 * 10e-9) * 4
    assert search.window_count(freq, 0, 0.0) == 41
    assert search.window_count(freq, 0, 0.29) == 41
    assert search.window_count(freq, 0, 0.31) == 40
    assert search.window_count(freq, 0, 0.5) == 40
    assert search.window_count(freq, 0, 0.99) == 40

    # 40.6 periods: the default phase rounds to nearest
    freq = 40.6 / (16 * 10e-9) * 4
    assert search.window_count(freq, 0, 0.5) == 41
    assert search.window_count(freq, 0, 0.7) == 40

    # 1 GHz over 256 cycles is 640 periods, not 1280 or 160
    assert search.window_count(1.0e9 * (1 + 1e-9), 2, 0.5) == 640
    assert search.window_count(0.0, 2, 0.5) == 0


def test_window_count_rejects_bad_input():
    with pytest.raises(ValueError):
        search.window_count(1e9, 4, 0.5)
    with pytest.raises(ValueError):
        search.window_count(1e9, 0, 1.0)
    with pytest.raises(ValueError):
        search.window_count(1e9, 0, -0.1)
    with pytest.raises(ValueError):
        search.window_count(float("nan"), 0, 0.5)
    with pytest.raises(ValueError):
        search.window_count(-1e9, 0, 0.5)


def test_count_above_target_clears():
    limit = search.target(10, 0)
    at_limit = search.run_search(lambda code: limit, 10, 0)
    assert at_limit.code == 255 and at_limit.err and not at_limit.locked
    above = search.run_search(lambda code: limit + 1, 10, 0)
    assert above.code == 0 and above.err and not above.locked


def test_staircase_decisions():
    result = search.run_search(lambda code: 20 + code // 4, 10, 0)
    assert [(trial.code, trial.count, trial.kept) for trial in result.trials] == [
        (128, 52, False), (64, 36, True), (96, 44, False), (80, 40, True),
        (88, 42, False), (84, 41, False), (82, 40, True), (83, 40, True)]
    assert result.code == 83 and result.locked and not result.err
    assert result.cycles == 569


def test_final_code_brackets_target():
    generator = random.Random(7)
    for _ in range(200):
        steps = [generator.randint(0, 3) for _ in range(256)]
        counts = [100 + sum(steps[:code + 1]) for code in range(256)]
        mult = generator.randint(8, 16)
        limit = search.target(mult, 1)
        result = search.run_search(lambda code: counts[code], mult, 1)
        code = result.code
        if 0 < code < 255:
            assert counts[code] <= limit < counts[code + 1]
            assert result.locked
        else:
            assert result.err


def test_search_error_on_linear_dco():
    def freq(code):
        return 0.6e9 * (1 + code / 150)

    for mult in range(8, 17):
        result = search.search(freq, mult, 2)
        error = freq(result.code) / (mult * 100e6) - 1
        assert not result.err
        assert -0.006 < error < 0.002, (mult, result.code, error)


def test_multiplier_range():
    for mult in (0, 7, 17, 31):
        result = search.run_search(lambda code: 0, mult, 2)
        assert result.err and not result.locked and result.code == 0
        assert result.trials == [] and result.cycles == 1
    for mult in (8, 16):
        assert not search.run_search(lambda code: 8 * code, mult, 2).err


def test_counter_wraps():
    result = search.run_search(lambda code: 8192 + code, 16, 3)
    assert result.trials[0].count == 128


def test_bad_counts_raise():
    with pytest.raises(ValueError):
        search.run_search(lambda code: -1, 10, 2)
    with pytest.raises(ValueError):
        search.run_search(lambda code: 0, 10, 5)
