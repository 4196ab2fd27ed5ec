"""Calibration figures from the calibrate bench's record"""
import os
from pathlib import Path

import numpy as np

from meas import signals, wrdata
from meas.wrdata import MeasureError
from model import blocks
from model import chain as model_chain
from model import seed as model_seed

CLOCK_PERIOD = 250e-9
STAGES = 7
SETTLE_CYCLES = 2

# the bench's photocurrent ramp, up then down, timed from CAL_DONE
RAMP_DELAY = 2e-6
RAMP_TIME = 3.875e-6
RAMP_MARGIN = 0.5e-6

STAGE_NODES = [("xmajnull.xchain.xcore.midp", "xmajnull.xchain.xcore.midn")] + [
    (f"xmajnull.xchain.s{stage}p", f"xmajnull.xchain.s{stage}n") for stage in range(1, 6)
] + [("xmajnull.outp", "xmajnull.outn")]


def control_name(stage, crossbar):
    return f"xmajnull.c{stage}x{crossbar}"


def codes_from_controls(x1, x2, x3):
    """Codes rebuilt from crossbar controls given as 0 or 1: x1 = b2^b1, x2 = b1^b0, x3 = b0."""
    x1, x2, x3 = (np.asarray(value, dtype=int) for value in (x1, x2, x3))
    b0 = x3
    b1 = x2 ^ b0
    b2 = x1 ^ b1
    return 4 * b2 + 2 * b1 + b0


def logic_levels(values, high):
    # refuse a control caught between levels
    values = np.asarray(values, dtype=float)
    levels = values > high / 2
    settled = (values < 0.1 * high) | (values > 0.9 * high)
    return levels.astype(int), settled


def cycles(time, busy, done, high, period=CLOCK_PERIOD):
    """Clock cycles from cal_busy rising to cal_done rising."""
    start = signals.first_crossing(time, busy, high / 2)
    end = signals.first_crossing(time, done, high / 2)
    if end <= start:
        raise MeasureError("cal_done rose before cal_busy")
    return round((end - start) / period), end


def stage_codes(columns, at_index, high, settled_only=True):
    """Each stage's code from its crossbar controls; transitions pass only with settled_only off."""
    codes = []
    for stage in range(STAGES):
        bits = []
        for crossbar in (1, 2, 3):
            levels, settled = logic_levels(columns[control_name(stage, crossbar)][at_index], high)
            if settled_only and not np.all(settled):
                raise MeasureError(f"stage {stage} control x{crossbar} is not at a logic level")
            bits.append(levels)
        codes.append(codes_from_controls(*bits))
    return codes


def settled_probes(time, codes, clock_edges, window, settle=SETTLE_CYCLES):
    """Times 5 ns before each clock edge in the window whose code has held for settle cycles."""
    start, end = window
    edges = clock_edges[(clock_edges > start) & (clock_edges < end)]
    if edges.size == 0:
        raise MeasureError("no clock edge in the stage's window")
    probe = edges - 5e-9
    code_at = np.interp(probe, time, codes)
    change = np.interp(probe - settle * CLOCK_PERIOD, time, codes)
    settled = np.abs(code_at - change) < 0.5
    return probe[settled], np.rint(code_at[settled]).astype(int)


def trim_step(time, output, codes, clock_edges, window, settle=SETTLE_CYCLES):
    """Least-squares slope of a stage's settled output against its own code, in V per code."""
    probe, code = settled_probes(time, codes, clock_edges, window, settle)
    if np.unique(code).size < 2:
        raise MeasureError("a stage's window holds fewer than two settled codes")
    slope, _ = np.polyfit(code, signals.sample(time, output, probe), 1)
    return slope


def ramp_gains(time, outputs, vin, clock_edges, window):
    """Each stage's gain from its output against its input's at the clock edges of the ramp."""
    start, end = window
    probe = clock_edges[(clock_edges > start) & (clock_edges < end)] - 5e-9
    if probe.size < 3:
        raise MeasureError("fewer than three clock edges on the ramp")
    previous = signals.sample(time, vin, probe)
    if np.ptp(previous) <= 0:
        raise MeasureError("the ramp does not move the input")
    gains = []
    for output in outputs:
        present = signals.sample(time, output, probe)
        gain, _ = np.polyfit(previous, present, 1)
        gains.append(gain)
        previous = present
    return gains


def stage_offset(time, output, previous, codes, clock_edges, window, gain, steps,
                 settle=SETTLE_CYCLES):
    """Input-referred offset of a stage, from its settled output at each code of its search."""
    probe, code = settled_probes(time, codes, clock_edges, window, settle)
    if probe.size == 0:
        raise MeasureError("a stage's window holds no settled code")
    present = signals.sample(time, output, probe)
    before = signals.sample(time, previous, probe)
    trims = np.array([model_chain.trim(steps, value) for value in code])
    return float(np.mean((present - trims) / gain - before))


def flip_edge(time, d1, clock_edges, high, ramp_start, ramp_end, rising=True):
    """Clock edge at which the centre comparator first changes its decision on a ramp.

    On a rising ramp the comparator must start low and the first high decision counts; on a
    falling ramp it must start high and the first low decision counts.
    """
    inside = (time >= ramp_start) & (time <= ramp_end)
    if not np.any(inside):
        raise MeasureError("the record does not cover the ramp")
    start_high = signals.sample(time, d1, ramp_start)[0] > high / 2
    if start_high == rising:
        state = "high" if rising else "low"
        raise MeasureError(f"the centre comparator is already {state} when the ramp starts")
    flip = signals.first_crossing(time, d1, high / 2, rising=rising, after=ramp_start)
    if flip > ramp_end:
        raise MeasureError("the centre comparator never flips during the ramp")
    decided = clock_edges[clock_edges < flip]
    if decided.size == 0 or decided[-1] < ramp_start:
        raise MeasureError("no clock edge between the ramp start and the flip")
    return decided[-1]


def residual(time, d1, vin, vref, clock_edges, high, ramp_start, ramp_end, rising=True):
    """V(IN) - V(REF) at the clock edge where the centre comparator first changes its decision."""
    edge = flip_edge(time, d1, clock_edges, high, ramp_start, ramp_end, rising)
    return signals.sample(time, np.asarray(vin) - np.asarray(vref), edge)[0]


def main():
    folder = wrdata.run_dir()
    print(f"reading {folder / 'calibrate.txt'}", flush=True)
    names = ["time", "clk", "xmajnull.cal_busy", "cal_done", "d1", "in", "xmajnull.xchain.ref",
             "vddd"]
    names += [control_name(stage, crossbar) for stage in range(STAGES) for crossbar in (1, 2, 3)]
    names += [node for pair in STAGE_NODES for node in pair]
    columns = wrdata.read(folder / "calibrate.txt", required=names)
    time = columns["time"]
    high = float(columns["vddd"][-1])

    count, done_time = cycles(time, columns["xmajnull.cal_busy"], columns["cal_done"], high)
    ramp_start = done_time + RAMP_DELAY
    ramp_peak = ramp_start + RAMP_TIME
    ramp_end = ramp_peak + RAMP_TIME
    wrdata.emit("cycles", count)

    final = stage_codes(columns, -1, high)
    for stage, code in enumerate(final):
        wrdata.emit(f"code{stage}", int(code))

    # trim step of each stage during its own search
    # The last stage is tracked a step every two cycles, and settles within one.
    edges = signals.crossings(time, columns["clk"], high / 2, rising=True)
    codes = stage_codes(columns, slice(None), high, settled_only=False)
    busy_start = signals.first_crossing(time, columns["xmajnull.cal_busy"], high / 2)
    outputs = [columns[positive] - columns[negative] for positive, negative in STAGE_NODES]
    windows, settles, steps = [], [], []
    for stage in range(STAGES):
        changes = time[np.nonzero(np.diff(codes[stage]))[0] + 1]
        changes = changes[changes >= busy_start - CLOCK_PERIOD]
        if changes.size == 0:
            raise MeasureError(f"stage {stage} code never changed during calibration")
        # end the window at CAL_DONE, where the input switches from REF to IN
        windows.append((changes[0] - CLOCK_PERIOD,
                        min(changes[-1] + (SETTLE_CYCLES + 1.5) * CLOCK_PERIOD, done_time)))
        settles.append(1 if stage == STAGES - 1 else SETTLE_CYCLES)
        steps.append(trim_step(time, outputs[stage], codes[stage], edges, windows[stage],
                               settles[stage]))
        wrdata.emit("trim_step_mv", steps[stage] * 1e3)

    # read the flip on both ramps; their mean cancels the read's step and the comparator's memory
    read = (time, columns["d1"], columns["in"], columns["xmajnull.xchain.ref"], edges, high)
    rising = residual(*read, ramp_start, ramp_peak, rising=True)
    falling = residual(*read, ramp_peak, ramp_end, rising=False)
    offset = 0.5 * (rising + falling)
    wrdata.emit("residual_rising_uv", rising * 1e6)
    wrdata.emit("residual_falling_uv", falling * 1e6)
    wrdata.emit("residual_signed_uv", offset * 1e6)
    wrdata.emit("residual_uv", abs(offset) * 1e6)

    # the model at this seed: bit steps from the blocks, the rest from this record
    nodes = [("xmajnull.xchain.ref", "xmajnull.xchain.ref")] + list(STAGE_NODES[:-1])
    at_end = np.searchsorted(time, done_time - CLOCK_PERIOD)
    common = {name: 0.5 * (columns[positive][at_end] + columns[negative][at_end])
              for name, (positive, negative) in zip(model_chain.NAMES, nodes)}
    bits = block_steps(folder, common, float(columns["in"][at_end]))
    gains = ramp_gains(time, outputs, columns["in"] - columns["xmajnull.xchain.ref"], edges,
                       (ramp_start + RAMP_MARGIN, ramp_end - RAMP_MARGIN))
    offsets = []
    for stage in range(STAGES):
        previous = outputs[stage - 1] if stage else np.zeros_like(time)
        offsets.append(stage_offset(time, outputs[stage], previous, codes[stage], edges,
                                    windows[stage], gains[stage], bits[stage], settles[stage]))
    flips = [flip_edge(time, columns["d1"], edges, high, ramp_start, ramp_peak, rising=True),
             flip_edge(time, columns["d1"], edges, high, ramp_peak, ramp_end, rising=False)]
    comparator = -float(np.mean(signals.sample(time, outputs[-1], flips)))
    channel = model_seed.channel_at_state(gains, offsets, bits, comparator)
    model_codes, _, model_offset = model_seed.calibrate(channel)

    for stage in range(STAGES):
        wrdata.emit("stage_gain", gains[stage])
        wrdata.emit("model_trim_step_mv", code_step(bits[stage]) * 1e3)
    for stage, code in enumerate(model_codes):
        wrdata.emit(f"model_code{stage}", int(code))
    wrdata.emit("comparator_offset_mv", comparator * 1e3)
    wrdata.emit("model_residual_uv", model_offset * 1e6)
    wrdata.emit("model_error_uv", abs(model_offset - offset) * 1e6)
    wrdata.emit("trim_step_error_pct", max(abs(code_step(bit) / step - 1) * 100
                                           for bit, step in zip(bits, steps)))


def code_step(bits):
    """Least-squares step per code of a trim whose bits step by bits[i]: sum 2^i s_i / 21."""
    return sum(step * (1 << bit) for bit, step in enumerate(bits)) / 21


def deck_header(folder, netlist):
    """The corner's model, seed and parameter lines, as signoff put them above the deck's cells.

    A deck's post gets SIGNOFF_HEADER, but the file is written only for command benches, so the
    lines are taken from the run's own deck when it is absent.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if header and Path(header).is_file():
        return header
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck, and no header file")
    lines = deck.read_text().splitlines()
    include = f".include {Path(netlist).name}"
    if include not in lines:
        raise MeasureError(f"{deck}: no line '{include}' below the header")
    path = folder / "block_header.spice"
    path.write_text("\n".join(lines[1:lines.index(include)]) + "\n")
    return str(path)


def block_steps(folder, common, sink):
    """Mean bit steps at high gain of each stage, from the model's stage decks at this corner and seed.

    The decks run in their own folder, with this record's common modes and sink voltage in place of
    the chain deck's operating point.
    """
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("SIGNOFF_NETLIST must be set")
    header = deck_header(folder, netlist)
    blocks_folder = folder / "blocks"
    operating = {"sink": sink}
    operating.update({blocks.COMMON_MODES[name]: value for name, value in common.items()})
    try:
        blocks.prepare(blocks_folder, header, netlist)
        blocks.write_operating(blocks_folder / "operating.raw", operating)
        stages = blocks.stage_parameters(blocks_folder)
    except blocks.BlockError as error:
        raise MeasureError(f"block simulation: {error}") from None
    return [np.mean(np.array(stages[name]["steps_v"]["high"]), axis=0)
            for name in model_chain.NAMES]

if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"calibrate: {error}")
