#!/usr/bin/env python3
import argparse
import csv
import datetime
import glob
import hashlib
import json
import math
import os
import re
import struct
import sys
import tomllib

import numpy

import waveform_metrics

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})$")
CODE_LINE = re.compile(rf"^code (\d+): ones ({NUMBER}), lag-1 ({NUMBER}), worst ({NUMBER}) at lag (\d+), "
                       rf"re-arms (\d+)$")
CHECK_LINE = re.compile(r"^health_tb: (pass|FAIL) (\S+) \((.*)\)$")
SUMMARY_LINE = re.compile(r"^health_tb: (\d+) of (\d+) checks failed$")
WHERE = re.compile(r"^(\w+)(?: sample (\d+))?((?: [A-Za-z_]\w*=\S+)*)(?:, (\w+) of (\d+) samples)?$")
CONDITION = re.compile(r"^(m?)(\d+)c_(\d)v(\d\d)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

ENTROPY_RANGE = (0.293, 0.707)

# conditions that a locked row's definition leaves out
DEFINITION_CONDITIONS = {
    "slicer_offset": "the slicer_offset figures hold for CLK edges of 1 ns; a standard-cell clock's faster "
                     "edges give a larger offset",
    "startup": "a run in which HOLD rises after its first release reads the run's length",
}

IP_WINDOW = (5e-6, 40e-6)
TRACE_WINDOW = (5e-6, 40e-6)
CODES = 16
PNG_LIMIT = 80_000

# the whole IP and the oscillator run on the drawn core's extracted netlist
SOURCES = {
    "ip": "extracted core", "yield": "extracted core", "powerup": "extracted core",
    "kick": "extracted core", "params": "extracted core",
    "agreement": "model, extracted core", "bits": "model",
    "health": "RTL", "reset": "RTL", "flow": "routed netlist",
    "gm": "schematic", "diode": "schematic", "xnet": "schematic", "gmb": "schematic",
    "bias": "schematic", "buffer": "schematic", "hold": "schematic", "slicer": "schematic",
    "slicer_swap": "schematic", "aperture": "schematic",
}
FIGURE_SOURCES = {"params.ones_fraction": "model"}
STATISTICS = {"sigma": "sigma", "mean": "mean", "3sigma": "mean +- 3 sigma", "sigma/mean": "sigma over mean"}

PLOTS = {
    "attractor": "attractor_xy_tt.png",
    "trace": "x_time_tt.png",
    "codes": "bits_codes.png",
    "mismatch": "ones_mismatch.png",
}
KEPT = ("attractor_tt.png", "core_layout.png")


class DatasheetError(Exception):
    pass


# reading a run

def finish_time(path):
    moment = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None


def read_values(path):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    values = {}
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header is {header}, expected {VALUES_HEADER}")
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            row, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: value {text!r} is not a number") from None
            if not re.fullmatch(r"[A-Za-z_]\w*", row) or not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: unreadable line")
            values.setdefault(row, []).append((parse_where(where, f"{path}:{line}"), value, unit))
    return values


def parse_where(where, origin):
    found = WHERE.match(where)
    if not found:
        raise DatasheetError(f"{origin}: cannot read where {where!r}")
    corner, sample, conditions, statistic, count = found.groups()
    return {
        "text": where,
        "corner": corner,
        "sample": int(sample) if sample else None,
        "conditions": tuple(conditions.split()),
        "statistic": statistic,
        "count": int(count) if count else None,
    }


class Run:
    def __init__(self, folder):
        self.folder = folder
        report_path = os.path.join(folder, "report.json")
        if not os.path.isdir(folder):
            raise DatasheetError(f"{folder}: no such run folder")
        self.report = read_json(report_path)
        self.finished = finish_time(report_path)
        self.verdict = self.report.get("verdict")
        if not self.verdict:
            raise DatasheetError(f"{report_path}: no verdict")
        self.values = read_values(os.path.join(folder, "spec", "values.csv"))
        if not os.path.isfile(os.path.join(folder, "spec", "table.md")):
            raise DatasheetError(f"{folder}/spec/table.md: no such file")
        spec = self.report.get("checks", {}).get("spec")
        if spec is None:
            raise DatasheetError(f"{report_path}: no spec check")
        self.items = {item["name"]: item for item in spec.get("items", [])}
        self.stretch = {}
        for note in spec.get("notes", []):
            found = re.match(r"^stretch row (\w+), (met|missed|not measured)", note)
            if found:
                self.stretch[found.group(1)] = found.group(2)
        self.figures = self.report.get("figures", {})

    def bench_folder(self, bench, corner=None):
        parts = [self.folder, "spec", bench] + ([corner] if corner else [])
        return os.path.join(*parts)

    def has_bench(self, bench):
        return os.path.isdir(self.bench_folder(bench))

    def lists_row(self, name):
        return name in self.items or name in self.stretch

    def reported_status(self, name):
        if name in self.items:
            return {"pass": "met", "fail": "missed"}.get(self.items[name]["status"])
        return self.stretch.get(name)


def read_log(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


def figure_lines(path, allowed_notes=()):
    figures = {}
    for number, line in enumerate(read_log(path).splitlines(), start=1):
        line = line.strip()
        if not line or any(line.startswith(note) for note in allowed_notes):
            continue
        found = FIGURE_LINE.match(line)
        if not found:
            raise DatasheetError(f"{path}:{number}: unparsed line {line!r}")
        figures[found.group(1)] = float(found.group(2))
    return figures


# configuration

class Row:
    def __init__(self, entry, specification):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench = self.figure.split(".", 1)[0]
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", "")
        self.stretch = bool(entry.get("stretch", False))
        self.corners = entry.get("corners")
        self.samples = entry.get("samples", 0)
        self.statistic = entry.get("statistic")
        self.specification = specification
        if self.minimum is None and self.maximum is None:
            raise DatasheetError(f"row {self.name} has no limit")

    @property
    def source(self):
        if self.figure in FIGURE_SOURCES:
            return FIGURE_SOURCES[self.figure]
        if self.bench not in SOURCES:
            raise DatasheetError(f"row {self.name}: no source is known for bench {self.bench}")
        return SOURCES[self.bench]


def read_configuration(path):
    try:
        with open(path, "rb") as handle:
            top = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    parts = []
    include = top.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        included = os.path.join(ROOT, name)
        try:
            with open(included, "rb") as handle:
                parts.append((tomllib.load(handle), True))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{included}: {error}") from None
    parts.append((top, False))
    rows = [Row(entry, specification) for part, specification in parts for entry in part.get("spec", [])]
    corners = [corner for part, _ in parts for corner in part.get("corner", [])]
    if not rows or not corners:
        raise DatasheetError(f"{path}: no rows or no corners")
    return rows, corners


def read_pending(path):
    keys = []
    for number, line in enumerate(read_log(path).splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{number}: a pending row needs a key and a reason")
        keys.append(fields[0])
    return keys


# figures and limits

def fmt(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:.4g}"
    return "0" if text in ("-0", "0") else text


def within(value, minimum, maximum):
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


def margin(value, minimum, maximum):
    sides = []
    if minimum is not None:
        sides.append(value - minimum)
    if maximum is not None:
        sides.append(maximum - value)
    return min(sides)


def worst(values, minimum, maximum):
    if not values:
        raise DatasheetError("no value to judge")
    return min(values, key=lambda value: margin(value, minimum, maximum))


def limit_text(minimum, maximum, unit):
    unit = "" if unit in ("", "count") else f" {unit}"
    if minimum is not None and maximum is not None:
        if minimum == maximum:
            return f"exactly {fmt(minimum)}{unit}"
        return f"{fmt(minimum)} to {fmt(maximum)}{unit}"
    if minimum is not None:
        return f"at least {fmt(minimum)}{unit}"
    return f"at most {fmt(maximum)}{unit}"


def condition_text(conditions):
    words = []
    for condition in conditions:
        name, value = condition.split("=", 1)
        words.append({"temp": f"{value} C", "vdd": f"{value} V"}.get(name, condition))
    return ", ".join(words)


def cell_text(entries):
    groups = {}
    for where, value, _ in entries:
        groups.setdefault(where["conditions"], []).append(value)
    pieces = []
    for conditions, values in groups.items():
        text = fmt(values[0]) if len(values) == 1 else f"{fmt(min(values))} to {fmt(max(values))}"
        if conditions:
            text += f" ({condition_text(conditions)})"
        pieces.append(text)
    return ", ".join(pieces)


def row_label(row, entries):
    label = row.name
    statistics = {where["statistic"]: where["count"] for where, _, _ in entries if where["statistic"]}
    for statistic, count in statistics.items():
        label += f", {STATISTICS.get(statistic, statistic)} of {count}"
    samples = {where["sample"] for where, _, _ in entries if where["sample"]}
    if samples:
        label += f", {len(samples)} samples"
    return label


def judge_rows(rows, corners, run):
    names = [corner["name"] for corner in corners]
    judged = []
    for row in rows:
        entries = run.values.get(row.name, [])
        result = {"row": row, "cells": {}, "worst": None, "status": "not run", "source": row.source}
        if not entries:
            if run.has_bench(row.bench) and run.lists_row(row.name):
                raise DatasheetError(f"row {row.name}: bench {row.bench} ran but left no figure in the run")
            result["label"] = row.name
            result["note"] = ("bench not in the run" if not run.has_bench(row.bench)
                              else "row not in the run's configuration")
            judged.append(result)
            continue
        expected = row.corners or names
        seen = {where["corner"] for where, _, _ in entries}
        if unknown := seen - set(names):
            raise DatasheetError(f"row {row.name}: values at unknown corners {sorted(unknown)}")
        if missing := set(expected) - seen:
            raise DatasheetError(f"row {row.name}: no value at {', '.join(sorted(missing))}")
        for corner in expected:
            result["cells"][corner] = cell_text([entry for entry in entries if entry[0]["corner"] == corner])
        numbers = [value for _, value, _ in entries]
        result["worst"] = worst(numbers, row.minimum, row.maximum)
        met = all(within(value, row.minimum, row.maximum) for value in numbers)
        result["status"] = "met" if met else "missed"
        result["label"] = row_label(row, entries)
        check_against_report(run, row, result)
        judged.append(result)
    return judged


def check_against_report(run, row, result):
    reported = run.reported_status(row.name)
    if reported is None:
        raise DatasheetError(f"row {row.name} has values but the run's report does not list it")
    if reported != result["status"]:
        raise DatasheetError(f"row {row.name}: judged {result['status']} here, {reported} in the run's report")
    figure = run.figures.get(f"spec.{row.name}")
    if isinstance(figure, dict):
        figure = figure.get("value")
    if figure is None:
        raise DatasheetError(f"row {row.name}: the run's report has no figure spec.{row.name}")
    if not math.isclose(figure, result["worst"], rel_tol=1e-9, abs_tol=1e-12):
        raise DatasheetError(f"row {row.name}: worst {result['worst']} here, {figure} in the run's report")


def status_text(result):
    text = result["status"] + ", stretch" * result["row"].stretch
    if result["status"] == "not run":
        text += f" ({result['note']})"
    return text


def rows_table(judged, corners):
    names = [corner["name"] for corner in corners]
    lines = ["| Row | Limit | " + " | ".join(names) + " | Worst | Source | Status |",
             "|---" * (len(names) + 5) + "|"]
    for result in judged:
        row = result["row"]
        cells = [result["cells"].get(name, "") for name in names]
        worst_text = "" if result["worst"] is None else fmt(result["worst"])
        lines.append("| " + " | ".join([result["label"], limit_text(row.minimum, row.maximum, row.unit), *cells,
                                         worst_text, result["source"], status_text(result)]) + " |")
    return "\n".join(lines)


def definitions_table(rows):
    lines = ["| Row | Unit | Definition |", "|---|---|---|"]
    for row in rows:
        about = row.about.replace("|", "\\|")
        if row.name in DEFINITION_CONDITIONS:
            about += "; " + DEFINITION_CONDITIONS[row.name]
        lines.append(f"| {row.name} | {row.unit} | {about} |")
    return "\n".join(lines)


def results_table(judged, corners):
    chosen = [result for result in judged if result["row"].specification]
    names = [corner["name"] for corner in corners]
    lines = ["| Row | Limit | " + " | ".join(names) + " | Source | Status |", "|---" * (len(names) + 4) + "|"]
    for result in chosen:
        row = result["row"]
        cells = [result["cells"].get(name, "") for name in names]
        lines.append("| " + " | ".join([result["label"], limit_text(row.minimum, row.maximum, row.unit), *cells,
                                         result["source"], status_text(result)]) + " |")
    return "\n".join(lines)


def corners_table(corners):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Resistors and MIMs |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        lines.append(f"| {corner['name']} | {corner['process']} | {fmt(corner['vdd'])} | {fmt(corner['temp'])} | "
                     f"{passives} |")
    return "\n".join(lines)


# raw bits

def read_bits_log(path):
    codes = {}
    figures = {}
    for number, line in enumerate(read_log(path).splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        found = CODE_LINE.match(line)
        if found:
            code = int(found.group(1))
            if code in codes or code >= CODES:
                raise DatasheetError(f"{path}:{number}: code {code} repeated or out of range")
            codes[code] = {"ones": float(found.group(2)), "lag1": float(found.group(3)),
                           "worst": float(found.group(4)), "worst_lag": int(found.group(5)),
                           "rearms": int(found.group(6))}
            continue
        found = FIGURE_LINE.match(line)
        if not found:
            raise DatasheetError(f"{path}:{number}: unparsed line {line!r}")
        figures[found.group(1)] = float(found.group(2))
    if sorted(codes) != list(range(CODES)):
        raise DatasheetError(f"{path}: search lines for codes {sorted(codes)}, expected 0 to {CODES - 1}")
    needed = ["code", "search_met", "ones_fraction", "lag1", "ones_fraction_2mbps", "lag1_2mbps", "rearms_2mbps"]
    conditions = sorted({name[len("ones_"):] for name in figures
                         if name.startswith("ones_") and not name.startswith("ones_fraction")})
    if "corner" not in conditions:
        raise DatasheetError(f"{path}: no figures at the corner itself")
    for condition in conditions:
        needed += [f"ones_{condition}", f"lag1_{condition}", f"rearms_{condition}"]
    if missing := [name for name in needed if name not in figures]:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    if int(figures["code"]) not in codes:
        raise DatasheetError(f"{path}: chosen code {figures['code']} is not a code")
    return {"codes": codes, "figures": figures,
            "conditions": [condition for condition in conditions if condition != "corner"]}


def condition_label(name):
    found = CONDITION.match(name)
    if not found:
        raise DatasheetError(f"cannot read the bits bench's condition {name!r}")
    sign, degrees, volts, hundredths = found.groups()
    return (-int(degrees) if sign else int(degrees)), float(f"{volts}.{hundredths}")


def read_bits(run, corners):
    if not run.has_bench("bits"):
        return None
    results = {}
    for corner in corners:
        path = os.path.join(run.bench_folder("bits", corner["name"]), "command.log")
        results[corner["name"]] = read_bits_log(path)
    return results


def bits_tables(bits, corners):
    names = [corner["name"] for corner in corners]
    own = {corner["name"]: (corner["temp"], corner["vdd"]) for corner in corners}
    conditions = sorted({condition for name in names for condition in bits[name]["conditions"]},
                        key=condition_label)
    lines = ["| Figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]

    def add(label, values):
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    add("chosen code", [fmt(bits[name]["figures"]["code"]) for name in names])
    add("code met the search", ["yes" if bits[name]["figures"]["search_met"] else "no" for name in names])
    for kind, title in (("ones", "ones fraction"), ("lag1", "lag-1")):
        add(f"{title} at the corner", [fmt(bits[name]["figures"][f"{kind}_corner"]) for name in names])
        for condition in conditions:
            temp, vdd = condition_label(condition)
            cells = []
            for name in names:
                figures = bits[name]["figures"]
                if f"{kind}_{condition}" in figures:
                    cells.append(fmt(figures[f"{kind}_{condition}"]))
                elif (temp, vdd) == own[name]:
                    cells.append("the corner itself")
                else:
                    raise DatasheetError(f"bits at {name}: no {kind} figure at {condition}")
            add(f"{title} at {temp} C, {fmt(vdd)} V", cells)
    add("worst ones fraction (row bits_ones)", [fmt(bits[name]["figures"]["ones_fraction"]) for name in names])
    add("largest lag-1 magnitude (row bits_lag1)", [fmt(bits[name]["figures"]["lag1"]) for name in names])
    add("ones fraction at 2 Mb/s", [fmt(bits[name]["figures"]["ones_fraction_2mbps"]) for name in names])
    add("lag-1 magnitude at 2 Mb/s", [fmt(bits[name]["figures"]["lag1_2mbps"]) for name in names])
    rearms = []
    for name in names:
        figures = bits[name]["figures"]
        rearms.append(fmt(sum(value for key, value in figures.items() if key.startswith("rearms_"))))
    add("hold re-arms in the final runs", rearms)
    summary = "\n".join(lines)

    header = ["| Code |"] + [f" {name} ones | {name} lag-1 | {name} worst, lags 2 to 1000 |" for name in names]
    lines = ["".join(header), "|---" * (3 * len(names) + 1) + "|"]
    for code in range(CODES):
        cells = []
        for name in names:
            search = bits[name]["codes"][code]
            chosen = int(bits[name]["figures"]["code"]) == code
            ones = f"**{fmt(search['ones'])}**" if chosen else fmt(search["ones"])
            if search["rearms"]:
                cells += [ones, f"{search['rearms']} re-arms", ""]
            else:
                cells += [ones, fmt(search["lag1"]), f"{fmt(search['worst'])} at lag {search['worst_lag']}"]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return summary, "\n".join(lines)


# ones fraction over mismatch

def mismatch_row(rows):
    chosen = [row for row in rows if row.figure == "params.ones_fraction" and row.samples]
    if len(chosen) != 1:
        raise DatasheetError(f"expected one row of the model's ones fraction over mismatch, found {len(chosen)}")
    return chosen[0]


def read_mismatch(run, row):
    if not run.values.get(row.name):
        if run.has_bench(row.bench) and run.lists_row(row.name):
            raise DatasheetError(f"row {row.name}: the run lists it but has no value")
        return None
    corner = (row.corners or ["tt"])[0]
    logged = {}
    notes = ("core_parameters: ",)
    for sample in range(1, row.samples + 1):
        path = os.path.join(run.bench_folder(row.bench, f"{corner}_sample_{sample}"), "command.log")
        figures = figure_lines(path, notes)
        if "ones_fraction" not in figures or "model_rearms" not in figures:
            raise DatasheetError(f"{path}: no ones_fraction or model_rearms")
        logged[sample] = (figures["ones_fraction"], int(figures["model_rearms"]))
    listed = {where["sample"]: value for where, value, _ in run.values[row.name]}
    if sorted(listed) != sorted(logged):
        raise DatasheetError(f"row {row.name}: samples {sorted(listed)} in the values, {sorted(logged)} logged")
    for sample, value in listed.items():
        if not math.isclose(value, logged[sample][0], rel_tol=1e-6):
            raise DatasheetError(f"row {row.name}: sample {sample} is {value} in the values, "
                                 f"{logged[sample][0]} in its log")
    return corner, [logged[sample] for sample in sorted(logged)]


def mismatch_figures(samples, low=ENTROPY_RANGE[0], high=ENTROPY_RANGE[1]):
    ones = numpy.array([value for value, _ in samples], dtype=float)
    if ones.size < 2:
        raise DatasheetError("fewer than two mismatch samples")
    outside = (ones < low) | (ones > high)
    rearmed = numpy.array([count > 0 for _, count in samples])
    return {
        "count": int(ones.size),
        "least": float(ones.min()),
        "greatest": float(ones.max()),
        "mean": float(ones.mean()),
        "sigma": float(ones.std(ddof=1)),
        "outside": int(outside.sum()),
        "rearmed": int(rearmed.sum()),
        "outside_rearmed": int((outside & rearmed).sum()),
        "inside_clean": int((~outside & ~rearmed).sum()),
    }


def mismatch_table(figures, low=ENTROPY_RANGE[0], high=ENTROPY_RANGE[1]):
    rows = [
        ("samples", fmt(figures["count"])),
        ("least", fmt(figures["least"])),
        ("greatest", fmt(figures["greatest"])),
        ("mean", fmt(figures["mean"])),
        ("sigma (n - 1)", fmt(figures["sigma"])),
        (f"samples outside {fmt(low)} to {fmt(high)}", fmt(figures["outside"])),
        ("samples whose model re-armed the hold", fmt(figures["rearmed"])),
        ("samples outside the range that also re-armed", fmt(figures["outside_rearmed"])),
        ("samples inside the range with no re-arm", fmt(figures["inside_clean"])),
    ]
    return "\n".join(["| Figure | Value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in rows])


# whole-IP waveforms and supply

def ip_data(run, corner):
    path = os.path.join(run.bench_folder("ip", corner), "ip.dat")
    try:
        return waveform_metrics.read_wrdata(path, ["x", "y", "z", "vcm", "vdd", "isupply", "iref"])
    except waveform_metrics.WaveformError as error:
        raise DatasheetError(str(error)) from None


def supply_figures(columns, start=IP_WINDOW[0], stop=IP_WINDOW[1]):
    time = columns[next(iter(columns))]
    try:
        vdd = waveform_metrics.mean_between(time, columns["vdd"], start, stop)
        supply = waveform_metrics.mean_between(time, columns["isupply"], start, stop)
        reference = waveform_metrics.mean_between(time, columns["iref"], start, stop)
        power = waveform_metrics.mean_between(
            time, [volts * (amps + ref) for volts, amps, ref in zip(columns["vdd"], columns["isupply"],
                                                                    columns["iref"])], start, stop)
    except waveform_metrics.WaveformError as error:
        raise DatasheetError(str(error)) from None
    return {"vdd": vdd, "supply_ua": supply * 1e6, "iref_ua": reference * 1e6, "power_mw": power * 1e3}


def power_table(supplies, corners, run):
    if "power" not in run.values:
        raise DatasheetError("the run has no value of row power")
    for where, value, _ in run.values["power"]:
        figures = supplies.get(where["corner"])
        if figures is None or not math.isclose(figures["power_mw"], value, rel_tol=1e-3):
            raise DatasheetError(f"power at {where['text']}: {value} mW in the run, not what ip.dat gives")
    names = [corner["name"] for corner in corners]
    lines = ["| Figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for key, label in (("vdd", "VDD (V)"), ("supply_ua", "VDD current (uA)"), ("iref_ua", "IREF (uA)"),
                       ("power_mw", "power, IREF counted at VDD (mW)")):
        lines.append(f"| {label} | " + " | ".join(fmt(supplies[name][key]) for name in names) + " |")
    return "\n".join(lines)


def hold_table(run, corners):
    names = [corner["name"] for corner in corners]
    figures = {}
    for bench in ("powerup", "kick"):
        for name in names:
            figures[bench, name] = figure_lines(os.path.join(run.bench_folder(bench, name), "post.log"))
    lines = ["| Figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for bench, key, label in (("powerup", "release_us", "first release after power-up (us)"),
                              ("kick", "hold_after_kick_us", "hold after a kick (us)"),
                              ("kick", "hold_pulses", "HOLD pulses for one kick")):
        cells = []
        for name in names:
            if key not in figures[bench, name]:
                raise DatasheetError(f"{run.bench_folder(bench, name)}/post.log: no {key}")
            cells.append(fmt(figures[bench, name][key]))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# health-test logic

def health_table(run):
    if not run.has_bench("health"):
        return None
    folder = run.bench_folder("health", "tt")
    logs = sorted(path for path in glob.glob(os.path.join(folder, "health_*.log"))
                  if not path.endswith("health_build.log"))
    if not logs:
        raise DatasheetError(f"{folder}: no health bench log")
    lines = ["| Check | Result | Seen |", "|---|---|---|"]
    for path in logs:
        text = read_log(path)
        checks = [CHECK_LINE.match(line.strip()) for line in text.splitlines()]
        checks = [found for found in checks if found]
        summary = [SUMMARY_LINE.match(line.strip()) for line in text.splitlines()]
        summary = [found for found in summary if found]
        if not checks or len(summary) != 1:
            raise DatasheetError(f"{path}: no checks or no single summary line")
        failed = sum(1 for found in checks if found.group(1) == "FAIL")
        if (int(summary[0].group(1)), int(summary[0].group(2))) != (failed, len(checks)):
            raise DatasheetError(f"{path}: the summary disagrees with the checks")
        for found in checks:
            seen = found.group(3).replace("|", "\\|")
            lines.append(f"| {found.group(2)} | {found.group(1)} | {seen} |")
    return "\n".join(lines)


def flow_report(run):
    if not run.has_bench("flow"):
        return None
    found = glob.glob(os.path.join(run.bench_folder("flow"), "**", "6_report.json"), recursive=True)
    if len(found) != 1:
        raise DatasheetError(f"{run.bench_folder('flow')}: {len(found)} final flow reports, expected one")
    report = read_json(found[0])
    needed = ("finish__design__die__area", "finish__design__instance__area__stdcell",
              "finish__design__instance__utilization")
    if missing := [key for key in needed if key not in report]:
        raise DatasheetError(f"{found[0]}: no {', '.join(missing)}")
    return {"die": report[needed[0]], "cells": report[needed[1]], "utilization": report[needed[2]]}


# area

def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DatasheetError("a netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def spice_tokens(line):
    tokens, depth, current = [], 0, ""
    for character in line:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if depth:
        raise DatasheetError(f"unbalanced braces in {line!r}")
    if current:
        tokens.append(current)
    return tokens


def split_parameters(tokens):
    words, parameters = [], {}
    for token in tokens:
        if "=" in token:
            name, value = token.split("=", 1)
            parameters[name.lower()] = value
        else:
            words.append(token)
    return words, parameters


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in spice_lines(read_log(path)):
            lower = line.lower()
            if lower.startswith(".subckt"):
                words, defaults = split_parameters(spice_tokens(line)[1:])
                current = {"defaults": defaults, "instances": [], "path": path}
                subcircuits[words[0].lower()] = current
            elif lower.startswith(".ends"):
                current = None
            elif lower.startswith("."):
                continue
            elif current is None:
                raise DatasheetError(f"{path}: element outside a subcircuit: {line!r}")
            elif lower[0] == "x":
                words, parameters = split_parameters(spice_tokens(line))
                current["instances"].append((words[0], words[-1].lower(), parameters))
            elif lower[0] == "c":
                continue
            else:
                raise DatasheetError(f"{path}: no area rule for element {line.split()[0]}")
    return subcircuits


def evaluate(text, scope, where):
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    names = set(re.findall(r"[A-Za-z_]\w*", expression))
    if unknown := names - set(scope):
        raise DatasheetError(f"{where}: unknown names {sorted(unknown)} in {text!r}")
    if not re.fullmatch(r"[\w\s.+\-*/()]+", expression):
        raise DatasheetError(f"{where}: cannot evaluate {text!r}")
    return float(eval(expression, {"__builtins__": {}}, dict(scope)))


def mim_outline(parameters, spacing):
    return (parameters["w"] + spacing[0]) * (parameters["l"] + spacing[1]) * parameters["m"]


def reachable(subcircuits, top):
    """The subcircuits that top instantiates, at any depth, and top itself."""
    if top not in subcircuits:
        raise DatasheetError(f"no subcircuit {top} under spice/")
    found, waiting = set(), [top]
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        found.add(name)
        waiting += [model for _, model, _ in subcircuits[name]["instances"] if model in subcircuits]
    return found


def subcircuit_area(subcircuits, name, scope, cells, spacing, stack=()):
    if name in stack:
        raise DatasheetError(f"subcircuit {name} instantiates itself")
    body = subcircuits[name]
    devices = mims = 0.0
    for instance, model, given in body["instances"]:
        where = f"{body['path']}: {instance}"
        local = {key: evaluate(value, scope, where) for key, value in given.items()
                 if key in ("w", "l", "m", "mult", "ad", "as") or model in subcircuits}
        if model in subcircuits:
            inner = {key: evaluate(value, {}, where) for key, value in subcircuits[model]["defaults"].items()}
            inner.update(local)
            more_devices, more_mims = subcircuit_area(subcircuits, model, inner, cells, spacing, stack + (name,))
            count = local.get("m", 1.0)
            devices += count * more_devices
            mims += count * more_mims
            continue
        count = local.get("m", local.get("mult", 1.0))
        if "m" in local and "mult" in local and local["m"] != local["mult"]:
            raise DatasheetError(f"{where}: m and mult differ")
        if re.match(r"sky130_fd_pr__[np]fet_", model):
            if missing := [key for key in ("w", "l", "ad", "as") if key not in local]:
                raise DatasheetError(f"{where}: no {', '.join(missing)}")
            devices += count * (local["w"] * local["l"] + local["ad"] + local["as"])
        elif model.startswith("sky130_fd_pr__res_"):
            devices += count * local["w"] * local["l"]
        elif model.startswith("sky130_fd_pr__cap_mim_"):
            mims += mim_outline(dict(local, m=count), spacing)
        elif model in cells:
            devices += count * cells[model]
        else:
            raise DatasheetError(f"{where}: no area rule for {model}")
    return devices, mims


def block_areas(subcircuits, top, cells, spacing):
    if top not in subcircuits:
        raise DatasheetError(f"no subcircuit {top}")
    blocks = {}
    for instance, model, given in subcircuits[top]["instances"]:
        if model not in subcircuits or given:
            raise DatasheetError(f"{top}: instance {instance} is not a plain block")
        scope = {key: evaluate(value, {}, instance) for key, value in subcircuits[model]["defaults"].items()}
        blocks[model] = subcircuit_area(subcircuits, model, scope, cells, spacing)
    return blocks


def cell_areas(lef_path):
    areas, name = {}, None
    for line in read_log(lef_path).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            name = words[1].lower()
        elif len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY" and name:
            areas[name] = float(words[1]) * float(words[3])
    if not areas:
        raise DatasheetError(f"{lef_path}: no cell sizes")
    return areas


def mim_spacing(tcl_path):
    text = read_log(tcl_path)
    pitch = [re.search(rf"^set mim_pitch_{axis}\s+({NUMBER})\s*$", text, re.M) for axis in ("x", "y")]
    unit = re.search(rf"cap_mim_m3_1 w ({NUMBER}) l ({NUMBER})", text)
    if not all(pitch) or not unit:
        raise DatasheetError(f"{tcl_path}: no MIM pitch or unit size")
    return float(pitch[0].group(1)) - float(unit.group(1)), float(pitch[1].group(1)) - float(unit.group(2))


def wiring_factor(core_area, core_devices, core_mims):
    factor = (core_area - core_mims) / core_devices
    if not 1.0 <= factor <= 20.0:
        raise DatasheetError(f"wiring factor {factor:.3g} from the drawn core is implausible")
    return factor


def area_table(blocks, drawn, factor, flow):
    lines = ["| Block | Devices (um2) | MIMs (um2) | Area (um2) | Basis |", "|---|---|---|---|---|"]
    total = 0.0
    for name, (devices, mims) in blocks.items():
        if name == "core":
            area, basis = drawn, "drawn, from the core's sign-off run"
        else:
            area, basis = devices * factor + mims, f"devices x {factor:.2f} + MIMs"
        total += area
        lines.append(f"| {name} | {devices:,.0f} | {mims:,.0f} | {area:,.0f} | {basis} |")
    if flow is None:
        lines.append("| health_test | | | not run | the flow bench is not in the run |")
        lines.append(f"| whole IP, without health_test | | | {total:,.0f} | estimate |")
    else:
        total += flow["die"]
        lines.append(f"| health_test | {flow['cells']:,.0f} | | {flow['die']:,.0f} | routed die, "
                     f"{flow['utilization'] * 100:.0f}% of its core in cells |")
        lines.append(f"| whole IP | | | {total:,.0f} | estimate |")
    return "\n".join(lines), total


def check_inputs(report, paths):
    inputs = report.get("inputs", {})
    for path in paths:
        relative = os.path.relpath(path, ROOT)
        keys = [key for key in inputs if os.path.normpath(key) == relative]
        if not keys:
            raise DatasheetError(f"{relative} is not among the run's inputs")
        with open(path, "rb") as handle:
            digest = hashlib.sha256(handle.read()).hexdigest()
        if any(inputs[key] != digest for key in keys):
            raise DatasheetError(f"{relative} changed after the run")


# gds outline

def gds_real(data):
    sign = -1.0 if data[0] & 0x80 else 1.0
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / float(1 << 56)
    return sign * mantissa * 16.0 ** exponent


def read_gds(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    structures, current, element, unit = {}, None, None, None
    position = 0
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if length < 4 or position + length > len(data):
            raise DatasheetError(f"{path}: broken record at byte {position}")
        body = data[position + 4:position + length]
        position += length
        if kind == 0x03:
            unit = gds_real(body[8:16]) * 1e6
        elif kind == 0x06:
            current = {"boxes": [], "references": []}
            structures[body.rstrip(b"\0").decode()] = current
        elif kind in (0x08, 0x09, 0x2D):
            element = {"kind": "shape", "width": 0}
        elif kind in (0x0A, 0x0B):
            element = {"kind": "reference", "angle": 0.0, "mirror": False, "scale": 1.0, "colrow": (1, 1)}
        elif kind in (0x0C, 0x15):
            element = {"kind": "skip"}
        elif kind == 0x12:
            element["name"] = body.rstrip(b"\0").decode()
        elif kind == 0x1A:
            element["mirror"] = bool(struct.unpack(">H", body[:2])[0] & 0x8000)
        elif kind == 0x1B:
            element["scale"] = gds_real(body[:8])
        elif kind == 0x1C:
            element["angle"] = gds_real(body[:8])
        elif kind == 0x0F:
            element["width"] = abs(struct.unpack(">i", body[:4])[0])
        elif kind == 0x13:
            element["colrow"] = struct.unpack(">hh", body[:4])
        elif kind == 0x10 and element is not None:
            numbers = struct.unpack(f">{len(body) // 4}i", body)
            element["points"] = list(zip(numbers[0::2], numbers[1::2]))
        elif kind == 0x11:
            if element and element["kind"] == "shape":
                xs = [x for x, _ in element["points"]]
                ys = [y for _, y in element["points"]]
                half = element["width"] / 2
                current["boxes"].append((min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half))
            elif element and element["kind"] == "reference":
                current["references"].append(element)
            element = None
        elif kind == 0x04:
            break
    if unit is None or not structures:
        raise DatasheetError(f"{path}: no units or no structures")
    return structures, unit


def transform(point, reference, offset):
    x, y = point
    if reference["mirror"]:
        y = -y
    angle = math.radians(reference["angle"])
    x, y = x * reference["scale"], y * reference["scale"]
    x, y = x * math.cos(angle) - y * math.sin(angle), x * math.sin(angle) + y * math.cos(angle)
    return x + offset[0], y + offset[1]


def structure_box(structures, name, memo):
    if name in memo:
        return memo[name]
    if name not in structures:
        raise DatasheetError(f"the layout references a missing structure {name}")
    boxes = list(structures[name]["boxes"])
    for reference in structures[name]["references"]:
        child = structure_box(structures, reference["name"], memo)
        if child is None:
            continue
        origin = reference["points"][0]
        offsets = [origin]
        if len(reference["points"]) == 3:
            columns, rows = reference["colrow"]
            step_column = [(reference["points"][1][axis] - origin[axis]) / columns for axis in (0, 1)]
            step_row = [(reference["points"][2][axis] - origin[axis]) / rows for axis in (0, 1)]
            offsets = [(origin[0] + i * step_column[0] + j * step_row[0],
                        origin[1] + i * step_column[1] + j * step_row[1])
                       for i in (0, columns - 1) for j in (0, rows - 1)]
        for offset in offsets:
            corners = [transform((x, y), reference, offset) for x in (child[0], child[2]) for y in (child[1], child[3])]
            boxes.append((min(x for x, _ in corners), min(y for _, y in corners),
                          max(x for x, _ in corners), max(y for _, y in corners)))
    memo[name] = None if not boxes else (min(box[0] for box in boxes), min(box[1] for box in boxes),
                                         max(box[2] for box in boxes), max(box[3] for box in boxes))
    return memo[name]


def gds_outline(path):
    structures, unit = read_gds(path)
    used = {reference["name"] for body in structures.values() for reference in body["references"]}
    tops = [name for name in structures if name not in used]
    if len(tops) != 1:
        raise DatasheetError(f"{path}: {len(tops)} top cells")
    box = structure_box(structures, tops[0], {})
    if box is None:
        raise DatasheetError(f"{path}: empty top cell")
    return (box[2] - box[0]) * unit, (box[3] - box[1]) * unit


# plots

def save(figure, path):
    if os.path.basename(path) in KEPT:
        raise DatasheetError(f"{path} is kept by its own target and is not written here")
    figure.savefig(path)
    if os.path.getsize(path) > PNG_LIMIT:
        raise DatasheetError(f"{path}: {os.path.getsize(path)} bytes, over {PNG_LIMIT}")


def plot_waveforms(pyplot, columns, out):
    time = numpy.array(columns[next(iter(columns))])
    vcm = numpy.array(columns["vcm"])
    x = (numpy.array(columns["x"]) - vcm) * 1e3
    y = (numpy.array(columns["y"]) - vcm) * 1e3
    kept = time >= IP_WINDOW[0]

    figure, axes = pyplot.subplots(figsize=(4.5, 4), dpi=100)
    axes.plot(x[kept], y[kept], linewidth=0.4, color="tab:blue", antialiased=False)
    axes.set_xlabel("x - VCM (mV)")
    axes.set_ylabel("y - VCM (mV)")
    axes.set_title(f"x-y projection, tt, {IP_WINDOW[0] * 1e6:.0f} to {time[-1] * 1e6:.0f} us")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    save(figure, os.path.join(out, PLOTS["attractor"]))
    pyplot.close(figure)

    shown = (time >= TRACE_WINDOW[0]) & (time <= TRACE_WINDOW[1])
    figure, axes = pyplot.subplots(figsize=(7, 2.6), dpi=100)
    axes.plot(time[shown] * 1e6, x[shown], linewidth=0.5, color="tab:blue", antialiased=False)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("x - VCM (mV)")
    axes.set_xlim(TRACE_WINDOW[0] * 1e6, TRACE_WINDOW[1] * 1e6)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    save(figure, os.path.join(out, PLOTS["trace"]))
    pyplot.close(figure)


def plot_codes(pyplot, bits, out):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    codes = numpy.arange(CODES)
    for name, result in bits.items():
        search = result["codes"]
        line, = upper.plot(codes, [search[code]["ones"] for code in codes], marker="o", markersize=3,
                           linewidth=0.8, label=name)
        clean = [code for code in codes if not search[code]["rearms"]]
        lower.plot(clean, [search[code]["lag1"] for code in clean], marker="o", markersize=3, linewidth=0.8,
                   color=line.get_color(), label=name)
        chosen = int(result["figures"]["code"])
        upper.plot([chosen], [search[chosen]["ones"]], marker="s", markersize=8, fillstyle="none",
                   color=line.get_color())
    upper.axhspan(0.49, 0.51, color="tab:green", alpha=0.2, linewidth=0)
    upper.set_ylabel("ones fraction")
    upper.set_ylim(0, 1)
    upper.legend(fontsize=8, ncol=3)
    lower.axhline(0.02, color="gray", linewidth=0.6, linestyle="--")
    lower.axhline(-0.02, color="gray", linewidth=0.6, linestyle="--")
    lower.set_ylabel("lag-1 autocorrelation")
    lower.set_xlabel("beta code B[3:0]")
    lower.set_xticks(codes)
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    save(figure, os.path.join(out, PLOTS["codes"]))
    pyplot.close(figure)


def plot_mismatch(pyplot, samples, out):
    ones = numpy.array([value for value, _ in samples])
    rearmed = numpy.array([count > 0 for _, count in samples])
    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
    edges = numpy.linspace(0, 1, 21)
    axes.hist([ones[~rearmed], ones[rearmed]], bins=edges, stacked=True, color=["tab:blue", "tab:orange"],
              label=["no re-arm", "re-armed the hold"])
    for bound in ENTROPY_RANGE:
        axes.axvline(bound, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("ones fraction at the mid code")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    save(figure, os.path.join(out, PLOTS["mismatch"]))
    pyplot.close(figure)


# template

def fill(template, values):
    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    if missing := used - set(values):
        raise DatasheetError(f"the template asks for {', '.join(sorted(missing))}, which the generator has not")
    if unused := set(values) - used:
        raise DatasheetError(f"the template has no place for {', '.join(sorted(unused))}")
    return re.sub(r"\{\{(\w+)\}\}", lambda found: values[found.group(1)], template)


def check_limitations(template, pending):
    section = re.search(r"^## Known limitations$(.*?)(?=^## |\Z)", template, re.M | re.S)
    if not section:
        raise DatasheetError("the template has no section Known limitations")
    cited = set(re.findall(r"^\| (\w+) \|", section.group(1), re.M)) - {"Item"}
    listed = {key.rsplit(":", 1)[-1] for key in pending}
    if missing := listed - cited:
        raise DatasheetError(f"pending items not in the known limitations: {', '.join(sorted(missing))}")
    if extra := cited - listed:
        raise DatasheetError(f"known limitations that are no longer pending: {', '.join(sorted(extra))}")


def image(out, name, caption):
    return f"![{caption}]({os.path.relpath(name, out) if os.path.isabs(name) else name})"


def build(arguments):
    out = os.path.abspath(arguments.out)
    os.makedirs(out, exist_ok=True)
    run = Run(arguments.run)
    core_run_path = os.path.join(arguments.core_run, "report.json")
    core_report = read_json(core_run_path)
    rows, corners = read_configuration(arguments.config)
    pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
    template = read_log(arguments.template)
    check_limitations(template, pending)

    judged = judge_rows(rows, corners, run)
    values = {
        "run": (f"The figures are from the sign-off run that finished at {run.finished} (`signoff run signoff/aegrng.toml`, as `make signoff` runs it), "
                f"whose verdict was SIGNOFF {run.verdict}. The core's layout figures are from the core's own "
                f"sign-off run, finished at {finish_time(core_run_path)} with SIGNOFF "
                f"{core_report.get('verdict')}."),
        "rows_table": rows_table(judged, corners),
        "definitions_table": definitions_table(rows),
        "corners_table": corners_table(corners),
    }

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    supplies = {}
    for corner in corners:
        columns = ip_data(run, corner["name"])
        supplies[corner["name"]] = supply_figures(columns)
        if corner["name"] == "tt":
            plot_waveforms(pyplot, columns, out)
    if "tt" not in supplies:
        raise DatasheetError("the configuration has no corner tt for the waveform plots")
    values["power_table"] = power_table(supplies, corners, run)
    values["attractor_plot"] = image(out, PLOTS["attractor"], "x-y projection of the attractor at tt")
    values["trace_plot"] = image(out, PLOTS["trace"], "x against time at tt")

    bits = read_bits(run, corners)
    if bits is None:
        values["bits_table"] = "The bits bench was not run in this run, so no code and no raw-bit figure can be given."
    else:
        summary, codes = bits_tables(bits, corners)
        plot_codes(pyplot, bits, out)
        values["bits_table"] = (f"{summary}\n\nThe search at each corner is below, with the chosen code in bold. "
                                "A code whose hold re-armed gives its re-arm count in place of its autocorrelation."
                                f"\n\n{codes}\n\n"
                                + image(out, PLOTS["codes"], "ones fraction and lag-1 over the beta codes"))

    row = mismatch_row(rows)
    mismatch = read_mismatch(run, row)
    if mismatch is None:
        values["mismatch_table"] = (f"Row {row.name} was not run in this run, so the ones fraction over mismatch "
                                    "cannot be given.")
    else:
        corner, samples = mismatch
        figures = mismatch_figures(samples, row.minimum, row.maximum)
        plot_mismatch(pyplot, samples, out)
        values["mismatch_table"] = (mismatch_table(figures, row.minimum, row.maximum) + "\n\n"
                                    + image(out, PLOTS["mismatch"], f"ones fraction over mismatch at {corner}"))

    values["hold_table"] = hold_table(run, corners)
    health = health_table(run)
    values["health_table"] = health if health else "The health bench was not run in this run."

    subcircuits = read_subcircuits(sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp"))))
    used = reachable(subcircuits, "aegrng")
    check_inputs(run.report, sorted({subcircuits[name]["path"] for name in used}))
    check_inputs(core_report, [arguments.gds])
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = cell_areas(os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef"))
    spacing = mim_spacing(os.path.join(ROOT, "layout", "core.tcl"))
    blocks = block_areas(subcircuits, "aegrng", cells, spacing)
    drawn = core_report.get("figures", {}).get("core.area_um2")
    drawn = drawn.get("value") if isinstance(drawn, dict) else drawn
    if drawn is None:
        raise DatasheetError(f"{core_run_path}: no figure core.area_um2")
    width, height = gds_outline(arguments.gds)
    if not math.isclose(width * height, drawn, rel_tol=1e-6):
        raise DatasheetError(f"core outline {width:.2f} x {height:.2f} um does not give the run's {drawn} um2")
    factor = wiring_factor(drawn, *blocks["core"])
    flow = flow_report(run)
    values["area_table"], total = area_table(blocks, drawn, factor, flow)
    values["core_outline"] = f"{width:.2f} x {height:.2f} um"
    values["core_area"] = f"{drawn:,.0f} um2"
    values["wiring_factor"] = f"{factor:.2f}"
    values["mim_spacing"] = f"{spacing[0]:.2f} um across and {spacing[1]:.2f} um along"
    values["ip_area"] = f"{total / 1e6:.3f} mm2"

    layout = os.path.join(ROOT, "doc", "core_layout.png")
    if not os.path.isfile(layout):
        raise DatasheetError(f"{layout}: no such file (make layout-plot)")
    values["layout_plot"] = image(out, layout, "core layout")

    stamp = f"generated by scripts/datasheet.py from the sign-off run finished {run.finished}"
    with open(os.path.join(out, "datasheet.md"), "w") as handle:
        handle.write(f"<!-- {stamp} -->\n" + fill(template, values))
    with open(os.path.join(out, "results_table.md"), "w") as handle:
        handle.write(f"<!-- {stamp} -->\n" + results_table(judged, corners) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "aegrng"))
    parser.add_argument("--core-run", default=os.path.join(ROOT, "build", "signoff", "core"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "aegrng.toml"))
    parser.add_argument("--template", default=os.path.join(ROOT, "doc", "datasheet.md.in"))
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout", "core.gds"))
    arguments = parser.parse_args(argv)
    try:
        build(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
