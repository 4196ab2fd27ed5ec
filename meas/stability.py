"""Servo phase margin"""
import numpy as np

from meas import wrdata


def unity_crossings(frequency, loop):
    """Phase margin in degrees and frequency in Hz at each fall of |loop| through 1."""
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
    level = np.log10(np.abs(loop))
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


def main():
    # read the return ratio written by the deck
    table = wrdata.read(wrdata.run_dir() / "loop.txt", required=["frequency", "loop_re", "loop_im"])
    loop = table["loop_re"] + 1j * table["loop_im"]
    print(f"stability: {len(loop)} points, loop gain {20 * np.log10(abs(loop[0])):.1f} dB at the lowest frequency",
          flush=True)

    # judge the worst unity crossing
    crossings = unity_crossings(table["frequency"], loop)
    margin, frequency = min(crossings)
    print(f"stability: {len(crossings)} unity crossing(s)", flush=True)
    wrdata.emit("phase_margin_deg", margin)
    wrdata.emit("unity_gain_mhz", frequency / 1e6)


if __name__ == "__main__":
    main()
