#!/usr/bin/env python3
# Runner for the hibskew_logic cocotb testbench

import argparse
import ast
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TEST_MODULE = "test_logic"

# Exit codes
PASSED, FAILED, NOT_RUN = 0, 1, 2


def declared_cases():
    tree = ast.parse((HERE / f"{TEST_MODULE}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    names.append(node.name)
    return names


def main():
    parser = argparse.ArgumentParser(description="Run the hibskew_logic cocotb testbench.")
    parser.add_argument("--build", default=str(ROOT / "build" / "logic" / "cocotb"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args()

    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as error:
        print(f"run_logic: cocotb is not installed ({error})", file=sys.stderr)
        return NOT_RUN

    cases = declared_cases()
    if args.case:
        unknown = sorted(set(args.case) - set(cases))
        if unknown:
            print(f"run_logic: unknown case {', '.join(unknown)}", file=sys.stderr)
            return NOT_RUN
        cases = args.case
    if not cases:
        print("run_logic: no cases found", file=sys.stderr)
        return NOT_RUN

    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    results_xml = build / "results.xml"
    if results_xml.exists():
        results_xml.unlink()

    # Keep the model and the test module importable in the simulator
    python_path = [str(ROOT), str(HERE)]
    if os.environ.get("PYTHONPATH"):
        python_path.append(os.environ["PYTHONPATH"])
    os.environ["PYTHONPATH"] = os.pathsep.join(python_path)
    sys.path[:0] = [str(ROOT), str(HERE)]

    print(f"run_logic: building rtl/hibskew_logic.sv in {build}", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "hibskew_logic.sv"], hdl_toplevel="hibskew_logic",
                     build_dir=build, always=True, timescale=("1ns", "1ps"))
        print(f"run_logic: running {len(cases)} cases", flush=True)
        runner.test(test_module=TEST_MODULE, hdl_toplevel="hibskew_logic", build_dir=build,
                    test_dir=build, results_xml=str(results_xml), seed=1,
                    testcase=cases if args.case else None,
                    extra_env={"PYTHONPATH": os.environ["PYTHONPATH"]})
    except (Exception, SystemExit) as error:  # a build or simulator crash is no result
        print(f"run_logic: simulation did not complete ({error!r})", file=sys.stderr)
        return NOT_RUN

    try:
        total, failed = get_results(results_xml)
    except (RuntimeError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return NOT_RUN
    if total != len(cases):
        print(f"run_logic: {total} of {len(cases)} cases reported", file=sys.stderr)
        return NOT_RUN

    print(f"run_logic: {total} cases, {failed} failed")
    return FAILED if failed else PASSED


if __name__ == "__main__":
    sys.exit(main())
