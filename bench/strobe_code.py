"""Delay code that puts both samplers' instants on the data eye centre."""

from typing import NamedTuple

import numpy as np

CODES = 128


class CodeChoice(NamedTuple):
    code: int
    offset: float        # UI, worse of the two samplers, signed
    even_offset: float   # UI
    odd_offset: float    # UI


def _wrap_ui(value):
    return (value + 0.5) % 1.0 - 0.5


def centre_code(codes, even_phase, odd_phase, centre, ui, aperture=0.0, tolerance=0.02):
    """The lowest delay code whose sampling instants sit within tolerance of the best.

    even_phase and odd_phase are the clke and clko rising-edge phases (s) modulo the strobe
    period (2 ui) measured at each of `codes`, which must rise. centre is the data eye
    centre phase (s, modulo ui) and aperture the sampler's decision instant after its clock
    edge (s). Phases between measured codes are interpolated after unwrapping, so adjacent
    measured codes must lie less than one UI apart in delay. We take the lowest code of
    nearly equal merit because the delay there drifts least with supply and temperature.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise ValueError("codes must rise and hold at least two values")
    if codes[0] > 0 or codes[-1] < CODES - 1:
        raise ValueError("the measured codes must span 0 to 127")
    period = 2 * ui
    offsets = []
    for phases in (even_phase, odd_phase):
        phases = np.asarray(phases, dtype=float)
        if phases.shape != codes.shape or not np.all(np.isfinite(phases)):
            raise ValueError("one finite phase is needed at every measured code")
        unwrapped = np.unwrap(phases, period=period)
        if np.any(np.diff(unwrapped) < 0):
            raise ValueError("the strobe delay falls with code")
        at_code = np.interp(np.arange(CODES), codes, unwrapped)
        offsets.append(_wrap_ui((at_code + aperture - centre) / ui))
    even, odd = offsets
    cost = np.maximum(np.abs(even), np.abs(odd))

    best = cost.min()
    for code in range(CODES):
        lower = cost[code - 1] if code > 0 else np.inf
        upper = cost[code + 1] if code < CODES - 1 else np.inf
        if cost[code] <= lower and cost[code] <= upper and cost[code] <= best + tolerance:
            worse = even[code] if abs(even[code]) >= abs(odd[code]) else odd[code]
            return CodeChoice(code, float(worse), float(even[code]), float(odd[code]))
    raise ValueError("no delay code centres the strobe")
