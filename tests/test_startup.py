import math

import numpy as np
import pytest

from meas import startup, wrdata

VDD = 1.2
STEP = 1e-9


def record(end=60e-6):
    # ramp the supply over 10 us, so that 90 % of VDD falls at 9 us
    time = np.arange(0, end + STEP / 2, STEP)
    supply = np.minimum(time / 10e-6, 1.0) * VDD
    return time, supply


def decaying(time, final, start, tau, overshoot):
    # hold the current off until start, then approach final exponentially
    current = np.zeros_like(time)
    after = time >= start
    current[after] = final * (1 + overshoot * np.exp(-(time[after] - start) / tau))
    return current


def test_overshoot_settles_at_known_time():
    time, supply = record()
    current = decaying(time, 7e-6, 10e-6, 2e-6, 2.0)
    settle = startup.startup_settle(time, supply, {"i(vpga1)": current}, VDD)
    # expect 2 exp(-t / 2 us) to fall to 0.02 after 2 us ln(100)
    expected = 10e-6 + 2e-6 * math.log(100) - 9e-6
    assert settle == pytest.approx(expected, abs=5e-9)


def test_undershoot_settles_at_known_time():
    time, supply = record()
    current = decaying(time, 30e-6, 10e-6, 1e-6, -1.0)
    settle = startup.startup_settle(time, supply, {"i(vlna)": current}, VDD)
    expected = 10e-6 + 1e-6 * math.log(50) - 9e-6
    assert settle == pytest.approx(expected, abs=5e-9)


def test_late_excursion_counts():
    time, supply = record()
    current = np.full_like(time, 7e-6)
    current[time < 12e-6] = 0.0
    current[(time >= 15e-6) & (time < 16e-6)] = 7.5e-6
    settle = startup.startup_settle(time, supply, {"i(vpga1)": current}, VDD)
    assert settle == pytest.approx(16e-6 - 9e-6, abs=5e-9)


def test_current_settled_before_supply_edge_gives_zero():
    time, supply = record()
    current = np.full_like(time, 7e-6)
    assert startup.startup_settle(time, supply, {"i(vpga1)": current}, VDD) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_tail_is_taken_in_either_order(order):
    time, supply = record()
    tails = {
        "fast": decaying(time, 7e-6, 10e-6, 1e-6, 1.0),
        "slow": decaying(time, 3.5e-6, 10e-6, 3e-6, 1.0),
    }
    settle = startup.startup_settle(time, supply, {name: tails[name] for name in order}, VDD)
    expected = 10e-6 + 3e-6 * math.log(50) - 9e-6
    assert settle == pytest.approx(expected, abs=5e-9)


def test_supply_short_of_90_percent_fails():
    time, supply = record()
    current = decaying(time, 7e-6, 10e-6, 1e-6, 1.0)
    with pytest.raises(wrdata.MeasureError):
        startup.startup_settle(time, supply * 0.8, {"i(vpga1)": current}, VDD)


def test_current_still_moving_fails():
    time, supply = record()
    current = 1e-6 + time * 0.1
    with pytest.raises(wrdata.MeasureError):
        startup.startup_settle(time, supply, {"i(vpga1)": current}, VDD)


def test_settling_near_end_of_record_fails():
    time, supply = record()
    current = np.full_like(time, 7e-6)
    current[time < 55e-6] = 0.0
    with pytest.raises(wrdata.MeasureError):
        startup.startup_settle(time, supply, {"i(vpga1)": current}, VDD)


def test_tail_that_stays_off_fails():
    time, supply = record()
    with pytest.raises(wrdata.MeasureError):
        startup.startup_settle(time, supply, {"i(vpga1)": np.zeros_like(time)}, VDD)


def test_no_tail_currents_fails():
    time, supply = record()
    with pytest.raises(wrdata.MeasureError):
        startup.startup_settle(time, supply, {}, VDD)


def write_table(folder, time, supply, currents):
    names = ["time", "v(vdda)"] + list(currents)
    columns = [time, supply] + list(currents.values())
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    (folder / "table.txt").write_text("\n".join(lines) + "\n")


def test_main_prints_settle_time(tmp_path, monkeypatch, capsys):
    time, supply = record()
    time, supply = time[::10], supply[::10]
    write_table(tmp_path, time, supply, {
        "i(vlna)": decaying(time, 30e-6, 10e-6, 2e-6, 2.0),
        "i(vpga1)": decaying(time, 7e-6, 10e-6, 1e-6, 2.0),
    })
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    startup.main()
    figures = [line for line in capsys.readouterr().out.splitlines() if line.startswith("settle_us = ")]
    assert len(figures) == 1
    expected = 10 + 2 * math.log(100) - 9
    assert float(figures[0].split("=")[1]) == pytest.approx(expected, abs=0.02)


def test_main_without_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(wrdata.MeasureError):
        startup.main()


def test_main_with_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "table.txt").write_text("time v(vdda) i(vpga1)\n0 0 0\n1e-9 0.1 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(wrdata.MeasureError):
        startup.main()


def test_main_without_supply_column_fails(tmp_path, monkeypatch):
    (tmp_path / "table.txt").write_text("time i(vpga1)\n0 0\n1e-9 1e-6\n2e-9 1e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(wrdata.MeasureError):
        startup.main()


def test_main_without_vdd_fails(tmp_path, monkeypatch):
    time, supply = record()
    write_table(tmp_path, time[::100], supply[::100], {"i(vpga1)": np.full(len(time[::100]), 7e-6)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(wrdata.MeasureError):
        startup.main()
