import numpy as np
import pytest

from meas import slicer
from meas.wrdata import MeasureError

PERIOD = 250e-9
SUPPLY = 1.2
START = 1e-6
THRESHOLDS = np.array([-0.051, 0.0013, 0.0987, 0.2012])


def clock(time):
    # 2 ns edges, high for 123 ns of every period from START
    phase = np.where(time >= START, (time - START) % PERIOD, PERIOD)
    rise = np.clip(phase / 2e-9, 0, 1)
    fall = np.clip((phase - 125e-9) / 2e-9, 0, 1)
    return SUPPLY * (rise - fall)


def build(inputs, rising, falling, delays, step=1e-9, current=None):
    """A table of ideal comparators deciding one input value per clock edge.

    inputs[n] is held from 130 ns after edge n-1 until 130 ns after edge n. Each output
    starts its 1 ns swing delays[k] after the clock's mid-swing at the edge that decides it.
    """
    count = len(inputs)
    inputs = np.asarray(inputs)
    time = np.arange(0, START + (count + 0.6) * PERIOD, step)
    changes = START + (np.arange(count) - 1) * PERIOD + 130e-9
    held = np.searchsorted(changes, time, side="right") - 1
    difference = inputs[np.clip(held, 0, count - 1)]
    table = {
        "time": time,
        "v(clk)": clock(time),
        "v(outp)": 0.99 + 0.5 * difference,
        "v(outn)": 0.99 - 0.5 * difference,
        "v(vdda)": np.full_like(time, SUPPLY),
        "i(vislicer)": np.full_like(time, 8e-6) if current is None else current(time),
    }
    for index in range(len(rising)):
        states, state = [], False
        for value in inputs:
            state = bool(value > (falling[index] if state else rising[index]))
            states.append(state)
        levels = SUPPLY * np.array([False] + states, dtype=float)
        starts = START + np.arange(count) * PERIOD + 1e-9 + delays[index]
        last = np.searchsorted(starts, time, side="right")
        swing = np.clip((time - starts[np.maximum(last - 1, 0)]) / 1e-9, 0, 1)
        previous, target = levels[np.maximum(last - 1, 0)], levels[last]
        table[f"v(d{index})"] = np.where(last > 0, previous + (target - previous) * swing, 0.0)
    return table


def ramp_inputs(step_size=0.002):
    up = np.arange(-0.3 + 0.0005, 0.3, step_size)
    return np.concatenate([np.full(4, up[0]), up, up[::-1]])


def test_rising_thresholds_match_known_levels():
    print("ramp with 2 mV steps through four known thresholds")
    falling = THRESHOLDS - np.array([0.0, 0.0, 0.004, 0.0])
    table = build(ramp_inputs(), THRESHOLDS, falling, [2e-9] * 4)
    rising, found_falling = slicer.thresholds(table)
    assert np.all(np.abs(rising - THRESHOLDS) <= 1.0e-3)
    assert np.all(np.abs(found_falling - falling) <= 1.0e-3)
    assert rising[0] < 0 < rising[2] < rising[3]


def test_hysteresis_is_the_largest_gap_in_either_order():
    print("hysteresis on one comparator, then on another")
    for widest in (1, 3):
        gap = np.zeros(4)
        gap[widest] = 0.008
        gap[0] = 0.004
        table = build(ramp_inputs(), THRESHOLDS, THRESHOLDS - gap, [2e-9] * 4)
        rising, falling = slicer.thresholds(table)
        assert np.argmax(np.abs(rising - falling)) == widest
        assert abs(np.max(np.abs(rising - falling)) - 0.008) <= 2.0e-3


def decide_inputs(levels):
    values = []
    for level in levels:
        values += [level - 1e-3] * 2 + [level + 1e-3, level - 1e-3] * 2
    return values


@pytest.mark.parametrize("slowest", [0, 3])
def test_decide_takes_latest_settling(slowest):
    print(f"comparator {slowest} is the slow one")
    delays = [2e-9] * 4
    delays[slowest] = 6e-9
    table = build(decide_inputs(THRESHOLDS), THRESHOLDS, THRESHOLDS, delays, step=0.05e-9)
    delay = slicer.decide_delay(table, THRESHOLDS)
    assert delay == pytest.approx(6.9e-9, abs=0.1e-9)


def test_decide_fails_without_toggles():
    print("threshold estimate 5 mV off, so nothing toggles near it")
    table = build(decide_inputs(THRESHOLDS), THRESHOLDS + 0.005, THRESHOLDS + 0.005,
                  [2e-9] * 4, step=0.05e-9)
    with pytest.raises(MeasureError):
        slicer.decide_delay(table, THRESHOLDS)


def test_chattering_output_fails():
    print("an output that flips twice on one ramp")
    table = build(ramp_inputs(), THRESHOLDS, THRESHOLDS, [2e-9] * 4)
    level = table["v(d1)"]
    glitch = (table["time"] > START + 200 * PERIOD) & (table["time"] < START + 201 * PERIOD)
    table["v(d1)"] = np.where(glitch, SUPPLY - level, level)
    with pytest.raises(MeasureError):
        slicer.thresholds(table)


def test_ramp_that_misses_a_threshold_fails():
    print("ramp ends below the top threshold")
    inputs = ramp_inputs()
    inputs = inputs[inputs < 0.15]
    peak = np.argmax(inputs)
    table = build(np.concatenate([inputs[:peak + 1], inputs[:peak + 1][::-1]]),
                  THRESHOLDS, THRESHOLDS, [2e-9] * 4)
    with pytest.raises(MeasureError):
        slicer.thresholds(table)


def test_mean_current_counts_only_the_clocked_part():
    print("8 uA before the clock, 12 uA after")
    inputs = [0.0] * 8

    def current(time):
        return np.where(time < START, 8e-6, 12e-6)

    table = build(inputs, THRESHOLDS, THRESHOLDS, [2e-9] * 4, current=current)
    assert slicer.mean_current(table) == pytest.approx(12e-6, rel=1e-3)


def test_missing_tables_fail(tmp_path, monkeypatch):
    print("run folder without tables")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        slicer.main()


def test_garbled_table_fails(tmp_path, monkeypatch):
    print("ramp table with a text field")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = slicer.RAMP_COLUMNS + slicer.outputs()
    rows = [" ".join(names), " ".join(["0"] * len(names)), " ".join(["x"] * len(names))]
    (tmp_path / "ramp.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        slicer.main()


def write(path, table, names):
    columns = np.column_stack([table[name] for name in names])
    header = " ".join(names)
    np.savetxt(path, columns, header=header, comments="", fmt="%.9e")


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    print("whole script on synthetic tables")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp = build(ramp_inputs(0.0005), THRESHOLDS, THRESHOLDS, [2e-9] * 4)
    write(tmp_path / "ramp.txt", ramp, slicer.RAMP_COLUMNS + slicer.outputs())
    decide = build(decide_inputs(THRESHOLDS), THRESHOLDS, THRESHOLDS, [3e-9] * 4, step=0.05e-9)
    write(tmp_path / "decide.txt", decide, slicer.DECIDE_COLUMNS + slicer.outputs())
    hold = build_hold(hold_inputs(), 9, kick=decaying(1e-3))
    write(tmp_path / "hold.txt", hold, slicer.HOLD_COLUMNS + slicer.outputs())
    slicer.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert figures["thr0_mv"] == pytest.approx(-51.0, abs=1.0)
    assert figures["thr3_mv"] == pytest.approx(201.2, abs=1.0)
    assert figures["decide_ns"] == pytest.approx(3.9, abs=0.1)
    assert figures["islicer_ua"] == pytest.approx(8.0, rel=1e-3)
    assert figures["hyst_mv"] <= 2.0
    assert figures["kick_settled_uv"] == pytest.approx(7.0, rel=0.05)
    assert figures["hold_errors"] == 0


def test_main_withholds_thresholds_after_a_wrong_decision(tmp_path, monkeypatch, capsys):
    print("whole script with a data comparator that misses its 1 mV steps")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp = build(ramp_inputs(0.0005), THRESHOLDS, THRESHOLDS, [2e-9] * 4)
    write(tmp_path / "ramp.txt", ramp, slicer.RAMP_COLUMNS + slicer.outputs())
    shifted = list(THRESHOLDS)
    shifted[2] += 1.5e-3
    decide = build(decide_inputs(THRESHOLDS), shifted, shifted, [3e-9] * 4, step=0.05e-9)
    write(tmp_path / "decide.txt", decide, slicer.DECIDE_COLUMNS + slicer.outputs())
    hold = build_hold(hold_inputs(), 9, kick=decaying(1e-3))
    write(tmp_path / "hold.txt", hold, slicer.HOLD_COLUMNS + slicer.outputs())
    slicer.main()
    output = capsys.readouterr().out
    names = [line.split(" = ")[0] for line in output.splitlines() if " = " in line]
    assert "kick_settled_uv" in names and "hold_errors" in names
    assert not any(name.startswith("thr") for name in names)
    assert "decide_ns" not in names
    assert "thresholds withheld: v(d2)" in output


def build_hold(inputs, disable_at, kick=None, stuck=None):
    """A hold run: outer outputs frozen from edge disable_at on, and a kick after every edge.

    kick(k, t) gives the kick on V(outp) - V(outn) a time t after edge k; stuck names an outer
    comparator that keeps deciding while its clock is off.
    """
    table = build(inputs, THRESHOLDS, THRESHOLDS, [2e-9] * 4)
    time = table["time"]
    held = np.asarray(inputs)[np.clip(np.searchsorted(
        START + (np.arange(len(inputs)) - 1) * PERIOD + 130e-9, time, side="right") - 1,
        0, len(inputs) - 1)]
    table["v(hold)"] = held
    off = START + disable_at * PERIOD - 100e-9
    table["v(outer_en)"] = np.where(time < off, SUPPLY, 0.0)
    for index in slicer.OUTER:
        if index == stuck:
            continue
        name = f"v(d{index})"
        frozen = np.interp(off, time, table[name])
        table[name] = np.where(time < off, table[name], frozen)
    if kick is not None:
        extra = np.zeros_like(time)
        for number in range(len(inputs)):
            edge = START + number * PERIOD
            after = time >= edge
            extra[after] = extra[after] + kick(number, time[after] - edge)
        table["v(outp)"] = table["v(outp)"] + 0.5 * extra
        table["v(outn)"] = table["v(outn)"] - 0.5 * extra
    return table


def hold_inputs():
    return [0.0] * 6 + [0.15] * 2 + [-0.1] * 5 + [0.25] * 3


def decaying(amplitude, tau=50e-9):
    return lambda number, after: amplitude * np.exp(-after / tau)


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_settled_matches_a_known_decay(sign):
    print(f"1 mV kick of sign {sign}, 50 ns decay, read 2 ns before the next edge")
    table = build_hold(hold_inputs(), 9, kick=decaying(sign * 1e-3))
    expected = 1e-3 * np.exp(-248e-9 / 50e-9) / (1 - np.exp(-250e-9 / 50e-9))
    assert slicer.kick_settled(table) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("largest", [1, 4])
def test_kick_settled_takes_the_largest_edge(largest):
    print(f"edge {largest} kicks ten times harder than the others")

    def kick(number, after):
        amplitude = 1e-3 if number == largest else 1e-4
        return amplitude * np.exp(-after / 20e-9) + (5e-6 if number == largest else 0.0)

    table = build_hold(hold_inputs(), 9, kick=kick)
    assert slicer.kick_settled(table) == pytest.approx(5e-6, rel=0.05)


def test_kick_settled_is_zero_without_a_kick():
    print("no kick at all")
    table = build_hold(hold_inputs(), 9)
    assert slicer.kick_settled(table) < 1e-9


def test_hold_counts_no_error_on_a_good_slicer():
    print("outer outputs frozen, centre deciding")
    table = build_hold(hold_inputs(), 9)
    assert slicer.hold_errors(table) == 0


@pytest.mark.parametrize("stuck", [0, 3])
def test_hold_counts_an_outer_comparator_that_keeps_deciding(stuck):
    print(f"comparator {stuck} keeps its clock")
    table = build_hold(hold_inputs(), 9, stuck=stuck)
    assert slicer.hold_errors(table) >= 1


def test_hold_counts_a_stuck_centre_comparator():
    print("centre output frozen too")
    table = build_hold(hold_inputs(), 9)
    frozen = np.interp(START + 8 * PERIOD, table["time"], table["v(d1)"])
    table["v(d1)"] = np.where(table["time"] < START + 8 * PERIOD, table["v(d1)"], frozen)
    assert slicer.hold_errors(table) >= 1


def test_hold_fails_when_the_enable_never_falls():
    print("outer enable high throughout")
    table = build_hold(hold_inputs(), 9)
    table["v(outer_en)"] = np.full_like(table["time"], SUPPLY)
    with pytest.raises(MeasureError):
        slicer.hold_errors(table)


def test_kick_fails_when_the_input_never_steadies():
    print("hold input moving from the first edge")
    table = build_hold([0.01 * number for number in range(16)], 9)
    with pytest.raises(MeasureError):
        slicer.kick_settled(table)
