#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one instance each.

    python3 scripts/merge_parallel.py INPUT OUTPUT

Magic writes every finger of the drawn core as its own instance, about 4,000 transistors,
which makes a whole-IP transient take hours. Fingers of one model and size that share all
their nets become one instance with m and mult set to their count, as the schematic writes
them, so the kit scales their mismatch by the same rule. Junction areas and perimeters are
averaged over the fingers, a source and drain swapped where a finger is drawn the other way.
Capacitors, resistors and every other line are copied unchanged.
"""

import re
import sys

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_")
JUNCTION = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MergeError(Exception):
    pass


def joined_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def number(text, line):
    """A SPICE number with its scale suffix."""
    found = NUMBER.match(text)
    if not found:
        raise MergeError(f"not a number ({text}) on line: {line}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def split_instance(line):
    """Name, nets, model and parameters of an X line."""
    fields = line.split()
    words = [field for field in fields[1:] if "=" not in field]
    if not words:
        raise MergeError(f"no model on line: {line}")
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
    return fields[0], words[:-1], words[-1], parameters


def count_of(parameters, line):
    """Fingers an instance already stands for."""
    count = 1.0
    for key in ("m", "mult"):
        if key in parameters:
            value = number(parameters[key], line)
            if key == "m":
                count = value
            elif "m" not in parameters:
                count = value
    if count != int(count) or count < 1:
        raise MergeError(f"fractional or zero multiplier on line: {line}")
    return int(count)


def merge(text):
    """The netlist with parallel transistors and capacitors merged."""
    output = []
    groups = {}
    order = []
    for line in joined_lines(text):
        if not line.upper().startswith("X"):
            output.append(line)
            continue
        name, nets, model, parameters = split_instance(line)
        if TRANSISTOR.match(model):
            if len(nets) != 4:
                raise MergeError(f"transistor without four nets: {line}")
            drain, gate, source, body = nets
            junction = {key: number(parameters.get(key, "0"), line) for key in JUNCTION}
            if source < drain:
                drain, source = source, drain
                junction["ad"], junction["as"] = junction["as"], junction["ad"]
                junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
            nets = [drain, gate, source, body]
        elif CAPACITOR.match(model):
            junction = {}
        else:
            output.append(line)
            continue
        sizes = tuple(sorted((key, value) for key, value in parameters.items()
                             if key not in JUNCTION and key not in ("m", "mult")))
        key = (model, tuple(nets), sizes)
        count = count_of(parameters, line)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "junction": dict.fromkeys(junction, 0.0)}
            order.append(key)
            output.append(key)
        group = groups[key]
        group["count"] += count
        for item, value in junction.items():
            group["junction"][item] += value * count

    lines = []
    for entry in output:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        model, nets, sizes = entry
        group = groups[entry]
        count = group["count"]
        fields = [group["name"], *nets, model]
        fields += [f"{item}={value / count:.6g}" for item, value in group["junction"].items()]
        fields += [f"{key}={value}" for key, value in sizes]
        fields += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise MergeError(f"{argv[1]}: no subcircuit")
        merged = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(merged)
    before = sum(1 for line in joined_lines(text) if line.upper().startswith("X"))
    after = sum(1 for line in merged.splitlines() if line.upper().startswith("X"))
    print(f"merge_parallel: {before} instances became {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
