"""Offset search of majnull_ctrl"""

from model.chain import BITS, STAGES, STATES

MID_CODE = 4
SINGLE_STAGES = 4
MAX_READS = 5
LEAD = 3
TRACK_STEPS = 40
TRACK_KEEP = 32
TRACK_SETTLE_CYCLES = 1
SETTLE_CYCLES = 2
WAIT_CYCLES = 48


def decide(read, single):
    """One decision: True to clear the bit. Returns the decision and the reads it took.

    Single-shot stages take one read. Later stages keep a lead (+1 for a high read, -1 for a low
    one) and stop once it reaches LEAD either way or after MAX_READS reads.
    """
    lead = 0
    reads = 0
    while True:
        lead += 1 if read() else -1
        reads += 1
        if single or reads == MAX_READS or abs(lead) == LEAD:
            return lead > 0, reads


def track(read, codes, stage):
    """The last stage's code stepped once a read towards the threshold, then its rounded mean.

    Each read moves the code one step down on a high decision and one step up on a low one,
    within 0 to 7. The mean of the last TRACK_KEEP codes, rounded half up, is kept. The first read
    waits the full settling after the stage before; the others wait one cycle.
    """
    kept = []
    for step in range(TRACK_STEPS):
        high = read(tuple(codes))
        codes[stage] = max(codes[stage] - 1, 0) if high else min(codes[stage] + 1, 7)
        if step >= TRACK_STEPS - TRACK_KEEP:
            kept.append(codes[stage])
    codes[stage] = (sum(kept) + TRACK_KEEP // 2) // TRACK_KEEP
    return SETTLE_CYCLES + 1 + (TRACK_STEPS - 1) * (TRACK_SETTLE_CYCLES + 1)


def search(read, stages=STAGES):
    """Codes for one gain state, and the clock cycles that the search took.

    read(codes) returns the centre comparator's decision, True when the chain output is above its
    threshold. Every stage starts at the mid code. Each bit of every stage but the last, from the
    top, is kept unless the output reads high with it set; the last stage is tracked.
    """
    codes = [MID_CODE] * stages
    cycles = 0
    for stage in range(stages - 1):
        for bit in reversed(range(BITS)):
            clear, reads = decide(lambda: read(tuple(codes)), stage < SINGLE_STAGES)
            cycles += SETTLE_CYCLES + reads
            if clear:
                codes[stage] &= ~(1 << bit)
            if bit:
                codes[stage] |= 1 << (bit - 1)
    cycles += track(read, codes, stages - 1)
    return tuple(codes), cycles


def search_all(reader, states=STATES):
    """Codes and cycles of every gain state, calibrated in the controller's order with CAL_ALL.

    reader(state) returns the read function of that state. The controller takes the states from 0
    up, each from the mid codes, with no cycles between them beyond each search's own settling.
    """
    return [search(reader(state)) for state in range(states)]
