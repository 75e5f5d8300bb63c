"""Sampling margin in the eye, and the highest strobe code that training can choose."""

import numpy as np

from measure import MeasureError, mean_phase, phase_offset, read_pass_map

# A closed run counts when it is at most this many codes shorter than the longest (R10)
RUN_TOLERANCE = 2

# Byte skews tried over one UI when looking for the highest choice
SKEW_POINTS = 500


# Sampling margin

def sampling_margin(instants, centre, width, ui, slip=0):
    """Smallest distance from any decision instant to the nearer edge of the eye (s).

    instants are decision instants (s), centre the eye centre's phase (s, modulo ui) and width
    the eye's width (s). slip whole UIs are added to each instant's offset from the centre, for a
    sampler known to have left the bit it was trained on. The margin is negative for an instant
    outside the eye.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise MeasureError("no decision instant to measure a margin from")
    if not np.all(np.isfinite(instants)) or not np.isfinite(centre):
        raise MeasureError("a decision instant or the eye centre is not a number")
    if not 0 < width <= ui:
        raise MeasureError(f"eye width {width:.4g} s is outside 0 to one UI")
    if slip != int(slip):
        raise MeasureError(f"a slip of {slip} UI is not a whole number of bits")

    # each instant from the samplers' mean phase, so that a spread across the UI boundary stays whole
    phase = mean_phase(instants, ui)
    spread = np.array([phase_offset(instant, phase, ui) for instant in instants])
    offsets = (phase_offset(phase, centre, ui) + slip + spread) * ui
    return float(width / 2 - np.max(np.abs(offsets)))


# Pass maps of the strobe sweep

def read_byte_pass_map(path):
    """The byte's pass map against delay code, and the chosen centre, run start and length."""
    _, passes, settings = read_pass_map(path)
    return passes[:, -1].astype(bool), settings


def closed_runs(passes):
    """Passing runs as (first code, length), leaving out runs that touch either end."""
    passes = np.asarray(passes, dtype=bool)
    runs = []
    code = 0
    while code < passes.size:
        if not passes[code]:
            code += 1
            continue
        first = code
        while code < passes.size and passes[code]:
            code += 1
        if first > 0 and code < passes.size:
            runs.append((first, code - first))
    return runs


def training_choice(passes):
    """The code that training walks to, or None when the map has no closed run.

    Among the closed runs at most RUN_TOLERANCE codes shorter than the longest, the lowest is
    taken, and its centre is the lower middle code for an even length.
    """
    runs = closed_runs(passes)
    if not runs:
        return None
    longest = max(length for _, length in runs)
    first, length = next(run for run in runs if run[1] >= longest - RUN_TOLERANCE)
    return first + (length - 1) // 2


def eye_in_delay(passes, delays, first, length):
    """Start and width (s) of the eye that the run from first spans, on the strobe's delay.

    Each end lies halfway between the run's outer code and the failing code beside it.
    """
    last = first + length - 1
    if first < 1 or last >= len(passes) - 1 or not np.all(passes[first:last + 1]):
        raise MeasureError(f"codes {first} to {last} are not a closed passing run")
    if passes[first - 1] or passes[last + 1]:
        raise MeasureError(f"the run from code {first} does not end at code {last}")
    start = (delays[first - 1] + delays[first]) / 2
    stop = (delays[last] + delays[last + 1]) / 2
    return start, stop - start


def checked_delays(delays, codes):
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (codes,):
        raise MeasureError(f"{delays.size} strobe delays for {codes} codes")
    if not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0):
        raise MeasureError("the strobe delays must rise with the code")
    return delays


def highest_choice(passes, delays, first, length, ui, points=SKEW_POINTS):
    """Highest code that training chooses over every byte skew, and a skew that gives it.

    passes is the byte's pass map at one skew and delays the strobe's delay at each code (s).
    The eye of the run from first is moved over one UI in points steps. At each skew a code
    passes when its delay falls inside a copy of that eye (one a UI), and the training rule
    picks from the map that this makes. Of the skews that give the highest code, the one that
    puts the eye's centre nearest that code's delay is returned, in UI in [-0.5, 0.5) and
    positive when the eye moves later.
    """
    passes = np.asarray(passes, dtype=bool)
    delays = checked_delays(delays, passes.size)
    start, width = eye_in_delay(passes, delays, first, length)
    if not 0 < width < ui:
        raise MeasureError(f"the eye spans {width / ui:.3f} UI of delay, not less than one UI")

    choices = []
    for step in range(points):
        skew = step / points * ui
        code = training_choice(np.mod(delays - start - skew, ui) < width)
        if code is not None:
            choices.append((code, skew))
    if not choices:
        raise MeasureError("no byte skew gives a closed run")
    highest = max(code for code, _ in choices)
    skews = [skew for code, skew in choices if code == highest]
    skew = min(skews, key=lambda s: abs(phase_offset(delays[highest] - start - s - width / 2, 0.0, ui)))
    return highest, phase_offset(skew, 0.0, ui)


def highest_trained(trainings):
    """The highest code among trainings at several skews, and the skew that centres it best.

    trainings holds (skew, code, even offset, odd offset), the offsets being the model's
    samplers from the eye centre (UI). Of the skews that give the highest code, the one whose
    worse sampler sits nearest the centre is taken, the first on a tie.
    """
    if not trainings:
        raise MeasureError("no training to choose from")
    for skew, code, even, odd in trainings:
        if not all(np.isfinite(value) for value in (skew, even, odd)) or not 0 <= code <= 127:
            raise MeasureError(f"training at skew {skew} gave code {code} and offsets {even}, {odd}")
    highest = max(code for _, code, _, _ in trainings)
    best = min((training for training in trainings if training[1] == highest),
               key=lambda training: max(abs(training[2]), abs(training[3])))
    return highest, best[0]


def bit_slip(expected, measured):
    """Whole UIs between an expected sampling offset and a measured one folded into one UI.

    expected may lie anywhere (UI, from the eye centre of the bit trained on), measured lies in
    [-0.5, 0.5). The slip is the whole number that brings measured nearest to expected.
    """
    if not (np.isfinite(expected) and np.isfinite(measured)) or not -0.5 <= measured < 0.5:
        raise MeasureError(f"offsets {expected} and {measured} UI cannot be compared")
    return int(np.round(expected - measured))
