"""Decks for command benches, built from the project's plain benches and run in ngspice."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDARD_CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OWN_BLOCKS = ("gm_cell", "gm_bias", "chua_diode", "bias_tree", "vcm_buffer", "hold_control",
              "slicer", "core", "aegrng")


class DeckError(Exception):
    pass


def own_includes(netlist, root=ROOT):
    """Includes of the project's blocks that the run's netlist does not define."""
    defined = set()
    with open(netlist) as handle:
        for line in handle:
            found = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if found:
                defined.add(found.group(1).lower())
    return [f".include {root}/spice/{block}.sp" for block in OWN_BLOCKS if block not in defined]


def from_plain(bench, header, netlist, root=ROOT):
    """A plain bench with its own models and cells swapped for the run's header and netlist.

    The title stays first; the kit's library call, the includes of spice/ and the bench's own
    supply parameter go, and the bench's other includes take absolute paths.
    """
    path = os.path.join(root, "benches", bench)
    if not os.path.isfile(path):
        raise DeckError(f"{path}: no such bench")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise DeckError(f"{path}: empty")
    body = []
    for line in lines[1:]:
        stripped = line.strip().lower()
        if stripped.startswith(".lib ") or re.match(r"\.param\s+vdd\s*=", stripped):
            continue
        if stripped.startswith(".include"):
            target = line.split(None, 1)[1].strip()
            if target.startswith("../spice/") or target == STANDARD_CELLS:
                continue
            if not os.path.isabs(target):
                target = os.path.join(root, "benches", target)
            body.append(f".include {target}")
            continue
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {STANDARD_CELLS}"]
    return "\n".join(head + own_includes(netlist, root) + body) + "\n"


def run(folder, name, text, minutes=20):
    """Runs one deck in folder and returns its log; any error fails."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=minutes * 60)
    with open(log_path) as log:
        log_text = log.read()
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", log_text, re.IGNORECASE | re.MULTILINE):
        raise DeckError(f"ngspice failed, see {log_path}")
    return log_text


def run_logged(command, seconds, log_path, error=DeckError, cwd=ROOT):
    """Runs a tool with its output kept in log_path; a time-out or failure raises error."""
    tool = os.path.basename(command[0])
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise error(f"{tool} timed out after {seconds} s") from None
    with open(log_path, "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0:
        raise error(f"{tool} exited with {done.returncode}, see {log_path}")
    return done.stdout


def header_at(header, folder, name, temp=None, vdd=None):
    """A copy of the run's header with its temperature and supply replaced."""
    with open(header) as handle:
        text = handle.read()
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE)
        if count != 1:
            raise DeckError(f"{header}: no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text,
                              flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise DeckError(f"{header}: no single vdd parameter")
    path = os.path.join(folder, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path
