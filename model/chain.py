"""Error model of the chain and the centre comparator"""
from dataclasses import dataclass

import numpy as np

STAGES = 7
STATES = 12
BITS = 3
NAMES = ["lna", "pga1", "pga2", "pga3", "pga4", "pga5", "pga6"]


def high_gain(state):
    """Stages at their high gain in a gain state (0 to 11).

    The LNA has no shunt. PGA1 to PGA5 (6 dB) are high from the first in as many as the state's
    upper three bits count, and PGA6 (3 dB) follows the lowest bit.
    """
    if not 0 <= state < STATES:
        raise ValueError(f"gain state {state} is outside 0 to {STATES - 1}")
    sixes = state >> 1
    return [True] + [stage < sixes for stage in range(5)] + [bool(state & 1)]


def chain_gain_db(state):
    """Nominal chain gain of a gain state: 10 dB, 6 dB for each 6 dB stage on, 3 dB for PGA6."""
    return 10 + 6 * (state >> 1) + 3 * (state & 1)


def bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def trim(steps, code):
    """Trim term of the stage equation: each bit adds or takes half its step, sum s_i (b_i - 1/2)."""
    return sum(step * (bit - 0.5) for step, bit in zip(steps, bits(code)))


@dataclass
class Stage:
    """One amplifier stage with its trim.

    v_out = A (v_in + v_os) + sum_i s_i (b_i - 1/2), where A, the input-referred offset v_os and
    the bit steps s_i (output volts for bit i going from 0 to 1) are taken at the stage's high or
    low gain.
    """
    gain: tuple          # (low, high), V/V
    offset: tuple        # (low, high), input-referred, V
    steps: tuple         # ((s0, s1, s2) at low gain, (s0, s1, s2) at high gain), V

    def output(self, v_in, code, high):
        return (self.gain[int(high)] * (v_in + self.offset[int(high)])
                + trim(self.steps[int(high)], code))


@dataclass
class Channel:
    """Chain of seven stages into the centre comparator.

    noise holds the rms noise at the comparator for each gain state, the chain's and the
    comparator's together. It is an estimate from .noise, since ngspice has no periodic noise
    analysis of the clocked comparator.
    """
    stages: list
    comparator_offset: float
    noise: list

    def output(self, codes, state, v_in=0.0):
        highs = high_gain(state)
        value = v_in
        for stage, code, high in zip(self.stages, codes, highs):
            value = stage.output(value, code, high)
        return value

    def residual(self, codes, state):
        """Chain output plus the comparator's own offset, as the comparator sees it."""
        return self.output(codes, state) + self.comparator_offset

    def gain(self, state):
        return float(np.prod([stage.gain[int(high)]
                              for stage, high in zip(self.stages, high_gain(state))]))

    def reader(self, state, rng=None):
        """The centre comparator's decision for a set of codes, with noise when rng is given."""
        sigma = self.noise[state]

        def read(codes):
            value = self.residual(codes, state)
            if rng is not None:
                value += sigma * rng.standard_normal()
            return value > 0
        return read
