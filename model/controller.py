# Conversion controller search

"""The search, residual window and readout of sultdc_ctrl, count for count.

Time runs in clk1 periods, with clk1's rising edges on whole numbers. A clk2
cycle takes its period from the trim code in force at its opening edge, so a
trim change moves clk2 from the first clk2 edge after it. The counter sees a
clk2 edge at t inside a window (open, close] when open < t <= close, since
both clocks sample the window flag before it changes.
"""

import math
from dataclasses import dataclass, field

STEP_LOG2 = 10
N_BASE = 10
SETTLE = 16
COUNT_MAX = 0xFFFF
CODE_START = 0b10000
CODE_MAX = 0b11111


def window_count(ratio, periods, phase=0.0):
    """clk2 edges counted over `periods` clk1 periods, clk2 at `phase` of its cycle as it opens."""
    if ratio <= 0:
        raise ValueError(f"ratio must be positive, got {ratio}")
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase must lie in [0, 1), got {phase}")
    return min(math.floor(periods * ratio + phase), COUNT_MAX)


def readout(ratio, n, phase=0.0):
    """Readout count over 2^n clk1 periods."""
    return window_count(ratio, 1 << n, phase)


def clip_residual(residual):
    return max(-128, min(127, residual))


@dataclass
class SearchResult:
    code: int
    res: int
    sat: bool
    windows: list = field(default_factory=list)


class _Clock2:
    """clk2 edges, lazily, with the period set at each cycle's opening edge."""

    def __init__(self, ratio_at_code, code, phase):
        self.ratio_at_code = ratio_at_code
        self.changes = [(-math.inf, code)]
        period = 1.0 / self._ratio(code)
        self.base = -phase * period
        self.period = period
        self.cycles = 0
        self.edge = self.base

    def _ratio(self, code):
        ratio = self.ratio_at_code(code)
        if ratio <= 0:
            raise ValueError(f"ratio at code {code:05b} must be positive, got {ratio}")
        return ratio

    def set_code(self, time, code):
        self.changes.append((time, code))

    def code_at(self, time):
        code = self.changes[0][1]
        for start, value in self.changes:
            if start <= time:
                code = value
        return code

    def next_edge(self):
        # Restart the sum at each new period to keep rounding off long windows
        period = 1.0 / self._ratio(self.code_at(self.edge))
        if period != self.period:
            self.base, self.period, self.cycles = self.edge, period, 0
        self.cycles += 1
        self.edge = self.base + self.cycles * self.period
        return self.edge


def _run_window(clock, opening, periods):
    """Count one window; return the count and the clk1 edge at which the count is read."""
    closing = opening + periods
    count = 0
    edge = clock.edge
    while edge <= opening:
        edge = clock.next_edge()
    while edge <= closing:
        count += 1
        edge = clock.next_edge()

    # Two clk2 flops after the close, then two clk1 flops, then the read
    stopped = clock.next_edge()
    first_clk1 = math.floor(stopped) + 1
    return min(count, COUNT_MAX), first_clk1 + 2


def search(ratio_at_code, step_log2=STEP_LOG2, phase=0.0):
    """Five SAR steps from 10000, then the residual window at the final code."""
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase must lie in [0, 1), got {phase}")
    step = 1 << step_log2
    code = CODE_START
    trial = CODE_START
    clock = _Clock2(ratio_at_code, code, phase)
    windows = []
    opening = 0

    # Step the trial bit down, keeping it while clk2 runs fast
    while trial:
        count, read = _run_window(clock, opening, step)
        windows.append((code, count))
        code = (code if count > step else code & ~trial) | (trial >> 1)
        trial >>= 1
        clock.set_code(read, code)
        opening = read + 2

    # Take the residual at the final code
    count, _ = _run_window(clock, opening, step)
    windows.append((code, count))
    res = clip_residual(count - step)
    sat = code in (0, CODE_MAX)
    return SearchResult(code=code, res=res, sat=sat, windows=windows)
