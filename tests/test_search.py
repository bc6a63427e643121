"""Search model."""

import random

import pytest

from ilcm import search


def test_cycle_counts():
    # 212 cycles of settling, the three long waits, five short ones and the carry wait
    assert search.search_cycles(2) == 212 + 3 * (44 + 256 + 4) + 5 * (4 + 256 + 4) + 1 + 44 == 2489
    assert search.search_cycles(2, carry_wait=False) == 2445
    for win, width in enumerate((16, 64, 256, 1024)):
        shortest = 212 + 3 * (44 + width + 4) + 5 * (4 + width + 4) + 1
        assert search.search_cycles(win, carry_wait=False) == shortest
        assert search.search_cycles(win) == search.search_cycles(win, carry_wait=True) == shortest + 44
    result = search.run_search(lambda code: 0, 10, 2)
    assert result.cycles == 2445
    assert result.release_cycles == 2447


def test_first_window_edge():
    # two synchronizer edges, the start edge, the settle and the first short wait
    assert search.first_window_edge() == 2 + 1 + 212 + 4 == 219


def result_counts(result, mult, win):
    """Counts that make the decisions end on result: at the target up to it, one above past it."""
    limit = search.target(mult, win)
    return lambda code: limit if code <= result else limit + 1


@pytest.mark.parametrize("result,code,err,carry_wait,release", [
    (0, 0, True, False, 2447),
    (127, 128, False, True, 2491),
    (254, 255, False, False, 2447),
    (255, 255, True, False, 2447),
])
def test_results_at_the_ends_and_the_carry(result, code, err, carry_wait, release):
    found = search.run_search(result_counts(result, 10, 2), 10, 2)
    print(f"result {found.result}, final code {found.code}, err {found.err}, carry wait {found.carry_wait}, "
          f"{found.release_cycles} edges from release")
    assert found.result == result
    assert found.code == code
    assert found.err == err and found.locked == (not err)
    assert found.carry_wait == carry_wait
    assert found.release_cycles == release


def test_carry_wait_follows_bit_3():
    for result in (15, 31, 127, 143, 239):
        found = search.run_search(result_counts(result, 12, 0), 12, 0)
        assert (found.result, found.code, found.carry_wait) == (result, result + 1, True)
        assert found.cycles == search.search_cycles(0) == 569
    for result in (1, 14, 16, 128, 142, 238, 240, 254):
        found = search.run_search(result_counts(result, 12, 0), 12, 0)
        assert (found.result, found.code, found.carry_wait) == (result, result + 1, False)
        assert found.cycles == search.search_cycles(0, carry_wait=False) == 525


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
    assert at_limit.result == at_limit.code == 255 and at_limit.err and not at_limit.locked
    above = search.run_search(lambda code: limit + 1, 10, 0)
    assert above.result == above.code == 0 and above.err and not above.locked


def test_staircase_decisions():
    result = search.run_search(lambda code: 20 + code // 4, 10, 0)
    assert [(trial.code, trial.count, trial.kept) for trial in result.trials] == [
        (128, 52, False), (64, 36, True), (96, 44, False), (80, 40, True),
        (88, 42, False), (84, 41, False), (82, 40, True), (83, 40, True)]
    assert result.result == 83
    assert result.code == 84 and result.locked and not result.err and not result.carry_wait
    assert result.cycles == 525


def test_final_code_is_the_lowest_above_the_target():
    generator = random.Random(7)
    for _ in range(200):
        steps = [generator.randint(0, 3) for _ in range(256)]
        counts = [100 + sum(steps[:code + 1]) for code in range(256)]
        mult = generator.randint(8, 16)
        limit = search.target(mult, 1)
        result = search.run_search(lambda code: counts[code], mult, 1)
        if result.err:
            assert result.result in (0, 255) and result.code == result.result
        else:
            assert result.code == result.result + 1
            assert counts[result.code - 1] <= limit < counts[result.code]
            assert result.locked
            assert result.carry_wait == (result.result % 16 == 15)


def test_search_error_on_linear_dco():
    def freq(code):
        return 0.6e9 * (1 + code / 150)

    # With the counter at half a period the count rounds, so a count above T is more than T + 0.5
    for mult in range(8, 17):
        result = search.search(freq, mult, 2)
        goal = mult * 100e6
        error = freq(result.code) / goal - 1
        half_count = 0.5 / search.target(mult, 2)
        step = (freq(result.code) - freq(result.code - 1)) / goal
        assert not result.err
        assert half_count < error <= step + half_count, (mult, result.code, error)


def test_multiplier_range():
    for mult in (0, 7, 17, 31):
        result = search.run_search(lambda code: 0, mult, 2)
        assert result.err and not result.locked and result.code == result.result == 0
        assert not result.carry_wait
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


def highs(length, *runs):
    """Slow samples for pulses 1 to length, high over each (first pulse, count) run."""
    samples = [0] * length
    for first, count in runs:
        for pulse in range(first, first + count):
            samples[pulse - 1] = 1
    return samples


def steps(code, samples):
    return [(step.cycle, step.code, step.err, step.relocked) for step in search.slow_steps(code, samples)]


def test_slow_run_steps_once():
    # eight highs from pulse 33, the first counted, reach the sequencer two edges after the last
    assert steps(100, highs(200, (33, 8))) == [(42, 101, False, 86)]
    assert steps(100, highs(200, (34, 8))) == [(43, 101, False, 87)]
    assert steps(100, highs(200, (33, 7))) == []
    assert steps(100, highs(200, (40, 7), (48, 8))) == [(57, 101, False, 101)]
    assert steps(100, highs(200)) == []


def test_slow_samples_are_blanked_after_inj_en():
    assert steps(100, highs(200, (1, 32))) == []
    assert steps(100, highs(200, (20, 20))) == []
    assert steps(100, highs(200, (26, 15))) == [(42, 101, False, 86)]


def test_slow_samples_are_blanked_in_the_step_wait():
    # after the step at 49 LOCKED rises at 93, and counting restarts with pulse 94
    assert steps(100, highs(200, (40, 111))) == [(49, 101, False, 93), (103, 102, False, 147)]
    assert steps(100, highs(200, (40, 8), (50, 44), (94, 7))) == [(49, 101, False, 93)]
    assert steps(100, highs(200, (40, 8), (93, 9))) == [(49, 101, False, 93), (103, 102, False, 147)]


def test_slow_step_at_the_top_code_is_a_fault():
    assert steps(255, highs(200, (33, 100))) == [(42, 255, True, None)]
    assert steps(254, highs(200, (33, 100))) == [(42, 255, False, 86), (96, 255, True, None)]


def test_slow_run_at_the_end_of_the_samples():
    assert steps(100, highs(40, (33, 8))) == [(42, 101, False, 86)]
    assert steps(100, highs(39, (33, 7))) == []


def test_slow_steps_reject_bad_input():
    with pytest.raises(ValueError):
        search.slow_steps(256, highs(50))
    with pytest.raises(ValueError):
        search.slow_steps(-1, highs(50))
    with pytest.raises(ValueError):
        search.slow_steps(100, [0, 1, 2])
    with pytest.raises(ValueError):
        search.slow_steps(100, [0, None])
