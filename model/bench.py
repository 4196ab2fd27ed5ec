"""Model bench: block parameters at the corner, then calibration over mismatch draws"""
import json
import os
import sys

import numpy as np

from meas import wrdata
from model import blocks, chain, search
from model.montecarlo import DRAWS, Population, Spread, StageSpread, residuals, worst_percentile

# numpy's draws repeat for each sample: this base and the sample's seed
DRAW_SEED = 20261221
LOWEST_STATE = 0


def stage_spread(entry):
    """Spreads of one stage from its simulated instances; the LNA has no low gain."""
    low = "low" if "low" in entry["gain"] else "high"
    gain = (Spread.of(entry["gain"][low]), Spread.of(entry["gain"]["high"]))
    offset = (Spread.of(entry["offset_v"][low]), Spread.of(entry["offset_v"]["high"]))
    steps = tuple(tuple(Spread.of(np.asarray(entry["steps_v"][level])[:, bit])
                        for bit in range(chain.BITS)) for level in (low, "high"))
    return StageSpread(gain=gain, offset=offset, steps=steps)


def population(parameters):
    """The model's parameters from the block simulations.

    The noise of each state is the chain's at the comparator and the preamplifier's, added in
    power. Both are estimates from .noise.
    """
    stages = [stage_spread(parameters["stages"][name]) for name in chain.NAMES]
    comparator = Spread.of(parameters["comparator"]["offset_v"])
    if comparator.sigma == 0 or any(stage.offset[1].sigma == 0 for stage in stages):
        raise blocks.BlockError("the block simulations show no mismatch; run with samples")
    preamp = parameters["comparator"]["preamp_noise_rms_v"]
    noise = [float(np.hypot(value, preamp)) for value in parameters["noise_at_comparator"]["rms_v"]]
    if len(noise) != chain.STATES:
        raise blocks.BlockError("noise is needed for every gain state")
    return Population(stages=stages, comparator_offset=comparator, noise=noise)


def main():
    parameters = blocks.measure()
    for name, value in blocks.figures(parameters).items():
        wrdata.emit(name, value)

    model = population(parameters)
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    print(f"running {DRAWS} draws of calibration over {chain.STATES} gain states", flush=True)
    draws = residuals(model, DRAWS, seed=[DRAW_SEED, sample])
    p99, worst = worst_percentile(draws.residual)
    np.savetxt(wrdata.run_dir() / "residuals.txt", draws.residual * 1e3, fmt="%.5f",
               header="residual at the centre comparator (mV), one row a draw, one column a "
                      "gain state 0 to 11")

    # input-referred offset in the lowest state, before and after trim
    before = draws.untrimmed[:, LOWEST_STATE] / draws.gain[:, LOWEST_STATE]
    after = draws.residual[:, LOWEST_STATE] / draws.gain[:, LOWEST_STATE]

    wrdata.emit("residual_p99_mv", p99 * 1e3)
    wrdata.emit("residual_median_mv", float(np.median(worst)) * 1e3)
    wrdata.emit("worst_state", int(np.argmax(np.percentile(np.abs(draws.residual), 99, axis=0))))
    wrdata.emit("cycles_longest", int(draws.cycles.max()))
    wrdata.emit("offset_untrimmed_10db_sigma_mv", float(np.std(before, ddof=1)) * 1e3)
    wrdata.emit("offset_trimmed_10db_p99_uv", float(np.percentile(np.abs(after), 99)) * 1e6)
    (wrdata.run_dir() / "model.json").write_text(json.dumps({
        "residual_p99_mv": p99 * 1e3, "draws": DRAWS, "noise_v": model.noise}, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, wrdata.MeasureError, ValueError) as error:
        sys.exit(f"model bench failed: {error}")
