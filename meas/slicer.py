"""Slicer thresholds, decision time, supply current, kickback and clock enables"""
import numpy as np

from meas.wrdata import MeasureError, emit, read, run_dir

COMPARATORS = 4
PERIOD = 250e-9
SAMPLE_BEFORE = 2e-9
OVERDRIVE_LIMIT = 2e-3
TOGGLES_NEEDED = 4
RAMP_COLUMNS = ["time", "v(clk)", "v(outp)", "v(outn)", "v(vdda)", "i(vislicer)"]
DECIDE_COLUMNS = ["time", "v(clk)", "v(outp)", "v(outn)", "v(vdda)"]
HOLD_COLUMNS = DECIDE_COLUMNS + ["v(outer_en)", "v(hold)"]
QUIET_BEFORE = 10e-9
OUTER = (0, 2, 3)
CENTRE = 1


def outputs(count=COMPARATORS):
    return [f"v(d{index})" for index in range(count)]


def rising_edges(time, signal, level):
    # interpolate every upward crossing of level
    level = np.broadcast_to(level, signal.shape)
    above = signal >= level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in hits:
        start, stop = signal[index] - level[index], signal[index + 1] - level[index + 1]
        fraction = start / (start - stop)
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(edges)


def clock_edges(table):
    time = table["time"]
    edges = rising_edges(time, table["v(clk)"], 0.5 * table["v(vdda)"])
    if len(edges) < 2:
        raise MeasureError("fewer than two rising clock edges")
    return edges


def decisions(table, edges, count=COMPARATORS):
    """Input before each edge and each comparator's state half a period after it."""
    time = table["time"]
    last = time[-1] - 0.5 * PERIOD
    edges = edges[(edges - SAMPLE_BEFORE >= time[0]) & (edges <= last)]
    difference = table["v(outp)"] - table["v(outn)"]
    inputs = np.interp(edges - SAMPLE_BEFORE, time, difference)
    after = edges + 0.5 * PERIOD
    supply = np.interp(after, time, table["v(vdda)"])
    states = np.array([np.interp(after, time, table[name]) > 0.5 * supply
                       for name in outputs(count)])
    return edges, inputs, states


def switching_point(inputs, states, rising):
    """Midpoint of the inputs at the one edge pair where the state flips."""
    flips = np.nonzero(states[1:] != states[:-1])[0]
    if len(flips) != 1:
        raise MeasureError(f"{len(flips)} switching points on one ramp, expected one")
    index = flips[0]
    if states[index + 1] != rising:
        raise MeasureError("output switched against the ramp")
    return 0.5 * (inputs[index] + inputs[index + 1])


def thresholds(table, count=COMPARATORS):
    """Rising and falling switching thresholds of each comparator, in volts."""
    edges, inputs, states = decisions(table, clock_edges(table), count)
    peak = int(np.argmax(inputs))
    if peak < 2 or peak > len(inputs) - 3:
        raise MeasureError("the input ramp has no rising and falling part")
    rising, falling = [], []
    for state in states:
        rising.append(switching_point(inputs[:peak + 1], state[:peak + 1], True))
        falling.append(switching_point(inputs[peak:], state[peak:], False))
    return np.array(rising), np.array(falling)


def settle_time(time, signal, start, level, upward):
    # first time after start at which the signal has passed level
    after = time >= start
    span, values = time[after], signal[after]
    beyond = values >= level if upward else values <= level
    hits = np.nonzero(beyond)[0]
    if len(hits) == 0 or hits[0] == 0:
        raise MeasureError("output never settled after its edge")
    index = hits[0]
    start_value, stop_value = values[index - 1] - level, values[index] - level
    fraction = start_value / (start_value - stop_value)
    return span[index - 1] + fraction * (span[index] - span[index - 1])


def decide_delay(table, levels, count=COMPARATORS):
    """Latest delay from a rising clock edge to a settled output, near each threshold."""
    time = table["time"]
    edges, inputs, states = decisions(table, clock_edges(table), count)
    supply = np.interp(edges, time, table["v(vdda)"])
    before = np.array([np.interp(edges - SAMPLE_BEFORE, time, table[name]) > 0.5 * supply
                       for name in outputs(count)])
    latest = 0.0
    for index, name in enumerate(outputs(count)):
        near = np.abs(inputs - levels[index]) <= OVERDRIVE_LIMIT
        toggled = near & (states[index] != before[index])
        if toggled.sum() < TOGGLES_NEEDED:
            raise MeasureError(f"{name} toggled {toggled.sum()} times near its threshold")
        wrong = near & (states[index] != (inputs > levels[index]))
        if wrong.any():
            raise MeasureError(f"{name} decided against a small overdrive")
        for edge, supply_level, rising in zip(edges[toggled], supply[toggled],
                                              states[index][toggled]):
            level = (0.9 if rising else 0.1) * supply_level
            settled = settle_time(time, table[name], edge, level, rising)
            latest = max(latest, settled - edge)
    return latest


def mean_current(table):
    """Mean slicer current from the first clock edge to the end."""
    time, current = table["time"], table["i(vislicer)"]
    start = clock_edges(table)[0]
    keep = time >= start
    span = time[keep][-1] - time[keep][0]
    if span <= 0:
        raise MeasureError("no clocked interval")
    return np.trapezoid(current[keep], time[keep]) / span


def kick_settled(table):
    """Largest change of the input from its unclocked value, just before each edge at a steady input."""
    time = table["time"]
    edges = clock_edges(table)
    first = edges[0]
    hold = table["v(hold)"]
    steady = np.interp(first - QUIET_BEFORE, time, hold)
    changed = np.nonzero((time > first) & (np.abs(hold - steady) > 1e-6))[0]
    if len(changed) == 0:
        raise MeasureError("the hold input never leaves its steady value")
    later = edges[(edges > first) & (edges - SAMPLE_BEFORE < time[changed[0]])]
    if len(later) < 2:
        raise MeasureError("fewer than two clock edges at a steady input")
    difference = table["v(outp)"] - table["v(outn)"]
    quiet = np.interp(first - QUIET_BEFORE, time, difference)
    before = np.interp(later - SAMPLE_BEFORE, time, difference)
    return np.max(np.abs(before - quiet))


def hold_errors(table):
    """Outer decisions that moved, and centre decisions that were wrong, with the outer clock off."""
    time = table["time"]
    edges = clock_edges(table)
    supply = np.interp(edges, time, table["v(vdda)"])
    enable = np.interp(edges, time, table["v(outer_en)"]) > 0.5 * supply
    if enable.all() or not enable[0]:
        raise MeasureError("the outer enable never falls after the run starts")
    off = edges[np.argmax(~enable):]
    off = off[off <= time[-1] - 0.5 * PERIOD]
    if len(off) < 2:
        raise MeasureError("fewer than two clock edges with the outer clock off")
    level = np.interp(off, time, table["v(vdda)"])
    inputs = np.interp(off - SAMPLE_BEFORE, time, table["v(outp)"] - table["v(outn)"])
    if not ((inputs > 0).any() and (inputs < 0).any()):
        raise MeasureError("the input does not cross zero with the outer clock off")
    errors = 0
    for index in OUTER:
        name = f"v(d{index})"
        held = np.interp(off[0] - SAMPLE_BEFORE, time, table[name])
        after = np.interp(off + 0.5 * PERIOD, time, table[name])
        errors += int(np.sum((after > 0.5 * level) != (held > 0.5 * level)))
    centre = np.interp(off + 0.5 * PERIOD, time, table[f"v(d{CENTRE})"]) > 0.5 * level
    errors += int(np.sum(centre != (inputs > 0)))
    return errors


def main():
    folder = run_dir()
    print("reading the ramp run", flush=True)
    ramp = read(folder / "ramp.txt", RAMP_COLUMNS + outputs())
    rising, falling = thresholds(ramp)
    print("reading the overdrive run", flush=True)
    decide = read(folder / "decide.txt", DECIDE_COLUMNS + outputs())
    print("reading the hold run", flush=True)
    hold = read(folder / "hold.txt", HOLD_COLUMNS + outputs())
    kick = kick_settled(hold)
    errors = hold_errors(hold)

    emit("islicer_ua", mean_current(ramp) * 1e6)
    emit("kick_settled_uv", kick * 1e6)
    emit("hold_errors", errors)

    # Withhold the thresholds of a slicer that fails the overdrive run
    # Its ramp thresholds would hide the memory, so the threshold rows go unmeasured instead.
    try:
        delay = decide_delay(decide, rising)
    except MeasureError as refusal:
        print(f"thresholds withheld: {refusal}", flush=True)
        return
    for index, value in enumerate(rising):
        emit(f"thr{index}_mv", value * 1e3)
    emit("hyst_mv", np.max(np.abs(rising - falling)) * 1e3)
    emit("decide_ns", delay * 1e9)


if __name__ == "__main__":
    main()
