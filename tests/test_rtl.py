"""RTL against the search model, and the reset bench, in Icarus."""

import pytest

from ilcm import search
from ilcm.rtl import (CASES, SEARCH_BENCH, compile_bench, integer_count, linear_table, manual_mismatches,
                      reset_bench, reset_figures, run_bench)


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


def test_manual_in_a_search_restarts_it(search_bench, tmp_path):
    assert manual_mismatches(search_bench, tmp_path) == []


def test_manual_case_must_interrupt_a_search(search_bench, tmp_path):
    found = manual_mismatches(search_bench, tmp_path, manual_from=100, manual_to=200)
    assert any("before the first decision" in sentence for sentence in found)


def test_manual_case_fails_without_manual(search_bench, tmp_path):
    with pytest.raises(RuntimeError):
        manual_mismatches(search_bench, tmp_path, manual_from=0, manual_to=0)


def test_reset_bench(tmp_path):
    assert reset_bench(tmp_path) == (0, 0)


def test_reset_figures():
    assert reset_figures("ok   reset held\nreset_unknowns 0\nfailures 0\n", 0) == (0, 0)
    assert reset_figures("reset_unknowns 3\nfailures 2\n", 1) == (3, 2)
    assert reset_figures("reset_unknowns 0\nfailures 1\n", 1) == (0, 1)


@pytest.mark.parametrize("output,returncode", [
    ("", 0),
    ("", 1),
    ("reset_unknowns 0\n", 0),
    ("reset_unknowns 0\nfailures 0\nfailures 0\n", 0),
    ("reset_unknowns 0\nfailures x\n", 0),
    ("reset_unknowns 0\nfailures 0\n", 1),
    ("reset_unknowns 0\nfailures 2\n", 0),
])
def test_reset_figures_reject_garbled_output(output, returncode):
    with pytest.raises(RuntimeError):
        reset_figures(output, returncode)
