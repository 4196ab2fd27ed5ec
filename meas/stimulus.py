"""PRBS7 Manchester photocurrent for the receive benches"""
import argparse
from pathlib import Path

# 1 Mbit/s: each Manchester chip lasts two clock cycles
BIT_TIME = 1e-6
EDGE_TIME = 20e-9


def prbs7(count, state=0x7F):
    """Bits of x^7 + x^6 + 1 from a nonzero seed."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 state must be 1 to 127")
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | feedback) & 0x7F
    return bits


def manchester(bits):
    """Chips of each bit: a 1 is on then off, a 0 off then on."""
    chips = []
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is not 0 or 1")
        chips += [bit, 1 - bit]
    return chips


def pwl_points(chips, start, on_current, ambient, bit_time=BIT_TIME, edge=EDGE_TIME):
    """(time, current) corners of the photocurrent, ambient outside the record."""
    chip_time = bit_time / 2
    points = [(0.0, ambient), (start, ambient)]
    level = 0
    for index, chip in enumerate(chips):
        edge_start = start + index * chip_time
        if chip != level:
            if edge_start > points[-1][0]:
                points.append((edge_start, ambient + level * on_current))
            points.append((edge_start + edge, ambient + chip * on_current))
            level = chip
    end = start + len(chips) * chip_time
    if end > points[-1][0]:
        points.append((end, ambient + level * on_current))
    if level:
        points.append((end + edge, ambient))
    return points


def write(path, points, source):
    # write the photocurrent as a table on the bench's time since CAL_DONE
    lines = [f"* photocurrent of {source}, written by meas/stimulus.py",
             "* v(since) counts microseconds from the rise of CAL_DONE.",
             "gpd vdda in table {v(since)*1e-6} ="]
    lines += [f"+ ({time:.9e}, {current:.6e})" for time, current in points]
    Path(path).write_text("\n".join(lines) + "\n")


# the record starts this long after CAL_DONE rises
RECORD_DELAY = 2e-6

RECORDS = {
    # name: bits, on-level
    "receive": (32, 14e-9),
    "receive_noisy": (64, 14e-9),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args()
    for name, (count, on_current) in RECORDS.items():
        path = arguments.folder / f"{name}.inc"
        write(path, pwl_points(manchester(prbs7(count)), RECORD_DELAY, on_current, 100e-9), name)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
