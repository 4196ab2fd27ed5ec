"""Servo start-up time"""
import os

import numpy as np

from meas import wrdata

TOLERANCE = 0.02
SUPPLY_SHARE = 0.9
SETTLED_RECORD = 10e-6


def crossing_time(time, signal, level):
    # find the first sample at or above the level, then interpolate
    above = np.nonzero(signal >= level)[0]
    if len(above) == 0:
        raise wrdata.MeasureError(f"the supply never reaches {level:.4g} V")
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def settle_time(time, current, tolerance=TOLERANCE):
    """Time after which the current stays within tolerance of its last value."""
    final = current[-1]
    if not final > 0:
        raise wrdata.MeasureError(f"final tail current {final:.3g} A is not positive")
    outside = np.nonzero(np.abs(current - final) > tolerance * final)[0]
    if len(outside) == 0:
        return time[0]
    index = outside[-1]
    if index == len(time) - 1:
        raise wrdata.MeasureError("the tail current is still moving at the end of the record")
    return time[index + 1]


def startup_settle(time, supply, currents, vdd):
    """Seconds from the supply reaching 90 % of vdd until every current has settled."""
    if len(time) < 3 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise wrdata.MeasureError("time column is not increasing")
    if not currents:
        raise wrdata.MeasureError("no tail currents in the table")
    start = crossing_time(time, supply, SUPPLY_SHARE * vdd)
    worst = start
    for name, current in currents.items():
        settled = settle_time(time, current)
        if time[-1] - settled < SETTLED_RECORD:
            raise wrdata.MeasureError(f"{name} settles too close to the end of the record")
        print(f"startup: {name} within {TOLERANCE:.0%} from {settled * 1e6:.3f} us", flush=True)
        worst = max(worst, settled)
    return worst - start


def main():
    # read the supply and every tail current
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise wrdata.MeasureError("SIGNOFF_VDD is not set")
    table = wrdata.read(wrdata.run_dir() / "table.txt", required=["time", "v(vdda)"])
    currents = {name: column for name, column in table.items() if name.startswith("i(")}
    print(f"startup: {len(table['time'])} rows, {len(currents)} tail currents, vdd {vdd} V", flush=True)

    # measure from the supply edge to the last tail settling
    settle = startup_settle(table["time"], table["v(vdda)"], currents, vdd)
    wrdata.emit("settle_us", settle * 1e6)


if __name__ == "__main__":
    main()
