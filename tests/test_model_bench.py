import numpy as np
import pytest

from meas import calibrate
from model import bench, blocks, chain


def parameters(offset_sigma=1e-3, noise=None):
    # seven stages of 30 instances with known spreads, the LNA with its high gain only
    rng = np.random.default_rng(5)
    stages = {}
    for name in chain.NAMES:
        entry = {"gain": {}, "offset_v": {}, "steps_v": {}}
        for level, gain in (("high", 2.0), ("low", 1.0)):
            if name == "lna" and level == "low":
                continue
            entry["gain"][level] = list(gain + 0.01 * rng.standard_normal(30))
            entry["offset_v"][level] = list(offset_sigma * rng.standard_normal(30))
            entry["steps_v"][level] = [[gain * 1e-3, gain * 2e-3, gain * 4e-3]] * 30
        stages[name] = entry
    return {"stages": stages,
            "comparator": {"offset_v": list(3e-3 * rng.standard_normal(30)),
                           "preamp_noise_rms_v": 0.3e-3},
            "noise_at_comparator": {"rms_v": noise or [0.4e-3] * 12}}


def test_population_from_instances():
    model = bench.population(parameters())
    lna, pga = model.stages[0], model.stages[1]
    assert lna.gain[0].mean == lna.gain[1].mean == pytest.approx(2.0, abs=0.01)
    assert pga.gain[0].mean == pytest.approx(1.0, abs=0.01)
    assert pga.steps[1][2].mean == pytest.approx(8e-3)
    assert pga.steps[0][2].mean == pytest.approx(4e-3)
    assert model.comparator_offset.sigma == pytest.approx(3e-3, rel=0.4)
    # noise of the chain and the preamplifier add in power
    assert model.noise[0] == pytest.approx(0.5e-3)


def test_population_without_mismatch_fails():
    with pytest.raises(blocks.BlockError):
        bench.population(parameters(offset_sigma=0.0))


def test_population_needs_every_state():
    with pytest.raises(blocks.BlockError):
        bench.population(parameters(noise=[0.4e-3] * 11))


def test_code_step_of_binary_and_halved_bits():
    assert calibrate.code_step([1e-3, 2e-3, 4e-3]) == pytest.approx(1e-3)
    # the top bit at half its weight pulls the per-code slope to 13/21
    assert calibrate.code_step([1e-3, 2e-3, 2e-3]) == pytest.approx(13e-3 / 21)
