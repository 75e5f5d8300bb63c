#!/usr/bin/env python3
"""Figures of the transmitter bench from the waveforms that bench/tx.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure.delay_line import duty_errors  # noqa: E402
from measure import MeasureError, crossings, first_bit_time, read_wrdata, transition_times  # noqa: E402

UI = 500e-12
PERIOD = 2 * UI

# One period of the DQ pad's pattern, d0 of the 10101100 frame first
PATTERN = (1, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0)

# The first frames leave the serialiser from unknown flip-flop states
SETTLED = 10e-9
LEAST_BITS = 48


def tx_figures(waves, vdd):
    """Bit errors, 20-80 % edges and the strobe's duty-cycle error after SETTLED."""
    t = waves.time
    data = waves.vector("v(dq_pad)")
    strobe = waves.vector("v(dqs_pad)")
    if t[-1] - SETTLED < (LEAST_BITS + 1) * UI:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.1f} ns, too early for {LEAST_BITS} bits")

    sent = np.tile(PATTERN, int(np.ceil((t[-1] - SETTLED) / UI / len(PATTERN))) + 2)
    _, errors = first_bit_time(t, data, vdd / 2, sent, SETTLED, UI, LEAST_BITS)

    late = t > SETTLED
    rising, falling = transition_times(t[late], data[late], 0.2 * vdd, 0.8 * vdd, UI)
    if rising.size == 0 or falling.size == 0:
        raise MeasureError("the DQ pad never switched both ways")

    strobe_rise = crossings(t, strobe, vdd / 2, "rising")
    strobe_fall = crossings(t, strobe, vdd / 2, "falling")
    duty = duty_errors(strobe_rise[strobe_rise > SETTLED], strobe_fall, PERIOD)
    if duty.size < 4:
        raise MeasureError(f"only {duty.size} strobe periods after {SETTLED * 1e9:.0f} ns")

    return {
        "bit_errors": errors,
        "edge_rise_ps": float(np.mean(rising)) * 1e12,
        "edge_fall_ps": float(np.mean(falling)) * 1e12,
        "edge_20_80_ps": float(np.mean(np.concatenate((rising, falling)))) * 1e12,
        "dqs_duty_error_ps": float(np.mean(duty)) * 1e12,
        "dqs_duty_spread_ps": float(np.ptp(duty)) * 1e12,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"not started by signoff: {error}") from None
    waves = read_wrdata(folder / "tx.txt", names=["v(dq_pad)", "v(dqs_pad)"])
    for name, value in tx_figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"tx: {error}", file=sys.stderr)
        sys.exit(1)
