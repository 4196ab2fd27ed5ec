"""Logic bench runner"""
import argparse
import ast
import os
import shutil
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "logic" / "bench.py"
CONTROLLER = ROOT / "rtl" / "majnull_ctrl.sv"
TOP = "majnull_ctrl"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import cocotb_results  # noqa: E402
from meas.wrdata import MeasureError  # noqa: E402


def defined_tests(path=BENCH):
    """Names of the functions that the bench marks with @cocotb.test."""
    names = []
    for node in ast.parse(Path(path).read_text()).body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if ast.unparse(target) == "cocotb.test":
                names.append(node.name)
    return names


def simulate(folder, controller):
    """Build and run the bench on Icarus, and return the path of cocotb's results file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")

    # keep cocotb's own pytest hooks out, since this runner reads the results itself
    os.environ.pop("PYTEST_CURRENT_TEST", None)

    runner = get_runner("icarus")
    results = folder / "results.xml"
    try:
        runner.build(sources=[controller], hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True)
        runner.test(test_module="tests.logic.bench", hdl_toplevel=TOP,
                    build_dir=folder / "sim_build", test_dir=folder, results_xml=str(results),
                    seed=1)
    except (RuntimeError, SystemExit) as error:
        raise MeasureError(f"the bench did not run: {error}") from None
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the cocotb bench of majnull_ctrl.")
    parser.add_argument("folder", nargs="?", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--controller", default=str(CONTROLLER), help="controller source")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # run the bench, then count its failed and errored tests
    try:
        defined = defined_tests()
        print(f"logic: {len(defined)} tests defined, controller {arguments.controller}",
              flush=True)
        results = simulate(folder, Path(arguments.controller).resolve())
        failures = cocotb_results.failures(results, defined)
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"failures = {failures}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
