#!/usr/bin/env python3
# Logic bench: cocotb cases and the reset test on Icarus

import argparse
import json
import os
import re
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TB = Path(__file__).resolve().parent
sys.path.insert(0, str(TB))

import train  # noqa: E402

DEFAULT_PLANTS = train.ROOT / "build" / "work" / "model"


def count_failures(log_path):
    """Failed checks, plus one for every case that started and never ended."""
    started, ended, failed, checks = set(), set(), 0, 0
    with open(log_path) as handle:
        for line in handle:
            record = json.loads(line)
            if record.get("event") == "start":
                started.add(record["case"])
            elif record.get("event") == "end":
                ended.add(record["case"])
            elif "check" in record:
                checks += 1
                failed += 0 if record["pass"] else 1
    unfinished = sorted(started - ended)
    return failed + len(unfinished), checks, unfinished


def missing_tests(results_path, selected=None):
    """Cases of tb/logic_cases.py that the simulator never reported, for instance after a crash."""
    expected = re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", (TB / "logic_cases.py").read_text())
    if selected:
        expected = [name for name in expected if name in selected]
    reported = set()
    if Path(results_path).exists():
        for case in ElementTree.parse(results_path).getroot().iter("testcase"):
            reported.add(case.get("name"))
    return [name for name in expected if name not in reported]


def main():
    parser = argparse.ArgumentParser(description="Run the logic bench")
    parser.add_argument("--work", default=str(train.ROOT / "build" / "tb" / "logic_bench"))
    parser.add_argument("--plants", default=str(DEFAULT_PLANTS), help="folder searched for the model's plant files")
    parser.add_argument("--case", action="append", help="run only these cases")
    arguments = parser.parse_args()

    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    build_dir = work / "sim_build"
    check_log = work / "checks.jsonl"
    reset_log = work / "reset.json"
    for path in (check_log, reset_log):
        if path.exists():
            path.unlink()

    start = time.process_time()
    print("building the RTL and testbench", flush=True)
    try:
        runner = train.build(build_dir)
    except Exception as error:
        print(f"logic bench: build failed: {error}", flush=True)
        return 2

    plants = arguments.plants if Path(arguments.plants).is_dir() else ""
    print(f"plant folder: {plants or 'none, synthetic corners'}", flush=True)
    print("running the cases", flush=True)
    results = train.run(runner, build_dir, "logic_cases", work / "cases",
                        {"CHECK_LOG": str(check_log), "PLANT_FOLDER": plants}, testcase=arguments.case)
    print("running the reset test", flush=True)
    train.run(runner, build_dir, "reset_case", work / "reset", {"RESET_LOG": str(reset_log)})

    if not check_log.exists() or not reset_log.exists():
        print("logic bench: the simulation wrote no results", flush=True)
        return 2
    failures, checks, unfinished = count_failures(check_log)
    with open(reset_log) as handle:
        reset = json.load(handle)
    with open(check_log) as handle:
        for line in handle:
            record = json.loads(line)
            if "check" in record and not record["pass"]:
                print(f"miss {record['case']}.{record['check']}: {record['detail']}")
    for case in unfinished:
        print(f"miss {case}: did not finish")
    missing = missing_tests(results, arguments.case)
    for case in missing:
        print(f"miss {case}: never reported by the simulator")
    failures += len(missing)
    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"{checks} checks, reset test over {reset['outputs']} outputs, unknown: {reset['unknown'] or 'none'}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"logic.failures = {failures}")
    print(f"logic.reset_unknown_outputs = {len(reset['unknown'])}")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {len(reset['unknown'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
