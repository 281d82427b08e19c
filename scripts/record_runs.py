#!/usr/bin/env python3
"""Tables of the figures of a `signoff sim` run folder, for the records in doc/.

    python3 scripts/record_runs.py long OUTPUT RUN...        200 us runs, x_positive_fraction judged
    python3 scripts/record_runs.py crossings OUTPUT RUN...   block benches at the crossing corners

Figures are read from the logs that each run leaves (run.log, post.log, command.log), as the
'name = number' lines that signoff reads. Each figure that a row of signoff/aegrng.toml or
signoff/aegrng.limits.toml bounds is judged against that row; x_positive_fraction is judged
against 0.42 to 0.58. A bench folder with no figure fails.
"""

import datetime
import os
import re
import sys
import tomllib

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")
POSITIVE_FRACTION = (0.42, 0.58)


class RecordError(Exception):
    pass


def read_figures(folder):
    """Figures printed in one run folder, the last value of each name."""
    figures = {}
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                found = LINE.match(line)
                if found:
                    figures[found.group(1)] = float(found.group(2))
    return figures


def read_run(run):
    """{bench: {corner: figures}} from RUN/spec/BENCH/CORNER."""
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise RecordError(f"{run}: no spec folder")
    results = {}
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        for corner in sorted(os.listdir(bench_folder)):
            folder = os.path.join(bench_folder, corner)
            if not os.path.isdir(folder):
                continue
            figures = read_figures(folder)
            if not figures:
                raise RecordError(f"{folder}: no figure printed")
            results.setdefault(bench, {})[corner] = figures
    if not results:
        raise RecordError(f"{run}: no bench was run")
    return results


def read_rows(paths):
    """{figure: (min, max, row name)} of every row in the configuration files."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            if row.get("stretch") or row.get("samples"):
                continue
            rows[row["figure"]] = (row.get("min"), row.get("max"), row["name"])
    return rows


def verdict(value, low, high):
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def table(results, rows, extra):
    corners = sorted({corner for by_corner in results.values() for corner in by_corner})
    lines = ["| Figure | " + " | ".join(corners) + " | Bound |", "|---|" + "---|" * (len(corners) + 1)]
    for bench, by_corner in results.items():
        names = sorted({name for figures in by_corner.values() for name in figures})
        for name in names:
            key = f"{bench}.{name}"
            bound = extra.get(name) or rows.get(key)
            cells = []
            for corner in corners:
                value = by_corner.get(corner, {}).get(name)
                if value is None:
                    cells.append("")
                elif bound:
                    cells.append(f"{value:.4g} ({verdict(value, bound[0], bound[1])})")
                else:
                    cells.append(f"{value:.4g}")
            if bound:
                if bound[0] is None:
                    limit = f"at most {bound[1]:g}"
                elif bound[1] is None:
                    limit = f"at least {bound[0]:g}"
                else:
                    limit = f"{bound[0]:g} to {bound[1]:g}"
                limit += f" ({bound[2]})" if len(bound) > 2 else ""
            else:
                limit = ""
            lines.append(f"| {key} | " + " | ".join(cells) + f" | {limit} |")
    return "\n".join(lines)


def core_source(config):
    """Which netlist of the core the configuration simulates."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    drawn = any(cell.get("name") == "core" and cell.get("extracted") for cell in cells)
    return "the drawn core's extracted netlist" if drawn else "the schematic core"


def main(arguments):
    if len(arguments) < 3 or arguments[0] not in ("long", "crossings"):
        print(__doc__, file=sys.stderr)
        return 2
    kind, output, runs = arguments[0], arguments[1], arguments[2:]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        results = {}
        for run in runs:
            for bench, by_corner in read_run(run).items():
                results.setdefault(bench, {}).update(by_corner)
        rows = read_rows([os.path.join(root, "signoff", name)
                          for name in ("aegrng.toml", "aegrng.limits.toml")])
        core = core_source(os.path.join(root, "signoff", "aegrng.toml"))
    except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"record_runs: {error}", file=sys.stderr)
        return 1
    extra = {"x_positive_fraction": POSITIVE_FRACTION + ("R14",)} if kind == "long" else {}
    title = {"long": "Long runs of the whole IP", "crossings": "Block benches at the crossings"}[kind]
    scope = {
        "long": f"The whole IP, on {core}, ran 200 us at tt, ss and ff from x = VCM + 1 mV at the "
                "mid code; x_positive_fraction is the time above VCM from 5 us to the end.",
        "crossings": "Corners: ss with res low (ss_reslow), ss at 85 C (ss_hot), ff at 1.62 V and -20 C "
                     f"(ff_cold), each block's bench and the whole IP on {core}, mismatch rows "
                     "left out; and a fixed 10 uA IREF at ss and ff on the bias bench alone, because the "
                     "other benches take their bias from band gap over res_high_po.",
    }[kind]
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = (f"# {title}\n\n{scope} Written by scripts/record_runs.py from the run folders {', '.join(runs)} "
            f"({stamp}); each value is judged against the row of the project's configuration "
            f"that bounds it, where one does.\n\n{table(results, rows, extra)}\n")
    with open(output, "w") as handle:
        handle.write(text)
    print(f"record_runs: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
