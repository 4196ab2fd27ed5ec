import math

import numpy as np
import pytest

from meas import follower, wrdata


def damped_step(zeta, size=1e-3, natural=2e6, final_only=False):
    # second-order step from 0.7 V at 10 us, 30 us of record
    time = np.linspace(0, 30e-6, 30001)
    t = np.clip(time - 10e-6, 0, None)
    w = 2 * math.pi * natural
    wd = w * math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * w * t)
    response = 1 - decay * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return time, 0.7 + size * response


def damped_impulse(zeta, size=5e-3, natural=2e6):
    # impulse-like excursion on top of a small settled shift, as VB answers a current step
    time = np.linspace(0, 30e-6, 30001)
    t = np.clip(time - 10e-6, 0, None)
    w = 2 * math.pi * natural
    wd = w * math.sqrt(1 - zeta ** 2)
    shape = np.exp(-zeta * w * t) * np.sin(wd * t)
    return time, 0.7 + size * shape / shape.max() + 0.2e-3 * (time >= 10e-6)


def decrement(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.614])
def test_step_ringing_matches_damping(zeta):
    time, signal = damped_step(zeta)
    percent, excursion = follower.ringing(time, signal)
    print(f"zeta {zeta}: {percent:.2f} % against {decrement(zeta):.2f} %")
    assert percent == pytest.approx(decrement(zeta), abs=0.3)
    assert excursion == pytest.approx(-1e-3, rel=1e-3)


@pytest.mark.parametrize("zeta", [0.3, 0.614])
def test_impulse_ringing_matches_damping(zeta):
    time, signal = damped_impulse(zeta)
    percent, excursion = follower.ringing(time, signal)
    assert percent == pytest.approx(decrement(zeta), rel=0.1)
    assert excursion > 4e-3


def test_falling_step_gives_the_same_figure():
    time, signal = damped_step(0.5)
    rising, _ = follower.ringing(time, signal)
    falling, excursion = follower.ringing(time, 1.4 - signal)
    assert falling == pytest.approx(rising, abs=1e-6)
    assert excursion > 0


def test_overdamped_step_does_not_ring():
    time = np.linspace(0, 30e-6, 30001)
    signal = 0.7 + 1e-3 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 0.3e-6))
    percent, _ = follower.ringing(time, signal)
    assert percent < 0.01


def test_worst_is_picked_in_either_order():
    calm = ("calm",) + damped_step(0.7)
    lively = ("lively",) + damped_step(0.3)
    assert follower.worst([calm, lively]) == pytest.approx(decrement(0.3), abs=0.3)
    assert follower.worst([lively, calm]) == pytest.approx(decrement(0.3), abs=0.3)


def test_flat_record_fails():
    time = np.linspace(0, 30e-6, 3001)
    with pytest.raises(wrdata.MeasureError):
        follower.ringing(time, np.full_like(time, 0.7))


def test_short_record_fails():
    time, signal = damped_step(0.5)
    keep = time < 12e-6
    with pytest.raises(wrdata.MeasureError):
        follower.ringing(time[keep], signal[keep])


def test_unordered_time_fails():
    time, signal = damped_step(0.5)
    with pytest.raises(wrdata.MeasureError):
        follower.ringing(time[::-1], signal)


def test_no_records_fail():
    with pytest.raises(wrdata.MeasureError):
        follower.worst([])


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.MeasureError):
        follower.main()


def test_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in follower.CASES:
        (tmp_path / name).write_text("time vb\n0 0.7\n1e-6 nan-ish\n2e-6 0.7\n")
    with pytest.raises(wrdata.MeasureError):
        follower.main()


def test_tables_give_one_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, zeta in zip(follower.CASES, (0.7, 0.4)):
        time, signal = damped_step(zeta)
        rows = "\n".join(f"{t:.9e} {v:.12e}" for t, v in zip(time[::10], signal[::10]))
        (tmp_path / name).write_text("time vb\n" + rows + "\n")
    follower.main()
    printed = capsys.readouterr().out
    figure = float(printed.strip().splitlines()[-1].split("=")[1])
    assert figure == pytest.approx(decrement(0.4), abs=0.5)
