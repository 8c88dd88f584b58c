"""Synthetic whole-circuit records with known answers."""

import math

from conftest import write_table

VDDD = 1.2
VDDA = 3.3
LSB = 1.0 / 255
HEADER = ["time", "pd", "ready", "vdda", "pd_hv", "vref", "idda", "vout"]


class Record:
    """Piecewise description of one run, sampled on a fixed grid."""

    def __init__(self, end, step=20e-9, ramp=2e-6):
        self.end, self.step, self.ramp = end, step, ramp
        self.pd_high = []          # (start, stop) intervals of PD high after power-up
        self.ready_at = []         # (rise, fall) pairs
        self.code_steps = [(0.0, 0)]
        self.tau = 1e-6
        self.vout_start = {}       # release time -> output delay
        self.offset = 0.0
        self.idle_current = 10e-9
        self.active_current = 0.35e-3
        self.digital_current = 2e-9
        self.vref_off = 0.0
        self.flag = "ready"        # the column that marks a valid output

    def pd(self, t):
        return any(start <= t < stop for start, stop in self.pd_high)

    def code(self, t):
        value = 0
        for when, code in self.code_steps:
            if t >= when:
                value = code
        return value

    def active_since(self, t):
        starts = [stop for start, stop in self.pd_high if stop <= t]
        return max(starts) if starts and not self.pd(t) else None

    def row(self, t):
        vdda = min(VDDA, VDDA * t / self.ramp)
        vddd = min(VDDD, VDDD * t / self.ramp)
        pd = self.pd(t)
        since = self.active_since(t)
        ready = any(rise <= t < fall for rise, fall in self.ready_at)
        code = self.code(t)
        if since is None:
            vref, vout, idda = self.vref_off, 0.0, self.idle_current
        else:
            grow = 1 - math.exp(-(t - since) / self.tau)
            vref = 1.06 * grow
            vout = (code * LSB + self.offset) * grow
            idda = self.active_current
        bits = [vddd if (code >> bit) & 1 else 0.0 for bit in range(8)]
        return [t, vddd if pd else 0.0, vddd if ready else 0.0, vdda, vdda if pd else 0.0,
                vref, idda, vout] + bits + [self.digital_current]

    def write(self, path):
        steps = int(round(self.end / self.step))
        rows = [self.row(self.step * index) for index in range(steps + 1)]
        header = [self.flag if name == "ready" else name for name in HEADER]
        header += [f"code{bit}" for bit in range(8)] + ["iddd"]
        write_table(path, header, rows)

