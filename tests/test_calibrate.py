import numpy as np
import pytest

from meas import calibrate
from meas.wrdata import MeasureError
from model import chain

PERIOD = calibrate.CLOCK_PERIOD


def controls_of(code):
    b2, b1, b0 = (code >> 2) & 1, (code >> 1) & 1, code & 1
    return b2 ^ b1, b1 ^ b0, b0


def test_codes_round_trip_through_crossbars():
    for code in range(8):
        assert calibrate.codes_from_controls(*controls_of(code)) == code
    assert calibrate.codes_from_controls(1, 0, 0) == 4
    assert calibrate.codes_from_controls(0, 1, 1) == 1


def step(time, at, low, high):
    return np.where(time >= at, high, low)


def test_cycles_from_busy_to_done():
    time = np.linspace(0, 40e-6, 40001)
    busy = step(time, 1e-6, 0.0, 1.2)
    done = step(time, 1e-6 + 87 * PERIOD, 0.0, 1.2)
    count, end = calibrate.cycles(time, busy, done, 1.2)
    assert count == 87
    assert end == pytest.approx(1e-6 + 87 * PERIOD, abs=2e-9)


def test_cycles_refuse_done_before_busy():
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(MeasureError):
        calibrate.cycles(time, step(time, 20e-6, 0, 1.2), step(time, 5e-6, 0, 1.2), 1.2)


def test_cycles_refuse_missing_done():
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(MeasureError):
        calibrate.cycles(time, step(time, 5e-6, 0, 1.2), np.zeros_like(time), 1.2)


def search_record(slope):
    # a stage whose output follows its code with a 30 ns settling tail
    time = np.linspace(0, 4e-6, 40001)
    changes = [(0.0, 4), (3 * PERIOD, 6), (6 * PERIOD, 5), (9 * PERIOD, 5)]
    codes = np.zeros_like(time)
    for at, code in changes:
        codes[time >= at] = code
    output = 0.010 + slope * codes
    settle = np.exp(-np.maximum(time - 3 * PERIOD, 0) / 30e-9) * (time >= 3 * PERIOD)
    output = output - 0.002 * settle
    edges = np.arange(PERIOD / 2, 4e-6, PERIOD)
    return time, output, codes, edges


@pytest.mark.parametrize("slope", [3e-3, -3e-3, 1.5e-3])
def test_trim_step_known_slope(slope):
    time, output, codes, edges = search_record(slope)
    assert calibrate.trim_step(time, output, codes, edges, (0, 4e-6)) == pytest.approx(slope, rel=1e-3)


def test_trim_step_ignores_edges_after_the_window():
    # a jump after the window, like the input switching at CAL_DONE, must not bend the slope
    time, output, codes, edges = search_record(3e-3)
    output = output + np.where(time > 3.2e-6, 0.2, 0.0)
    assert calibrate.trim_step(time, output, codes, edges, (0, 3.2e-6)) == pytest.approx(3e-3, rel=1e-3)


def test_trim_step_needs_two_codes():
    time, output, codes, edges = search_record(3e-3)
    with pytest.raises(MeasureError):
        calibrate.trim_step(time, output, np.full_like(codes, 4), edges, (0, 4e-6))


def residual_record(offset):
    # the comparator decides high at the first edge where V(IN) - V(REF) passes the offset
    time = np.linspace(0, 30e-6, 30001)
    ramp_start, ramp_end = 5e-6, 25e-6
    vin = 0.7 + np.clip((time - ramp_start) / (ramp_end - ramp_start), 0, 1) * 250e-6 - 100e-6
    vref = np.full_like(time, 0.7)
    edges = np.arange(PERIOD / 2, 30e-6, PERIOD)
    decided = edges[np.interp(edges, time, vin - vref) > offset]
    d1 = np.where(time > decided[0] + 10e-9, 1.2, 0.0)
    return time, d1, vin, vref, edges, ramp_start, ramp_end


@pytest.mark.parametrize("offset", [20e-6, -40e-6])
def test_residual_known_offset(offset):
    time, d1, vin, vref, edges, start, end = residual_record(offset)
    value = calibrate.residual(time, d1, vin, vref, edges, 1.2, start, end)
    # the edge-sampled value lies within one clock step of ramp above the offset
    assert offset < value <= offset + 250e-6 / (end - start) * PERIOD + 1e-9


def test_residual_refuses_comparator_high_at_start():
    time, d1, vin, vref, edges, start, end = residual_record(20e-6)
    with pytest.raises(MeasureError):
        calibrate.residual(time, np.full_like(d1, 1.2), vin, vref, edges, 1.2, start, end)


def test_residual_refuses_no_flip():
    time, d1, vin, vref, edges, start, end = residual_record(20e-6)
    with pytest.raises(MeasureError):
        calibrate.residual(time, np.zeros_like(d1), vin, vref, edges, 1.2, start, end)


def two_way_record(offset, memory):
    # up then down through the offset; the comparator holds its last decision by memory volts
    time = np.linspace(0, 30e-6, 60001)
    start, peak, end = 2e-6, 12e-6, 22e-6
    ramp = np.clip(1 - np.abs(time - peak) / (peak - start), 0, 1)
    vin = 0.7 - 100e-6 + 200e-6 * ramp
    vref = np.full_like(time, 0.7)
    edges = np.arange(PERIOD / 2, 30e-6, PERIOD)
    difference = np.interp(edges, time, vin - vref)
    state, states = 0, []
    for value in difference:
        if state == 0 and value > offset + memory:
            state = 1
        elif state == 1 and value < offset - memory:
            state = 0
        states.append(state)
    d1 = np.zeros_like(time)
    for edge, level in zip(edges, states):
        d1[time > edge + 10e-9] = 1.2 * level
    return time, d1, vin, vref, edges, start, peak, end


@pytest.mark.parametrize("offset,memory", [(30e-6, 0.0), (-25e-6, 8e-6), (10e-6, -3e-6)])
def test_residual_both_ramps_cancel_memory(offset, memory):
    time, d1, vin, vref, edges, start, peak, end = two_way_record(offset, memory)
    rising = calibrate.residual(time, d1, vin, vref, edges, 1.2, start, peak, rising=True)
    falling = calibrate.residual(time, d1, vin, vref, edges, 1.2, peak, end, rising=False)
    step = 200e-6 / (peak - start) * PERIOD
    # each read lies within one ramp step beyond its own threshold, on its own side
    assert offset + memory < rising <= offset + memory + step + 1e-9
    assert offset - memory - step - 1e-9 <= falling < offset - memory
    assert 0.5 * (rising + falling) == pytest.approx(offset, abs=step / 2 + 1e-9)


def test_residual_falling_refuses_comparator_low_at_start():
    time, d1, vin, vref, edges, start, peak, end = two_way_record(30e-6, 0.0)
    with pytest.raises(MeasureError):
        calibrate.residual(time, np.zeros_like(d1), vin, vref, edges, 1.2, peak, end, rising=False)


def test_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        calibrate.main()


def test_ramp_gains_known_stages():
    # three stages of gain 3, -2 and 1.5 behind a ramped input, each with its own offset
    time = np.linspace(0, 10e-6, 10001)
    vin = 1e-4 * np.sin(2 * np.pi * time / 10e-6)
    first = 3.0 * vin + 2e-3
    second = -2.0 * first + 1e-3
    third = 1.5 * second - 4e-3
    edges = np.arange(PERIOD / 2, 10e-6, PERIOD)
    gains = calibrate.ramp_gains(time, [first, second, third], vin, edges, (0, 10e-6))
    assert gains == pytest.approx([3.0, -2.0, 1.5], rel=1e-6)


def test_ramp_gains_refuse_a_still_input():
    time = np.linspace(0, 10e-6, 1001)
    edges = np.arange(PERIOD / 2, 10e-6, PERIOD)
    with pytest.raises(MeasureError):
        calibrate.ramp_gains(time, [np.ones_like(time)], np.zeros_like(time), edges, (0, 10e-6))
    with pytest.raises(MeasureError):
        calibrate.ramp_gains(time, [time], time, edges, (0, 0.5e-6))


@pytest.mark.parametrize("offset", [1.5e-3, -0.7e-3])
def test_stage_offset_known_answer(offset):
    # a stage of gain 2 whose output follows its code, with a steady input of 3 mV ahead of it
    time, _, codes, edges = search_record(1e-3)
    steps = (1e-3, 2e-3, 4e-3)
    previous = np.full_like(time, 3e-3)
    levels = np.array([chain.trim(steps, int(code)) for code in codes])
    output = 2.0 * (previous + offset) + levels
    found = calibrate.stage_offset(time, output, previous, codes, edges, (0, 4e-6), 2.0, steps)
    assert found == pytest.approx(offset, abs=1e-9)
    # the wrong sign of gain must give another answer
    assert calibrate.stage_offset(time, output, previous, codes, edges, (0, 4e-6), -2.0,
                                  steps) != pytest.approx(offset, abs=1e-4)


def test_deck_header_from_the_run_deck(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models.lib mos_tt\n.temp 27\n"
                                     ".include cells.spice\nxdut a b cell\n")
    header = calibrate.deck_header(tmp_path, str(tmp_path / "cells.spice"))
    assert open(header).read() == ".lib models.lib mos_tt\n.temp 27\n"


def test_deck_header_refuses_a_deck_without_cells(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models.lib mos_tt\n")
    with pytest.raises(MeasureError):
        calibrate.deck_header(tmp_path, str(tmp_path / "cells.spice"))
    with pytest.raises(MeasureError):
        calibrate.deck_header(tmp_path / "absent", "cells.spice")
