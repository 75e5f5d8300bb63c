"""Loop gain by double injection, its margins, supply rejection and step figures of the loop bench."""

import math

import numpy as np

from .receiver import parse_values
from .waves import MeasureError, checked_trace


def _complex(values, what):
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{what} needs at least two points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinity")
    return array


def _frequency(freq, size):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size != size:
        raise MeasureError(f"{freq.size} frequencies for {size} points")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise MeasureError("frequencies must be finite and positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must increase")
    return freq


def ratio(numerator, denominator, what):
    """-numerator/denominator point by point, the form of both Middlebrook ratios."""
    numerator = _complex(numerator, what)
    denominator = _complex(denominator, what)
    if numerator.shape != denominator.shape:
        raise MeasureError(f"{what}: {numerator.size} against {denominator.size} points")
    if np.any(denominator == 0):
        raise MeasureError(f"{what}: zero denominator")
    return -numerator / denominator


def injection_ratios(v_x, v_y, i_series):
    """Tv and Ti from the two injection runs at a break between x (forward) and y (return).

    v_x and v_y are the voltages on the two ends of the series source while it injects 1 V.
    i_series is the current through the series source from x to y while the shunt source pushes
    1 A into x, so i_y = -i_series comes from y and i_x = 1 - i_series flows on into x.
    """
    i_series = _complex(i_series, "series current")
    return ratio(v_y, v_x, "voltage ratio"), ratio(-i_series, 1.0 - i_series, "current ratio")


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain T from the voltage ratio Tv = -v_y/v_x and the current ratio Ti = -i_y/i_x.

    Side x leads into the forward path, side y returns from it. v_x and v_y are taken on the two
    ends of the series voltage source, i_x and i_y on the two sides of the shunt current
    source, both counted in the direction from y to x. Middlebrook's combination holds
    whatever the impedances on the two sides are.
    """
    tv = _complex(voltage_ratio, "voltage ratio")
    ti = _complex(current_ratio, "current ratio")
    if tv.shape != ti.shape:
        raise MeasureError(f"voltage ratio has {tv.size} points, current ratio {ti.size}")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def phase_deg(freq, gain):
    """Unwrapped phase (degrees) of a negative-feedback loop gain, near 0 at the lowest frequency."""
    gain = _complex(gain, "loop gain")
    _frequency(freq, gain.size)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} deg, not a negative-feedback loop")
    return phase


def _log_interpolate(freq, values, k, target_of):
    """Point between k and k+1 where target_of(values) crosses zero, linear in log frequency."""
    a, b = target_of(values[k]), target_of(values[k + 1])
    share = a / (a - b)
    return math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k]))), share


def crossover(freq, gain):
    """Frequency (Hz) where |T| falls through 1, and the phase margin (degrees) there.

    |T| must start above 1 and cross 1 exactly once inside the sweep.
    """
    gain = _complex(gain, "loop gain")
    freq = _frequency(freq, gain.size)
    phase = phase_deg(freq, gain)
    level = np.log(np.abs(gain))
    if np.any(~np.isfinite(level)):
        raise MeasureError("loop gain is zero at some frequency")
    above = level > 0
    if not above[0]:
        raise MeasureError(f"no crossover: |T| is {math.exp(level[0]):.3g} at {freq[0]:.3g} Hz")
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise MeasureError(f"no crossover: |T| stays above 1 up to {freq[-1]:.3g} Hz")
    if changes.size > 1:
        raise MeasureError(f"|T| crosses 1 {changes.size} times")
    k = int(changes[0])
    frequency, share = _log_interpolate(freq, level, k, lambda value: value)
    margin = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
    return frequency, margin


def gain_margin(freq, gain):
    """Frequency (Hz) where the phase first falls through -180 degrees, and 1/|T| there (dB)."""
    gain = _complex(gain, "loop gain")
    freq = _frequency(freq, gain.size)
    phase = phase_deg(freq, gain)
    below = phase <= -180.0
    if not np.any(below):
        raise MeasureError(f"phase stays above -180 deg up to {freq[-1]:.3g} Hz, no gain margin")
    k = int(np.argmax(below)) - 1
    if k < 0:
        raise MeasureError("phase starts at -180 deg")
    frequency, share = _log_interpolate(freq, phase, k, lambda value: value + 180.0)
    magnitude = np.log(np.abs(gain))
    level = magnitude[k] + share * (magnitude[k + 1] - magnitude[k])
    return frequency, -20.0 * level / math.log(10.0)


def at_frequency(freq, values, frequency):
    """Complex value at one frequency, interpolated in log frequency on magnitude and phase."""
    values = _complex(values, "response")
    freq = _frequency(freq, values.size)
    if not (freq[0] <= frequency <= freq[-1]):
        raise MeasureError(f"{frequency:.3g} Hz lies outside the sweep ({freq[0]:.3g} to {freq[-1]:.3g} Hz)")
    if np.any(values == 0):
        raise MeasureError("response is zero at some frequency")
    x = np.log(freq)
    magnitude = np.interp(math.log(frequency), x, np.log(np.abs(values)))
    phase = np.interp(math.log(frequency), x, np.unwrap(np.angle(values)))
    return complex(math.exp(magnitude) * np.exp(1j * phase))


def rejection_db(freq, output, supply, frequency):
    """Supply rejection (dB) at one frequency: -20 log10 |output/supply|, positive when rejected."""
    transfer = -ratio(output, supply, "supply transfer")
    return -20.0 * math.log10(abs(at_frequency(freq, transfer, frequency)))


def _trace(t, v, start, stop):
    t, v = checked_trace(t, v)
    if not (start < stop and t[0] <= start and stop <= t[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the trace")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    return t[inside], v[inside]


def signed_peak(t, v, reference, start, stop):
    """Deviation of v from reference with the largest magnitude between start and stop, with its sign."""
    _, v = _trace(t, v, start, stop)
    deviation = v - reference
    return float(deviation[np.argmax(np.abs(deviation))])


def worst_deviation(t, v, reference, windows):
    """Largest |v - reference| over several windows (s), and the index of the window that holds it."""
    if not windows:
        raise MeasureError("no window to search")
    peaks = [abs(signed_peak(t, v, reference, start, stop)) for start, stop in windows]
    worst = int(np.argmax(peaks))
    return peaks[worst], worst


def settling_time(t, v, start, band, span, final_span):
    """Time (s) from start until v, averaged over span, stays within band of its final value.

    The final value is the mean over the last final_span of the trace. The averaged trace must
    leave the band after start, since a step that moves nothing is no step.
    """
    t, v = _trace(t, v, start - span, np.asarray(t, dtype=float)[-1])
    if not (band > 0 and span > 0 and final_span > span):
        raise MeasureError("band, span and final span must be positive, the final span the longest")
    if t[-1] - start < 2 * final_span:
        raise MeasureError("the trace after the step is shorter than twice the final span")
    area = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) * np.diff(t) / 2)))
    after = t >= start
    times = t[after]
    averaged = (area[after] - np.interp(times - span, t, area)) / span
    tail = times >= t[-1] - final_span
    final = float(np.mean(averaged[tail]))
    outside = np.abs(averaged - final) > band
    if not np.any(outside):
        raise MeasureError(f"the averaged trace never leaves {1e3 * band:.3g} mV of its final value")
    last = int(np.flatnonzero(outside)[-1])
    if times[last] >= t[-1] - final_span:
        raise MeasureError("still outside the band in the final span")
    return float(times[last + 1] - start), final


def end_slope(t, v, span):
    """Slope (V/s) of a straight-line fit to v over the last span (s) of the trace."""
    t = np.asarray(t, dtype=float)
    times, values = _trace(t, v, t[-1] - span, t[-1])
    return float(np.polyfit(times - times[0], values, 1)[0])


def margins(freq, v_x, v_y, i_series):
    """DC loop gain (dB), crossover (Hz), phase margin (deg) and gain margin (dB) of one state."""
    gain = loop_gain(*injection_ratios(v_x, v_y, i_series))
    crossing, phase = crossover(freq, gain)
    _, gain_db = gain_margin(freq, gain)
    return 20 * math.log10(abs(gain[0])), crossing, phase, gain_db


def calibration_codes(log_text, receivers=8):
    """Signed codes of the two calibration groups from the trip search printed in the log.

    The search prints trip_above and trip_below, the first code above the trip and the last one
    below it. The first half of the receivers takes the code past trip_above and must read low
    (d below 0), the second half the code short of trip_below and must read high.
    """
    try:
        codes = parse_values(log_text, ["trip_above", "trip_below"])
        values = parse_values(log_text, [f"d{bit}" for bit in range(1, receivers + 1)])
    except ValueError as error:
        raise MeasureError(str(error)) from None
    above, below = codes["trip_above"], codes["trip_below"]
    if above != int(above) or below != int(below):
        raise MeasureError(f"trip codes {below} and {above} are not whole codes")
    above, below = int(above), int(below)
    if above != below + 1 or not -30 <= below < above <= 30:
        raise MeasureError(f"trip search ended between codes {below} and {above}, "
                           "with no code beyond them inside the DAC's -31 to 31")
    outputs = [values[f"d{bit}"] for bit in range(1, receivers + 1)]
    half = receivers // 2
    if not (all(v < 0 for v in outputs[:half]) and all(v > 0 for v in outputs[half:])):
        raise MeasureError(f"in calibration at codes {above + 1} and {below - 1} the receivers do not sit on "
                           f"opposite sides of their trip (outputs {', '.join(f'{v:+.3f}' for v in outputs)} V)")
    return above + 1, below - 1
