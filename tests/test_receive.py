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


def chain_output(bits, start=10e-6, on=0.2, offset=0.0, tau=60e-9):
    # chain output differential, each chip settling from the last with one time constant
    chips = stimulus.manchester(bits)
    time = np.linspace(0, start + len(bits) * stimulus.BIT_TIME + 2e-6, 400001)
    output = np.full_like(time, offset)
    level = offset
    for index, chip in enumerate(chips):
        begin = start + index * CHIP
        inside = (time >= begin) & (time < begin + CHIP)
        target = offset + chip * on
        output[inside] = target + (level - target) * np.exp(-(time[inside] - begin) / tau)
        level = output[inside][-1]
    output[time >= start + len(chips) * CHIP] = level
    return time, output


def test_eye_of_a_settled_record_is_the_on_level():
    print("eye of a 200 mV record with a 60 ns time constant")
    bits = stimulus.prbs7(32)
    time, output = chain_output(bits)
    assert receive.eye_opening(time, output, 10e-6, bits) == pytest.approx(0.2, rel=0.01)


def test_eye_ignores_an_offset_and_shrinks_with_a_slow_chain():
    bits = stimulus.prbs7(32)
    time, output = chain_output(bits, offset=0.05)
    assert receive.eye_opening(time, output, 10e-6, bits) == pytest.approx(0.2, rel=0.01)
    time, output = chain_output(bits, tau=400e-9)
    assert 0.03 < receive.eye_opening(time, output, 10e-6, bits) < 0.12


def test_inverted_output_closes_the_eye():
    bits = stimulus.prbs7(32)
    time, output = chain_output(bits)
    assert receive.eye_opening(time, -output, 10e-6, bits) == pytest.approx(-0.2, rel=0.01)


def test_eye_of_a_short_record_fails():
    bits = stimulus.prbs7(32)
    time, output = chain_output(bits)
    keep = time < 10e-6 + 31 * stimulus.BIT_TIME
    with pytest.raises(MeasureError):
        receive.eye_opening(time[keep], output[keep], 10e-6, bits)


def test_count_mismatch_fails():
    with pytest.raises(MeasureError):
        receive.bit_errors([1, 0], [1, 0, 1])


def test_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["receive", "receive"])
    with pytest.raises(MeasureError):
        receive.main()
