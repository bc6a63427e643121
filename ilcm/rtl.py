"""The controller's Icarus benches, run against the search model"""

import re
import subprocess
from pathlib import Path
from typing import NamedTuple, Optional

from . import search

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ilcm_ctrl.sv"
SEARCH_BENCH = ROOT / "tests" / "ilcm_ctrl_tb.sv"
RESET_BENCH = ROOT / "tests" / "ilcm_ctrl_reset_tb.sv"
REF_PS = 10_000

TRIAL_LINE = re.compile(r"^trial code=(\d+) count=(\d+)$")
LOCKED_LINE = re.compile(r"^locked code=(\d+)$")
WINDOW_LINE = re.compile(r"^window edge=(\d+)$")
DECIDED_LINE = re.compile(r"^decided edge=(\d+) code=(\d+)$")
INTERRUPT_LINE = re.compile(r"^interrupt (on|off)$")
INTERRUPT_OUTPUTS_LINE = re.compile(
    r"^interrupt outputs code=(\d+) inj_en=([01]) div_en=([01]) locked=([01]) err=([01])$")
OUTPUT_LINE = re.compile(
    r"^output cycle=(\d+) edge=(rise|fall) code=(\d+) locked=([01]) inj_en=([01]) div_en=([01]) err=([01])$")
SAMPLES_END_LINE = re.compile(r"^samples end cycle=(\d+)$")
RESULT_LINE = re.compile(
    r"^result code=(\d+) err=([01]) locked=([01]) inj_en=([01]) div_en=([01]) edges=(\d+)$")


class Case(NamedTuple):
    """A stand-in DCO of start * (1 + slope * code) Hz, and the search's settings."""

    mult: int
    win: int
    phase: int
    start: float
    slope: float
    result: Optional[int] = None


def compile_bench(bench, output):
    print(f"compiling {bench.name}")
    subprocess.run(["iverilog", "-g2012", "-o", str(output), str(bench), str(RTL)],
                   check=True, capture_output=True, text=True)
    return output


def linear_table(start_hz, slope):
    """cnt_clk periods in even picoseconds for a DCO of start_hz * (1 + slope * code)."""
    return [2 * round(4e12 / (start_hz * (1 + slope * code)) / 2) for code in range(256)]


def integer_count(period_ps, win, phase_permille):
    """Counter value when the bench restarts cnt_clk phase_permille/1000 into the window."""
    length = search.window_cycles(win) * REF_PS
    offset = period_ps * phase_permille // 1000
    assert offset >= 1, "a cnt_clk edge on the opening ref edge races the gate"
    assert (length - offset) % period_ps != 0, "a cnt_clk edge on the closing ref edge races the gate"
    return 0 if offset >= length else (length - offset + period_ps - 1) // period_ps


def model_search(case):
    table = linear_table(case.start, case.slope)
    return search.run_search(lambda code: integer_count(table[code], case.win, case.phase), case.mult, case.win)


def bench_events(vvp, case, folder, options=()):
    """The search bench's events in order, and its result line."""
    table = linear_table(case.start, case.slope)
    table_file = folder / f"table_{case.mult}_{case.win}_{case.phase}.txt"
    table_file.write_text("".join(f"{period}\n" for period in table))
    completed = subprocess.run(
        ["vvp", "-n", str(vvp), f"+table={table_file}", f"+mult={case.mult}", f"+win={case.win}",
         f"+phase={case.phase}", *options],
        check=True, capture_output=True, text=True, timeout=120)

    events, result = [], None
    for line in completed.stdout.splitlines():
        if match := TRIAL_LINE.match(line):
            events.append(("trial", int(match[1]), int(match[2])))
        elif match := LOCKED_LINE.match(line):
            events.append(("locked", int(match[1])))
        elif match := WINDOW_LINE.match(line):
            events.append(("window", int(match[1])))
        elif match := DECIDED_LINE.match(line):
            events.append(("decided", int(match[1]), int(match[2])))
        elif match := INTERRUPT_LINE.match(line):
            events.append(("interrupt", match[1]))
        elif match := INTERRUPT_OUTPUTS_LINE.match(line):
            events.append(("interrupt outputs", *map(int, match.groups())))
        elif match := OUTPUT_LINE.match(line):
            cycle, edge, *levels = match.groups()
            events.append(("output", int(cycle), edge, *map(int, levels)))
        elif match := SAMPLES_END_LINE.match(line):
            events.append(("samples end", int(match[1])))
        elif match := RESULT_LINE.match(line):
            result = [int(group) for group in match.groups()]
    if result is None:
        raise RuntimeError(f"no result line in:\n{completed.stdout}{completed.stderr}")
    return events, result


def trials_of(events):
    return [event[1:] for event in events if event[0] == "trial"]


def model_trials(model):
    return [(trial.code, trial.count) for trial in model.trials]


def run_bench(vvp, case, folder):
    events, result = bench_events(vvp, case, folder)
    return trials_of(events), result


BASE_CASE = Case(10, 0, 500, 0.6e9, 1 / 200, result=137)

# MULT 8 on the trim of N = 16, 1.4 to 2.4 GHz: every trial is rejected
TOO_FAST_CASE = Case(8, 2, 500, 1.4e9, 1 / 357, result=0)

# a carry out of bit 3, then 44 cycles at code 128 before injection
CARRY_CASE = Case(12, 2, 500, 733.5e6, 1 / 200, result=127)

# the top code without ERR, and the code below it
TOP_CASE = Case(16, 2, 500, 451.5e6, 1 / 100, result=254)
BELOW_TOP_CASE = Case(16, 2, 500, 452.5e6, 1 / 100, result=253)

CASES = [
    BASE_CASE,
    Case(10, 2, 500, 0.6e9, 1 / 200, result=133),
    Case(8, 1, 137, 0.6e9, 1 / 200, result=66),
    Case(13, 0, 871, 0.6e9, 1 / 200, result=240),
    Case(16, 3, 300, 0.9e9, 1 / 300, result=233),
    Case(12, 0, 999, 0.6e9, 1 / 200, result=208),

    # no code reaches 16 REF, so ERR with the code kept at 255
    Case(16, 0, 500, 0.6e9, 1 / 200, result=255),
    Case(8, 0, 500, 1.2e9, 1 / 200, result=0),
    TOO_FAST_CASE,
    CARRY_CASE,
    TOP_CASE,

    # a carry out of bit 3 alone, and low bits 0111, which carry no further than bit 3
    Case(14, 2, 500, 815.5e6, 1 / 200, result=143),
    Case(14, 2, 500, 835e6, 1 / 200, result=135),

    Case(0, 2, 500, 0.6e9, 1 / 200),
    Case(7, 2, 500, 0.6e9, 1 / 200),
    Case(17, 2, 500, 0.6e9, 1 / 200),
    Case(31, 2, 500, 0.6e9, 1 / 200),
]


def describe(case):
    return f"N = {case.mult}, win {case.win}" + (f", result {case.result}" if case.result is not None else "")


def case_mismatches(model, case):
    """Whether the model still gives the result that the case is there for."""
    if case.result is not None and model.result != case.result:
        return [f"the model's result is {model.result}, not the {case.result} that the case is for"]
    return []


def window_mismatches(model, events):
    """The first count window after the last release, against the model."""
    windows = [event[1] for event in events if event[0] == "window"]
    if not model.trials:
        return ["a count window opened with MULT out of range"] if windows else []
    if windows[:1] != [search.first_window_edge()]:
        return [f"the first window opened on edge {windows[:1]}, model {search.first_window_edge()}"]
    return []


def decision_mismatches(model, win, events):
    """The edge after release of the last decision, and the code it applies, against the model."""
    decided = [event[1:] for event in events if event[0] == "decided"]
    expected = [(search.search_cycles(win, carry_wait=False) + search.SYNC_CYCLES, model.code)]
    if decided != (expected if model.trials else []):
        return [f"the last decision came at edge and code {decided}, model {expected}"]
    return []


def mismatches(vvp, case, folder):
    """What the RTL did otherwise than the model on one case, as a list of sentences."""
    model = model_search(case)
    events, outcome = bench_events(vvp, case, folder)
    found = case_mismatches(model, case)
    if trials_of(events) != model_trials(model):
        found.append("trial codes or counts differ")
    found += window_mismatches(model, events) + decision_mismatches(model, case.win, events)
    return found + outcome_mismatches(model, outcome)


def outcome_mismatches(model, outcome, counted_from="reset release"):
    """How the RTL's final state differs from the model's search."""
    code, err, locked, inj_en, div_en, edges = outcome
    found = []
    if (code, err, locked, inj_en) != (model.code, model.err, model.locked, model.locked):
        found.append(f"ended on code {code}, err {err}, locked {locked}, inj_en {inj_en}; "
                     f"model {model.code}, err {int(model.err)}")
    if div_en != 0:
        found.append("div_en still high")
    if edges != model.release_cycles:
        found.append(f"{edges} edges after {counted_from}, model {model.release_cycles}")
    return found


class Interrupt(NamedTuple):
    """MANUAL raised, or EN or RST_N dropped, over ref cycles start to stop after reset release."""

    pin: str
    start: int
    stop: int
    case: Case
    after_lock: bool


MANUAL_CODE = 250

INTERRUPTS = [
    # in the wait before the second trial, with CODE_IN far from the searched code
    Interrupt("manual", 561, 901, Case(16, 2, 500, 0.9e9, 1 / 300), False),
    Interrupt("manual", 600, 640, BASE_CASE, True),
    Interrupt("en", 300, 340, BASE_CASE, False),
    Interrupt("en", 700, 760, BASE_CASE, True),
    Interrupt("rst_n", 400, 420, BASE_CASE, False),
    Interrupt("rst_n", 650, 700, BASE_CASE, True),

    # in the carry wait, after the last decision
    Interrupt("rst_n", 2460, 2480, CARRY_CASE, False),
]

# outputs two cycles into the interrupt: code, inj_en, div_en, locked, err
INTERRUPT_OUTPUTS = {
    "manual": (MANUAL_CODE, 0, 1, 0, 0),
    "en": (0, 0, 0, 0, 0),
    "rst_n": (0, 0, 0, 0, 0),
}


def describe_interrupt(interrupt):
    action = "MANUAL high" if interrupt.pin == "manual" else f"{interrupt.pin.upper()} low"
    when = "after lock" if interrupt.after_lock else "in the search"
    return f"{action} {when}, cycles {interrupt.start} to {interrupt.stop}, {describe(interrupt.case)}"


def interrupt_mismatches(vvp, folder, interrupt):
    """What the RTL did otherwise than a reset and a fresh search from the end of the interrupt."""
    model = model_search(interrupt.case)
    options = [f"+interrupt={interrupt.pin}", f"+interrupt_from={interrupt.start}",
               f"+interrupt_to={interrupt.stop}", f"+code_in={MANUAL_CODE}"]
    events, outcome = bench_events(vvp, interrupt.case, folder, options)

    markers = [index for index, event in enumerate(events) if event[0] == "interrupt"]
    if [events[index][1] for index in markers] != ["on", "off"]:
        raise RuntimeError(f"the bench did not apply the interrupt: {events}")
    start, stop = markers
    before, during, after = events[:start], events[start + 1:stop], events[stop + 1:]

    # Check the search up to the interrupt
    found = case_mismatches(model, interrupt.case)
    locks_before = [event[1] for event in before if event[0] == "locked"]
    trials_before = trials_of(before)
    if interrupt.after_lock:
        if trials_before != model_trials(model) or locks_before != [model.code]:
            found.append("the search before the interrupt did not lock as the model")
    else:
        if not trials_before:
            found.append("the interrupt came before the first decision, so the case tests nothing")
        if locks_before:
            found.append("LOCKED came on before the interrupt")
        if trials_before != model_trials(model)[:len(trials_before)]:
            found.append("the search before the interrupt is not the model's")

    # Check the outputs in the interrupt
    outputs = [tuple(event[1:]) for event in during if event[0] == "interrupt outputs"]
    if outputs != [INTERRUPT_OUTPUTS[interrupt.pin]]:
        found.append(f"outputs {outputs} in the interrupt, expected {INTERRUPT_OUTPUTS[interrupt.pin]}")
    if any(event[0] in ("trial", "locked") for event in during):
        found.append("the search went on in the interrupt")

    # Check a fresh search after it
    if trials_of(after) != model_trials(model):
        found.append("the search after the interrupt is not the model's")
    locks = [event[1] for event in after if event[0] == "locked"]
    if locks != ([model.code] if model.locked else []):
        found.append(f"LOCKED came on at codes {locks}, model {model.code}")
    found += window_mismatches(model, after) + decision_mismatches(model, interrupt.case.win, after)
    return found + outcome_mismatches(model, outcome, f"{interrupt.pin} returned")


class Detector(NamedTuple):
    """Runs of high slow samples, (first pulse, count), over the pulses after inj_en rises."""

    label: str
    case: Case
    highs: tuple
    pulses: int
    steps: int
    fault: bool = False


DETECTORS = [
    Detector("eight highs from the first counted pulse", BASE_CASE, ((33, 8),), 100, 1),
    Detector("seven highs", BASE_CASE, ((33, 7),), 100, 0),
    Detector("twenty highs, thirteen of them blanked", BASE_CASE, ((20, 20),), 100, 0),
    Detector("fifteen highs, eight after the blanking", BASE_CASE, ((26, 15),), 100, 1),
    Detector("seven highs, a low and eight", BASE_CASE, ((40, 7), (48, 8)), 120, 1),
    Detector("111 highs, blanked in each step's wait", BASE_CASE, ((40, 111),), 200, 2),
    Detector("a step to code 255, then one asked there", BELOW_TOP_CASE, ((33, 100),), 140, 2, True),
    Detector("a step asked at code 255", TOP_CASE, ((33, 8),), 80, 1, True),
]


def samples_of(detector):
    samples = [0] * detector.pulses
    for first, count in detector.highs:
        for pulse in range(first, first + count):
            samples[pulse - 1] = 1
    return samples


def detector_changes(code, steps, pulses):
    """Output changes up to the falling edge after pulse pulses: cycle, edge, code, locked, inj_en, div_en, err."""
    changes = [(0, "fall", code, 1, 1, 0, 0)]
    for step in steps:
        if step.cycle > pulses:
            break
        if step.err:
            changes += [(step.cycle, "rise", step.code, 0, 1, 0, 1), (step.cycle, "fall", step.code, 0, 0, 0, 1)]
            break
        changes.append((step.cycle, "rise", step.code, 0, 1, 0, 0))
        if step.relocked <= pulses:
            changes.append((step.relocked, "rise", step.code, 1, 1, 0, 0))
    return changes


def detector_mismatches(vvp, folder, detector):
    """What the RTL's slow-side detector did otherwise than the model."""
    model = model_search(detector.case)
    samples = samples_of(detector)
    steps = [step for step in search.slow_steps(model.code, samples) if step.cycle <= detector.pulses]

    # Check that the model still gives what the case is for
    found = case_mismatches(model, detector.case)
    if not model.locked:
        found.append("the search does not lock, so the case tests nothing")
    if len(steps) != detector.steps or any(step.err for step in steps) != detector.fault:
        found.append(f"the model steps {len(steps)} times, fault {any(step.err for step in steps)}; "
                     f"the case is for {detector.steps}, fault {detector.fault}")

    samples_file = folder / "samples.txt"
    samples_file.write_text("".join(f"{sample}\n" for sample in samples))
    events, outcome = bench_events(vvp, detector.case, folder, [f"+samples={samples_file}"])
    if trials_of(events) != model_trials(model):
        found.append("trial codes or counts differ")
    found += decision_mismatches(model, detector.case.win, events) + outcome_mismatches(model, outcome)

    changes = [tuple(event[1:]) for event in events if event[0] == "output"]
    expected = detector_changes(model.code, steps, detector.pulses)
    if [event[1] for event in events if event[0] == "samples end"] != [detector.pulses]:
        found.append(f"the bench did not run {detector.pulses} pulses")
    if changes != expected:
        found.append(f"outputs changed at {changes}, model {expected}")
    return found


def reset_bench(folder):
    """Unknown outputs and failed checks of the reset bench."""
    vvp = compile_bench(RESET_BENCH, Path(folder) / "reset_tb.vvp")
    completed = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)

    # Report the bench's own stop as a line of progress, because its failures reach signoff as figures
    for line in completed.stdout.splitlines():
        print(f"  stopped: {line.split(':')[-1].strip()}" if line.startswith("FATAL") else line)
    return reset_figures(completed.stdout, completed.returncode)


def reset_figures(output, returncode):
    """Unknown outputs and failures printed by the reset bench."""
    found = re.findall(r"(?m)^(reset_unknowns|failures) (\d+)$", output)
    figures = dict(found)
    if len(found) != 2 or set(figures) != {"reset_unknowns", "failures"}:
        raise RuntimeError(f"the reset bench exited with {returncode} and printed no figures")
    unknowns, failures = int(figures["reset_unknowns"]), int(figures["failures"])

    # The bench stops with an error exactly when a figure is not zero.
    if (returncode != 0) != (unknowns + failures > 0):
        raise RuntimeError(f"the reset bench exited with {returncode} after "
                           f"{unknowns} unknowns and {failures} failures")
    return unknowns, failures
