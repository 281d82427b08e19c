"""Loop breaking for Middlebrook's double injection, shared by the stability benches.

A copy of a netlist is made in which every transistor gate on one net of one subcircuit is
moved to a new net behind a 0 V probe source, so that voltage and current can be injected
across the break without changing the operating point.
"""

import os
import re
import subprocess

PROBE = "vloop"
BREAK_NET = "loop_break"

# the sign-off start-up settings, which ngspice reads only from .spiceinit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class LoopBreakError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_loop(text, cell, net, probe=PROBE, break_net=BREAK_NET):
    """The netlist with every MOSFET gate on net inside cell moved to break_net behind a 0 V probe."""
    lines = logical_lines(text)
    inside = False
    found = False
    moved = 0
    result = []
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", cell.lower()]:
            inside = found = True
        elif inside and lowered[:1] == [".ends"]:
            if moved:
                result.append(f"{probe} {break_net} {net} 0")
            inside = False
        elif inside and lowered and lowered[0].startswith(("x", "m")) and len(words) > 5:
            model = next((word for word in lowered[5:] if "fet" in word and "=" not in word), "")
            if model and lowered[2] == net.lower():
                words[2] = break_net
                line = " ".join(words)
                moved += 1
        result.append(line)
    if not found:
        raise LoopBreakError(f"no subcircuit {cell} in the netlist")
    if not moved:
        raise LoopBreakError(f"no transistor gate on net {net} in {cell}")
    return "\n".join(result) + "\n"


def figures_from(log_text, names):
    """Each named figure from lines 'name = number'; a missing or garbled one fails."""
    figures = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", log_text, re.MULTILINE)
        if not match:
            raise LoopBreakError(f"ngspice printed no {name}")
        try:
            figures[name] = float(match.group(1))
        except ValueError:
            raise LoopBreakError(f"ngspice printed {name} = {match.group(1)}") from None
    return figures


def run_ngspice(deck, folder, log_name, seconds):
    """Runs one deck in folder with the sign-off settings and returns its log."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=seconds)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE):
        raise LoopBreakError(f"ngspice failed, see {log_path}")
    return text
