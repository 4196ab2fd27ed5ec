"""Block simulations for the error model"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meas import wrdata
from model.chain import BITS, STATES, trim
from model.chain import NAMES as STAGES
from model.search import MID_CODE

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"

# instances are placed in groups of ten: the stage decks' groups, and each comparator's
UNITS = 10
STAGE_GROUPS = 6
COMPARATOR_GROUPS = (2, 6, 2, 2)

OUTER_STAGES = ["pga2", "pga3", "pga4", "pga5", "pga6"]

# vectors of the chain deck's operating point, which the other decks load
COMMON_MODES = {stage: f"cm_{stage}" for stage in STAGES}
OPERATING = ["sink", *COMMON_MODES.values(), "cm_out", "mid", "lo1", "hi1", "lo2", "hi2", "lo4",
             "hi4"]

# differential input step for each stage's gain
INPUT_STEP = 4e-3

# output noise band at the centre comparator, as the chain deck integrates it
# The lower end is about the rate of a whole calibration of twelve states (1,900 cycles), so
# slower noise counts as offset that every decision of a state shares.
NOISE_BAND = (1e3, 100e6)
PREAMP_BAND = (1e3, 10e9)

# comparator loops: slicer comparators 0 to 3 (-VT/2, 0, +VT, +2VT), the centre one is 1
COMPARATORS = 4
CENTRE = 1
FIRST_STEPS = (32e-3, 16e-3, 64e-3, 128e-3)
DECISIONS = 6
CLOCK_PERIOD = 250e-9
CLOCK_START = 250e-9
LOOP_END = CLOCK_START + (DECISIONS - 1) * CLOCK_PERIOD + 240e-9

# log lines that void a run; warnings count only for a solver stop, since gmin stepping warns
# on its way to a good operating point
FAILURES = ["timestep too small", "aborted", "no convergence", "error", "failed", "fatal"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.()#,\[\]]*)\s*=\s*(\S+)\s*$")


class BlockError(RuntimeError):
    """A block simulation failed or its output could not be read."""


# Parsing

def parse_values(text):
    """Every `name = value` line of an ngspice log, in order, as (name, float) pairs.

    A value that is not a finite number raises BlockError, so a nan or a garbled line
    never becomes a figure.
    """
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, field = match.groups()
        if not re.fullmatch(NUMBER, field):
            raise BlockError(f"line {number}: {name} has no number ({field})")
        value = float(field)
        if not math.isfinite(value):
            raise BlockError(f"line {number}: {name} is not finite")
        values.append((name.lower(), value))
    return values


def unique(values, names):
    """Look up each name exactly once."""
    found = {}
    for name, value in values:
        if name in found:
            raise BlockError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BlockError(f"missing values: {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return {name: found[name.lower()] for name in names}


# Fitting

def bit_steps(outputs, reference):
    """Bit steps from outputs at codes 5, 6 and 0 against the mid code 4.

    Codes 5 and 6 set bits 0 and 1 on top of bit 2, and code 0 clears bit 2.
    """
    return np.array([outputs[0] - reference, outputs[1] - reference, reference - outputs[2]])


def fit_stage(inputs, outputs, low_input, high_input):
    """Gain, input-referred offset and bit steps of one stage at one gain setting.

    inputs and outputs are differential voltages, arrays over the operating points of one
    setting: the mid code at low_input and at high_input, then codes 5, 6 and 0 at low_input.
    inputs are the stage's own differential inputs (for PGA1 the LNA output), which may move
    with the codes of earlier stages. Arrays may carry a trailing instance axis.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape[0] != 5 or outputs.shape != inputs.shape:
        raise BlockError(f"a stage fit needs five operating points, got {inputs.shape[0]}")
    swing = inputs[1] - inputs[0]
    if np.any(np.abs(swing) < 0.2 * abs(high_input - low_input)):
        raise BlockError("the input step did not reach the stage")
    gain = (outputs[1] - outputs[0]) / swing
    # strip the input's own movement, then the trim, to leave the offset
    own = outputs - gain * inputs
    steps = bit_steps(own[2:], own[0])
    offset = (outputs[0] - trim(steps, MID_CODE)) / gain - inputs[0]
    return gain, offset, steps


# Decks

def stage_ops():
    """Settings of each point of the stage sweep, as the sweep fixture's tables set them.

    Each entry is (gain setting, input sign, LNA code, PGA code). The LNA's bits move with the
    PGAs at the mid code, so PGA1's steps are not mixed with the LNA's.
    """
    ops = []
    for setting in ("high", "low"):
        ops.append((setting, -1, MID_CODE, MID_CODE))
        ops.append((setting, +1, MID_CODE, MID_CODE))
        for code in (5, 6, 0):
            ops.append((setting, -1, MID_CODE, code))
    for code in (5, 6, 0):
        ops.append(("high", -1, code, MID_CODE))
    return ops


def instance_names(groups):
    """Group and unit of every instance, in the order of the decks' groups."""
    return [(group, unit) for group in range(1, groups + 1) for unit in range(1, UNITS + 1)]


def stage_nodes(groups=STAGE_GROUPS):
    """Differential output nodes per stage and instance, as (positive, negative) names."""
    nodes = {}
    for stage in STAGES:
        nodes[stage] = []
        for group, unit in instance_names(groups):
            if stage == "lna":
                prefix = f"xgroup{group}.xcore{unit}.mid"
            else:
                prefix = f"xgroup{group}.{stage}_{unit}"
            nodes[stage].append((f"{prefix}p", f"{prefix}n"))
    return nodes


def loop_node(kind, group, unit):
    return f"xcmp{kind}_{group}.xloop{unit}.diff"


def write_operating(path, values):
    """The operating point that the block decks load, as an ngspice ASCII raw file of one point.

    The chain deck writes this file itself; it is written here only where the numbers come from
    another run (the calibrate bench's record).
    """
    names = list(values)
    for name in names:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise BlockError(f"{name}: not a vector name")
        if not math.isfinite(values[name]):
            raise BlockError(f"{name}: not finite")
    lines = ["Title: majnull model operating point", "Date: none", "Plotname: Operating Point",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[names[0]]:.15e}"]
    lines += [f"\t{values[name]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_operating(path):
    """Vectors of a one-point ASCII raw file, by name, with a node voltage's v( ) taken off."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BlockError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise BlockError(f"{path}: {points} points, expected one")
    names = [wrdata.key_of(line.split()[1]) for line in lines[first:first + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise BlockError(f"{path}: {len(fields) - 1} values for {count} vectors")
    values = {}
    for name, field in zip(names, fields[1:]):
        if not re.fullmatch(NUMBER, field) or not math.isfinite(float(field)):
            raise BlockError(f"{path}: {name} has no number ({field})")
        values[name] = float(field)
    return values


# Runs

def spice_init(folder):
    """Load the kit's OSDI models in the run folder, where ngspice looks for .spiceinit."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BlockError("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set ng_nomodcheck"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = osdi / f"{name}.osdi"
        if not path.is_file():
            raise BlockError(f"{path}: no such model")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(folder, header, netlist):
    """Put the corner's header and the cells under the names that the block decks include."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        source = Path(source)
        if not source.is_file():
            raise BlockError(f"{source}: no such file")
        target = folder / name
        if not (target.exists() and target.samefile(source)):
            shutil.copyfile(source, target)
    spice_init(folder)


def check_log(text, name):
    """Refuse a log that reports a solver stop or any other error."""
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("osdi(debug)"):
            continue
        if lowered.startswith("warning") and "timestep too small" not in lowered:
            continue
        for pattern in FAILURES:
            if pattern in lowered:
                raise BlockError(f"{name}: {line.strip()}")


def simulate(folder, name):
    """Run one of the block decks in batch in the run folder and return its log."""
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise BlockError(f"{deck}: no such deck")
    print(f"running {name}", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log, name)
    print(f"{name} took {time.monotonic() - start:.0f} s", flush=True)
    return log


def differential(columns, pair):
    return columns[pair[0]] - columns[pair[1]]


def fit_group(columns, stages, groups=STAGE_GROUPS):
    """Per-instance parameters of the stages in one stage table."""
    ops = stage_ops()
    if len(columns["v-sweep"]) != len(ops):
        raise BlockError(f"{len(columns['v-sweep'])} sweep points, expected {len(ops)}")
    nodes = stage_nodes(groups)
    instances = groups * UNITS
    high = [index for index, op in enumerate(ops) if op[0] == "high"][:5]
    low = [index for index, op in enumerate(ops) if op[0] == "low"]
    lna_bits = [index for index, op in enumerate(ops) if op[2] != MID_CODE]
    results = {}
    for stage in stages:
        present = [pair for pair in nodes[stage] if pair[0] in columns and pair[1] in columns]
        if len(present) != instances:
            raise BlockError(f"{stage}: {len(present)} of {instances} instances in the table")
        outputs = np.array([differential(columns, pair) for pair in nodes[stage]]).T
        if stage == "lna":
            inputs = np.repeat(differential(columns, ("in_lnap", "in_lnan"))[:, None],
                               instances, 1)
            rows = high[:2] + lna_bits
        elif stage == "pga1":
            inputs = np.array([differential(columns, pair) for pair in nodes["lna"]]).T
            rows = high
        else:
            inputs = np.repeat(differential(columns, (f"in_{stage}p", f"in_{stage}n"))[:, None],
                               instances, 1)
            rows = high
        settings = {"high": rows} if stage == "lna" else {"high": rows, "low": low}
        entry = {"gain": {}, "offset_v": {}, "steps_v": {}}
        for setting, chosen in settings.items():
            gain, offset, steps = fit_stage(inputs[chosen], outputs[chosen],
                                            -INPUT_STEP / 2, INPUT_STEP / 2)
            entry["gain"][setting] = gain.tolist()
            entry["offset_v"][setting] = offset.tolist()
            entry["steps_v"][setting] = steps.T.tolist()
        results[stage] = entry
    return results


def comparator_thresholds(columns, kind, groups=None):
    """Each loop's final input of one comparator kind, and a check that it homed in from both sides.

    The inputs are relative to the comparator's nominal threshold, the difference of its taps.
    A loop whose decisions all went one way ended outside its range: that fails the centre
    comparator, which the model uses, and leaves nan for the outer ones, whose spreads are only
    printed with a count of such instances.
    """
    groups = COMPARATOR_GROUPS[kind] if groups is None else groups
    thresholds = []
    time_axis = columns["time"]
    if time_axis[-1] < LOOP_END - 5e-9:
        raise BlockError("the loop record ends before the last update")
    before = [CLOCK_START + index * CLOCK_PERIOD - 5e-9 for index in range(DECISIONS)]
    expected = FIRST_STEPS[kind] / 2 ** np.arange(DECISIONS)
    for group, unit in instance_names(groups):
        name = loop_node(kind, group, unit)
        where = f"comparator {kind}, group {group}, unit {unit}"
        if name not in columns:
            raise BlockError(f"{where}: no loop record")
        track = np.interp(before + [time_axis[-1]], time_axis, columns[name])
        moves = np.diff(track)
        # The solver integrates the smooth update pulse to within a few percent.
        if not np.allclose(np.abs(moves), expected, rtol=0.1):
            raise BlockError(f"{where}: loop steps {moves} are not the schedule")
        if np.all(moves > 0) or np.all(moves < 0):
            if kind == CENTRE:
                raise BlockError(f"{where}: every decision went one way, threshold outside the "
                                 "loop's range")
            thresholds.append(math.nan)
            continue
        thresholds.append(track[-1])
    return np.array(thresholds)


def merge_tables(paths):
    """Columns of several tables of one sweep, which must share the sweep's points."""
    merged = wrdata.Columns()
    for path in paths:
        columns = wrdata.read(path)
        if "v-sweep" not in columns:
            raise BlockError(f"{path}: no sweep column")
        if "v-sweep" in merged and not np.array_equal(merged["v-sweep"], columns["v-sweep"]):
            raise BlockError(f"{path}: another sweep than the tables before it")
        for name, values in columns.items():
            merged.setdefault(name, values)
    return merged


def stage_parameters(folder, groups=STAGE_GROUPS):
    """Gain, offset and bit steps of every instance of every stage, from two DC sweeps.

    The folder holds header.spice, cells.spice and the operating point, operating.raw.
    """
    folder = Path(folder)
    simulate(folder, "core")
    stages = fit_group(wrdata.read(folder / "core.txt"), ["lna", "pga1"], groups)
    simulate(folder, "outer")
    columns = merge_tables([folder / f"outer_{stage}.txt" for stage in OUTER_STAGES])
    stages.update(fit_group(columns, OUTER_STAGES, groups))
    return stages


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD",
             "SIGNOFF_CORNER", "SIGNOFF_SEED"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def chain_values(log):
    """The chain deck's codes, operating point, poles and noise from its log."""
    names = ([f"code{stage}" for stage in range(7)] + OPERATING
             + [f"pole_{setting}_{stage}" for setting in ("high", "low") for stage in range(7)]
             + [f"noise_state_{state}" for state in range(STATES)])
    values = [(name, value) for name, value in parse_values(log) if not name.startswith("dc_db_")]
    return unique(values, names)


def write_offsets(path, offsets):
    """Every comparator instance's offset, one row an instance; nan where its loop ran out of range."""
    rows = [(kind, group, unit, 1e3 * value) for kind, values in enumerate(offsets)
            for (group, unit), value in zip(instance_names(len(values) // UNITS), values)]
    header = ("offset of each slicer comparator instance, referred to the chain output: the "
              "comparator decides high when v_out + offset exceeds its taps' threshold; nan "
              "where the threshold lay outside the loop's range\n"
              "comparator group unit offset_mv")
    np.savetxt(path, np.array(rows), fmt=["%d", "%d", "%d", "%.4f"], header=header)


def measure():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    prepare(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    start = time.monotonic()

    # chain: codes, operating point for the other decks, poles, noise
    chain = chain_values(simulate(folder, "chain"))
    operating = read_operating(folder / "operating.raw")
    missing = [name for name in OPERATING if name not in operating]
    if missing:
        raise BlockError(f"operating.raw lacks {', '.join(missing)}")

    stages = stage_parameters(folder)
    for index, stage in enumerate(STAGES):
        stages[stage]["input_common_mode_v"] = chain[COMMON_MODES[stage]]
        taus = {"high": 1 / (2 * math.pi * chain[f"pole_high_{index}"])}
        if stage != "lna":
            taus["low"] = 1 / (2 * math.pi * chain[f"pole_low_{index}"])
        stages[stage]["tau_s"] = taus
        stages[stage]["code_43db"] = int(round(chain[f"code{index}"]))

    # comparators: the loop's final input is the threshold against the taps' own
    simulate(folder, "comparator")
    columns = wrdata.read(folder / "comparator.txt")
    offsets = [-comparator_thresholds(columns, kind) for kind in range(COMPARATORS)]
    write_offsets(folder / "comparator_offsets.txt", offsets)
    log = simulate(folder, "preamp")
    preamp = unique(parse_values(log), ["preamp_gain", "preamp_noise"])
    if preamp["preamp_gain"] <= 0:
        raise BlockError("preamplifier gain is not positive")

    parameters = {
        "corner": settings["SIGNOFF_CORNER"],
        "seed": int(settings["SIGNOFF_SEED"]),
        "vdd_v": vdd,
        "instances": {"stage": STAGE_GROUPS * UNITS,
                      "comparator": [groups * UNITS for groups in COMPARATOR_GROUPS]},
        "stages": stages,
        "comparator": {
            "offset_v": offsets[CENTRE].tolist(),
            "preamp_noise_rms_v": preamp["preamp_noise"] / preamp["preamp_gain"],
            "preamp_noise_band_hz": list(PREAMP_BAND),
            "note": "offset_v is added to the chain output: the comparator decides high when "
                    "v_out + offset_v > 0. The noise is an estimate from .noise of the "
                    "preamplifier with the clock low, referred to the input by its gain at "
                    "1 kHz; the latch's noise is not included.",
        },
        "slicer_offsets_v": [[None if math.isnan(value) else value for value in values]
                             for values in offsets],
        "noise_at_comparator": {
            "rms_v": [chain[f"noise_state_{state}"] for state in range(STATES)],
            "band_hz": list(NOISE_BAND),
            "note": "estimate from .noise of one chain at the corner and seed, calibration "
                    "setting (1 kOhm, IN cut off, short on), codes of the 43 dB state's "
                    "search in every state",
        },
        "seconds": round(time.monotonic() - start, 1),
    }
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def figures(parameters):
    """The figures that the bench prints, in signoff's `name = value` form."""
    printed = {}
    for stage in STAGES:
        entry = parameters["stages"][stage]
        printed[f"{stage}_gain_high"] = float(np.mean(entry["gain"]["high"]))
        if "low" in entry["gain"]:
            printed[f"{stage}_gain_low"] = float(np.mean(entry["gain"]["low"]))
        printed[f"{stage}_offset_sigma_mv"] = 1e3 * float(np.std(entry["offset_v"]["high"],
                                                                  ddof=1))
        steps = np.array(entry["steps_v"]["high"])
        for bit in range(BITS):
            printed[f"{stage}_step{bit}_mv"] = 1e3 * float(np.mean(steps[:, bit]))
    for kind, values in enumerate(parameters["slicer_offsets_v"]):
        offsets = [value for value in values if value is not None]
        if len(offsets) < 2:
            raise BlockError(f"comparator {kind}: fewer than two thresholds inside the loop's range")
        printed[f"comparator{kind}_offset_sigma_mv"] = 1e3 * float(np.std(offsets, ddof=1))
        printed[f"comparator{kind}_offset_mean_mv"] = 1e3 * float(np.mean(offsets))
        printed[f"comparator{kind}_out_of_range"] = len(values) - len(offsets)
    printed["comparator_noise_uv"] = 1e6 * parameters["comparator"]["preamp_noise_rms_v"]
    noise = parameters["noise_at_comparator"]["rms_v"]
    printed["noise_state0_mv"] = 1e3 * noise[0]
    printed["noise_state11_mv"] = 1e3 * noise[-1]
    return printed


def main():
    try:
        parameters = measure()
        printed = figures(parameters)
    except (BlockError, wrdata.MeasureError) as error:
        print(f"model blocks failed: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        wrdata.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
