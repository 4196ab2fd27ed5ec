"""VB follower ringing"""
import numpy as np

from meas import wrdata

STEP_TIME = 10e-6
BASELINE = 1e-6
FINAL = 2e-6
CASES = ("step0.txt", "step1.txt")


def ringing(time, signal, step_time=STEP_TIME):
    """Swing past the final value after the largest excursion, in percent of that excursion.

    Returns the percentage and the excursion in volts. For a pole pair of damping ratio zeta the
    percentage is exp(-pi zeta / sqrt(1 - zeta^2)), whether the record is a step or an impulse.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 10 or len(signal) != len(time) or np.any(np.diff(time) <= 0):
        raise wrdata.MeasureError("time column is not increasing")
    if time[0] > step_time - BASELINE or time[-1] < step_time + 2 * FINAL:
        raise wrdata.MeasureError("the record does not cover the step")

    # settle on the level before the step and at the end of the record
    before = signal[(time >= step_time - BASELINE) & (time < step_time)]
    after = signal[time >= time[-1] - FINAL]
    if len(before) == 0 or len(after) == 0:
        raise wrdata.MeasureError("no samples before the step or at the end of the record")
    final = after.mean()

    # find the largest excursion from the final value, the level before the step included
    response = np.concatenate(([before.mean()], signal[time >= step_time])) - final
    peak = int(np.argmax(np.abs(response)))
    excursion = response[peak]
    if abs(excursion) < 1e-6:
        raise wrdata.MeasureError(f"the step moved the signal by only {excursion * 1e6:.3g} uV")

    # measure the swing of the other sign that follows it
    swing = -np.sign(excursion) * response[peak:]
    return max(0.0, swing.max()) / abs(excursion) * 100, excursion


def worst(records):
    """Largest ringing over (name, time, signal) records."""
    if not records:
        raise wrdata.MeasureError("no step records")
    figures = []
    for name, time, signal in records:
        percent, excursion = ringing(time, signal)
        print(f"follower: {name} excursion {excursion * 1e3:.4f} mV, ringing {percent:.2f} %", flush=True)
        figures.append(percent)
    return max(figures)


def main():
    # read each case and judge the worst
    folder = wrdata.run_dir()
    records = []
    for name in CASES:
        table = wrdata.read(folder / name, required=["time", "vb"])
        records.append((name, table["time"], table["vb"]))
    wrdata.emit("vb_ringing_pct", worst(records))


if __name__ == "__main__":
    main()
