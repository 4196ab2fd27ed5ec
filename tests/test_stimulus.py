from pathlib import Path

import pytest

from meas import stimulus

STIMULUS = Path(__file__).resolve().parents[1] / "benches" / "stimulus"


def test_prbs7_has_period_127_and_64_ones():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:7] == [1, 1, 1, 1, 1, 1, 1]
    assert bits[7:14] == [0, 0, 0, 0, 0, 0, 1]


def test_manchester_puts_a_one_on_first():
    assert stimulus.manchester([1, 0]) == [1, 0, 0, 1]
    with pytest.raises(ValueError):
        stimulus.manchester([2])


def test_pwl_levels_and_edges():
    points = stimulus.pwl_points([1, 0], start=1e-6, on_current=14e-9, ambient=100e-9,
                                 bit_time=2e-6, edge=20e-9)
    expected = [(0.0, 100e-9), (1e-6, 100e-9), (1.02e-6, 114e-9), (2e-6, 114e-9),
                (2.02e-6, 100e-9), (3e-6, 100e-9)]
    assert len(points) == len(expected)
    for point, (time, current) in zip(points, expected):
        assert point == (pytest.approx(time), pytest.approx(current))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_committed_files_match_their_generator(tmp_path):
    for name, (count, on_current) in stimulus.RECORDS.items():
        expected = tmp_path / f"{name}.inc"
        points = stimulus.pwl_points(stimulus.manchester(stimulus.prbs7(count)),
                                     stimulus.RECORD_DELAY, on_current, 100e-9)
        stimulus.write(expected, points, name)
        assert (STIMULUS / f"{name}.inc").read_text() == expected.read_text()
