import itertools

import numpy as np
import pytest

from model import chain, montecarlo, search, seed
from model.montecarlo import Population, Spread, StageSpread


def toy_channel(offset=-13e-3, noise=0.0):
    # the Icarus bench's toy chain: unity gains, binary steps halving from stage to stage
    steps = [8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3, 0.25e-3, 0.12e-3]
    stages = [chain.Stage(gain=(1.0, 1.0), offset=(0.0, 0.0),
                          steps=((2 * s, 4 * s, 8 * s), (2 * s, 4 * s, 8 * s))) for s in steps]
    stages[0].offset = (offset, offset)
    return chain.Channel(stages=stages, comparator_offset=0.0, noise=[noise] * 12)


def test_gain_states_switch_stages_in_order():
    assert chain.high_gain(0) == [True] + [False] * 6
    assert chain.high_gain(1) == [True] + [False] * 5 + [True]
    assert chain.high_gain(4) == [True, True, True, False, False, False, False]
    assert chain.high_gain(11) == [True] * 7
    assert [chain.chain_gain_db(state) for state in (0, 1, 10, 11)] == [10, 13, 40, 43]
    with pytest.raises(ValueError):
        chain.high_gain(12)


def test_stage_equation_known_answer():
    stage = chain.Stage(gain=(1.0, 2.0), offset=(1e-3, 1e-3), steps=((0, 0, 0), (1e-3, 2e-3, 4e-3)))
    # code 5: bits 0 and 2 set, so +0.5, -1 and +2 mV of trim
    assert stage.output(0.0, 5, high=True) == pytest.approx(2e-3 + 1.5e-3)
    assert stage.output(1e-3, 2, high=True) == pytest.approx(4e-3 - 0.5e-3 + 1e-3 - 2e-3)
    assert stage.output(1e-3, 7, high=False) == pytest.approx(2e-3)


def test_trim_weights_each_bit():
    steps = (1e-3, 2.5e-3, 3e-3)
    assert chain.trim(steps, 0) == pytest.approx(-3.25e-3)
    assert chain.trim(steps, 6) == pytest.approx(-0.5e-3 + 1.25e-3 + 1.5e-3)
    assert chain.trim(steps, 7) == pytest.approx(3.25e-3)


def test_noiseless_search_matches_the_controller_bench():
    codes, cycles = search.search(toy_channel().reader(11))
    assert codes == (3, 5, 5, 4, 5, 4, 5)
    assert cycles == 147


def test_search_finds_the_best_code_of_one_stage():
    # one stage, unity gain, 1 mV steps per code: every offset ends within half a step
    for offset in np.linspace(-3.4e-3, 3.4e-3, 15):
        stage = chain.Stage(gain=(1.0, 1.0), offset=(offset, offset), steps=((1e-3, 2e-3, 4e-3),) * 2)
        channel = chain.Channel(stages=[stage], comparator_offset=0.0, noise=[0.0] * 12)
        codes, _ = search.search(channel.reader(11), stages=1)
        best = min(range(8), key=lambda code: abs(stage.output(0.0, code, True)))
        assert abs(channel.residual(codes, 11)) <= abs(stage.output(0.0, best, True)) + 1e-3


def test_alternating_reads_take_the_longest_votes():
    reads = itertools.cycle([True, False])
    codes, cycles = search.search(lambda codes: next(reads))
    assert cycles == 159


def test_vote_stops_at_a_lead_of_three():
    clear, reads = search.decide(iter([True, True, True, False]).__next__, single=False)
    assert (clear, reads) == (True, 3)
    clear, reads = search.decide(iter([False, True, False, False, False]).__next__, single=False)
    assert (clear, reads) == (False, 5)


def spread_population(noise=0.0, offset_sigma=0.2e-3):
    stage = StageSpread(gain=(Spread(1.0, 0.0), Spread(2.0, 0.0)), offset=(Spread(0.0, offset_sigma),) * 2,
                        steps=((Spread(0.5e-3, 0), Spread(1e-3, 0), Spread(2e-3, 0)),
                               (Spread(1e-3, 0), Spread(2e-3, 0), Spread(4e-3, 0))))
    return Population(stages=[stage] * 7, comparator_offset=Spread(0.0, 1e-3), noise=[noise] * 12)


def test_worst_percentile_takes_each_draws_worst_state():
    values = np.zeros((100, 12))
    values[:, 3] = np.linspace(0, 99e-3, 100)
    values[:, 7] = -np.linspace(99e-3, 0, 100)
    percentile, worst = montecarlo.worst_percentile(values, 50)
    assert worst.max() == pytest.approx(99e-3)
    assert worst.min() == pytest.approx(50e-3)
    assert percentile == pytest.approx(np.percentile(np.maximum(np.linspace(0, 99, 100),
                                                                np.linspace(99, 0, 100)), 50) * 1e-3)


def test_worst_percentile_refuses_garbled_input():
    with pytest.raises(ValueError):
        montecarlo.worst_percentile(np.full((10, 12), np.nan))
    with pytest.raises(ValueError):
        montecarlo.worst_percentile(np.zeros((10, 11)))


def test_noiseless_draws_end_within_a_last_step():
    draws = montecarlo.residuals(spread_population(), draws=20, seed=3)
    assert draws.residual.shape == (20, 12)
    assert np.all(np.abs(draws.residual[:, 11]) <= 1e-3)
    assert np.all(draws.cycles == 147)
    assert np.allclose(draws.gain[:, 11], 128.0)
    assert np.allclose(draws.gain[:, 0], 2.0)


def test_noise_widens_the_residual():
    quiet = montecarlo.residuals(spread_population(), draws=40, seed=3).residual
    noisy = montecarlo.residuals(spread_population(noise=5e-3), draws=40, seed=3).residual
    assert montecarlo.worst_percentile(noisy)[0] > 2 * montecarlo.worst_percentile(quiet)[0]


def test_spread_needs_finite_values():
    assert Spread.of([1.0, 3.0]).sigma == pytest.approx(np.sqrt(2))
    with pytest.raises(ValueError):
        Spread.of([1.0])
    with pytest.raises(ValueError):
        Spread.of([1.0, np.inf])


def test_seed_model_refers_the_residual_to_the_input():
    gains = [3.0] + [2.0] * 6
    steps = [(1e-3, 2e-3, 4e-3)] * 7
    channel = seed.channel_at_state(gains, [0.0] * 7, steps, comparator_offset=0.0)
    codes, cycles, offset = seed.calibrate(channel)
    assert cycles == 147
    assert offset == pytest.approx(-channel.residual(codes, 11) / (3.0 * 2.0 ** 6))
    with pytest.raises(ValueError):
        seed.channel_at_state(gains[:6], [0.0] * 7, steps, 0.0)
