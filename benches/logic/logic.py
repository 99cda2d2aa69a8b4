#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "herqua_logic"


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def reset_test(work):
    image = work / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, RTL), str(HERE / "reset_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if not found:
        raise RuntimeError(f"the reset test printed no count (exit {run.returncode}), see {work / 'reset.log'}")
    return int(found.group(1))


def cocotb_run(work, module, extra_env=None, test_filter=None):
    """Builds the RTL and runs one cocotb module on Icarus; returns the check rows and the testcases."""
    from cocotb_tools.runner import get_runner

    sys.path.insert(0, str(HERE))
    if str(ROOT) not in sys.path:
        sys.path.append(str(ROOT))
    results = work / f"{module}.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "sim", timescale=("1ns", "1ps"),
                 log_file=work / "build.log")
    try:
        xml = runner.test(test_module=module, hdl_toplevel=TOP, build_dir=work / "sim", test_dir=work,
                          test_filter=test_filter, extra_env={"LOGIC_RESULTS": str(results), **(extra_env or {})},
                          log_file=work / f"{module}.log", results_xml=str(work / f"{module}.xml"))
    except SystemExit as stop:
        raise RuntimeError(f"Icarus stopped with {stop.code}, see {work / (module + '.log')}") from None
    rows = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    try:
        report = ElementTree.parse(xml).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuntimeError(f"cocotb wrote no results ({error}), see {work / (module + '.log')}") from None
    cases = {}
    for case in report.iter("testcase"):
        broken = case.find("failure") is not None or case.find("error") is not None or case.find("skipped") is not None
        cases[case.get("name")] = not broken
    return rows, cases


def judge(rows, cases):
    """(failed checks, reasons the run can't be judged) from the check rows and the testcases. A case that made
    none of its own checks before the shared ones can't be judged."""
    failures, broken = [], []
    finished = [row for row in rows if row.get("finished")]
    for row in rows:
        if "ok" in row and not row["ok"]:
            failures.append(f"{row['case']}: {row['check']} {row['detail']}")
    for name, ran in cases.items():
        if not ran:
            broken.append(f"case {name} stopped with an exception")
    if not cases or len(finished) != len(cases):
        broken.append(f"{len(finished)} of {len(cases)} cases ran to their end")
    for row in finished:
        if not isinstance(row.get("own_checks"), int) or row["own_checks"] < 1:
            broken.append(f"case {row['case']} made no check of its own")
    return failures, broken


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", help="run only the cocotb tests matching this pattern")
    parser.add_argument("--keep", help="folder for the build and logs")
    parser.add_argument("--tables", help="folder of tuning tables in place of the model's own")
    args = parser.parse_args()
    # The whole loop at tt is the longest run of a sign-off, so this bench yields the processor to it.
    os.nice(10)

    work = Path(args.keep).resolve() if args.keep else Path(tempfile.mkdtemp(prefix="logic-"))
    work.mkdir(parents=True, exist_ok=True)
    broken = []

    # RESET TEST
    try:
        unknown = reset_test(work)
    except (RuntimeError, subprocess.CalledProcessError) as error:
        unknown = None
        broken.append(f"reset test: {error}")

    # COCOTB BENCH AROUND THE MODEL
    failures = 0
    try:
        tables = {"LOGIC_TABLES": str(Path(args.tables).resolve())} if args.tables else {}
        rows, cases = cocotb_run(work, "test_logic", extra_env=tables, test_filter=args.case)
        failed, unjudged = judge(rows, cases)
        for line in failed:
            print(f"failed: {line}")
        failures = len(failed)
        broken += unjudged
        print(f"cases = {len(cases)}")
    except RuntimeError as error:
        broken.append(str(error))

    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if not broken:
        print(f"failures = {failures}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    for reason in broken:
        print(f"error: {reason}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
