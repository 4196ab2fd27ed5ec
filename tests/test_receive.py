import numpy as np
import pytest

from meas import receive, stimulus
from meas.wrdata import MeasureError


CHIP = stimulus.BIT_TIME / 2


def record(bits, start=10e-6, invert_chip=None, delay=0.5 * CHIP + 10e-9):
    # the data comparator's output, one level per chip, from its mid-chip decision on
    chips = stimulus.manchester(bits)
    if invert_chip is not None:
        chips[invert_chip] ^= 1
    time = np.linspace(0, start + len(bits) * stimulus.BIT_TIME + 2e-6, 200001)
    data = np.zeros_like(time)
    for index, chip in enumerate(chips):
        begin = start + index * CHIP + delay
        data[(time >= begin) & (time < begin + CHIP)] = chip * 1.2
    return time, data


def test_clean_record_decodes_without_error():
    bits = stimulus.prbs7(32)
    time, data = record(bits)
    received = receive.decode(time, data, 1.2, 10e-6, 32)
    assert received == bits
    assert receive.bit_errors(received, bits) == 0


def test_one_flipped_chip_is_one_error():
    bits = stimulus.prbs7(32)
    time, data = record(bits, invert_chip=9)
    assert receive.bit_errors(receive.decode(time, data, 1.2, 10e-6, 32), bits) == 1


def test_inverted_data_is_all_errors():
    bits = stimulus.prbs7(32)
    time, data = record(bits)
    received = receive.decode(time, 1.2 - data, 1.2, 10e-6, 32)
    assert receive.bit_errors(received, bits) == 32


def test_sample_misses_a_record_a_whole_chip_late():
    bits = stimulus.prbs7(32)
    time, data = record(bits, delay=1.5 * CHIP)
    assert receive.bit_errors(receive.decode(time, data, 1.2, 10e-6, 32), bits) > 8


def test_record_ending_before_the_last_read_fails():
    bits = stimulus.prbs7(32)
    time, data = record(bits)
    keep = time < 10e-6 + 32 * stimulus.BIT_TIME + 0.1 * CHIP
    with pytest.raises(MeasureError):
        receive.decode(time[keep], data[keep], 1.2, 10e-6, 32)


def test_short_record_fails():
    bits = stimulus.prbs7(32)
    time, data = record(bits)
    with pytest.raises(MeasureError):
        receive.decode(time, data, 1.2, 10e-6, 40)


def test_count_mismatch_fails():
    with pytest.raises(MeasureError):
        receive.bit_errors([1, 0], [1, 0, 1])


def test_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["receive", "receive"])
    with pytest.raises(MeasureError):
        receive.main()
