"""RTL against the search model, and the reset bench, in Icarus."""

import subprocess

import pytest

from ilcm import rtl, search
from ilcm.rtl import (CASES, DETECTORS, INTERRUPTS, SEARCH_BENCH, Case, Detector, Interrupt, bench_events,
                      compile_bench, detector_changes, detector_mismatches, integer_count, interrupt_mismatches,
                      linear_table, model_search, reset_bench, reset_figures, run_bench)


@pytest.fixture(scope="module")
def search_bench(tmp_path_factory):
    return compile_bench(SEARCH_BENCH, tmp_path_factory.mktemp("rtl") / "search_tb.vvp")


@pytest.mark.parametrize("case", CASES, ids=rtl.describe)
def test_rtl_matches_model(search_bench, tmp_path, case):
    model = model_search(case)
    events, outcome = bench_events(search_bench, case, tmp_path)
    code, err, locked, inj_en, div_en, edges = outcome
    print(f"N={case.mult} W={search.window_cycles(case.win)} phase={case.phase / 1000}: RTL code {code} after "
          f"{edges} edges, model result {model.result}, code {model.code} after {model.release_cycles}")

    assert rtl.trials_of(events) == rtl.model_trials(model)
    assert code == model.code
    assert err == model.err
    assert locked == inj_en == model.locked
    assert div_en == 0
    assert edges == model.release_cycles
    assert rtl.mismatches(search_bench, case, tmp_path) == []
    if case.result is not None:
        assert model.result == case.result

    # the float count definition gives the same counts
    table = linear_table(case.start, case.slope)
    for trial in model.trials:
        period = table[trial.code]
        freq = 4e12 / period
        offset = period * case.phase // 1000
        assert search.window_count(freq, case.win, offset / period) == trial.count


def test_production_window_cycles(search_bench, tmp_path):
    _, result = run_bench(search_bench, Case(10, 2, 500, 0.6e9, 1 / 200), tmp_path)
    assert result[0] == 134
    assert result[5] == 2445 + search.SYNC_CYCLES == 2447


def test_carry_waits_at_the_final_code(search_bench, tmp_path):
    events, result = bench_events(search_bench, rtl.CARRY_CASE, tmp_path)
    assert [event for event in events if event[0] in ("decided", "locked")] == [("decided", 2447, 128),
                                                                                  ("locked", 128)]
    assert result == [128, 0, 1, 1, 0, 2491]


def test_mult_8_on_the_trim_of_16_is_an_error(search_bench, tmp_path):
    events, result = bench_events(search_bench, rtl.TOO_FAST_CASE, tmp_path)
    assert all(event[2] > search.target(8, 2) for event in events if event[0] == "trial")
    assert not any(event[0] == "locked" for event in events)
    assert result == [0, 1, 0, 0, 0, 2447]


def test_first_window_opens_on_edge_219(search_bench, tmp_path):
    events, _ = bench_events(search_bench, rtl.BASE_CASE, tmp_path)
    assert [event for event in events if event[0] == "window"] == [("window", 219)]
    assert rtl.window_mismatches(model_search(rtl.BASE_CASE), [("window", 218)]) != []
    assert rtl.window_mismatches(model_search(rtl.BASE_CASE), []) != []
    assert rtl.window_mismatches(model_search(Case(7, 2, 500, 0.6e9, 1 / 200)), [("window", 219)]) != []


def test_a_case_that_lost_its_result_fails():
    case = rtl.CARRY_CASE._replace(result=128)
    assert rtl.case_mismatches(model_search(case), case) != []


@pytest.mark.parametrize("interrupt", INTERRUPTS, ids=rtl.describe_interrupt)
def test_interrupt_resets_and_restarts(search_bench, tmp_path, interrupt):
    assert interrupt_mismatches(search_bench, tmp_path, interrupt) == []


def test_interrupt_case_must_interrupt_a_search(search_bench, tmp_path):
    early = Interrupt("manual", 100, 200, rtl.BASE_CASE, False)
    found = interrupt_mismatches(search_bench, tmp_path, early)
    assert any("before the first decision" in sentence for sentence in found)


def test_interrupt_after_lock_needs_a_lock(search_bench, tmp_path):
    early = Interrupt("en", 300, 340, rtl.BASE_CASE, True)
    assert any("did not lock" in sentence for sentence in interrupt_mismatches(search_bench, tmp_path, early))


def test_interrupt_case_fails_without_an_interrupt(search_bench, tmp_path):
    with pytest.raises(RuntimeError):
        interrupt_mismatches(search_bench, tmp_path, Interrupt("rst_n", 0, 0, rtl.BASE_CASE, False))


@pytest.mark.parametrize("detector", DETECTORS, ids=lambda detector: detector.label)
def test_detector_matches_model(search_bench, tmp_path, detector):
    assert detector_mismatches(search_bench, tmp_path, detector) == []


def test_detector_case_must_step_as_it_says(search_bench, tmp_path):
    wrong = Detector("seven highs taken for a step", rtl.BASE_CASE, ((33, 7),), 100, 1)
    assert any("the case is for" in sentence for sentence in detector_mismatches(search_bench, tmp_path, wrong))


def test_detector_changes():
    steps = [search.Step(cycle=42, code=101, err=False), search.Step(cycle=96, code=102, err=False)]
    assert detector_changes(100, steps, 200) == [
        (0, "fall", 100, 1, 1, 0, 0), (42, "rise", 101, 0, 1, 0, 0), (86, "rise", 101, 1, 1, 0, 0),
        (96, "rise", 102, 0, 1, 0, 0), (140, "rise", 102, 1, 1, 0, 0)]
    assert detector_changes(100, steps, 85) == [(0, "fall", 100, 1, 1, 0, 0), (42, "rise", 101, 0, 1, 0, 0)]
    assert detector_changes(255, [search.Step(cycle=42, code=255, err=True)], 50) == [
        (0, "fall", 255, 1, 1, 0, 0), (42, "rise", 255, 0, 1, 0, 1), (42, "fall", 255, 0, 0, 0, 1)]


@pytest.mark.parametrize("text", ["0\n1\n2\n", "0\nx\n1\n", ""])
def test_bench_rejects_garbled_samples(search_bench, tmp_path, text):
    samples = tmp_path / "garbled.txt"
    samples.write_text(text)
    with pytest.raises(subprocess.CalledProcessError):
        bench_events(search_bench, rtl.BASE_CASE, tmp_path, [f"+samples={samples}"])


def test_bench_rejects_an_unknown_interrupt(search_bench, tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        bench_events(search_bench, rtl.BASE_CASE, tmp_path, ["+interrupt=ref", "+interrupt_from=300",
                                                            "+interrupt_to=340"])


def test_integer_count_known_answer():
    # 2000 ps periods over 160 ns from 1000 ps in: edges at 1, 3, ... 159 ns
    assert integer_count(2000, 0, 500) == 80
    assert integer_count(4000, 0, 250) == 40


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
