#!/usr/bin/env python3
import os
import re
import shutil
import sys

import bench_decks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/health_test.sv", "model/aegrng_model.sv", "tests/health/health_tb.sv")
BUILD_SECONDS = 300
BINARY = "Vhealth_tb"

# case, model parameters, seconds, checks it must report
CASES = (
    ("direct", None, 60, ("stuck_1", "stuck_0", "biased_1", "biased_0", "rct_cutoff", "alternating_cutoff",
                          "apt_cutoff", "hold_ignores_bits", "invalid_bits_ignored", "first_release", "rearm",
                          "sticky_until_reset", "release_at_reset")),
    ("dead", "tests/cases/model_dead.txt", 60, ("dead",)),
    ("runaway", "tests/cases/model_runaway.txt", 60, ("runaway",)),
    ("clean", None, 240, ("clean",)),
)

CHECK = re.compile(r"^health_tb: (pass|FAIL) (\S+) \((.*)\)\s*$", re.M)
SUMMARY = re.compile(r"^health_tb: (\d+) of (\d+) checks failed\s*$", re.M)


class BenchError(Exception):
    pass


def failed_checks(log, expected):
    summary = SUMMARY.findall(log)
    if len(summary) != 1:
        raise BenchError("the bench printed no single summary line")
    results = CHECK.findall(log)
    names = [name for _, name, _ in results]
    if sorted(names) != sorted(expected):
        raise BenchError(f"the bench reported checks {names}, expected {list(expected)}")
    failed = [name for verdict, name, _ in results if verdict == "FAIL"]
    if (int(summary[0][0]), int(summary[0][1])) != (len(failed), len(results)):
        raise BenchError("the bench's summary disagrees with its checks")
    return failed


def run(command, seconds, log_path):
    return bench_decks.run_logged(command, seconds, log_path, BenchError)


def build(work):
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not installed")
    for source in SOURCES:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise BenchError(f"{source} is missing")
    objects = os.path.join(work, "health_obj")
    shutil.rmtree(objects, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "-j", "2", "-O3", "-CFLAGS", "-O2", "--timescale", "1ns/1ps",
         "--top-module", "health_tb", "-Mdir", objects, *SOURCES], BUILD_SECONDS,
        os.path.join(work, "health_build.log"))
    binary = os.path.join(objects, BINARY)
    if not os.access(binary, os.X_OK):
        raise BenchError("verilator built no bench binary")
    return binary


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "health"))
    os.makedirs(work, exist_ok=True)
    failed = []
    try:
        binary = build(work)
        for case, parameters, seconds, expected in CASES:
            command = [binary, f"+case={case}"]
            if parameters:
                command.append(f"+aegrng_params={os.path.join(ROOT, parameters)}")
            log = run(command, seconds, os.path.join(work, f"health_{case}.log"))
            failed += failed_checks(log, expected)
    except (BenchError, OSError) as error:
        print(f"health_bench: {error}", file=sys.stderr)
        return 1
    for name in failed:
        print(f"health_bench: {name} failed", file=sys.stderr)
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
