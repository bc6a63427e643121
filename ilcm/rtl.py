"""The controller's Icarus benches, run against the search model"""

import re
import subprocess
from pathlib import Path

from . import search

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ilcm_ctrl.sv"
SEARCH_BENCH = ROOT / "tests" / "ilcm_ctrl_tb.sv"
RESET_BENCH = ROOT / "tests" / "ilcm_ctrl_reset_tb.sv"
REF_PS = 10_000

TRIAL_LINE = re.compile(r"^trial code=(\d+) count=(\d+)$")
LOCKED_LINE = re.compile(r"^locked code=(\d+)$")
MANUAL_LINE = re.compile(r"^manual (on|off)$")
RESULT_LINE = re.compile(
    r"^result code=(\d+) err=([01]) locked=([01]) inj_en=([01]) div_en=([01]) edges=(\d+)$")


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


def bench_events(vvp, table, mult, win, phase_permille, folder, options=()):
    """The search bench's trials, locks and MANUAL changes in order, and its result line."""
    table_file = folder / f"table_{mult}_{win}_{phase_permille}.txt"
    table_file.write_text("".join(f"{period}\n" for period in table))
    completed = subprocess.run(
        ["vvp", "-n", str(vvp), f"+table={table_file}", f"+mult={mult}", f"+win={win}",
         f"+phase={phase_permille}", *options],
        check=True, capture_output=True, text=True, timeout=60)
    events, result = [], None
    for line in completed.stdout.splitlines():
        if match := TRIAL_LINE.match(line):
            events.append(("trial", int(match[1]), int(match[2])))
        elif match := LOCKED_LINE.match(line):
            events.append(("locked", int(match[1])))
        elif match := MANUAL_LINE.match(line):
            events.append(("manual", match[1]))
        elif match := RESULT_LINE.match(line):
            result = [int(group) for group in match.groups()]
    if result is None:
        raise RuntimeError(f"no result line in:\n{completed.stdout}{completed.stderr}")
    return events, result


def run_bench(vvp, table, mult, win, phase_permille, folder):
    events, result = bench_events(vvp, table, mult, win, phase_permille, folder)
    return [event[1:] for event in events if event[0] == "trial"], result


CASES = [
    # mult, win, phase (1/1000 of a cnt_clk period), DCO start (Hz), slope per code
    (10, 0, 500, 0.6e9, 1 / 200),
    (10, 2, 500, 0.6e9, 1 / 200),
    (8, 1, 137, 0.6e9, 1 / 200),
    (13, 0, 871, 0.6e9, 1 / 200),
    (16, 3, 300, 0.9e9, 1 / 300),
    (12, 0, 999, 0.6e9, 1 / 200),
    (16, 0, 500, 0.6e9, 1 / 200),
    (8, 0, 500, 1.2e9, 1 / 200),
    (7, 2, 500, 0.6e9, 1 / 200),
    (17, 2, 500, 0.6e9, 1 / 200),
]




def mismatches(vvp, case, folder):
    """What the RTL did otherwise than the model on one case, as a list of sentences."""
    mult, win, phase, start, slope = case
    table = linear_table(start, slope)
    model = search.run_search(lambda code: integer_count(table[code], win, phase), mult, win)
    trials, (code, err, locked, inj_en, div_en, edges) = run_bench(vvp, table, mult, win, phase, folder)
    found = []
    if trials != [(trial.code, trial.count) for trial in model.trials]:
        found.append("trial codes or counts differ")
    return found + outcome_mismatches(model, (code, err, locked, inj_en, div_en, edges))


def outcome_mismatches(model, outcome, counted_from="reset release"):
    """How the RTL's final state differs from the model's search."""
    code, err, locked, inj_en, div_en, edges = outcome
    found = []
    if (code, err, locked, inj_en) != (model.code, model.err, model.locked, model.locked):
        found.append(f"ended on code {code}, err {err}, locked {locked}, inj_en {inj_en}; model {model.code}, {model.err}")
    if div_en != 0:
        found.append("div_en still high")
    if edges != model.release_cycles:
        found.append(f"{edges} edges after {counted_from}, model {model.release_cycles}")
    return found


# MANUAL raised in the wait before the second trial and dropped 340 cycles later,
# with CODE_IN far from the searched code
MANUAL_CASE = (16, 2, 500, 0.9e9, 1 / 300)
MANUAL_FROM = 561
MANUAL_TO = 901
MANUAL_CODE = 250


def manual_mismatches(vvp, folder, case=MANUAL_CASE, manual_from=MANUAL_FROM, manual_to=MANUAL_TO,
                      code_in=MANUAL_CODE):
    """What the RTL did otherwise than a fresh search from the fall of MANUAL."""
    mult, win, phase, start, slope = case
    table = linear_table(start, slope)
    model = search.run_search(lambda code: integer_count(table[code], win, phase), mult, win)
    options = [f"+manual_from={manual_from}", f"+manual_to={manual_to}", f"+code_in={code_in}"]
    events, (code, err, locked, inj_en, div_en, edges) = bench_events(
        vvp, table, mult, win, phase, folder, options)

    markers = [index for index, event in enumerate(events) if event[0] == "manual"]
    if [events[index][1] for index in markers] != ["on", "off"]:
        raise RuntimeError(f"the bench did not raise and drop MANUAL: {events}")
    rise, fall = markers
    before, during, after = events[:rise], events[rise + 1:fall], events[fall + 1:]

    found = []
    if any(event[0] == "locked" for event in before + during):
        found.append("LOCKED came on before MANUAL fell")
    if any(event[0] == "trial" for event in during):
        found.append("the search went on in MANUAL")
    if not any(event[0] == "trial" for event in before):
        found.append("MANUAL rose before the first decision, so the case tests nothing")
    if [event[1:] for event in after if event[0] == "trial"] != [(trial.code, trial.count) for trial in model.trials]:
        found.append("the search after MANUAL is not the model's")
    locks = [event[1] for event in after if event[0] == "locked"]
    if locks != [model.code]:
        found.append(f"LOCKED came on at codes {locks}, model {model.code}")
    return found + outcome_mismatches(model, (code, err, locked, inj_en, div_en, edges), "MANUAL fell")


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
