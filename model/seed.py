"""The error model at one mismatch seed"""
from model.chain import STAGES, Channel, Stage
from model.search import search

HIGHEST_STATE = 11


def channel_at_state(gains, offsets, steps, comparator_offset, state=HIGHEST_STATE):
    """A noiseless channel whose stages hold one gain and one set of bit steps, those of state."""
    if not len(gains) == len(offsets) == len(steps) == STAGES:
        raise ValueError("seven gains, offsets and sets of bit steps are needed")
    stages = [Stage(gain=(gain, gain), offset=(offset, offset), steps=(tuple(bits), tuple(bits)))
              for gain, offset, bits in zip(gains, offsets, steps)]
    return Channel(stages=stages, comparator_offset=comparator_offset, noise=[0.0] * 12)


def calibrate(channel, state=HIGHEST_STATE):
    """Codes of a noiseless search, and the input offset that they leave.

    The input offset is the input at which the comparator's threshold is met: minus the residual
    at the comparator over the chain's gain.
    """
    codes, cycles = search(channel.reader(state))
    return codes, cycles, -channel.residual(codes, state) / channel.gain(state)
