#!/usr/bin/env python3
"""Loop gain of the two constant-gm cores of tau_bias, as a signoff command bench.

    python3 scripts/tau_loop.py     reads SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST

Each core is a positive-feedback loop through its pfet mirror. A copy of the netlist is made
in which the gate of the mirror's output device (xp2 on vp, xp2b on bp) sits behind a 0 V probe,
and Middlebrook's double injection is run across each probe in turn. The loop is stable when
its gain stays below 1 at every frequency, so the bench prints the peak gain of each loop, the
larger of the two, and that peak as a gain margin in dB.
"""

import math
import os
import subprocess
import sys

import loop_break
from loop_break import LoopBreakError as LoopError

CELL = "tau_bias"
BREAKS = {"main": ("xp2", "vp"), "beta": ("xp2b", "bp")}
NGSPICE_SECONDS = 300

DECK = """tau_bias loop gain of both cores, mid code, core load on both lines
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}

rb0 b0 0 1k
rb1 b1 0 1k
rb2 b2 0 1k
rb3 vdd b3 1k
xbias b0 b1 b2 b3 vtn vtb vdd 0 tau_bias

vcm vcms 0 0.9
rcm vcms vcm 1k
xrail vcm vr vcp vtn vdd 0 mirror_rail
xunits vcm vcm vcm vtn vr vcp vdd 0 gm_unit n=119
xgm_b vcm vcm vcm vtb vr vcp vdd 0 gm_unit n=25

.control
set num_threads=1
op
{runs}
.endc
.end
"""

RUN = """
* {name} core: voltage, then current injection across the probe
save v(xbias.{net}) v(xbias.{net}_break) i(v.xbias.vloop_{name})
alter @v.xbias.vloop_{name}[acmag] = 1
ac dec 20 1 1g
let t_voltage_{name} = -v(xbias.{net}) / v(xbias.{net}_break)
alter @v.xbias.vloop_{name}[acmag] = 0
alter @i{name}[acmag] = 1
ac dec 20 1 1g
let into_forward = -i(v.xbias.vloop_{name})
let t_current = (1 - into_forward) / into_forward
let loop = ({plot}.t_voltage_{name} * t_current - 1) / ({plot}.t_voltage_{name} + t_current + 2)
let gain = abs(loop)
let dc_gain = gain[0]
meas ac {name}_peak max gain
echo "{name}_dc_gain = $&dc_gain"
echo "{name}_peak_gain = $&{name}_peak"
alter @i{name}[acmag] = 0
"""

FIGURES = ("main_dc_gain", "main_peak_gain", "beta_dc_gain", "beta_peak_gain")


def split_loops(text, cell=CELL, breaks=BREAKS):
    """The netlist with each named device's gate moved behind its own 0 V probe inside cell."""
    inside = found = False
    moved = set()
    result = []
    for line in loop_break.logical_lines(text):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", cell]:
            inside = found = True
        elif inside and lowered[:1] == [".ends"]:
            for name, (device, net) in breaks.items():
                result.append(f"vloop_{name} {net}_break {net} 0")
            inside = False
        elif inside and lowered:
            for name, (device, net) in breaks.items():
                if lowered[0] == device and len(words) > 5 and lowered[2] == net:
                    words[2] = f"{net}_break"
                    line = " ".join(words)
                    moved.add(name)
        result.append(line)
    if not found:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    missing = sorted(set(breaks) - moved)
    if missing:
        raise LoopError("no gate to break for the " + ", ".join(missing) + " core")
    return "\n".join(result) + "\n"


def deck(header, netlist):
    runs = []
    for index, name in enumerate(BREAKS):
        # each core takes two ac runs, and the voltage run is the first of its pair
        plot = f"ac{2 * index + 1}"
        runs.append(RUN.format(name=name, net=BREAKS[name][1], plot=plot))
    probes = "".join(f"i{name} 0 xbias.{net} dc 0 ac 0\n" for name, (_, net) in BREAKS.items())
    text = DECK.format(header=header, netlist=netlist, runs="".join(runs))
    return text.replace(".control\n", "* current injection for the loop probes\n" + probes + "\n.control\n", 1)


def figures_from(log_text):
    """Figures of both loops from 'name = number' lines, the worst of them, and its margin."""
    figures = loop_break.figures_from(log_text, FIGURES)
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise LoopError(f"ngspice printed {name} = {value}")
    figures["peak_gain"] = max(figures["main_peak_gain"], figures["beta_peak_gain"])
    figures["gain_margin_db"] = -20 * math.log10(figures["peak_gain"])
    return figures


def run_bench():
    folder = os.environ.get("SIGNOFF_DIR", "")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not (folder and header and netlist):
        raise LoopError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(netlist) as handle:
        split = split_loops(handle.read())
    split_path = os.path.join(folder, "tau_bias_split.spice")
    with open(split_path, "w") as handle:
        handle.write(split)
    path = os.path.join(folder, "tau_loop.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, split_path))
    return figures_from(loop_break.run_ngspice(path, folder, "tau_loop.log", NGSPICE_SECONDS))


def main():
    try:
        figures = run_bench()
    except (OSError, LoopError, subprocess.TimeoutExpired) as error:
        print(f"tau_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
