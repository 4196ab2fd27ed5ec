"""Calibration controller tests"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "majnull_ctrl.sv"
WRAPPER = ROOT / "rtl" / "majnull_cosim.v"
BENCH = ROOT / "tests" / "rtl" / "tb_majnull_ctrl.sv"

ASYNC_RESET_FLOPS = {"$_DFF_PN0_", "$_DFF_PN1_", "$_DFFE_PN0P_", "$_DFFE_PN1P_"}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def run(command, cwd):
    print("running:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)
    return result


def simulate(controller, folder):
    # Build and run the testbench on one copy of the controller
    binary = folder / "tb.vvp"
    build = run([tool("iverilog"), "-g2012", "-o", binary, BENCH, controller], folder)
    assert build.returncode == 0, build.stdout + build.stderr
    result = run([tool("vvp"), "-n", binary], folder)
    for line in result.stdout.splitlines():
        print("  " + line, flush=True)
    assert result.returncode == 0, result.stderr

    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    unknown = re.findall(r"^unknown output reports = (\d+)$", result.stdout, re.MULTILINE)
    if len(failures) != 1 or len(unknown) != 1:
        pytest.fail("the testbench did not finish with its summary")
    return int(failures[0]), int(unknown[0]), result.stdout


def mutant(folder, old, new):
    # Copy the controller with one slip, refusing a patch that no longer applies
    text = CONTROLLER.read_text()
    assert text.count(old) == 1, f"mutation target not found once: {old!r}"
    path = folder / "majnull_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


def test_controller_bench(tmp_path):
    failures, unknown, output = simulate(CONTROLLER, tmp_path)
    assert unknown == 0
    assert failures == 0
    assert "alternating decisions: 159 cycles" in output
    assert output.count(": 147 cycles,") == 4
    assert "all states -21.40 mV: 1764 cycles" in output


def test_bench_catches_early_read(tmp_path):
    controller = mutant(tmp_path, "SettleCycles = 2;", "SettleCycles = 1;")
    failures, _, output = simulate(controller, tmp_path)
    assert failures > 0
    assert "reference" in output


def test_bench_catches_unknown_codes(tmp_path):
    controller = mutant(tmp_path, "codes <= {States{MidCodes}};", "")
    failures, unknown, _ = simulate(controller, tmp_path)
    assert unknown > 0
    assert failures >= unknown


def test_lint(tmp_path):
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "majnull_cosim",
                  WRAPPER, CONTROLLER], tmp_path)
    print(result.stderr, flush=True)
    assert result.returncode == 0


def test_synthesis_has_async_reset_flops_only(tmp_path):
    script = f"read_slang {CONTROLLER}; synth -top majnull_ctrl; stat"
    result = run([tool("yosys"), "-p", script], tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr

    report = result.stdout[result.stdout.rfind("Printing statistics"):]
    cells = dict((name, int(count)) for count, name in
                 re.findall(r"^\s+(\d+)\s+(\$_\w+)\s*$", report, re.MULTILINE))
    flops = {name: count for name, count in cells.items() if "DFF" in name or "LATCH" in name}
    print("storage cells:", flops, flush=True)
    assert flops, "no flip-flops found in the synthesis report"
    assert set(flops) <= ASYNC_RESET_FLOPS
