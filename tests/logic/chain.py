"""Clocked chain of the logic bench"""
import math
import tomllib
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from model.chain import BITS, STAGES, STATES, Channel, Stage, high_gain

CASE = Path(__file__).resolve().parents[1] / "cases" / "logic_chain.toml"


def load(path=CASE):
    """The case's Channel, with its noise per state, and each stage's time constant in seconds."""
    case = tomllib.loads(Path(path).read_text())
    for key in ("gain_high", "gain_low", "step_mv", "pole_mhz", "offset_mv"):
        if len(case[key]) != STAGES:
            raise ValueError(f"{path}: {key} has {len(case[key])} values, not {STAGES}")

    # build each stage, its low-gain steps scaled by the gain ratio
    stages = []
    for low, high, step, offset in zip(case["gain_low"], case["gain_high"], case["step_mv"],
                                       case["offset_mv"]):
        steps_high = tuple(step * 1e-3 * (1 << bit) for bit in range(BITS))
        steps_low = tuple(value * low / high for value in steps_high)
        stages.append(Stage((low, high), (offset * 1e-3, offset * 1e-3), (steps_low, steps_high)))
    channel = Channel(stages, case["comparator_offset_mv"] * 1e-3, [0.0] * STATES)

    # scale the noise by each state's chain gain
    top = channel.gain(STATES - 1)
    channel.noise = [case["noise_43db_mv"] * 1e-3 * channel.gain(state) / top
                     for state in range(STATES)]
    taus = [1 / (2 * math.pi * pole * 1e6) for pole in case["pole_mhz"]]
    return channel, taus, case["noise_seed"]


def state_of(highs):
    """Gain state of a list of seven high-gain flags, as the controller decodes it."""
    sixes = sum(highs[1:6])
    if highs[0] is not True or list(highs[1:6]) != [True] * sixes + [False] * (5 - sixes):
        raise ValueError(f"gain bits {highs} are not a gain state")
    return 2 * sixes + int(highs[6])


class ClockedChain:
    """Seven first-order stages in cascade, each settling towards its static output.

    Codes and gain bits change at given times. Between changes the stage outputs follow
    x' = A x + b exactly, through the matrix exponential of A over the interval.
    """

    def __init__(self, channel, taus, rng=None):
        self.channel = channel
        self.taus = np.array(taus)
        self.rng = rng
        self.time = 0.0
        self.codes = (4,) * STAGES
        self.highs = high_gain(STATES - 1)
        self.outputs = self.static()
        self.propagators = {}

    def matrix(self):
        # couple each stage to the one before through its gain
        gains = [stage.gain[int(high)] for stage, high in zip(self.channel.stages, self.highs)]
        rates = 1 / self.taus
        matrix = np.diag(-rates)
        for index in range(1, STAGES):
            matrix[index, index - 1] = gains[index] * rates[index]
        return matrix

    def static(self):
        """Stage outputs that the present codes and gain bits settle to."""
        outputs = []
        value = 0.0
        for stage, code, high in zip(self.channel.stages, self.codes, self.highs):
            value = stage.output(value, code, high)
            outputs.append(value)
        return np.array(outputs)

    def advance(self, time):
        interval = time - self.time
        if interval < 0:
            raise ValueError(f"time runs back from {self.time} to {time}")
        if interval > 0:
            key = (tuple(self.highs), round(interval * 1e15))
            if key not in self.propagators:
                self.propagators[key] = expm(self.matrix() * interval)
            target = self.static()
            self.outputs = target + self.propagators[key] @ (self.outputs - target)
        self.time = time

    def change(self, time, codes, highs):
        """Hold the old codes until time, then settle towards the new ones."""
        self.advance(time)
        self.codes = tuple(codes)
        self.highs = list(highs)

    def sample(self, time):
        """The centre comparator's input at time, with noise when the chain has an rng."""
        self.advance(time)
        value = self.outputs[-1] + self.channel.comparator_offset
        if self.rng is not None:
            value += self.channel.noise[state_of(self.highs)] * self.rng.standard_normal()
        return value
