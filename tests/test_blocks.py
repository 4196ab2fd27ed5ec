import inspect
import re
from pathlib import Path

import numpy as np
import pytest

from meas import calibrate, wrdata
from model import blocks
from model.blocks import BlockError

CASES = Path(__file__).parent / "cases"


def test_stage_fit_recovers_known_instances():
    # instance a: gain 2.0, offset +1.5 mV, steps 5, 10, 20 mV
    # instance b: gain 3.1, offset -2 mV, steps -4, -8.5, -17 mV
    table = wrdata.read(CASES / "stage_fit.txt")
    inputs = np.repeat(table["in"][:, None], 2, axis=1)
    outputs = np.stack([table["a"], table["b"]], axis=1)
    gain, offset, steps = blocks.fit_stage(inputs, outputs, -2e-3, 2e-3)
    assert gain == pytest.approx([2.0, 3.1], rel=1e-9)
    assert offset == pytest.approx([1.5e-3, -2e-3], abs=1e-12)
    assert steps[:, 0] == pytest.approx([5e-3, 10e-3, 20e-3], abs=1e-12)
    assert steps[:, 1] == pytest.approx([-4e-3, -8.5e-3, -17e-3], abs=1e-12)


def test_stage_fit_removes_the_input_that_earlier_codes_move():
    # PGA1 sees the LNA output, which moves with the LNA's code
    gain, offset, steps_true = 2.0, -0.7e-3, np.array([3e-3, 6e-3, 12e-3])
    inputs = np.array([-5e-3, 3e-3, -4e-3, -6e-3, -1e-3])
    codes = [4, 4, 5, 6, 0]
    outputs = np.array([gain * (value + offset) + blocks.trim(steps_true, code)
                        for value, code in zip(inputs, codes)])
    fitted = blocks.fit_stage(inputs, outputs, -5e-3, 3e-3)
    assert fitted[0] == pytest.approx(gain)
    assert fitted[1] == pytest.approx(offset, abs=1e-12)
    assert fitted[2] == pytest.approx(steps_true, abs=1e-12)


def test_stage_fit_refuses_a_missing_point_or_a_dead_input():
    with pytest.raises(BlockError):
        blocks.fit_stage(np.zeros(4), np.zeros(4), -2e-3, 2e-3)
    with pytest.raises(BlockError):
        blocks.fit_stage(np.full(5, 0.1), np.arange(5.0), -2e-3, 2e-3)


def test_stage_group_needs_every_instance():
    points = len(blocks.stage_ops())
    columns = wrdata.Columns()
    columns["v-sweep"] = np.arange(points, dtype=float)
    for name in ("in_lnap", "in_lnan"):
        columns[name] = np.zeros(points)
    for stage in ("lna", "pga1"):
        for pair in blocks.stage_nodes()[stage][:-1]:
            for net in pair:
                columns[net] = np.zeros(points)
    instances = blocks.STAGE_GROUPS * blocks.UNITS
    with pytest.raises(BlockError, match=f"{instances - 1} of {instances}"):
        blocks.fit_group(columns, ["lna", "pga1"])


def test_stage_tables_merge_on_one_sweep(tmp_path):
    (tmp_path / "a.txt").write_text(" v-sweep in_pga2p\n 0 0.1\n 1 0.2\n")
    (tmp_path / "b.txt").write_text(" v-sweep in_pga3p\n 0 0.3\n 1 0.4\n")
    (tmp_path / "c.txt").write_text(" v-sweep in_pga4p\n 0 0.3\n 2 0.4\n")
    merged = blocks.merge_tables([tmp_path / "a.txt", tmp_path / "b.txt"])
    assert merged["in_pga2p"].tolist() == [0.1, 0.2]
    assert merged["in_pga3p"].tolist() == [0.3, 0.4]
    with pytest.raises(BlockError, match="another sweep"):
        blocks.merge_tables([tmp_path / "a.txt", tmp_path / "c.txt"])
    with pytest.raises(wrdata.MeasureError):
        blocks.merge_tables([tmp_path / "a.txt", tmp_path / "absent.txt"])


def test_stage_nodes_follow_the_decks_groups():
    nodes = blocks.stage_nodes(12)
    assert len(nodes["pga3"]) == 120
    assert nodes["lna"][0] == ("xgroup1.xcore1.midp", "xgroup1.xcore1.midn")
    assert nodes["pga1"][10] == ("xgroup2.pga1_1p", "xgroup2.pga1_1n")
    assert nodes["pga6"][-1] == ("xgroup12.pga6_10p", "xgroup12.pga6_10n")
    assert len(set(nodes["pga4"])) == 120


def test_log_values_are_read():
    values = blocks.unique(blocks.parse_values((CASES / "preamp.log").read_text()),
                           ["preamp_gain", "preamp_noise"])
    assert values == {"preamp_gain": 2.3885409053, "preamp_noise": 7.914477251e-4}


def test_garbled_or_missing_log_value_fails():
    with pytest.raises(BlockError):
        blocks.parse_values((CASES / "preamp_garbled.log").read_text())
    values = blocks.parse_values((CASES / "preamp_missing.log").read_text())
    with pytest.raises(BlockError):
        blocks.unique(values, ["preamp_gain", "preamp_noise"])


def test_chain_log_values_are_read():
    # the chain deck's printed lines at tt, seed 1
    chain = blocks.chain_values((CASES / "chain.log").read_text())
    assert [chain[f"code{stage}"] for stage in range(7)] == [2, 4, 6, 5, 5, 6, 4]
    assert chain["cm_pga1"] == pytest.approx(1.0177448, abs=1e-6)
    assert chain["pole_high_0"] == pytest.approx(12.20193e6, rel=1e-6)
    assert chain["pole_low_1"] > 2 * chain["pole_high_1"]
    assert chain["noise_state_11"] == pytest.approx(7.235067e-3, rel=1e-6)


def test_chain_log_without_a_value_fails():
    lines = (CASES / "chain.log").read_text().splitlines()
    with pytest.raises(BlockError, match="noise_state_11"):
        blocks.chain_values("\n".join(line for line in lines
                                      if not line.startswith("noise_state_11")))
    with pytest.raises(BlockError, match="twice"):
        blocks.chain_values("\n".join(lines + ["code3 = 4"]))


def test_run_folder_gets_the_decks_file_names(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    osdi = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        (osdi / f"{name}.osdi").write_text("")
    (tmp_path / "corner.spice").write_text(".temp 27\n")
    (tmp_path / "netlist.spice").write_text(".subckt a x\n.ends\n")
    blocks.prepare(tmp_path / "run", tmp_path / "corner.spice", tmp_path / "netlist.spice")
    assert (tmp_path / "run/header.spice").read_text() == ".temp 27\n"
    assert (tmp_path / "run/cells.spice").read_text().startswith(".subckt a")
    assert "r3_cmc.osdi" in (tmp_path / "run/.spiceinit").read_text()
    with pytest.raises(BlockError, match="no such file"):
        blocks.prepare(tmp_path / "run", tmp_path / "absent.spice", tmp_path / "netlist.spice")


def test_solver_stop_voids_the_log():
    with pytest.raises(BlockError):
        blocks.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n", "deck")
    blocks.check_log("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n",
                     "deck")


def loop_table(thresholds, kind=blocks.CENTRE, stuck=None, schedule=None):
    """Ideal comparators of one kind in the bench loop: each step moves the input against its decision."""
    first = blocks.FIRST_STEPS[kind if schedule is None else schedule]
    period, start = blocks.CLOCK_PERIOD, blocks.CLOCK_START
    time = np.arange(0, blocks.LOOP_END, 1e-9)
    columns = wrdata.Columns()
    columns["time"] = time
    names = blocks.instance_names(blocks.COMPARATOR_GROUPS[kind])
    for index, ((group, unit), threshold) in enumerate(zip(names, thresholds)):
        value, track = 0.0, np.zeros_like(time)
        for decision in range(blocks.DECISIONS):
            high = value > threshold if stuck != index else True
            value -= (1 if high else -1) * first / 2 ** decision
            track[time >= start + decision * period + 175e-9] = value
        columns[blocks.loop_node(kind, group, unit)] = track
    return columns


def count(kind):
    return blocks.COMPARATOR_GROUPS[kind] * blocks.UNITS


@pytest.mark.parametrize("kind", range(blocks.COMPARATORS))
def test_comparator_loop_finds_each_threshold(kind):
    rng = np.random.default_rng(7 + kind)
    thresholds = rng.normal(0, blocks.FIRST_STEPS[kind] / 4, count(kind))
    found = blocks.comparator_thresholds(loop_table(thresholds, kind), kind)
    # each loop ends within its last step of the threshold, far inside a factor of 2 of it
    last = blocks.FIRST_STEPS[kind] / 2 ** (blocks.DECISIONS - 1)
    assert np.max(np.abs(found - thresholds)) <= last
    assert np.max(np.abs(found - thresholds)) < 0.2 * np.std(thresholds)
    assert np.corrcoef(found, thresholds)[0, 1] > 0.99


def test_comparator_loop_refuses_a_one_sided_search():
    thresholds = np.zeros(count(blocks.CENTRE))
    with pytest.raises(BlockError, match="one way"):
        blocks.comparator_thresholds(loop_table(thresholds, stuck=3), blocks.CENTRE)


def figure_parameters(offsets):
    """Parameters with plain stages and the given comparator offsets."""
    return {"stages": {name: {"gain": {"high": [1.0, 1.1]}, "offset_v": {"high": [0.0, 1e-3]},
                              "steps_v": {"high": [[1e-3, 2e-3, 4e-3]] * 2}}
                       for name in blocks.STAGES},
            "slicer_offsets_v": offsets,
            "comparator": {"preamp_noise_rms_v": 3e-4},
            "noise_at_comparator": {"rms_v": [1e-3] * 12}}


def test_outer_comparator_out_of_range_is_counted():
    # the +2VT comparator's fourth instance stays low: nan there, and the figures count it
    thresholds = np.random.default_rng(4).normal(0, 10e-3, count(3))
    found = blocks.comparator_thresholds(loop_table(thresholds, kind=3, stuck=3), 3)
    assert np.isnan(found[3]) and np.count_nonzero(np.isnan(found)) == 1
    assert found[2] == pytest.approx(thresholds[2], abs=blocks.FIRST_STEPS[3] / 32)
    offsets = [[1e-3, -1e-3, 3e-3, None], [2e-3, -2e-3], [0.0, 4e-3], [None, None, 5e-3, 8e-3]]
    figures = blocks.figures(figure_parameters(offsets))
    assert [figures[f"comparator{kind}_out_of_range"] for kind in range(4)] == [1, 0, 0, 2]
    assert figures["comparator0_offset_sigma_mv"] == pytest.approx(2.0)
    assert figures["comparator3_offset_sigma_mv"] == pytest.approx(3 / np.sqrt(2))
    assert figures["comparator3_offset_mean_mv"] == pytest.approx(6.5)
    with pytest.raises(BlockError, match="comparator 1"):
        blocks.figures(figure_parameters([[0.0, 1e-3], [None, 1e-3], [0.0, 1e-3], [0.0, 1e-3]]))


def test_comparator_loop_refuses_another_kinds_schedule():
    # +2VT loops that ran the centre's schedule: their steps are a quarter of their own
    thresholds = np.random.default_rng(3).normal(0, 3e-3, count(3))
    with pytest.raises(BlockError, match="schedule"):
        blocks.comparator_thresholds(loop_table(thresholds, kind=3, schedule=1), 3)


def test_comparator_loop_needs_every_instance():
    columns = loop_table(np.zeros(count(blocks.CENTRE)))
    last = blocks.COMPARATOR_GROUPS[blocks.CENTRE]
    del columns[blocks.loop_node(blocks.CENTRE, last, 10)]
    with pytest.raises(BlockError, match=f"group {last}, unit 10"):
        blocks.comparator_thresholds(columns, blocks.CENTRE)


def test_offset_table_holds_every_comparator(tmp_path):
    offsets = [[0.001 * (kind + 1) * (-1) ** index for index in range(count(kind))]
               for kind in range(blocks.COMPARATORS)]
    blocks.write_offsets(tmp_path / "offsets.txt", offsets)
    table = np.loadtxt(tmp_path / "offsets.txt")
    assert table.shape == (sum(count(kind) for kind in range(blocks.COMPARATORS)), 4)
    centre = table[table[:, 0] == blocks.CENTRE]
    assert len(centre) == count(blocks.CENTRE)
    assert centre[11, 1:3].tolist() == [2, 2]
    assert centre[:2, 3].tolist() == [2.0, -2.0]
    assert table[table[:, 0] == 3][0, 3] == 4.0


# The operating point that crosses from the chain deck to the other decks

def test_operating_point_round_trip(tmp_path):
    values = {"sink": 0.714884, "cm_lna": 0.71488, "cm_pga3": 0.951237, "hi4": 1.0749157789}
    blocks.write_operating(tmp_path / "operating.raw", values)
    assert blocks.read_operating(tmp_path / "operating.raw") == pytest.approx(values, abs=1e-15)


def test_operating_point_from_ngspice_is_read():
    # written by the chain deck at tt, seed 1 (its first vectors)
    values = blocks.read_operating(CASES / "operating.raw")
    assert values["sink"] == pytest.approx(0.714884, abs=1e-6)
    assert values["cm_pga1"] == pytest.approx(1.017745, abs=1e-6)
    assert values["hi4"] - values["lo4"] == pytest.approx(0.1894, abs=1e-4)


def test_garbled_operating_point_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.read_operating(tmp_path / "absent.raw")
    text = (CASES / "operating.raw").read_text()
    (tmp_path / "short.raw").write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(BlockError, match="values"):
        blocks.read_operating(tmp_path / "short.raw")
    (tmp_path / "nan.raw").write_text(text.replace("7.148841412", "nan#", 1))
    with pytest.raises(BlockError):
        blocks.read_operating(tmp_path / "nan.raw")
    with pytest.raises(BlockError):
        blocks.write_operating(tmp_path / "bad.raw", {"sink": float("nan")})


# The decks and their readers agree

def deck_text(name):
    return (blocks.DECKS / name).read_text()


def pwl_points(text, node):
    """Values of the pwl table of the B-source that drives node, one a sweep point."""
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if re.match(rf"b\S* {node} ", line))
    pairs = re.search(r"pwl\(v\(index\),(.*)\)", line).group(1).split(",")
    values = [float(field.strip().replace("m", "e-3")) for field in pairs[1::2]]
    return values


def crossbar(code):
    """Controls of a code: x1 = b2^b1, x2 = b1^b0, x3 = b0, and their complements."""
    bits = {"x1": (code >> 2 ^ code >> 1) & 1, "x2": (code >> 1 ^ code) & 1, "x3": code & 1}
    return {**bits, **{f"{name}b": 1 - bit for name, bit in bits.items()}}


def test_sweep_fixture_matches_the_stage_reader():
    text = deck_text("sweep.cir")
    ops = blocks.stage_ops()
    assert pwl_points(text, "half") == pytest.approx([sign * blocks.INPUT_STEP / 2
                                                      for _, sign, _, _ in ops])
    assert pwl_points(text, "gain") == [1.0 if op[0] == "high" else 0.0 for op in ops]
    for name in ("x1", "x1b", "x2", "x2b", "x3", "x3b"):
        assert pwl_points(text, f"lna_{name}") == [crossbar(op[2])[name] for op in ops]
        assert pwl_points(text, f"pga_{name}") == [crossbar(op[3])[name] for op in ops]


def test_code_controls_match_the_crossbar():
    text = deck_text("codes.cir")
    for name in ("x1", "x2", "x3"):
        line = next(line for line in text.splitlines() if line.startswith(f"b{name} "))
        values = [int(field) for field in re.search(r"pwl\(v\(code\),(.*)\)", line)
                  .group(1).split(",")[1::2]]
        assert values == [crossbar(code)[name] for code in range(8)]


def test_comparator_deck_matches_the_loop_reader():
    text = deck_text("comparator.sp")
    params = dict(re.findall(r"(\w+)=([\w.]+)", " ".join(
        line for line in text.splitlines() if line.startswith(".param"))))
    units = {"m": 1e-3, "n": 1e-9}
    value = {name: float(field[:-1]) * units[field[-1]] for name, field in params.items()
             if field[-1] in units}
    assert value["start"] == pytest.approx(blocks.CLOCK_START)
    assert value["period"] == pytest.approx(blocks.CLOCK_PERIOD)
    assert [value[f"first{kind}"] for kind in range(4)] == pytest.approx(list(blocks.FIRST_STEPS))
    stop = re.search(r"^tran 1n ([\d.]+)u", text, re.M).group(1)
    assert float(stop) * 1e-6 == pytest.approx(blocks.LOOP_END)
    assert len(re.findall(r"^xloop\d+ ", text, re.M)) == blocks.UNITS
    for kind in range(blocks.COMPARATORS):
        groups = re.findall(rf"^xcmp{kind}_(\d+) ", text, re.M)
        assert [int(group) for group in groups] == list(range(1, blocks.COMPARATOR_GROUPS[kind] + 1))
    centre = " ".join(str(group) for group in range(1, blocks.COMPARATOR_GROUPS[1] + 1))
    outer = " ".join(str(group) for group in range(1, blocks.COMPARATOR_GROUPS[0] + 1))
    assert blocks.COMPARATOR_GROUPS[0] == blocks.COMPARATOR_GROUPS[2] == blocks.COMPARATOR_GROUPS[3]
    assert re.search(rf"^foreach group {centre}$", text, re.M)
    assert re.search(r"^foreach kind 0 2 3$", text, re.M)
    assert re.search(rf"^  foreach group {outer}$", text, re.M)


def test_stage_decks_match_the_stage_reader():
    for name in ("core.sp", "outer.sp"):
        text = deck_text(name)
        groups = [int(group) for group in re.findall(r"^xgroup(\d+) ", text, re.M)]
        assert groups == list(range(1, blocks.STAGE_GROUPS + 1)), name
        assert re.search(r"foreach group " + " ".join(map(str, groups)) + "$", text, re.M), name


def test_chain_deck_writes_what_the_others_load():
    text = deck_text("chain.sp")
    written = re.search(r"^write operating.raw (.*)$", text, re.M).group(1).split()
    assert written == blocks.OPERATING
    for name in ("core.sp", "outer.sp", "comparator.sp", "preamp.sp"):
        loaded = re.findall(r"\$&(\w+)", deck_text(name))
        assert loaded and set(loaded) <= set(blocks.OPERATING), name


def test_no_python_file_writes_spice():
    # the decks are plain files; the model's code and the calibrate bench's block run only run
    # and read them
    sources = [path.read_text() for path in Path(blocks.__file__).parent.glob("*.py")]
    sources.append(inspect.getsource(calibrate.block_steps))
    for text in sources:
        for pattern in (r"[\"']\.include ", r"[\"']\.param ", r"[\"']\.options ",
                        r"[\"']\.control"):
            assert not re.search(pattern, text), pattern
