import math

import numpy as np
import pytest

from meas import stability, wrdata


def sweep():
    # sweep 40 points a decade from 1 Hz to 1 GHz, as the bench does
    return np.logspace(0, 9, 361)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_answer(gain, first, second):
    # solve |T| = 1 for the squared frequency
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))
    return margin, unity


def test_two_pole_loop_gives_known_margin():
    frequency = sweep()
    crossings = stability.unity_crossings(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    margin, unity = two_pole_answer(1000, 1e3, 1e6)
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(margin, abs=0.5)
    assert crossings[0][1] == pytest.approx(unity, rel=0.02)


def test_far_second_pole_gives_large_margin():
    frequency = sweep()
    crossings = stability.unity_crossings(frequency, two_pole(frequency, 300, 1e4, 1e8))
    margin, unity = two_pole_answer(300, 1e4, 1e8)
    assert margin > 85
    assert crossings[0][0] == pytest.approx(margin, abs=0.5)
    assert crossings[0][1] == pytest.approx(unity, rel=0.02)


def test_positive_feedback_fails():
    frequency = sweep()
    with pytest.raises(wrdata.MeasureError):
        stability.unity_crossings(frequency, -two_pole(frequency, 1000, 1e3, 1e6))


def test_loop_below_unity_fails():
    frequency = sweep()
    with pytest.raises(wrdata.MeasureError):
        stability.unity_crossings(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(0, 4, 161)
    with pytest.raises(wrdata.MeasureError):
        stability.unity_crossings(frequency, two_pole(frequency, 1000, 1e3, 1e6))


def test_frequency_out_of_order_fails():
    frequency = sweep()[::-1]
    with pytest.raises(wrdata.MeasureError):
        stability.unity_crossings(frequency, two_pole(frequency, 1000, 1e3, 1e6))


def dipping_loop(first_margin, second_margin):
    # cross unity downward at 1 kHz, upward at 10 kHz and downward again at 1 MHz
    frequency = np.logspace(1, 8, 701)
    logf = np.log10(frequency)
    level = np.interp(logf, [1, 3, 3.5, 4, 6, 8], [1, 0, -0.2, 0, 0, -2]) + 1e-3 * (logf - 6)
    level[(logf > 4) & (logf < 6)] = 0.5
    phase = np.where(logf < 3.75, first_margin - 180, second_margin - 180)
    phase[logf < 2] = 0
    return frequency, 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(70, 40), (40, 70)])
def test_worst_crossing_is_found_in_either_order(margins):
    frequency, loop = dipping_loop(*margins)
    crossings = stability.unity_crossings(frequency, loop)
    assert len(crossings) == 2
    margin, unity = min(crossings)
    assert margin == pytest.approx(40, abs=1e-6)
    assert unity == pytest.approx(1e3 if margins[0] == 40 else 1e6, rel=0.02)


def three_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole) ** 3


def test_three_equal_poles_give_known_gain_margin():
    # each pole turns 60 degrees at sqrt(3) times its frequency, where |1 + s/p| is 2
    frequency = sweep()
    crossings = stability.phase_crossings(frequency, three_pole(frequency, 4, 1e5))
    assert len(crossings) == 1
    margin, at = crossings[0]
    assert margin == pytest.approx(20 * math.log10(8 / 4), abs=0.05)
    assert at == pytest.approx(math.sqrt(3) * 1e5, rel=0.01)


def test_gain_margin_is_negative_for_a_loop_above_unity_at_180():
    frequency = sweep()
    margin, _ = stability.phase_crossings(frequency, three_pole(frequency, 16, 1e5))[0]
    assert margin == pytest.approx(-6.02, abs=0.05)


def test_later_crossing_of_the_negative_axis_is_found():
    # six equal poles pass -180 at tan(30 deg) and -540 at tan(90 deg), never reached
    frequency = sweep()
    loop = 64 / (1 + 1j * frequency / 1e5) ** 6 * np.exp(-2j * np.pi * frequency / 1e7)
    crossings = stability.phase_crossings(frequency, loop)
    assert len(crossings) >= 2
    first = crossings[0]
    assert first[1] == pytest.approx(math.tan(math.radians(30)) * 1e5, rel=0.03)
    assert first[0] == pytest.approx(-20 * math.log10(64 / (1 + 1 / 3) ** 3), abs=0.2)
    assert all(later[0] > first[0] for later in crossings[1:])


def swinging_phase(first_level, second_level):
    # pass -180 degrees downward at 1 kHz, back up at 10 kHz and down again at 100 kHz
    frequency = np.logspace(1, 7, 601)
    logf = np.log10(frequency)
    phase = np.interp(logf, [1, 2, 3, 3.5, 4, 4.5, 5, 7], [0, -90, -180, -200, -180, -160, -180, -240])
    level = np.where(logf < 3.75, first_level, second_level)
    level = np.where(logf < 2, 1.0, level)
    return frequency, 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("levels", [(-0.5, -1.0), (-1.0, -0.5)])
def test_worst_gain_margin_is_found_in_either_order(levels):
    frequency, loop = swinging_phase(*levels)
    crossings = stability.phase_crossings(frequency, loop)
    assert len(crossings) == 3
    margin, at = min(crossings)
    assert margin == pytest.approx(10, abs=1e-6)
    if levels[0] == -0.5:
        assert at == pytest.approx(1e3, rel=0.02)
    else:
        assert at > 5e3


def test_phase_that_never_reaches_180_fails():
    frequency = sweep()
    with pytest.raises(wrdata.MeasureError):
        stability.phase_crossings(frequency, two_pole(frequency, 1000, 1e3, 1e6))


def test_gain_margin_of_positive_feedback_fails():
    frequency = sweep()
    with pytest.raises(wrdata.MeasureError):
        stability.phase_crossings(frequency, -three_pole(frequency, 4, 1e5))


def injections(frequency, loop, reverse=0.0):
    """Both injections' readings at a break between two loaded sides, for a given loop gain.

    The forward side loads the break with 1 uS and 1 pF, the returning side with 2 uS and
    3 pF; the returning side's current into the break is loop times their sum, and reverse
    couples the forward node back.
    """
    s = 2j * np.pi * frequency
    forward_load = 1e-6 + s * 1e-12
    return_load = 2e-6 + s * 3e-12
    transfer = loop * (forward_load + return_load)
    total = forward_load + reverse + transfer + return_load
    returned = -(forward_load + transfer) / total
    forward = (reverse + return_load) / total
    current = (transfer + return_load) / total
    return returned, forward, current


def test_double_injection_recovers_a_unilateral_loop():
    frequency = sweep()
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    measured = stability.double_injection(*injections(frequency, loop))
    assert np.allclose(measured, loop, rtol=1e-9)
    margin, unity = two_pole_answer(1000, 1e3, 1e6)
    crossings = stability.unity_crossings(frequency, measured)
    assert crossings[0][0] == pytest.approx(margin, abs=0.5)
    assert crossings[0][1] == pytest.approx(unity, rel=0.02)


def test_voltage_injection_alone_misses_the_loading():
    # the voltage ratio alone reads another loop, which the combination corrects
    frequency = sweep()
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    returned, forward, current = injections(frequency, loop)
    assert not np.allclose(-returned / forward, loop, rtol=1e-3)
    assert np.allclose(stability.double_injection(returned, forward, current), loop, rtol=1e-9)


def test_double_injection_with_reverse_coupling_keeps_the_closed_loop_poles():
    # 1 + T must vanish exactly where the closed loop's total admittance does
    frequency = sweep()
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    reverse = 1e-7 * (1 + 2j * np.pi * frequency / 1e5)
    returned, forward, current = injections(frequency, loop, reverse)
    measured = stability.double_injection(returned, forward, current)
    s = 2j * np.pi * frequency
    forward_load = 1e-6 + s * 1e-12
    return_load = 2e-6 + s * 3e-12
    total = forward_load + reverse + loop * (forward_load + return_load) + return_load
    voltage_plus_one = total / (reverse + return_load)
    current_plus_one = total / (forward_load + reverse)
    expected = voltage_plus_one * current_plus_one / (voltage_plus_one + current_plus_one)
    assert np.allclose(1 + measured, expected, rtol=1e-9)


def test_current_read_the_other_way_round_gives_another_loop():
    frequency = sweep()
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    returned, forward, current = injections(frequency, loop)
    assert not np.allclose(stability.double_injection(returned, forward, 1 - current), loop, rtol=1e-3)


def test_probe_that_does_not_drive_one_volt_fails():
    frequency = sweep()
    returned, forward, current = injections(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    with pytest.raises(wrdata.MeasureError):
        stability.double_injection(returned, forward + 0.5, current)


def write_loop(folder, frequency, loop):
    returned, forward, current = injections(frequency, loop)
    lines = ["frequency return_re return_im forward_re forward_im current_re current_im"]
    for row in zip(frequency, returned, forward, current):
        values = [row[0]] + [part for value in row[1:] for part in (value.real, value.imag)]
        lines.append(" ".join(f"{value:.15e}" for value in values))
    (folder / "loop.txt").write_text("\n".join(lines) + "\n")


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    # a third pole far out brings the phase to -180 degrees and leaves the margin as it is
    frequency = sweep()
    write_loop(tmp_path, frequency, two_pole(frequency, 1000, 1e3, 1e6) / (1 + 1j * frequency / 1e8))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    margin, unity = two_pole_answer(1000, 1e3, 1e6)
    assert float(figures["phase_margin_deg"]) == pytest.approx(margin, abs=0.5)
    assert float(figures["unity_gain_mhz"]) == pytest.approx(unity / 1e6, rel=0.02)
    assert float(figures["gain_margin_db"]) == pytest.approx(20 * math.log10(1e5 / 1000), abs=0.3)


def test_main_with_a_phase_that_never_reaches_180_fails(tmp_path, monkeypatch):
    frequency = sweep()
    write_loop(tmp_path, frequency, two_pole(frequency, 1000, 1e3, 1e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.MeasureError):
        stability.main()


def test_main_without_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.MeasureError):
        stability.main()


def test_main_with_garbled_table_fails(tmp_path, monkeypatch):
    frequency = sweep()
    write_loop(tmp_path, frequency, two_pole(frequency, 1000, 1e3, 1e6))
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.MeasureError):
        stability.main()


def test_main_without_current_injection_fails(tmp_path, monkeypatch):
    frequency = sweep()
    write_loop(tmp_path, frequency, two_pole(frequency, 1000, 1e3, 1e6))
    lines = [" ".join(line.split()[:5]) for line in (tmp_path / "loop.txt").read_text().splitlines()]
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.MeasureError):
        stability.main()
