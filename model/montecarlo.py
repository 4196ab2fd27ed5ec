"""Mismatch draws of the error model"""
from dataclasses import dataclass

import numpy as np

from model.chain import STAGES, STATES, Channel, Stage
from model.search import MID_CODE, search

DRAWS = 200
PERCENTILE = 99


@dataclass
class Spread:
    """Mean and standard deviation of one parameter over the simulated instances."""
    mean: float
    sigma: float

    @classmethod
    def of(cls, values):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError("a spread needs two or more finite values")
        return cls(float(values.mean()), float(values.std(ddof=1)))

    def draw(self, rng):
        return self.mean + self.sigma * rng.standard_normal()


@dataclass
class StageSpread:
    """Spreads of one stage; the offsets at both gains come from one draw of the input pair."""
    gain: tuple          # (low, high) Spread
    offset: tuple        # (low, high) Spread, input-referred, V
    steps: tuple         # ((s0, s1, s2) low, (s0, s1, s2) high) Spread, V

    def draw(self, rng):
        gain = tuple(spread.draw(rng) for spread in self.gain)
        pair = rng.standard_normal()
        offset = tuple(spread.mean + spread.sigma * pair for spread in self.offset)
        steps = tuple(tuple(spread.draw(rng) for spread in level) for level in self.steps)
        return Stage(gain=gain, offset=offset, steps=steps)


@dataclass
class Population:
    """The model's parameters at one corner: a spread for each stage and for the comparator.

    Every parameter is drawn on its own from a normal distribution, each trim bit too, so each
    unit carries its own mismatch. noise is the rms at the comparator for each gain state.
    """
    stages: list
    comparator_offset: Spread
    noise: list

    def draw(self, rng):
        return Channel(stages=[stage.draw(rng) for stage in self.stages],
                       comparator_offset=self.comparator_offset.draw(rng),
                       noise=list(self.noise))


def calibrate(channel, state, rng):
    """Codes from a noisy search of one state, and the noiseless residual they leave."""
    codes, cycles = search(channel.reader(state, rng))
    return codes, cycles, channel.residual(codes, state)


@dataclass
class Draws:
    """Each draw and state: residual at the comparator, search cycles, chain gain, and the
    residual at the mid codes before any trim. Voltages in V."""
    residual: np.ndarray
    cycles: np.ndarray
    gain: np.ndarray
    untrimmed: np.ndarray


def residuals(population, draws=DRAWS, seed=1):
    """Calibrate every state of each mismatch draw with noise."""
    if len(population.stages) != STAGES or len(population.noise) != STATES:
        raise ValueError("the population needs seven stages and noise for twelve states")
    rng = np.random.default_rng(seed)
    result = Draws(*(np.zeros((draws, STATES)) for _ in range(4)))
    mid = [MID_CODE] * STAGES
    for draw in range(draws):
        channel = population.draw(rng)
        for state in range(STATES):
            _, result.cycles[draw, state], result.residual[draw, state] = \
                calibrate(channel, state, rng)
            result.gain[draw, state] = channel.gain(state)
            result.untrimmed[draw, state] = channel.residual(mid, state)
    return result


def worst_percentile(values, percentile=PERCENTILE):
    """Each draw's worst residual over the states, then the percentile of those worsts."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] != STATES or not np.all(np.isfinite(values)):
        raise ValueError("residuals must be finite, one column for each gain state")
    worst = np.max(np.abs(values), axis=1)
    return float(np.percentile(worst, percentile)), worst
