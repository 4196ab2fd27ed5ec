"""Servo phase margin"""
import numpy as np

from meas import wrdata


def checked_loop(frequency, loop):
    """Frequency, loop, unwrapped phase in degrees and log10 |loop|, after checking the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise wrdata.MeasureError("frequency column is not positive and increasing")
    if abs(loop[0]) <= 1:
        raise wrdata.MeasureError(f"loop gain {abs(loop[0]):.3g} at {frequency[0]:.3g} Hz is not above unity")
    if loop[0].real <= 0:
        raise wrdata.MeasureError("the loop is not negative feedback at the lowest frequency")

    # unwrap from the low-frequency phase, which is near zero
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return frequency, loop, phase, np.log10(np.abs(loop))


def unity_crossings(frequency, loop):
    """Phase margin in degrees and frequency in Hz at each fall of |loop| through 1."""
    frequency, loop, phase, level = checked_loop(frequency, loop)
    logf = np.log10(frequency)

    crossings = []
    for index in np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        at = logf[index] + fraction * (logf[index + 1] - logf[index])
        margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((margin, 10 ** at))
    if not crossings:
        raise wrdata.MeasureError("the loop gain never crosses unity")
    return crossings


def phase_crossings(frequency, loop):
    """Gain margin in dB and frequency in Hz wherever the loop crosses the negative real axis.

    The phase passes -180 degrees, or -540 and so on after further poles, in either direction.
    """
    frequency, loop, phase, level = checked_loop(frequency, loop)
    logf = np.log10(frequency)
    turn = np.floor((phase + 180) / 360)

    crossings = []
    for index in np.nonzero(turn[:-1] != turn[1:])[0]:
        target = 360 * max(turn[index], turn[index + 1]) - 180
        fraction = (phase[index] - target) / (phase[index] - phase[index + 1])
        at = logf[index] + fraction * (logf[index + 1] - logf[index])
        margin = -20 * (level[index] + fraction * (level[index + 1] - level[index]))
        crossings.append((margin, 10 ** at))
    if not crossings:
        raise wrdata.MeasureError(f"the phase never reaches -180 degrees up to {frequency[-1]:.3g} Hz")
    return crossings


def double_injection(returned, forward, current):
    """Loop gain from a voltage and a current injected at one break.

    returned and forward are the node voltages on either side of a series probe source driven
    with 1 V (forward = returned + 1); current is the part of a 1 A injection into the forward
    side that crosses the probe to the returning side. Middlebrook's combination of the two
    return ratios holds for a break that is loaded from both sides.
    """
    returned, forward, current = (np.asarray(column, dtype=complex) for column in (returned, forward, current))
    if not np.allclose(forward - returned, 1, atol=1e-6):
        raise wrdata.MeasureError("the probe source does not drive 1 V across the break")
    if np.any(np.abs(1 - current) < 1e-15) or np.any(np.abs(forward) < 1e-15):
        raise wrdata.MeasureError("an injection sees no load on its forward side")
    voltage_ratio = -returned / forward
    current_ratio = current / (1 - current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def main():
    # read both injections written by the deck
    columns = ["frequency", "return_re", "return_im", "forward_re", "forward_im", "current_re", "current_im"]
    table = wrdata.read(wrdata.run_dir() / "loop.txt", required=columns)
    loop = double_injection(table["return_re"] + 1j * table["return_im"],
                            table["forward_re"] + 1j * table["forward_im"],
                            table["current_re"] + 1j * table["current_im"])
    print(f"stability: {len(loop)} points, loop gain {20 * np.log10(abs(loop[0])):.1f} dB at the lowest frequency",
          flush=True)

    # judge the worst unity crossing
    crossings = unity_crossings(table["frequency"], loop)
    margin, frequency = min(crossings)
    print(f"stability: {len(crossings)} unity crossing(s)", flush=True)
    wrdata.emit("phase_margin_deg", margin)
    wrdata.emit("unity_gain_mhz", frequency / 1e6)

    # judge the worst crossing of the negative real axis
    gain_margin, frequency = min(phase_crossings(table["frequency"], loop))
    print(f"stability: gain margin found at {frequency / 1e6:.4g} MHz", flush=True)
    wrdata.emit("gain_margin_db", gain_margin)


if __name__ == "__main__":
    main()
