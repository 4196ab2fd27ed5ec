"""Reset test checks"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tests" / "reset" / "run.sh"
CONTROLLER = ROOT / "rtl" / "majnull_ctrl.sv"
SUMMARY = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def run_reset(folder, *controller, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    command = ["bash", str(RUNNER), *[str(file) for file in controller]]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=300)
    print(result.stdout, result.stderr, flush=True)
    return result


def unknown_outputs(result):
    assert result.returncode == 0
    counts = SUMMARY.findall(result.stdout)
    assert len(counts) == 1
    return int(counts[0])


def without_reset(folder, register):
    # Copy the controller and drop one register's reset value
    text = CONTROLLER.read_text()
    line = re.compile(rf"^\s*{register} <= [^;]+;\n", re.MULTILINE)
    match = None
    for branch in re.finditer(r"if \(!rst_n\) begin", text):
        end = text.index("end else", branch.end())
        match = match or line.search(text, branch.end(), end)
    assert match, f"no reset value of {register} found in a reset branch"
    path = folder / "majnull_ctrl.sv"
    path.write_text(f"// Deliberate test bug: {register} has no reset value\n"
                    + text[:match.start()] + text[match.end():])
    return path


def test_controller_resets(tmp_path):
    assert unknown_outputs(run_reset(tmp_path)) == 0


@pytest.mark.parametrize("register,output", [("cal_done", "cal_done"), ("codes", "trim")])
def test_catches_register_without_reset(tmp_path, register, output):
    result = run_reset(tmp_path, without_reset(tmp_path, register))
    assert unknown_outputs(result) > 0
    assert re.search(rf"unknown:.*\b{output}\b", result.stdout)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "majnull_ctrl.sv"
    broken.write_text(CONTROLLER.read_text().replace("endmodule", "", 1))
    result = run_reset(tmp_path, broken)
    assert result.returncode != 0
    assert not SUMMARY.search(result.stdout)


def test_missing_iverilog_fails(tmp_path):
    # Offer the runner every tool it uses except the simulator
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("bash", "dirname", "mkdir", "rm", "cat", "grep", "tail", "timeout", "printf"):
        found = shutil.which(name)
        if found:
            (tools / name).symlink_to(found)
    result = run_reset(tmp_path, path=str(tools))
    assert result.returncode != 0
    assert "missing tool: iverilog" in result.stderr
    assert not SUMMARY.search(result.stdout)


def test_early_end_fails(tmp_path):
    stopped = tmp_path / "majnull_ctrl.sv"
    stopped.write_text(CONTROLLER.read_text().replace(
        "endmodule", "    initial #100 $finish;\n\nendmodule", 1))
    result = run_reset(tmp_path, stopped)
    assert result.returncode != 0
    assert not SUMMARY.search(result.stdout)
