"""Offset search of majnull_ctrl"""

STAGES = 7
BITS = 3
MID_CODE = 4
SINGLE_STAGES = 3
MAX_READS = 9
LEAD = 3
SETTLE_CYCLES = 2
STATES = 12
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


def search(read, stages=STAGES):
    """Codes for one gain state, and the clock cycles that the search took.

    read(codes) returns the centre comparator's decision, True when the chain output is above its
    threshold. Every stage starts at the mid code; each bit, from the top, is kept unless the
    output reads high with it set.
    """
    codes = [MID_CODE] * stages
    cycles = 0
    for stage in range(stages):
        for bit in reversed(range(BITS)):
            clear, reads = decide(lambda: read(tuple(codes)), stage < SINGLE_STAGES)
            cycles += SETTLE_CYCLES + reads
            if clear:
                codes[stage] &= ~(1 << bit)
            if bit:
                codes[stage] |= 1 << (bit - 1)
    return tuple(codes), cycles


def search_all(reader, states=STATES):
    """Codes and cycles of every gain state, calibrated in the controller's order with CAL_ALL.

    reader(state) returns the read function of that state. The controller takes the states from 0
    up, each from the mid codes, with no cycles between them beyond each search's own settling.
    """
    return [search(reader(state)) for state in range(states)]
