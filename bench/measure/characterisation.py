"""Measurements of the characterisation runs that give the byte model its parameters."""

import numpy as np

from measure import MeasureError, checked_trace, crossings, mean_phase, phase_offset
from measure.waves import finite_values

# Entries of the model parameter file and their counts; None where the bench sets the length
PARAMETERS = {
    "dt": 1, "vdd": 1, "vref": 1, "pad_low": 1,
    "line_rise": None, "line_fall": None, "couple_rise": None, "couple_fall": None,
    "tx_latency": 1, "dqs_tx_offset": 1, "dqs_tx_duty": 1,
    "rx_threshold": 64, "rx_slew": None, "rx_delay_rise": None, "rx_delay_fall": None,
    "rx_delay_rise_down": None, "rx_delay_fall_down": None, "rx_sso": 1, "offset_sigma": 1,
    "dqs_even": 128, "dqs_odd": 128, "sampler_decision": 1,
    "clk4_delay": 1, "vddr_settle": 1, "rj_rms": 1, "noise_rms": 1,
    "rx_pulse_dead": 2, "rx_pulse_area": 2,
}
SAME_LENGTH = (("line_rise", "line_fall", "couple_rise", "couple_fall"),
               ("rx_slew", "rx_delay_rise", "rx_delay_fall", "rx_delay_rise_down", "rx_delay_fall_down"))


# Responses on the model's time grid

def level_at(t, v, when, span):
    """Mean of v over the span (s) that ends at `when`, the level a response starts from."""
    t, v = checked_trace(t, v)
    if not span > 0:
        raise MeasureError("span must be positive")
    if when - span < t[0] or when > t[-1]:
        raise MeasureError(f"no trace over {when - span:.4g} to {when:.4g} s")
    grid = np.linspace(when - span, when, 21)
    return float(np.mean(np.interp(grid, t, v)))


def sampled_response(t, v, start, dt, count, level):
    """v at start + k*dt for k = 0..count-1, less level."""
    t, v = checked_trace(t, v)
    if not dt > 0 or count < 2:
        raise MeasureError("a response needs a positive step and two samples or more")
    stop = start + (count - 1) * dt
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"response from {start:.4g} to {stop:.4g} s runs off the trace")
    return np.interp(start + dt * np.arange(count), t, v) - level


def settling_time(response, dt, tolerance, tail=4):
    """Time after which the response stays within tolerance of its final value.

    The final value is the mean of the last `tail` samples.
    """
    response = finite_values(response, "response", least=tail + 1)
    if not (dt > 0 and tolerance > 0):
        raise MeasureError("step and tolerance must be positive")
    final = float(np.mean(response[-tail:]))
    outside = np.flatnonzero(np.abs(response - final) > tolerance)
    return 0.0 if outside.size == 0 else float((outside[-1] + 1) * dt)


def slowest_settling(responses, dt, tolerance):
    """The longest settling time of several responses, and the index of that response."""
    times = [settling_time(response, dt, tolerance) for response in responses]
    if not times:
        raise MeasureError("no responses")
    slowest = int(np.argmax(times))
    return times[slowest], slowest


def droop(t, v, before, start, window, span=0.4e-9):
    """Fall of v below its level before `before`: largest and mean over [start, start + window]."""
    base = level_at(t, v, before, span)
    t, v = checked_trace(t, v)
    inside = (t >= start) & (t <= start + window)
    if start + window > t[-1] or np.count_nonzero(inside) < 2:
        raise MeasureError("the droop window runs off the trace")
    return base - float(v[inside].min()), base - float(v[inside].mean())


def slope_at(t, v, level, edge, after=None, span=10e-12):
    """Slope (V/s) of v where it first crosses level on `edge` after `after`, fitted over +-span."""
    t, v = checked_trace(t, v)
    times = crossings(t, v, level, edge)
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.4g}")
    when = times[0]
    grid = np.linspace(when - span, when + span, 9)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError("the crossing lies too close to the end of the trace")
    slope = np.polyfit(grid - when, np.interp(grid, t, v), 1)[0]
    return float(slope), float(when)


def on_slew_grid(grid, slews, delays):
    """Delays at the grid's slews, linear in log slew between the measured points and beyond them."""
    grid = finite_values(grid, "slew grid")
    slews = finite_values(slews, "slews", least=2)
    delays = finite_values(delays, "delays", least=2)
    if slews.shape != delays.shape:
        raise MeasureError("one delay is needed for every slew")
    if np.any(slews <= 0) or np.any(grid <= 0):
        raise MeasureError("slews must be positive")
    if np.any(np.diff(slews) <= 0):
        raise MeasureError("the measured slews do not ascend")
    x, where = np.log(slews), np.log(grid)
    result = np.interp(where, x, delays)
    below, above = where < x[0], where > x[-1]
    result[below] = delays[0] + (where[below] - x[0]) * (delays[1] - delays[0]) / (x[1] - x[0])
    result[above] = delays[-1] + (where[above] - x[-1]) * (delays[-1] - delays[-2]) / (x[-1] - x[-2])
    return result


def output_resistance(vdd, up_current, down_current):
    """Output resistance (ohm) pulling up and pulling down, each with its pad held at mid-rail.

    The currents are those of the mid-rail sources as ngspice gives them, positive into the
    source's positive node, so the pulling-up driver must give a positive current and the
    pulling-down one a negative current.
    """
    for name, value in (("pull-up", up_current), ("pull-down", down_current)):
        if not np.isfinite(value) or value == 0:
            raise MeasureError(f"the {name} current is {value}")
    if up_current < 0 or down_current > 0:
        raise MeasureError("the driver's mid-rail currents have the wrong signs")
    return vdd / 2 / up_current, vdd / 2 / -down_current


# Edge timing

def launch_duty(rising, falling, ui):
    """Mean phase of the rising edges less that of the falling ones (s), within half a UI either
    way, so edges that straddle the UI boundary still give the small difference."""
    if len(rising) == 0 or len(falling) == 0:
        raise MeasureError("the launch needs rising and falling edges")
    return phase_offset(mean_phase(rising, ui), mean_phase(falling, ui), ui) * ui


def delays_after(starts, ends, longest):
    """Delay from each start event to the first end event after it, which must come within longest."""
    starts = finite_values(starts, "start events")
    ends = finite_values(ends, "end events", least=0)
    following = np.searchsorted(ends, starts, side="right")
    if np.any(following >= ends.size):
        missing = starts[following >= ends.size][0]
        raise MeasureError(f"no end event after the start at {missing:.4g} s")
    delays = ends[following] - starts
    if np.any(delays > longest):
        index = int(np.argmax(delays > longest))
        raise MeasureError(f"end event {delays[index] * 1e12:.1f} ps after the start at "
                           f"{starts[index]:.4g} s, more than {longest * 1e12:.0f} ps")
    return delays


def delays_before(starts, ends, longest):
    """Delay to each end event from the last start event before it, within longest."""
    starts = finite_values(starts, "start events", least=0)
    ends = finite_values(ends, "end events")
    preceding = np.searchsorted(starts, ends, side="left") - 1
    if np.any(preceding < 0):
        raise MeasureError(f"no start event before the end at {ends[preceding < 0][0]:.4g} s")
    delays = ends - starts[preceding]
    if np.any(delays > longest):
        index = int(np.argmax(delays > longest))
        raise MeasureError(f"end event at {ends[index]:.4g} s has no start within "
                           f"{longest * 1e12:.0f} ps before it")
    return delays


def decision_instant(offsets, took_new, metastable=0.0):
    """Data-edge offset from the clock edge at which the sampler stops taking the new bit.

    offsets (s) must rise. The sampler must take the new bit at every offset below the
    boundary and the old bit at every offset above it, and the boundary must lie inside
    the sweep. Returns the midpoint of the two offsets around it. Within metastable (s) of
    the boundary a sampler near balance may decide either way, so there the boundary is the
    midpoint of the first old and the last new decision.
    """
    offsets = finite_values(offsets, "offsets", least=2)
    took_new = np.asarray(took_new, dtype=bool)
    if took_new.shape != offsets.shape:
        raise MeasureError("one decision is needed for every offset")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must rise")
    if not took_new[0] or took_new[-1]:
        raise MeasureError("the sweep does not bracket the decision instant")
    first_old = int(np.argmin(took_new))
    last_new = int(np.flatnonzero(took_new)[-1])
    if last_new > first_old and offsets[last_new] - offsets[first_old] > metastable + 1e-15:
        raise MeasureError("the sampler's decisions are not monotonic in the data-edge offset")
    return float((offsets[first_old] + offsets[last_new]) / 2)


def sampler_decisions(t, clock, data, q, vdd, cycles, decide_after):
    """Data-edge offsets from the clock edges and whether the sampler took the new bit.

    Cycle n has one clock rising edge and one data edge (data = inp - inn), rising for even
    n and falling for odd n, so the new bit is 1 in even cycles. The bit is read from q
    `decide_after` seconds after the clock edge. Returns the offsets (data edge less
    clock edge) and the decisions, one per cycle.
    """
    t, clock, data, q = checked_trace(t, clock, data, q)
    rises = crossings(t, clock, vdd / 2, "rising")
    flips = crossings(t, data, 0.0, "both")
    if rises.size < cycles or flips.size != cycles:
        raise MeasureError(f"{rises.size} clock edges and {flips.size} data edges for {cycles} cycles")
    rises = rises[:cycles]
    if rises[-1] + decide_after > t[-1]:
        raise MeasureError("the last decision falls after the end of the run")
    direction = np.sign(np.interp(flips + 1e-12, t, data) - np.interp(flips - 1e-12, t, data))
    expected = np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    if np.any(direction != expected):
        raise MeasureError("data edges do not alternate from a rising first edge")
    decided = np.interp(rises + decide_after, t, q) > vdd / 2
    return flips - rises, decided == (np.arange(cycles) % 2 == 0)


def settle_time(t, v, start, tolerance, tail, flips=(), kick=0.0, shortest=None):
    """Time after start at which v enters and stays within tolerance of its final value.

    The final value is the mean over the checked tail, over which v must itself stay within
    tolerance, or the trace is too short to show the settling. The checked tail is the last
    `tail` seconds of the trace. flips are the instants of events that kick v (receivers
    changing state). The checked tail then starts no earlier than `kick` seconds after the last
    of them and must still last `shortest` seconds (tail if None), so no flip falls inside it.
    """
    t, v = checked_trace(t, v)
    flips = np.asarray(flips, dtype=float).ravel()
    if not np.all(np.isfinite(flips)):
        raise MeasureError("flip instants hold NaN or infinity")
    shortest = tail if shortest is None else shortest
    if not (tolerance > 0 and tail > 0 and 0 < shortest <= tail and kick >= 0):
        raise MeasureError("settling needs a positive tolerance and tail, a shortest tail within the "
                           "tail, and a kick of 0 or more")
    begin = t[-1] - tail
    if begin <= start:
        raise MeasureError("settling needs a tail after the start")
    if flips.size:
        begin = max(begin, float(flips.max()) + kick)
    if t[-1] - begin < shortest:
        raise MeasureError(f"a receiver flips {(t[-1] - flips.max()) * 1e9:.1f} ns before the end of the "
                           f"run, too late to leave {shortest * 1e9:.0f} ns of settled tail")
    late = t >= begin
    if np.count_nonzero(late) < 2:
        raise MeasureError("the checked tail holds fewer than two points")
    final = float(np.mean(v[late]))
    if np.ptp(v[late]) > tolerance:
        raise MeasureError(f"still moving by {np.ptp(v[late]) * 1e3:.2f} mV at the end of the run")
    after = t >= start
    outside = np.flatnonzero(after & (np.abs(v - final) > tolerance))
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= t.size:
        raise MeasureError("never settles")
    return float(t[last + 1] - start), final


def state_flips(t, outputs, start, stop, band):
    """Instants, in time order, at which any of the differential outputs changes sign between
    start and stop. An output must pass from beyond -band/2 to beyond +band/2 (or back) to count."""
    if len(outputs) == 0:
        raise MeasureError("no outputs to watch for flips")
    if not start < stop:
        raise MeasureError("the flip window must have a positive length")
    found = [crossings(t, output, 0.0, "both", hysteresis=band) for output in outputs]
    flips = np.sort(np.concatenate(found))
    return flips[(flips > start) & (flips < stop)]


def sweep_crossing(inputs, output, others=None):
    """Input at which a DC sweep's output rises through zero once, and the others there.

    Returns {"at": input, name: value of others[name] at that input}, all linearly
    interpolated between the two sweep points around the crossing.
    """
    inputs = finite_values(inputs, "sweep inputs", least=2)
    output = finite_values(output, "sweep output", least=2)
    if inputs.shape != output.shape:
        raise MeasureError("the sweep's input and output differ in length")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the sweep input does not rise")
    above = output > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise MeasureError(f"{changes.size} crossings in the sweep from {inputs[0]:.4g} to "
                           f"{inputs[-1]:.4g}, expected one")
    k = int(changes[0])
    if above[k]:
        raise MeasureError("the output falls through zero, expected a rising output")
    fraction = -output[k] / (output[k + 1] - output[k])
    found = {"at": float(inputs[k] + fraction * (inputs[k + 1] - inputs[k]))}
    for name, values in (others or {}).items():
        values = finite_values(values, name, least=2)
        if values.shape != inputs.shape:
            raise MeasureError(f"{name} differs in length from the sweep")
        found[name] = float(values[k] + fraction * (values[k + 1] - values[k]))
    return found


def threshold_from_drop(trip, pads, drops):
    """Pad threshold of an offset code from its drop across R_os at two parked pad levels.

    The receiver trips when its gate node reaches `trip`, and the gate sits below the pad
    by the offset current times R_os (`drops`, pad less gate). The drop is taken at two pad
    levels below the threshold and extended linearly to the pad that puts the gate at trip.
    """
    pads = finite_values(pads, "parked pads", least=2)
    drops = finite_values(drops, "drops", least=2)
    if pads.size != 2 or drops.size != 2 or pads[1] == pads[0]:
        raise MeasureError("two distinct parked pads are needed")
    slope = (drops[1] - drops[0]) / (pads[1] - pads[0])
    if abs(slope) >= 0.5:
        raise MeasureError(f"the drop across R_os follows the pad too closely (slope {slope:.3g})")
    return float((trip + drops[0] - slope * pads[0]) / (1 - slope))


# Offset codes and delay codes

def offset_step(code):
    """Signed magnitude of an offset code: os5 high raises the threshold."""
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError(f"offset code {code} outside 0..63")
    magnitude = int(code) & 31
    return magnitude if int(code) & 32 else -magnitude


def dac_lsb(thresholds):
    """Mean threshold step per offset LSB from the 64-entry table, checked for sign and order."""
    thresholds = finite_values(thresholds, "threshold table", least=64)
    if thresholds.size != 64:
        raise MeasureError("the threshold table needs exactly 64 entries")
    steps = np.array([offset_step(code) for code in range(64)])
    slope = np.polyfit(steps, thresholds, 1)[0]
    if not slope > 0:
        raise MeasureError("the offset DAC moves the threshold the wrong way")
    order = np.argsort(steps, kind="stable")
    ranked = thresholds[order]
    if np.any(np.diff(ranked)[np.diff(steps[order]) > 0] <= 0):
        raise MeasureError("the threshold is not monotonic in the offset code")
    return float(slope)


def sweep_codes(step, codes=128):
    """Codes of the delay sweep, upward in steps of `step`, from 0 to codes - 1."""
    if step != int(step) or not 1 <= step < codes - 1:
        raise MeasureError(f"sweep step {step} outside 1..{codes - 2}")
    return list(range(0, codes - 1, int(step))) + [codes - 1]


def thermometer_code(on):
    """Code of a set of loads that are on, or None where they are no thermometer code."""
    on = np.asarray(on, dtype=bool)
    code = int(np.count_nonzero(on))
    return code if np.all(on[:code]) else None


def plan_sweep(inverted, codes, warmup, tail):
    """Loads on during every strobe edge of the delay sweep, and the switches between edges.

    Edge 2q is the rising edge of period q and edge 2q + 1 its falling edge. The warmup
    periods run at the first code and the last of them is measured. Each later code holds for
    two periods, of which the second is measured. A load may switch only while its node is
    low, that is after a rising edge has passed it if it hangs on an inverted node and after a
    falling edge otherwise. A move therefore switches loads after the last edge of the code
    before and after the rising edge of the code's first period, whose falling edge passes
    loads switched on 300 ps earlier, still settling, and is not measured. Loads never switch
    off, so the loads above the code stay in the state the line starts in. The tail periods
    run at the last code. Returns the loads on during each edge (edges by bits), the code of
    each measured edge (None elsewhere) and the switches as (edge after which, bit).
    """
    inverted = np.asarray(inverted, dtype=bool)
    bits = inverted.size
    codes = list(codes)
    if not codes or any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise MeasureError("sweep codes must rise")
    if codes[0] < 0 or codes[-1] > bits:
        raise MeasureError(f"sweep codes must lie within 0..{bits}")
    if warmup < 1 or tail < 1:
        raise MeasureError("the sweep needs a warmup and a tail period")

    targets = {edge: codes[0] for edge in range(2 * warmup)}
    measured = {}
    for i, code in enumerate(codes):
        first = 2 * warmup + 4 * i - 2
        targets[first] = targets[first + 1] = measured[first] = measured[first + 1] = code
    edges = first + 2 + 2 * tail
    for edge in range(first + 2, edges):
        targets[edge] = measured[edge] = codes[-1]

    state = np.zeros(bits, dtype=bool)
    sets, seen, switches = [], [], []
    for edge in range(edges):
        if edge in targets and thermometer_code(state) != targets[edge]:
            raise MeasureError(f"edge {edge} cannot reach code {targets[edge]} through low nodes alone")
        sets.append(state.copy())
        seen.append(measured.get(edge))
        following = [later for later in targets if later > edge]
        if not following:
            break
        goal = np.arange(bits) < targets[min(following)]
        movable = inverted if edge % 2 == 0 else ~inverted
        for bit in np.flatnonzero(movable & ~state & goal):
            switches.append((edge, int(bit)))
            state[bit] = True
    return np.array(sets), seen, switches


def passing_time(fractions, on, bit, line0, line_full):
    """Time an edge takes from the line input to the load of `bit`.

    The bare line's delay is shared out by the load's position (fraction 0 at the input, 1 at
    the last stage), and each load that is on at or before that position adds an equal share
    of the delay that all loads add to the line (line_full less line0).
    """
    fractions = finite_values(fractions, "load positions")
    on = np.asarray(on, dtype=bool)
    if on.shape != fractions.shape:
        raise MeasureError("one on state is needed for every load")
    if not 0 <= bit < fractions.size:
        raise MeasureError(f"no load {bit}")
    if not 0 < line0 < line_full:
        raise MeasureError("the line delay must grow with its loads")
    per_load = (line_full - line0) / fractions.size
    ahead = np.count_nonzero(on & (fractions <= fractions[bit]))
    return float(fractions[bit] * line0 + per_load * ahead)


def code_table(seen, delays, codes=128):
    """Delay for every code from (code, delay) pairs; codes no edge saw are interpolated.

    Returns the table and the codes that were interpolated. Codes 0 and codes-1 must be seen.
    """
    seen = np.asarray(seen)
    delays = finite_values(delays, "delays")
    if seen.shape != delays.shape:
        raise MeasureError("one code is needed for every delay")
    table = np.full(codes, np.nan)
    for code in range(codes):
        mine = delays[seen == code]
        if mine.size:
            table[code] = float(np.mean(mine))
    if np.isnan(table[0]) or np.isnan(table[-1]):
        raise MeasureError("the sweep must see the first and the last code")
    measured = np.flatnonzero(~np.isnan(table))
    missing = np.flatnonzero(np.isnan(table))
    table[missing] = np.interp(missing, measured, table[measured])
    return table, missing


def pulse_jump(delays, expected, limit):
    """Index of the first period after which the delay jumps by more than limit (s) beyond the
    expected change, as a lost or gained pulse does, or None."""
    delays = finite_values(delays, "delays", least=2)
    expected = finite_values(expected, "expected delays", least=2)
    if delays.shape != expected.shape:
        raise MeasureError("one expected delay is needed for every delay")
    jumps = np.flatnonzero(np.abs(np.diff(delays - expected)) > limit)
    return int(jumps[0]) if jumps.size else None


def repeat_spread(seen, delays):
    """Largest spread of the delays of any code measured more than once (0 if none repeats)."""
    seen = np.asarray(seen)
    delays = finite_values(delays, "delays")
    if seen.shape != delays.shape:
        raise MeasureError("one code is needed for every delay")
    spreads = [np.ptp(delays[seen == code]) for code in np.unique(seen)]
    return float(max(spreads))


# Parameter file

def check_params(entries):
    """Every name of the table with its count, finite numbers, equal lengths where they pair."""
    unknown = sorted(set(entries) - set(PARAMETERS))
    if unknown:
        raise MeasureError(f"unknown parameter {unknown[0]}")
    checked = {}
    for name, count in PARAMETERS.items():
        if name not in entries:
            raise MeasureError(f"parameter {name} is missing")
        values = np.atleast_1d(np.asarray(entries[name], dtype=float))
        if values.ndim != 1 or values.size == 0:
            raise MeasureError(f"parameter {name} is empty")
        if count is not None and values.size != count:
            raise MeasureError(f"parameter {name} has {values.size} values, expected {count}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"parameter {name} holds NaN or infinity")
        checked[name] = values
    for group in SAME_LENGTH:
        sizes = {checked[name].size for name in group}
        if len(sizes) != 1:
            raise MeasureError(f"{', '.join(group)} differ in length")
        if checked[group[0]].size < 2:
            raise MeasureError(f"{group[0]} needs two values or more")
    if np.any(np.diff(checked["rx_slew"]) <= 0):
        raise MeasureError("rx_slew must ascend")
    return checked


def format_params(entries, comments=()):
    """Text of the model parameter file: comment lines, then 'name count v0 v1 ...'."""
    checked = check_params(entries)
    lines = [f"# {comment}" for comment in comments]
    for name, values in checked.items():
        lines.append(" ".join([name, str(values.size)] + [f"{value:.9e}" for value in values]))
    return "\n".join(lines) + "\n"


def read_params(text):
    """Entries of a model parameter file, checked as the model checks them."""
    entries = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        name = words[0]
        if name in entries:
            raise MeasureError(f"line {number}: {name} given twice")
        try:
            count = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise MeasureError(f"line {number}: unreadable entry {name}") from None
        if len(values) != count:
            raise MeasureError(f"line {number}: {name} has {len(values)} values, says {count}")
        entries[name] = values
    return check_params(entries)
