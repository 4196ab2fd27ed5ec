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
