from pathlib import Path

import numpy as np
import pytest

from meas import wrdata
from model import blocks
from model.blocks import BlockError

CASES = Path(__file__).parent / "cases"


def test_stage_fit_recovers_known_instances():
    # instance a: gain 2.0, offset +1.5 mV, steps 5, 10, 20 mV
    # instance b: gain 3.1, offset -2 mV, steps -4, -8.5, -17 mV
    table = wrdata.read(CASES / "stage_fit.txt")
    inputs = np.repeat(table["in"][:, None], 2, axis=1)
    outputs = np.stack([table["a"], table["b"]], axis=1)
    gain, offset, steps = blocks.fit_stage(inputs, outputs, -2e-3, 2e-3)
    assert gain == pytest.approx([2.0, 3.1], rel=1e-9)
    assert offset == pytest.approx([1.5e-3, -2e-3], abs=1e-12)
    assert steps[:, 0] == pytest.approx([5e-3, 10e-3, 20e-3], abs=1e-12)
    assert steps[:, 1] == pytest.approx([-4e-3, -8.5e-3, -17e-3], abs=1e-12)


def test_stage_fit_removes_the_input_that_earlier_codes_move():
    # PGA1 sees the LNA output, which moves with the LNA's code
    gain, offset, steps_true = 2.0, -0.7e-3, np.array([3e-3, 6e-3, 12e-3])
    inputs = np.array([-5e-3, 3e-3, -4e-3, -6e-3, -1e-3])
    codes = [4, 4, 5, 6, 0]
    outputs = np.array([gain * (value + offset) + blocks.trim(steps_true, code)
                        for value, code in zip(inputs, codes)])
    fitted = blocks.fit_stage(inputs, outputs, -5e-3, 3e-3)
    assert fitted[0] == pytest.approx(gain)
    assert fitted[1] == pytest.approx(offset, abs=1e-12)
    assert fitted[2] == pytest.approx(steps_true, abs=1e-12)


def test_stage_fit_refuses_a_missing_point_or_a_dead_input():
    with pytest.raises(BlockError):
        blocks.fit_stage(np.zeros(4), np.zeros(4), -2e-3, 2e-3)
    with pytest.raises(BlockError):
        blocks.fit_stage(np.full(5, 0.1), np.arange(5.0), -2e-3, 2e-3)


def test_stage_group_needs_every_instance():
    columns = wrdata.Columns()
    columns["v-sweep"] = np.arange(len(blocks.stage_ops()), dtype=float)
    for name in ("in_lnap", "in_lnan"):
        columns[name] = np.zeros(len(blocks.stage_ops()))
    for stage in ("lna", "pga1"):
        for pair in blocks.stage_nodes()[stage][:-1]:
            for net in pair:
                columns[net] = np.zeros(len(blocks.stage_ops()))
    with pytest.raises(BlockError, match="29 of 30"):
        blocks.fit_group(columns, ["lna", "pga1"])


def test_log_values_are_read():
    values = blocks.unique(blocks.parse_values((CASES / "preamp.log").read_text()),
                           ["preamp_gain", "preamp_noise"])
    assert values == {"preamp_gain": 2.3885409053, "preamp_noise": 7.914477251e-4}


def test_garbled_or_missing_log_value_fails():
    with pytest.raises(BlockError):
        blocks.parse_values((CASES / "preamp_garbled.log").read_text())
    values = blocks.parse_values((CASES / "preamp_missing.log").read_text())
    with pytest.raises(BlockError):
        blocks.unique(values, ["preamp_gain", "preamp_noise"])


def test_solver_stop_voids_the_log():
    with pytest.raises(BlockError):
        blocks.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n", "deck")
    blocks.check_log("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n",
                     "deck")


def loop_table(thresholds, stuck=None):
    """Ideal comparators in the bench loop: each step moves the input against its decision."""
    period, start = blocks.CLOCK_PERIOD, blocks.CLOCK_START
    time = np.arange(0, start + blocks.DECISIONS * period, 1e-9)
    columns = wrdata.Columns()
    columns["time"] = time
    for index, threshold in enumerate(thresholds, start=1):
        value, track = 0.0, np.zeros_like(time)
        for decision in range(blocks.DECISIONS):
            high = value > threshold if stuck != index else True
            value -= (1 if high else -1) * blocks.FIRST_STEP / 2 ** decision
            track[time >= start + decision * period + 175e-9] = value
        columns[f"diff{index}"] = track
    return columns


def test_comparator_loop_finds_each_threshold():
    rng = np.random.default_rng(7)
    thresholds = rng.normal(0, 4e-3, blocks.INSTANCES)
    found = blocks.comparator_thresholds(loop_table(thresholds))
    # each loop ends within its last step of the threshold, far inside a factor of 2 of it
    last = blocks.FIRST_STEP / 2 ** (blocks.DECISIONS - 1)
    assert np.max(np.abs(found - thresholds)) <= last
    assert np.max(np.abs(found - thresholds)) < 0.1 * np.std(thresholds)
    assert np.corrcoef(found, thresholds)[0, 1] > 0.99


def test_comparator_loop_refuses_a_one_sided_search():
    thresholds = np.zeros(blocks.INSTANCES)
    with pytest.raises(BlockError, match="one way"):
        blocks.comparator_thresholds(loop_table(thresholds, stuck=3))
