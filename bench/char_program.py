"""States of the receiver threshold bench, run as the steps of one DC sweep."""

from typing import NamedTuple

import numpy as np

from measure.characterisation import offset_step
from measure import MeasureError

VREF = 0.6

# The predicted step only orders the moves and centres the sweeps.
PREDICTED_LSB = 2.2e-3
PAD_STEP = 0.1e-3
PAD_MOVE = 5e-3
VREF_MOVE = 5e-3
MARGIN = 5e-3

# A logic input of the receiver moves across the supply in these shares of a step of the DC
# sweep, finely where its inverters switch. In coarser steps Newton fails on the offset
# DAC's switches, most at the cold corners, and falls back to gmin stepping.
LOGIC_SHARES = tuple(np.round(np.concatenate(([0.2, 0.32], np.arange(0.38, 0.6401, 0.02),
                                              [0.7, 0.8, 0.9, 1.0])), 3))


class State(NamedTuple):
    code: int = 32          # offset code of the measured receiver
    pad: float = VREF       # its pad source
    vref: float = VREF


def estimate(state):
    """Threshold that the program expects of a state, used only to keep moves on one side."""
    return state.vref + PREDICTED_LSB * offset_step(state.code)


def predicted(code):
    return estimate(State(code=code))


class ReceiverProgram:
    """A path through bench states that never moves the measured receiver's output.

    Only a sweep takes the pad across the threshold, in steps of PAD_STEP, because a Newton
    step that flips the receiver's output fails and falls back to gmin stepping, which
    costs as much as a whole sweep. Every other move keeps the pad on one side of the
    expected threshold, ordering its bit flips and pad and vref steps so that the margin
    never drops below MARGIN or below what the move starts or ends with.
    """

    def __init__(self, start):
        self.rows = [start]
        self.side = 1 if start.pad > estimate(start) else -1
        self.segments = {}
        self.code_steps = {}

    def margin(self, state):
        return self.side * (state.pad - estimate(state))

    def move(self, **changes):
        """Reach the state with `changes`, one bit, pad step or vref step at a time; returns its step."""
        current = self.rows[-1]
        target = current._replace(**changes)
        if self.margin(target) <= 0:
            raise MeasureError(f"{target} lies on the other side of the threshold")
        floor = min(MARGIN, self.margin(current), self.margin(target))
        bits = [bit for bit in range(6) if (current.code ^ target.code) >> bit & 1]
        vref_steps = int(np.ceil(abs(target.vref - current.vref) / VREF_MOVE - 1e-9))
        vref_step = (target.vref - current.vref) / max(vref_steps, 1)

        while bits or vref_steps or current.pad != target.pad:
            candidates = []
            if current.pad != target.pad:
                # far from the threshold the pad may take longer steps
                reach = max(PAD_MOVE, (self.margin(current) - floor) / 2)
                distance = target.pad - current.pad
                pad = target.pad if abs(distance) <= reach else current.pad + np.sign(distance) * reach
                candidates.append(("pad", current._replace(pad=float(pad))))
            if vref_steps:
                last = vref_steps == 1
                candidates.append(("vref", current._replace(vref=target.vref if last else current.vref + vref_step)))
            candidates += [(bit, current._replace(code=current.code ^ (1 << bit))) for bit in bits]
            kind, best = max(candidates, key=lambda item: self.margin(item[1]))
            if self.margin(best) < floor - 1e-12:
                raise MeasureError(f"no move from {current} to {target} keeps the receiver output still")
            if kind == "vref":
                vref_steps -= 1
            elif kind != "pad":
                bits.remove(kind)
            self.rows.append(best)
            current = best
        return len(self.rows) - 1

    def sweep(self, name, centre, span, **changes):
        """Pad sweep across the threshold, upward from below or downward from above."""
        start = centre + self.side * span
        first = self.move(pad=start, **changes)
        state = self.rows[-1]
        for pad in start - self.side * PAD_STEP * np.arange(1, int(round(2 * span / PAD_STEP)) + 1):
            self.rows.append(state._replace(pad=float(pad)))
        self.segments[name] = (first, len(self.rows) - 1)
        self.side = -self.side

    def build_codes(self, codes, checks, mid_span, check_span, parked, references, reference_span):
        """Mid code swept, every code parked at two pads, rail codes swept as a check, vref moved."""
        self.sweep("mid", VREF, mid_span)
        for index, code in enumerate(codes):
            # alternate the order of the two pads so that each code starts where the last ended
            order = parked if index % 2 == 0 else parked[::-1]
            steps = {offset: self.move(code=code, pad=predicted(code) + self.side * offset)
                     for offset in order}
            self.code_steps[code] = [steps[offset] for offset in parked]
        for code in checks:
            self.sweep(f"check{code}", predicted(code), check_span, code=code)
        for name, reference in references:
            self.sweep(name, reference, reference_span, code=32, vref=reference)

    def expanded(self, vdd, shares=LOGIC_SHARES):
        """Source values at every sweep step, and the sweep step of every program row.

        Columns are os5..os0, pad and vref. Where a row changes an offset bit, that change is
        spread over steps at the given shares of the swing.
        """
        table = [[vdd * (row.code >> bit & 1) for bit in range(5, -1, -1)] + [row.pad, row.vref]
                 for row in self.rows]
        table = np.array(table)
        rows, index = [table[0]], [0]
        for before, after in zip(table[:-1], table[1:]):
            for share in (shares if np.any(before[:6] != after[:6]) else (1.0,)):
                rows.append(before + (after - before) * share)
            index.append(len(rows) - 1)
        return np.array(rows), np.array(index)

    def segment(self, name, index, *vectors):
        """The vectors over one sweep, ordered by rising pad; index maps rows to sweep steps."""
        first, last = (index[row] for row in self.segments[name])
        parts = [np.asarray(vector)[first:last + 1] for vector in vectors]
        if self.rows[self.segments[name][1]].pad < self.rows[self.segments[name][0]].pad:
            parts = [part[::-1] for part in parts]
        return parts
