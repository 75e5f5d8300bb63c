"""Supply energy per bit from simulated source currents."""

from typing import NamedTuple

import numpy as np

from .waves import MeasureError, checked_trace


class EnergyPerBit(NamedTuple):
    total: float     # pJ/bit, all supplies
    supplies: dict   # pJ/bit by supply name


def _integral(t, values, t0, t1):
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    points = np.concatenate(([np.interp(t0, t, values)], values[inside], [np.interp(t1, t, values)]))
    return float(np.sum((points[1:] + points[:-1]) * np.diff(times)) / 2)


def supply_energy(t, voltage, current, t0, t1, *, current_sign):
    """Energy (J) a supply delivers over [t0, t1] s, by the trapezoid rule.

    `voltage` (V) is a waveform or a constant and `current` (A) is the source current as
    the simulator reports it. `current_sign` is the sign that current has while the
    source delivers power: -1 for an ngspice voltage source, whose current is taken
    flowing into its positive terminal.
    """
    if current_sign not in (-1, 1):
        raise ValueError("current_sign must be -1 or +1")
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(np.shape(current), float(voltage))
    t, voltage, current = checked_trace(t, voltage, current)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(
            f"interval {t0:.6g} to {t1:.6g} s is not inside the trace, {t[0]:.6g} to {t[-1]:.6g} s")
    return current_sign * _integral(t, voltage * current, t0, t1)


def energy_per_bit(t, supplies, t0, t1, bits, *, current_sign):
    """Energy per bit (pJ) over [t0, t1] s, in total and for each supply.

    `supplies` maps a name to (voltage, current) as in supply_energy, and `bits` is the
    number of bits carried in the interval.
    """
    if not supplies:
        raise MeasureError("no supplies given")
    if bits <= 0:
        raise MeasureError("the bit count must be positive")
    breakdown = {}
    for name, (voltage, current) in supplies.items():
        try:
            joules = supply_energy(t, voltage, current, t0, t1, current_sign=current_sign)
        except MeasureError as error:
            raise MeasureError(f"supply {name!r}: {error}") from None
        breakdown[name] = joules / bits * 1e12
    return EnergyPerBit(sum(breakdown.values()), breakdown)
