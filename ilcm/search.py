"""Controller search, bit-exact with rtl/ilcm_ctrl.sv."""

import math
from dataclasses import dataclass, field

REF_PERIOD = 10e-9
WINDOWS = (16, 64, 256, 1024)
MULT_RANGE = (8, 16)

SYNC_CYCLES = 2
SETTLE_CYCLES = 212
SHORT_WAIT = 4
LONG_WAIT = 44
LONG_WAIT_BITS = (6, 5, 4)
HOLD_CYCLES = 4
CARRY_WAIT = 44
COUNTER_BITS = 13
START_CODE = 0x80
CODES = 256

# slow-side detector
BLANK_CYCLES = 32
SLOW_RUN = 8
STEP_WAIT = 44
SLOW_SYNC_CYCLES = 2


@dataclass
class Trial:
    bit: int
    code: int
    count: int
    kept: bool


@dataclass
class SearchResult:
    """code is the final code, and result the decisions' code before the step to the fast side."""

    code: int
    result: int
    carry_wait: bool
    err: bool
    locked: bool
    cycles: int
    trials: list = field(default_factory=list)

    @property
    def release_cycles(self):
        """Ref rising edges from RST_N release to the one that ends the search."""
        return self.cycles + SYNC_CYCLES


@dataclass
class Step:
    """A step of the slow-side detector: the ref edge, counted as a pulse, and the code from there on."""

    cycle: int
    code: int
    err: bool

    @property
    def relocked(self):
        """The edge at which LOCKED rises again, or None after a fault."""
        return None if self.err else self.cycle + STEP_WAIT


def window_cycles(win):
    if win not in range(len(WINDOWS)):
        raise ValueError(f"window setting {win!r} is not 0 to 3")
    return WINDOWS[win]


def target(mult, win):
    return mult * window_cycles(win) // 4


def wait_cycles(bit):
    return LONG_WAIT if bit in LONG_WAIT_BITS else SHORT_WAIT


def search_cycles(win, carry_wait=True):
    """Ref rising edges from the sequencer's first edge to the one that ends the search.

    The first edge applies code 128 and starts the settling wait, and INJ_EN
    rises on the falling edge after the last one, or ERR on it. The default is
    the longest search, whose step to the fast side carries out of bit 3.
    """
    width = window_cycles(win)
    decisions = 1 + SETTLE_CYCLES + sum(wait_cycles(bit) + width + HOLD_CYCLES for bit in range(8))
    return decisions + (CARRY_WAIT if carry_wait else 0)


def first_window_edge():
    """The ref rising edge, counted from RST_N release, at which the first count window opens."""
    return SYNC_CYCLES + 1 + SETTLE_CYCLES + SHORT_WAIT


def window_count(freq, win, phase=0.5):
    """Counter value after one window at DCO frequency freq (Hz).

    The counter takes every cnt_clk (freq / 4) rising edge that falls within
    the window, from the ref edge that opens the gate up to, not including,
    the ref edge W cycles later. phase places the first cnt_clk edge at
    phase times its period after the opening edge, so 0 gives the larger
    count and values near 1 the smaller one.
    """
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase {phase!r} is outside [0, 1)")
    if not math.isfinite(freq) or freq < 0:
        raise ValueError(f"frequency {freq!r} is not a finite non-negative value")
    cycles = freq / 4 * window_cycles(win) * REF_PERIOD
    if cycles <= phase:
        return 0
    return math.ceil(cycles - phase)


def run_search(count, mult, win):
    """Run the decisions on count(code), the counter value for each trial code."""
    window_cycles(win)
    if not MULT_RANGE[0] <= mult <= MULT_RANGE[1]:
        return SearchResult(code=0, result=0, carry_wait=False, err=True, locked=False, cycles=1)

    limit = target(mult, win)
    code = START_CODE
    trials = []
    for bit in range(7, -1, -1):
        mask = 1 << bit
        code |= mask
        value = int(count(code))
        if value < 0:
            raise ValueError(f"count {value} at code {code} is negative")

        # wrap like the counter, which has no saturation
        value %= 1 << COUNTER_BITS
        kept = value <= limit
        if not kept:
            code &= ~mask
        trials.append(Trial(bit=bit, code=code | mask, count=value, kept=kept))

    # Step to the fast side, unless the result is 0 (speed unknown) or 255 (no code fast enough)
    result = code
    if result in (0, CODES - 1):
        return SearchResult(code=result, result=result, carry_wait=False, err=True, locked=False,
                            cycles=search_cycles(win, carry_wait=False), trials=trials)
    carry_wait = result & 0xF == 0xF
    return SearchResult(code=result + 1, result=result, carry_wait=carry_wait, err=False, locked=True,
                        cycles=search_cycles(win, carry_wait), trials=trials)


def search(freq, mult, win, phase=0.5):
    """Run the decisions on freq(code), the free-running DCO frequency in Hz."""
    return run_search(lambda code: window_count(freq(code), win, phase), mult, win)


def slow_steps(code, samples):
    """The slow-side detector's steps in lock on code, for samples[k], the slow sample of pulse k + 1.

    Pulse k comes on the k-th ref rising edge after INJ_EN rises. The samples
    of pulses 1 to BLANK_CYCLES are ignored. SLOW_RUN high samples in a row, the
    last from pulse p, step the code at edge p + SLOW_SYNC_CYCLES and drop LOCKED,
    and the samples behind them are dropped. LOCKED rises again STEP_WAIT cycles
    after the step, and counting restarts with the pulse after that edge. A step
    asked at code 255 ends in the fault state with the code kept, and nothing
    follows it.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"code {code!r} is not 0 to {CODES - 1}")
    samples = list(samples)
    if any(sample not in (0, 1) for sample in samples):
        raise ValueError("slow samples must be 0 or 1")

    steps = []
    run = 0
    pulse = BLANK_CYCLES + 1
    while pulse <= len(samples):
        if not samples[pulse - 1]:
            run = 0
        elif run < SLOW_RUN - 1:
            run += 1
        else:
            cycle = pulse + SLOW_SYNC_CYCLES
            if code == CODES - 1:
                steps.append(Step(cycle=cycle, code=code, err=True))
                break
            code += 1
            steps.append(Step(cycle=cycle, code=code, err=False))
            run = 0
            pulse = cycle + STEP_WAIT + 1
            continue
        pulse += 1
    return steps
