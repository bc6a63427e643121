"""RTL against the search model, and the reset bench, in Icarus."""

import pytest

from ilcm import search
from ilcm.rtl import CASES, SEARCH_BENCH, compile_bench, integer_count, linear_table, reset_bench, run_bench


@pytest.fixture(scope="module")
def search_bench(tmp_path_factory):
    return compile_bench(SEARCH_BENCH, tmp_path_factory.mktemp("rtl") / "search_tb.vvp")


@pytest.mark.parametrize("mult,win,phase,start,slope", CASES)
def test_rtl_matches_model(search_bench, tmp_path, mult, win, phase, start, slope):
    table = linear_table(start, slope)
    model = search.run_search(lambda code: integer_count(table[code], win, phase), mult, win)
    trials, (code, err, locked, inj_en, div_en, edges) = run_bench(
        search_bench, table, mult, win, phase, tmp_path)
    print(f"N={mult} W={search.window_cycles(win)} phase={phase / 1000}: "
          f"RTL code {code} after {edges} edges, model code {model.code} after {model.release_cycles}")

    assert trials == [(trial.code, trial.count) for trial in model.trials]
    assert code == model.code
    assert err == model.err
    assert locked == inj_en == model.locked
    assert div_en == 0
    assert edges == model.release_cycles

    # the float count definition gives the same counts
    for trial in model.trials:
        period = table[trial.code]
        freq = 4e12 / period
        offset = period * phase // 1000
        assert search.window_count(freq, win, offset / period) == trial.count


def test_production_window_cycles(search_bench, tmp_path):
    table = linear_table(0.6e9, 1 / 200)
    _, result = run_bench(search_bench, table, 10, 2, 500, tmp_path)
    assert result[5] == 2489 + search.SYNC_CYCLES


def test_reset_bench(tmp_path):
    assert reset_bench(tmp_path) == (0, 0)
