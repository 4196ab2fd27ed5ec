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


def write_loop(folder, frequency, loop):
    lines = ["frequency loop_re loop_im"]
    lines += [f"{f:.10e} {value.real:.10e} {value.imag:.10e}" for f, value in zip(frequency, loop)]
    (folder / "loop.txt").write_text("\n".join(lines) + "\n")


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    frequency = sweep()
    write_loop(tmp_path, frequency, two_pole(frequency, 1000, 1e3, 1e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    margin, unity = two_pole_answer(1000, 1e3, 1e6)
    assert float(figures["phase_margin_deg"]) == pytest.approx(margin, abs=0.5)
    assert float(figures["unity_gain_mhz"]) == pytest.approx(unity / 1e6, rel=0.02)


def test_main_without_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.MeasureError):
        stability.main()


def test_main_with_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "loop.txt").write_text("frequency loop_re loop_im\n1 100 0\n10 nan 0\n100 0.1 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.MeasureError):
        stability.main()


def test_main_without_imaginary_part_fails(tmp_path, monkeypatch):
    (tmp_path / "loop.txt").write_text("frequency loop_re\n1 100\n10 10\n100 0.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.MeasureError):
        stability.main()
