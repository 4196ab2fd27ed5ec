"""Bit errors of a receive record"""
import argparse

import numpy as np

from meas import signals, stimulus, wrdata
from meas.wrdata import MeasureError

# read each chip from the decision at its last clock edge, which the latch shows until the next
SAMPLE_DELAY = 1.2


def chip_times(time, start, count, offset, bit_time):
    """One time in each of count chips, offset chips after the chip starts, inside the record."""
    at = start + (np.arange(count) + offset) * bit_time / 2
    if time[0] > start or time[-1] < at[-1]:
        raise MeasureError("the record does not cover every chip")
    return at


def decode(time, data, high, start, count, bit_time=stimulus.BIT_TIME):
    """Manchester bits from the data comparator: on then off is a 1, off then on a 0, else None."""
    at = chip_times(time, start, 2 * count, SAMPLE_DELAY, bit_time)
    chips = signals.sample(time, data, at) > high / 2
    bits = []
    for first, second in zip(chips[0::2], chips[1::2]):
        bits.append(None if first == second else int(first))
    return bits


def eye_opening(time, output, start, bits, bit_time=stimulus.BIT_TIME, before=2e-9):
    """Lowest on-chip output less the highest off-chip output, read just before each chip ends."""
    chips = np.asarray(stimulus.manchester(bits))
    if chips.min() == chips.max():
        raise MeasureError("the pattern needs on and off chips")
    at = chip_times(time, start, chips.size, 1 - 2 * before / bit_time, bit_time)
    levels = signals.sample(time, output, at)
    return float(levels[chips == 1].min() - levels[chips == 0].max())


def bit_errors(received, sent):
    if len(received) != len(sent):
        raise MeasureError("received and sent bit counts differ")
    return sum(1 for got, expected in zip(received, sent) if got != expected)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(stimulus.RECORDS))
    arguments = parser.parse_args()

    count, _ = stimulus.RECORDS[arguments.bench]
    folder = wrdata.run_dir()
    print(f"reading {folder / (arguments.bench + '.txt')}", flush=True)
    columns = wrdata.read(folder / f"{arguments.bench}.txt",
                          required=["time", "d2", "cal_done", "vddd", "xmajnull.outp",
                                    "xmajnull.outn"])
    time = columns["time"]
    high = float(columns["vddd"][-1])

    done = signals.first_crossing(time, columns["cal_done"], high / 2)
    start = done + stimulus.RECORD_DELAY
    print(f"calibration done at {done * 1e6:.2f} us", flush=True)

    sent = stimulus.prbs7(count)
    received = decode(time, columns["d2"], high, start, count)
    errors = bit_errors(received, sent)
    print(f"compared {count} bits", flush=True)
    wrdata.emit("bit_errors", errors)

    # print the chain output's eye at the decisions beside the count
    output = columns["xmajnull.outp"] - columns["xmajnull.outn"]
    wrdata.emit("eye_mv", eye_opening(time, output, start, sent) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"receive: {error}")
