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


def run_bench(vvp, table, mult, win, phase_permille, folder):
    table_file = folder / f"table_{mult}_{win}_{phase_permille}.txt"
    table_file.write_text("".join(f"{period}\n" for period in table))
    completed = subprocess.run(
        ["vvp", "-n", str(vvp), f"+table={table_file}", f"+mult={mult}", f"+win={win}",
         f"+phase={phase_permille}"],
        check=True, capture_output=True, text=True, timeout=60)
    trials, result = [], None
    for line in completed.stdout.splitlines():
        if match := TRIAL_LINE.match(line):
            trials.append((int(match[1]), int(match[2])))
        elif match := RESULT_LINE.match(line):
            result = [int(group) for group in match.groups()]
    if result is None:
        raise RuntimeError(f"no result line in:\n{completed.stdout}{completed.stderr}")
    return trials, result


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
    if (code, err, locked, inj_en) != (model.code, model.err, model.locked, model.locked):
        found.append(f"ended on code {code}, err {err}, locked {locked}, inj_en {inj_en}; model {model.code}, {model.err}")
    if div_en != 0:
        found.append("div_en still high")
    if edges != model.release_cycles:
        found.append(f"{edges} edges, model {model.release_cycles}")
    return found


def reset_bench(folder):
    """Unknown outputs and failed checks of the reset bench."""
    vvp = compile_bench(RESET_BENCH, Path(folder) / "reset_tb.vvp")
    completed = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    print(completed.stdout)
    if completed.returncode != 0:
        raise RuntimeError(f"the reset bench exited with {completed.returncode}")
    figures = dict(re.findall(r"(?m)^(reset_unknowns|failures) (\d+)$", completed.stdout))
    if set(figures) != {"reset_unknowns", "failures"}:
        raise RuntimeError("the reset bench printed no figures")
    return int(figures["reset_unknowns"]), int(figures["failures"])
