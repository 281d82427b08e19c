#!/usr/bin/env python3
"""Loop stability and start-up of the units' mirror rail, as a signoff command bench.

    python3 scripts/unit_rail.py     reads SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST

A copy of the netlist is made in which the gate of the rail's second stage (net x of
mirror_rail) sits behind a 0 V probe, and Middlebrook's double injection is run across it
with the mirrors of 200 units on the rail. A second run ramps the supply from zero and
reports when the rail settles within 1% of its final value.
"""

import os
import subprocess
import sys

import loop_break

RAIL = "mirror_rail"
UNIT = "gm_unit"
LOOP_NET = "x"
SCHEMATIC = "spice/gm_unit.sp"
LOAD_UNITS = 200
NGSPICE_SECONDS = 300
RAMP_US = 10
STOP_US = 40
FIGURES = ("vr_v", "loop_dc_gain_db", "loop_unity_mhz", "phase_margin_deg")
STARTUP_FIGURES = ("startup_vr_v", "startup_us")

COMMON = """.include {header}
.include {netlist}

vss vss 0 0
vcm vcm 0 dc 0.9

* tail line from the reference current, band gap over a kit res_high_po as the bias makes it
vbandgap bandgap vss {bandgap}
vcopy bandgap string 0
xr1 string r1 vss sky130_fd_pr__res_high_po w=1 l=45
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=45
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=45
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=45
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=45
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=45
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=1 l=45
xr8 r7 vss vss sky130_fd_pr__res_high_po w=1 l=45
fline vdd vtn vcopy 0.1
xline vtn vtn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the rail with the mirrors of the core's units on it, a copy of the unit's schematic
xrail vcm vr vcp vtn vdd vss {rail}
xload vcm vcm vcm vtn vr vcp vdd vss rail_load n={load_units}
{load}
"""

STABILITY = """aegrng mirror rail, loop gain with the core's units on the rail
{common}
vsupply vdd 0 {{vdd}}
iprobe vss xrail.{loop} dc 0 ac 0

.control
set num_threads=1
op
let vr_v = v(vr)
echo "vr_v = $&vr_v"

* voltage injection through the probe, then current injection into the first stage's output
alter @v.xrail.{probe}[acmag] = 1
ac dec 40 1k 1g
let forward_v = v(xrail.{split})
let return_v = v(xrail.{loop})
let t_voltage = -return_v / forward_v
alter @v.xrail.{probe}[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
let into_forward = -i(v.xrail.{probe})
let t_current = (1 - into_forward) / into_forward
let loop = (ac1.t_voltage * t_current - 1) / (ac1.t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db = 0 fall = 1
meas ac phase_at_unity find loop_deg at = unity_hz
let phase_margin_deg = 180 + phase_at_unity
let dc_gain_db = loop_db[0]
let unity_mhz = unity_hz / 1e6
echo "loop_dc_gain_db = $&dc_gain_db"
echo "loop_unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
"""

STARTUP = """aegrng mirror rail, start-up from a supply ramp with the core's units on the rail
{common}
vsupply vdd 0 pwl(0 0 {ramp}u {{vdd}})

.control
set num_threads=1
save v(vr) v(vdd)
tran 10n {stop}u 0 20n
let final = v(vr)[length(v(vr)) - 1]
let band = 0.01*final
let error = abs(v(vr) - final)
let late = error gt band
let index = length(late) - 1
while index > 0
  if late[index] > 0
    break
  end
  let index = index - 1
end
let startup_us = 1e6*time[index]
let startup_vr_v = final
echo "startup_vr_v = $&startup_vr_v"
echo "startup_us = $&startup_us"
.endc
.end
"""


class RailBenchError(Exception):
    pass


def load_copy(schematic_text):
    """The unit's schematic renamed rail_load."""
    lines = []
    found = False
    for line in schematic_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", UNIT]:
            words[1] = "rail_load"
            line = " ".join(words)
            found = True
        elif words[:2] == [".ends", UNIT]:
            line = ".ends rail_load"
        lines.append(line)
    if not found:
        raise RailBenchError(f"no subcircuit {UNIT} in the unit's schematic")
    return "\n".join(lines) + "\n"


def common_text(header, netlist_path, schematic_text):
    return COMMON.format(header=header, netlist=netlist_path, rail=RAIL, load_units=LOAD_UNITS,
                         load=load_copy(schematic_text), bandgap=1.2)


def run_bench():
    folder = os.environ.get("SIGNOFF_DIR", "")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not (folder and header and netlist):
        raise RailBenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(netlist) as handle:
        split = loop_break.split_loop(handle.read(), RAIL, LOOP_NET)
    split_path = os.path.join(folder, "rail_split.spice")
    with open(split_path, "w") as handle:
        handle.write(split)
    with open(SCHEMATIC) as handle:
        schematic = handle.read()

    deck = os.path.join(folder, "rail_loop.sp")
    with open(deck, "w") as handle:
        handle.write(STABILITY.format(common=common_text(header, split_path, schematic), loop=LOOP_NET,
                                      split=loop_break.BREAK_NET, probe=loop_break.PROBE))
    figures = loop_break.figures_from(loop_break.run_ngspice(deck, folder, "rail_loop.log", NGSPICE_SECONDS),
                                      FIGURES)

    deck = os.path.join(folder, "rail_startup.sp")
    with open(deck, "w") as handle:
        handle.write(STARTUP.format(common=common_text(header, netlist, schematic), ramp=RAMP_US, stop=STOP_US))
    figures.update(loop_break.figures_from(
        loop_break.run_ngspice(deck, folder, "rail_startup.log", NGSPICE_SECONDS), STARTUP_FIGURES))
    figures["startup_error_mv"] = 1000 * (figures["startup_vr_v"] - figures["vr_v"])
    return figures


def main():
    try:
        figures = run_bench()
    except (OSError, RailBenchError, loop_break.LoopBreakError, subprocess.TimeoutExpired) as error:
        print(f"unit_rail: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
