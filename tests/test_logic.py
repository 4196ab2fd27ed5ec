"""Logic bench tests"""
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from meas import cocotb_results
from meas.wrdata import MeasureError
from model.chain import high_gain
from tests.logic import chain, run

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cocotb_results.xml"
NAMES = ["first", "second", "third", "fourth", "fifth"]


def runner(folder, *options, path=None):
    # run the bench's runner as signoff does, from the project root
    environment = None if path is None else {"PATH": path}
    command = [sys.executable, "-m", "tests.logic.run", str(folder), *options]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900,
                            env=environment)
    for line in result.stdout.splitlines():
        if "failed checks" in line or line.startswith(("logic:", "failures =")):
            print("  " + line.strip(), flush=True)
    return result


def figures(output):
    return [int(value) for value in re.findall(r"^failures = (\d+)$", output, re.MULTILINE)]


def test_counts_failed_and_errored_tests():
    assert cocotb_results.failures(CASE, NAMES) == 2
    outcomes = cocotb_results.outcomes(CASE)
    assert outcomes["second"] == "failed"
    assert outcomes["third"] == "error"
    assert outcomes["first"] == "passed"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        cocotb_results.failures(tmp_path / "results.xml", NAMES)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(CASE.read_text()[:400])
    with pytest.raises(MeasureError):
        cocotb_results.failures(path, NAMES)


def test_tally_that_disagrees_with_its_cases_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(CASE.read_text().replace('failures="1"', 'failures="0"'))
    with pytest.raises(MeasureError):
        cocotb_results.failures(path, NAMES)


def test_fewer_tests_than_defined_fails():
    with pytest.raises(MeasureError, match="did not run"):
        cocotb_results.failures(CASE, NAMES + ["sixth"])


def test_skipped_test_counts_as_not_run(tmp_path):
    path = tmp_path / "results.xml"
    text = CASE.read_text().replace('skipped="0"', 'skipped="1"')
    path.write_text(text.replace('name="fifth" time="0.300">', 'name="fifth" time="0.300"><skipped />'))
    with pytest.raises(MeasureError, match="fifth"):
        cocotb_results.failures(path, NAMES)


def test_bench_tests_are_found(tmp_path):
    module = tmp_path / "bench.py"
    module.write_text("import cocotb\n\n@cocotb.test()\nasync def one(dut):\n    pass\n\n"
                      "async def settle(dut):\n    pass\n\n@cocotb.test\nasync def two(dut):\n"
                      "    pass\n")
    assert run.defined_tests(module) == ["one", "two"]
    assert len(run.defined_tests()) >= 6


def test_runner_fails_without_simulator(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = runner(tmp_path / "run", path=str(empty))
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_runner_fails_when_build_fails(tmp_path):
    broken = tmp_path / "majnull_ctrl.sv"
    broken.write_text((ROOT / "rtl" / "majnull_ctrl.sv").read_text().replace("endmodule", ""))
    result = runner(tmp_path / "run", "--controller", str(broken))
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_chain_settles_to_the_static_model():
    channel, taus, _ = chain.load()
    clocked = chain.ClockedChain(channel, taus)
    codes = (1, 6, 4, 5, 4, 4, 3)
    clocked.change(0.0, codes, high_gain(11))
    value = clocked.sample(2e-6)
    assert value == pytest.approx(channel.residual(codes, 11), abs=1e-9)


def test_last_stage_step_is_first_order():
    # move only the last stage's code, so the output follows its own time constant alone
    channel, taus, _ = chain.load()
    clocked = chain.ClockedChain(channel, taus)
    clocked.change(0.0, (4,) * 7, high_gain(11))
    before = clocked.sample(2e-6)
    clocked.change(2e-6, (4,) * 6 + (5,), high_gain(11))
    step = channel.stages[-1].steps[1][0]
    assert clocked.sample(2e-6 + taus[-1]) - before == pytest.approx(step * (1 - math.exp(-1)),
                                                                      rel=1e-6)
    assert clocked.sample(4e-6) - before == pytest.approx(step, rel=1e-6)


def test_gain_bits_decode_in_both_directions():
    assert [chain.state_of(high_gain(state)) for state in range(12)] == list(range(12))
    with pytest.raises(ValueError):
        chain.state_of([True, False, True, False, False, False, False])
