"""Controller search, bit-exact with rtl/ilcm_ctrl.sv."""

import math
from dataclasses import dataclass, field

REF_PERIOD = 10e-9
WINDOWS = (16, 64, 256, 1024)
MULT_RANGE = (8, 16)

SYNC_CYCLES = 2
SETTLE_CYCLES = 256
SHORT_WAIT = 4
LONG_WAIT = 44
LONG_WAIT_BITS = (6, 5, 4)
HOLD_CYCLES = 4
COUNTER_BITS = 13
START_CODE = 0x80


@dataclass
class Trial:
    bit: int
    code: int
    count: int
    kept: bool


@dataclass
class SearchResult:
    code: int
    err: bool
    locked: bool
    cycles: int
    trials: list = field(default_factory=list)

    @property
    def release_cycles(self):
        """Ref rising edges from RST_N release to the last decision."""
        return self.cycles + SYNC_CYCLES


def window_cycles(win):
    if win not in range(len(WINDOWS)):
        raise ValueError(f"window setting {win!r} is not 0 to 3")
    return WINDOWS[win]


def target(mult, win):
    return mult * window_cycles(win) // 4


def wait_cycles(bit):
    return LONG_WAIT if bit in LONG_WAIT_BITS else SHORT_WAIT


def search_cycles(win):
    """Ref rising edges from the sequencer's first edge to its last decision.

    The first edge applies code 128 and starts the settling wait, and
    INJ_EN rises on the falling edge after the last one.
    """
    width = window_cycles(win)
    return 1 + SETTLE_CYCLES + sum(wait_cycles(bit) + width + HOLD_CYCLES for bit in range(8))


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
        return SearchResult(code=0, err=True, locked=False, cycles=1)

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

    err = code in (0x00, 0xFF)
    return SearchResult(code=code, err=err, locked=not err, cycles=search_cycles(win), trials=trials)


def search(freq, mult, win, phase=0.5):
    """Run the decisions on freq(code), the free-running DCO frequency in Hz."""
    return run_search(lambda code: window_count(freq(code), win, phase), mult, win)
