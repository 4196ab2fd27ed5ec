"""Block simulations for the error model"""
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meas import wrdata
from model.chain import BITS, STATES, high_gain, trim
from model.chain import NAMES as STAGES
from model.search import MID_CODE

INSTANCES = 30

# stages outside the core: cell and trim unit length, as in the chain
OUTER_STAGES = {
    "pga2": ("pga6", "2.1u"),
    "pga3": ("pga6", "1.47u"),
    "pga4": ("pga6", "1.07u"),
    "pga5": ("pga6", "0.84u"),
    "pga6": ("pga3", "0.84u"),
}

# input and output nets of each stage in the chain fixture
CHAIN_NETS = ["xchain.gatep", "xchain.gaten", "xchain.xcore.midp", "xchain.xcore.midn"] + [
    f"xchain.s{index}{side}" for index in range(1, 6) for side in "pn"] + ["outp", "outn"]
CHAIN_BIAS_NETS = ["in", "vtail", "xslicer.mid"]

# differential input step for each stage's gain
INPUT_STEP = 4e-3

# output noise band at the centre comparator
# The lower end is about the rate of a whole calibration of twelve states (1,900 cycles), so
# slower noise counts as offset that every decision of a state shares.
NOISE_BAND = (1e3, 100e6)

# successive approximation of each comparator's threshold
FIRST_STEP = 16e-3
DECISIONS = 7
CLOCK_PERIOD = 250e-9
CLOCK_START = 250e-9
WINDOW = (150e-9, 155e-9, 195e-9, 200e-9)
STEP_CHANGE = 220e-9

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

def control_levels(code, vdd):
    """Crossbar controls of a code at full rail: x1 = b2^b1, x2 = b1^b0, x3 = b0, and their complements."""
    b2, b1, b0 = (code >> 2) & 1, (code >> 1) & 1, code & 1
    levels = {}
    for index, bit in enumerate((b2 ^ b1, b1 ^ b0, b0), start=1):
        levels[f"x{index}"] = vdd * bit
        levels[f"x{index}b"] = vdd * (1 - bit)
    return levels


def table(control, points, scale=""):
    """B-source expression that takes the value points[k] when v(control) = k."""
    pairs = ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(points))
    return f"{scale}pwl(v({control}), {pairs})"


def code_controls(prefix, control, vdd, codes=range(8), complements=True):
    """Trim controls of one code-setting node as B-sources, one entry of codes per sweep point."""
    lines = []
    names = ("x1", "x1b", "x2", "x2b", "x3", "x3b") if complements else ("x1", "x2", "x3")
    for name in names:
        points = [control_levels(code, vdd)[name] for code in codes]
        lines.append(f"b{prefix}{name} {prefix}{name} 0 v = {table(control, points)}")
    return lines


def supply_lines():
    return [
        "* supplies",
        "vdda vdda 0 {vdd}",
        "vssa vssa 0 0",
        "",
        "* IBIAS through its source impedance",
        "ibias 0 ibias dc 2u",
        "ribias 0 ibias 100meg",
        "cibias ibias 0 1p",
    ]


def block_preamble(title, header, netlist, sink_voltage, includes=()):
    """Title, corner, cells, supplies and a bias block whose sink sits at the chain input's voltage."""
    return [
        f"majnull model: {title}",
        f".include {header}",
        f".include {netlist}",
        *[f".include {path}" for path in includes],
        "",
        *supply_lines(),
        "",
        "* bias block with the servo closed, its sink on the chain input's voltage",
        f"vsink sink 0 {sink_voltage:.9g}",
        "xbias ibias vtail vb sink servo servo vdda vssa bias",
    ]


def chain_deck(root, header, netlist, vddd):
    """Whole chain at the calibration setting: balance, common modes, stage poles, output noise.

    The fixture follows benches/channel_ac.cir, with each stage's trim set by one code source
    so that a DC sweep steps through its eight codes.
    """
    lines = [
        "majnull model: chain operating point, stage poles and noise at the comparator",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/chain.spice",
        f".include {root}/cells/slicer.spice",
        "",
        *supply_lines(),
        "iref 0 iref dc 2u",
        "riref 0 iref 100meg",
        "ciref iref 0 1p",
        "",
        "* photodiode: 0.67 pF to VDDA, 100 nA of ambient and the AC signal",
        "cpd in vdda 0.67p",
        "ipd vdda in dc 100n ac 1",
        "",
        "* bias, with the servo loop closed",
        "xbias ibias vtail vb in servo servo vdda vssa bias",
        "",
        "xchain in outp outn vb vtail",
        "+ " + " ".join(f"c{stage}x{index}" for stage in range(7) for index in (1, 2, 3)),
        "+ g1 g2 g3 g4 g5 g6 sel1k sel10k sel100k inon shorton vdda vssa chain",
        "",
        "* slicer as the chain's load, clock held low and enabled",
        "vclk clk 0 0",
        "venable enable 0 {vddd}",
        "xslicer outp outn clk enable enable iref vtail d0 d1 d2 d3 vdda vssa slicer",
        "",
        "* trim codes into the switch drivers at VDDD level, every stage at the mid code",
    ]
    for stage in range(7):
        lines.append(f"vcode{stage} code{stage} 0 {MID_CODE}")
        lines += code_controls(f"c{stage}", f"code{stage}", vddd, complements=False)
    lines += [
        "",
        "* gain and sense select, calibration setting: 1 kOhm, IN cut off, short on",
        *[f"vg{stage} g{stage} 0 {{vddd}}" for stage in range(1, 7)],
        "vsel1k sel1k 0 {vddd}",
        "vsel10k sel10k 0 0",
        "vsel100k sel100k 0 0",
        "vinon inon 0 0",
        "vshorton shorton 0 {vddd}",
        "",
        ".options noopiter",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "",
        "* null the 43 dB state stage by stage, as the calibration does",
        "* Work vectors live in the const plot, and each op's plot is read and destroyed.",
        "setplot const",
    ]
    for stage in range(7):
        lines += [
            "let code = 4",
            "let weight = 4",
            "repeat 3",
            f"  alter vcode{stage} dc = $&code",
            "  op",
            "  set lastplot = $curplot",
            "  setplot const",
            "  let output = {$lastplot}.outp - {$lastplot}.outn",
            "  destroy {$lastplot}",
            "  if output > 0",
            "    let code = code - weight",
            "  end",
            "  let weight = weight/2",
            "  if weight >= 1",
            "    let code = code + weight",
            "  end",
            "end",
            f"alter vcode{stage} dc = $&code",
            f"echo \"code{stage} = $&code\"",
        ]
    stage_inputs = ["(v(xchain.gatep) - v(xchain.gaten))",
                    "(v(xchain.xcore.midp) - v(xchain.xcore.midn))"] + [
        f"(v(xchain.s{index}p) - v(xchain.s{index}n))" for index in range(1, 6)] + [
        "(v(outp) - v(outn))"]
    lines += [
        "rusage time",
        "",
        "* common modes and bias nets",
        "op",
        "print " + " ".join(f"v({net})" for net in CHAIN_NETS + CHAIN_BIAS_NETS),
        "destroy all",
        "",
        "* stage poles with IN on and the short off, so that the LNA sees its input",
        f"alter vinon dc = {vddd:g}",
        "alter vshorton dc = 0",
    ]
    for setting, level in (("high", f"{vddd:g}"), ("low", "0")):
        lines += [f"alter vg{stage} dc = {level}" for stage in range(1, 7)]
        lines += ["ac dec 20 100k 300meg"]
        for stage in range(7):
            lines += [
                f"let stage{stage} = {stage_inputs[stage + 1]}/{stage_inputs[stage]}",
                f"meas ac dc_db_{stage} find vdb(stage{stage}) at=100k",
                f"let corner_db = dc_db_{stage} - 3",
                f"meas ac pole_{setting}_{stage} when vdb(stage{stage})=corner_db",
            ]
        lines += ["destroy all"]
    low, high = NOISE_BAND
    lines += [
        "rusage time",
        "",
        "* output noise in each gain state, back at the calibration setting",
        "alter vinon dc = 0",
        f"alter vshorton dc = {vddd:g}",
    ]
    for state in range(STATES):
        lines += [f"alter vg{stage + 1} dc = {vddd if on else 0:g}"
                  for stage, on in enumerate(high_gain(state)[1:])]
        lines += [
            f"noise v(outp,outn) ipd dec 10 {low:g} {high:g}",
            f"let noise_state_{state} = onoise_total",
            f"print noise_state_{state}",
            "destroy all",
        ]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def stage_nodes(instances=INSTANCES):
    """Differential output nodes per stage and instance, as (positive, negative) names."""
    nodes = {}
    for stage in STAGES:
        nodes[stage] = []
        for index in range(1, instances + 1):
            if stage == "lna":
                nodes[stage].append((f"xcore{index}.midp", f"xcore{index}.midn"))
            else:
                nodes[stage].append((f"{stage}_{index}p", f"{stage}_{index}n"))
    return nodes


def stage_ops():
    """Settings of each point of the stage sweep.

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


def stage_deck(header, netlist, common, sink_voltage, vdd, group, table_name,
               instances=INSTANCES):
    """Instances of the stages of one group, each input at its chain common mode, one DC sweep.

    group is "core" (LNA and PGA1) or "outer" (PGA2 to PGA6).
    """
    ops = stage_ops()
    driven = ["lna"] if group == "core" else list(OUTER_STAGES)
    stages = ["lna", "pga1"] if group == "core" else list(OUTER_STAGES)
    lines = [
        *block_preamble(f"{instances} instances of each stage at their chain common modes",
                        header, netlist, sink_voltage),
        "",
        "* sweep index: one point for each setting",
        "vindex index 0 0",
        "",
        "* stage inputs at the chain's common modes, moved by +/- half the step",
    ]
    halves = [sign * INPUT_STEP / 2 for _, sign, _, _ in ops]
    for stage in driven:
        lines += [
            f"vcm_{stage} cm_{stage} 0 {common[stage]:.9g}",
            f"bp_{stage} in_{stage}p cm_{stage} v = {table('index', halves)}",
            f"bn_{stage} cm_{stage} in_{stage}n v = {table('index', halves)}",
        ]
    lines += ["", "* trim controls and shunt gates at full rail, as the switch drivers set them"]
    lines += code_controls("lna_", "index", vdd, [lna for _, _, lna, _ in ops])
    lines += code_controls("pga_", "index", vdd, [pga for _, _, _, pga in ops])
    gains = [vdd if setting == "high" else 0.0 for setting, _, _, _ in ops]
    lines += [f"bgain gain 0 v = {table('index', gains)}", ""]
    lna_trim = " ".join(f"lna_{name}" for name in ("x1", "x1b", "x2", "x2b", "x3", "x3b"))
    pga_trim = " ".join(f"pga_{name}" for name in ("x1", "x1b", "x2", "x2b", "x3", "x3b"))
    if group == "core":
        lines += ["* LNA and PGA1 in the core"]
        for index in range(1, instances + 1):
            lines.append(f"xcore{index} in_lnap in_lnan pga1_{index}p pga1_{index}n vtail gain "
                         f"{lna_trim} {pga_trim} vdda vssa core")
    for stage, (cell, unit) in OUTER_STAGES.items():
        if group == "core":
            break
        lines += ["", f"* {stage.upper()}, {cell} with {unit} trim units"]
        for index in range(1, instances + 1):
            lines.append(f"x{stage}_{index} in_{stage}p in_{stage}n {stage}_{index}p "
                         f"{stage}_{index}n vtail gain {pga_trim} vdda vssa {cell} lunit={unit}")
    nodes = stage_nodes(instances)
    probes = [f"v(in_{stage}{side})" for stage in driven for side in "pn"]
    probes += [f"v({net})" for stage in stages for pair in nodes[stage] for net in pair]
    lines += [
        "",
        "* KLU and a 1 TOhm shunt on every node: with Sparse and no shunt the first operating",
        "* point of 30 cores took from 30 s to over 5 minutes. The shunt draws about 1 pA.",
        ".options reltol=1e-4 klu rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"dc vindex 0 {len(ops) - 1} 1",
        f"wrdata {table_name} " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def comparator_deck(root, header, netlist, sink_voltage, output_cm, mid_voltage, vdd, vddd,
                    table_name):
    """30 centre comparators, each in a bench loop that homes its input on its threshold.

    Each loop holds the input differential on a 1 pF bench capacitor. After every decision a
    current pulse moves it by the present step against the decision, and the step halves each
    cycle, so the input ends within the last step of the switching point.
    """
    steps = [FIRST_STEP / 2 ** index for index in range(DECISIONS)]
    step_points = [f"0 {steps[0]:.9g}"]
    window_points = ["0 0"]
    for index in range(DECISIONS):
        edge = CLOCK_START + index * CLOCK_PERIOD
        corners = [edge + offset for offset in WINDOW]
        window_points.append(" ".join(f"{time:.9g} {level}"
                                      for time, level in zip(corners, (0, 1, 1, 0))))
        if index + 1 < DECISIONS:
            change = edge + STEP_CHANGE
            step_points.append(f"{change:.9g} {steps[index]:.9g} {change + 1e-9:.9g} "
                               f"{steps[index + 1]:.9g}")
    area = WINDOW[2] + WINDOW[3] - WINDOW[0] - WINDOW[1]
    area /= 2
    end = CLOCK_START + (DECISIONS - 1) * CLOCK_PERIOD + STEP_CHANGE
    lines = [
        *block_preamble(f"offsets of {INSTANCES} centre comparators", header, netlist,
                        sink_voltage, [f"{root}/benches/clock.cir"]),
        "",
        "* 4 MHz clock at VDDD level from 50 Ohm",
        f"xclock clk bench_clock start={CLOCK_START:g} period={CLOCK_PERIOD:g} level={{vddd}}",
        "",
        "* centre tap and chain output common mode from the chain's operating point",
        f"vmid mid 0 {mid_voltage:.9g}",
        f"vcm cm 0 {output_cm:.9g}",
        "",
        "* step size and update window of the loops",
        f"vstep step 0 pwl({' '.join(step_points)})",
        f"vwindow window 0 pwl({' '.join(window_points)})",
    ]
    for index in range(1, INSTANCES + 1):
        lines += [
            "",
            f"* comparator {index}: references on the tap through the ladder's 6 kOhm",
            f"rref{index} mid ref{index} 6k",
            f"cref{index} ref{index} 0 80f",
            f"xcmp{index} inp{index} inn{index} ref{index} ref{index} clk q{index} vtail vdda vssa "
            "comparator ldegen=0.5u",
            f"cdiff{index} diff{index} 0 1p",
            f"rdiff{index} diff{index} 0 1e12",
            f"bloop{index} 0 diff{index} i = -1p * v(step) * (2 * v(q{index}) / {vdd:g} - 1) "
            f"* v(window) / {area:.9g}",
            f"esourcep{index} sourcep{index} cm diff{index} 0 0.5",
            f"esourcen{index} sourcen{index} cm diff{index} 0 -0.5",
            f"rsourcep{index} sourcep{index} inp{index} 60k",
            f"rsourcen{index} sourcen{index} inn{index} 60k",
            f"cinp{index} inp{index} 0 0.1p",
            f"cinn{index} inn{index} 0 0.1p",
        ]
    saves = " ".join(f"v(diff{index})" for index in range(1, INSTANCES + 1))
    lines += [
        "",
        "* The 1 TOhm node shunt is the slicer bench's, against solver stops at the clock edges.",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {saves}",
        f"tran 1n {end:.9g} 0 10n",
        f"wrdata {table_name} {saves}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def preamp_deck(header, netlist, sink_voltage, output_cm, mid_voltage):
    """Noise of one centre comparator's preamplifier, clock low, inputs from the chain's common mode."""
    low, high = 1e3, 10e9
    lines = [
        *block_preamble("centre comparator preamplifier noise", header, netlist, sink_voltage),
        "",
        "* inputs on the chain output common mode, references on the centre tap",
        f"vinp inp 0 dc {output_cm:.9g} ac 1",
        f"vinn inn 0 {output_cm:.9g}",
        f"vmid mid 0 {mid_voltage:.9g}",
        "vclk clk 0 0",
        "xcmp inp inn mid mid clk q vtail vdda vssa comparator ldegen=0.5u",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "ac lin 1 1k 1k",
        "let preamp_gain = mag(v(xcmp.pre_p) - v(xcmp.pre_n))",
        "print preamp_gain",
        "destroy all",
        f"noise v(xcmp.pre_p,xcmp.pre_n) vinp dec 20 {low:g} {high:g}",
        "let preamp_noise = onoise_total",
        "print preamp_noise",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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


def simulate(folder, name, deck):
    """Run one deck in batch and return its log."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {name}", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log, name)
    print(f"{name} took {time.monotonic() - start:.0f} s", flush=True)
    return log


def differential(columns, pair):
    return columns[pair[0]] - columns[pair[1]]


def fit_group(columns, stages, instances=INSTANCES):
    """Per-instance parameters of the stages in one stage table."""
    ops = stage_ops()
    if len(columns["v-sweep"]) != len(ops):
        raise BlockError(f"{len(columns['v-sweep'])} sweep points, expected {len(ops)}")
    nodes = stage_nodes(instances)
    high = [index for index, op in enumerate(ops) if op[0] == "high"][:5]
    low = [index for index, op in enumerate(ops) if op[0] == "low"]
    lna_bits = [index for index, op in enumerate(ops) if op[2] != MID_CODE]
    results = {}
    for stage in stages:
        count = len(nodes[stage])
        absent = [net for pair in nodes[stage] for net in pair if net not in columns]
        if count != instances or absent:
            raise BlockError(f"{stage}: {count - len(absent) // 2} of {instances} instances "
                             "in the table")
        outputs = np.array([differential(columns, pair) for pair in nodes[stage]]).T
        if stage == "lna":
            inputs = np.repeat(differential(columns, ("in_lnap", "in_lnan"))[:, None], count, 1)
            rows = high[:2] + lna_bits
        elif stage == "pga1":
            inputs = np.array([differential(columns, pair) for pair in nodes["lna"]]).T
            rows = high
        else:
            inputs = np.repeat(differential(columns, (f"in_{stage}p", f"in_{stage}n"))[:, None],
                               count, 1)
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


def comparator_thresholds(columns):
    """Each loop's final input, and a check that it homed in from both sides."""
    thresholds = []
    time_axis = columns["time"]
    before = [CLOCK_START + index * CLOCK_PERIOD - 5e-9 for index in range(DECISIONS)]
    for index in range(1, INSTANCES + 1):
        name = f"diff{index}"
        if name not in columns:
            raise BlockError(f"comparator {index}: no loop record")
        track = np.interp(before + [time_axis[-1]], time_axis, columns[name])
        moves = np.diff(track)
        expected = FIRST_STEP / 2 ** np.arange(DECISIONS)
        if not np.allclose(np.abs(moves), expected, rtol=0.05):
            raise BlockError(f"comparator {index}: loop steps {moves} are not the schedule")
        if np.all(moves > 0) or np.all(moves < 0):
            raise BlockError(f"comparator {index}: every decision went one way, threshold "
                             "outside the loop's range")
        thresholds.append(track[-1])
    return np.array(thresholds)


def stage_parameters(folder, header, netlist, common, sink, vdd, instances=INSTANCES):
    """Gain, offset and bit steps of every instance of every stage, from two DC sweeps."""
    stages = {}
    for group in ("core", "outer"):
        table_name = f"{group}.txt"
        simulate(folder, group, stage_deck(header, netlist, common, sink, vdd, group, table_name,
                                           instances))
        columns = wrdata.read(folder / table_name)
        stages.update(fit_group(columns, ["lna", "pga1"] if group == "core"
                                else list(OUTER_STAGES), instances))
    return stages


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD",
             "SIGNOFF_CORNER", "SIGNOFF_SEED"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def measure():
    settings = environment()
    root = Path.cwd()
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    vdd, vddd = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDDD"])
    spice_init(folder)
    start = time.monotonic()

    # chain: balance, common modes, poles, noise
    log = simulate(folder, "chain", chain_deck(root, header, netlist, vddd))
    chain_names = ([f"code{stage}" for stage in range(7)]
                   + [f"v({net})" for net in CHAIN_NETS + CHAIN_BIAS_NETS]
                   + [f"pole_{setting}_{stage}" for setting in ("high", "low")
                      for stage in range(7)]
                   + [f"noise_state_{state}" for state in range(STATES)])
    values = parse_values(log)
    chain = unique([(name, value) for name, value in values if not name.startswith("dc_db_")],
                   chain_names)
    voltage = {net: chain[f"v({net})"] for net in CHAIN_NETS + CHAIN_BIAS_NETS}

    def mode(positive, negative):
        return 0.5 * (voltage[positive] + voltage[negative])
    common = {
        "lna": mode("xchain.gatep", "xchain.gaten"),
        "pga1": mode("xchain.xcore.midp", "xchain.xcore.midn"),
        **{f"pga{index + 1}": mode(f"xchain.s{index}p", f"xchain.s{index}n")
           for index in range(1, 6)},
    }
    output_cm = mode("outp", "outn")
    sink = voltage["in"]

    stages = stage_parameters(folder, header, netlist, common, sink, vdd)
    for index, stage in enumerate(STAGES):
        stages[stage]["input_common_mode_v"] = common[stage]
        taus = {"high": 1 / (2 * math.pi * chain[f"pole_high_{index}"])}
        if stage != "lna":
            taus["low"] = 1 / (2 * math.pi * chain[f"pole_low_{index}"])
        stages[stage]["tau_s"] = taus
        stages[stage]["code_43db"] = int(round(chain[f"code{index}"]))

    # comparators
    simulate(folder, "comparator", comparator_deck(root, header, netlist, sink, output_cm,
                                                  voltage["xslicer.mid"], vdd, vddd,
                                                  "comparator.txt"))
    thresholds = comparator_thresholds(wrdata.read(folder / "comparator.txt"))
    log = simulate(folder, "preamp", preamp_deck(header, netlist, sink, output_cm,
                                                voltage["xslicer.mid"]))
    preamp = unique(parse_values(log), ["preamp_gain", "preamp_noise"])
    if preamp["preamp_gain"] <= 0:
        raise BlockError("preamplifier gain is not positive")

    parameters = {
        "corner": settings["SIGNOFF_CORNER"],
        "seed": int(settings["SIGNOFF_SEED"]),
        "vdd_v": vdd,
        "instances": INSTANCES,
        "stages": stages,
        "comparator": {
            "threshold_v": thresholds.tolist(),
            "offset_v": (-thresholds).tolist(),
            "preamp_noise_rms_v": preamp["preamp_noise"] / preamp["preamp_gain"],
            "preamp_noise_band_hz": [1e3, 10e9],
            "note": "offset_v is added to the chain output: the comparator decides high when "
                    "v_out + offset_v > 0. The noise is an estimate from .noise of the "
                    "preamplifier with the clock low, referred to the input by its gain at "
                    "1 kHz; the latch's noise is not included.",
        },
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
    offsets = np.array(parameters["comparator"]["offset_v"])
    printed["comparator_offset_sigma_mv"] = 1e3 * float(np.std(offsets, ddof=1))
    printed["comparator_offset_mean_mv"] = 1e3 * float(np.mean(offsets))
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
