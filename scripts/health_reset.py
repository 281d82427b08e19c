#!/usr/bin/env python3
import os
import re
import shutil
import sys

import bench_decks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/health_test.sv", "tests/health/reset_tb.sv")
# seed 0 keeps every input unknown up to reset; the others drive random values first
SEEDS = (0, 1, 2, 3)
SECONDS = 120
FIGURE = re.compile(r"^unknown_outputs = (\d+)\s*$", re.M)


class ResetError(Exception):
    pass


def unknown_outputs(log):
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ResetError(f"the reset test printed {len(found)} unknown_outputs lines, not one")
    return int(found[0])


def run(command, log_path):
    return bench_decks.run_logged(command, SECONDS, log_path, ResetError)


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "health")
    os.makedirs(work, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ResetError(f"{tool} is not installed")
        image = os.path.join(work, "reset_tb.vvp")
        if os.path.exists(image):
            os.remove(image)
        run(["iverilog", "-g2012", "-o", image, *SOURCES], os.path.join(work, "reset_compile.log"))
        worst = 0
        for seed in SEEDS:
            log = run(["vvp", "-n", image, f"+seed={seed}"], os.path.join(work, f"reset_seed{seed}.log"))
            worst = max(worst, unknown_outputs(log))
    except (ResetError, OSError) as error:
        print(f"health_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
