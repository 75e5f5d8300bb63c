#!/usr/bin/env python3
"""Link budget of one DQ bit at a corner, from the byte model's parameters and the trimmed threshold error."""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.params import ParameterError, read_parameters  # noqa: E402

UI = 500e-12
Q_1E12 = 7.034     # Gaussian tail at a bit error ratio of 1e-12, each side
OTHER_STAGES = 8   # first stages on VDDR besides the victim's


def response(params, name, elapsed):
    """Table value at the given times after the edge: zero before it, its last value after it."""
    table = params[name]
    times = np.arange(table.size) * params["dt"]
    return np.where(elapsed < 0, 0.0, np.interp(elapsed, times, table))


def victim_wave(params, bits, t):
    """Far-pad voltage of a line with quiet neighbours; bit k is launched at k*UI, the line low before."""
    v = np.full_like(t, params["pad_low"])
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            v += response(params, "line_rise" if bit else "line_fall", t - index * UI)
            level = bit
    return v


def first_crossing(t, v, level, rising):
    above = v > level
    changes = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if changes.size == 0:
        return None
    i = changes[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def slope_at(params, name, start, level):
    """Pad slope (V/s) where an isolated edge from `start` crosses `level`."""
    t = np.arange(0, params["line_rise"].size * 4) * params["dt"] / 4
    v = start + response(params, name, t)
    rising = name == "line_rise"
    crossing = first_crossing(t, v, level, rising)
    if crossing is None:
        raise ParameterError(f"an isolated {name} edge never crosses {level:.3g} V")
    step = params["dt"] / 4
    before = start + response(params, name, np.array([crossing - step]))[0]
    after = start + response(params, name, np.array([crossing + step]))[0]
    return abs(after - before) / (2 * step), crossing


def link_budget(params, threshold_error):
    """Budget terms in SI units; threshold_error is the trimmed threshold's distance from vref (V)."""
    vref = params["vref"]
    span = params["line_rise"].size * params["dt"]
    history = int(np.ceil(span / UI)) + 1
    t = np.arange(0, (history + 3) * UI, params["dt"] / 4)

    # loss: crossings of every history for an edge in the last but one bit
    delays = []
    waves = []
    for pattern in itertools.product((0, 1), repeat=history + 2):
        bits = list(pattern)
        v = victim_wave(params, bits, t)
        waves.append((bits, v))
        edge = history
        if bits[edge] != bits[edge - 1]:
            start = edge * UI
            window = (t >= start) & (t < start + span)
            crossing = first_crossing(t[window], v[window], vref, bool(bits[edge]))
            if crossing is None:
                raise ParameterError("a pattern's edge never crosses vref")
            delays.append(crossing - start)
    delays = np.array(delays)
    isi = delays.max() - delays.min()
    centre = (delays.max() + delays.min() + UI) / 2

    # eye height at the eye centre of that bit
    at_centre = history * UI + centre
    highs, lows = [], []
    for bits, v in waves:
        value = np.interp(at_centre, t, v)
        (highs if bits[history] else lows).append(value)
    high_min, low_max = min(highs), max(lows)
    swing = params["line_rise"][-1]

    # crosstalk: both neighbours with any data, as single-bit pulses
    def crosstalk_at(elapsed):
        shifts = elapsed + UI * np.arange(-int(elapsed // UI), history + 2)
        pulse = response(params, "couple_rise", shifts) + response(params, "couple_fall", shifts - UI)
        return 2 * np.sum(np.abs(pulse))

    slope_rise, _ = slope_at(params, "line_rise", params["pad_low"], vref)
    slope_fall, _ = slope_at(params, "line_fall", params["pad_low"] + swing, vref)
    crossing_mean = delays.mean()
    crosstalk_v = crosstalk_at(crossing_mean)
    crosstalk_time = crosstalk_v * (1 / slope_rise + 1 / slope_fall) / 2

    # receiver: duty-cycle error, trimmed threshold, VDDR droop
    delay_rise = np.interp(slope_rise, params["rx_slew"], params["rx_delay_rise"])
    delay_fall = np.interp(slope_fall, params["rx_slew"], params["rx_delay_fall"])
    receiver = abs(delay_rise - delay_fall)
    threshold_time = threshold_error * (1 / slope_rise + 1 / slope_fall)
    droop = OTHER_STAGES * abs(params["rx_sso"])
    droop_time = droop / slope_fall

    width = UI - isi - crosstalk_time - receiver - threshold_time - droop_time
    random_jitter = 2 * Q_1E12 * params["rj_rms"]

    height = high_min - low_max - crosstalk_at(centre)
    centre_offset = abs((high_min + low_max) / 2 - vref)
    noise = Q_1E12 * params["noise_rms"]
    height_margin = height / 2 - centre_offset - threshold_error - droop - noise

    return {
        "loss_ps": isi * 1e12,
        "crosstalk_ps": crosstalk_time * 1e12,
        "receiver_dcd_ps": receiver * 1e12,
        "threshold_ps": threshold_time * 1e12,
        "sso_ps": droop_time * 1e12,
        "eye_width_ui": width / UI,
        "rj_ps": random_jitter * 1e12,
        "width_margin_ui": (width - random_jitter) / 2 / UI,
        "swing_mv": swing * 1e3,
        "loss_mv": (swing - (high_min - low_max)) * 1e3,
        "crosstalk_mv": crosstalk_at(centre) * 1e3,
        "eye_height_mv": height * 1e3,
        "centre_offset_mv": centre_offset * 1e3,
        "threshold_mv": threshold_error * 1e3,
        "sso_mv": droop * 1e3,
        "noise_mv": noise * 1e3,
        "height_margin_mv": height_margin * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model parameter file of the corner")
    parser.add_argument("--threshold-mv", type=float, required=True,
                        help="trimmed threshold error from vref, worst receiver of the rx bench (mV)")
    args = parser.parse_args(argv)
    try:
        terms = link_budget(read_parameters(args.parameters), args.threshold_mv * 1e-3)
    except ParameterError as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    for name, value in terms.items():
        print(f"budget_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
