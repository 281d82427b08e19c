#!/usr/bin/env python3
"""Transconductor unit on its mirror rail, as a signoff command bench.

    python3 scripts/unit_bench.py     reads SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST

One unit (gm_unit) is held at vcm on both inputs and on its output, on a rail (mirror_rail) that
also carries the load of the rest of the core's units. The rail is the unit's bias here and is
taken from its schematic when the netlist holds only the drawn unit. Its transistors are read from the
netlist that signoff hands over, schematic or extracted, so that the kit's non-quasi-static
model (acnqsmod) can be switched on for every one of them by name before the 10 MHz run: a
quasi-static run leaves out the channel delay of the long input devices.
"""

import os
import subprocess
import sys

import loop_break

UNIT = "gm_unit"
RAIL = "mirror_rail"
SCHEMATIC = "spice/gm_unit.sp"
RAIL_SCHEMATIC = "spice/mirror_rail.sp"
NGSPICE_SECONDS = 300
LOAD_UNITS = 170
SUPPLY_ENDS = (1.62, 1.98)
FIGURES = ("gm_us", "lag_ns", "lag_qs_ns", "offset_uv", "offset_low_uv", "offset_high_uv", "offset_mv",
           "headroom_mv", "gout_ns", "dc_gain", "loss_z_g0", "loss_y_g0", "loss_x_g0",
           "compress_pct", "vr_v", "units_uw")

# units on each node as losses, over g0 = 7 unit gm
NODE_UNITS = {"z": 25, "y": 38, "x": 108}

DECK = """aegrng transconductor unit on its mirror rail, with the load of the core's other units
.include {header}
.include {netlist}
{rail_include}
vsupply vdd 0 {{vdd}}
vss vss 0 0
vcm vcm 0 dc 0.9

* tail line from the reference current, band gap over a kit res_high_po as the bias makes it
vbandgap bandgap vss 1.2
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

* rail and the load of the other units, a copy of the unit's schematic so that it stays one
* when the unit itself is drawn
vrail vdd vdd_rail 0
xrail vcm vr vcp vtn vdd_rail vss {rail}
xload vcm vcm vcm vtn vr vcp vdd vss rail_load n={load_units}

* unit under test, inputs and output held at vcm through ammeters
vinp inp vcm dc 0 ac 1
vinn inn vcm dc 0 ac 0
vout out vcm dc 0 ac 0
xdut inp inn out vtn vr vcp vdd vss {unit}

{load}

.control
set num_threads=1
save all

* built-in offset at the corner's supply and at both ends of the range
op
let vr_v = v(vr)
echo "vr_v = $&vr_v"
let offset_na = 1e9*i(vout)
set offset_na = "$&offset_na"
let supply_v = v(vdd)
set supply = "$&supply_v"
ac lin 1 1k 1k
let gm_us = 1e6*real(i(vout))
echo "gm_us = $&gm_us"
set gm = "$&gm_us"
let offset_uv = 1e3*$offset_na/$gm
let offset_mv = offset_uv/1000
echo "offset_uv = $&offset_uv"
echo "offset_mv = $&offset_mv"
{supply_ends}
* supply of the rail with the core's units on it, at the corner's supply
op
let units_uw = 1e6*v(vdd)*i(vrail)
echo "units_uw = $&units_uw"

* headroom with the inputs at vcm and 100 mV either side, output held at vcm
set least = 10
set worst = none
foreach swing -0.1 0 0.1
  alter vinp dc = $swing
  op
{headroom}
end
alter vinp dc = 0
let headroom_mv = 1000*$least
echo "least margin: $worst"
echo "headroom_mv = $&headroom_mv"

* output conductance and the losses it puts on each node, g0 = 7 unit gm
alter vinp acmag = 0
alter vout acmag = 1
ac lin 1 1k 1k
let gout_ns = -1e9*real(i(vout))
let dc_gain = $gm*1e3/gout_ns
let loss_z_g0 = {z_units}*gout_ns/(7*$gm*1e3)
let loss_y_g0 = {y_units}*gout_ns/(7*$gm*1e3)
let loss_x_g0 = {x_units}*gout_ns/(7*$gm*1e3)
echo "gout_ns = $&gout_ns"
echo "dc_gain = $&dc_gain"
echo "loss_z_g0 = $&loss_z_g0"
echo "loss_y_g0 = $&loss_y_g0"
echo "loss_x_g0 = $&loss_x_g0"
alter vout acmag = 0
alter vinp acmag = 1

* excess phase at 10 MHz, quasi-static and then with the channel delay of every device
ac lin 1 10meg 10meg
let lag_qs_ns = -180/pi*cph(i(vout))/360/10e6*1e9
echo "lag_qs_ns = $&lag_qs_ns"
{nqs}
ac lin 1 10meg 10meg
let lag_ns = -180/pi*cph(i(vout))/360/10e6*1e9
echo "lag_ns = $&lag_ns"

* compression, secant gm at +-100 mV against the small-signal gm
dc vinp -0.1 0.1 0.1
let change = i(vout) - i(vout)[1]
let low = 100*abs(1 - change[0]/(-0.1*$gm*1e-6))
let high = 100*abs(1 - change[2]/(0.1*$gm*1e-6))
let compress_pct = low
if high > low
  let compress_pct = high
end
echo "compress_pct = $&compress_pct"
.endc
.end
"""

SUPPLY_END = """alter vsupply dc = {vdd}
op
let offset_{name}_uv = 1e3*1e9*i(vout)/$gm
echo "offset_{name}_uv = $&offset_{name}_uv"
alter vsupply dc = $supply
"""

MARGIN = """  let margin = abs(@m.{path}[vds]) - abs(@m.{path}[vdsat])
  if margin < $least
    set least = "$&margin"
    set worst = "{path} at $swing"
  end
"""


class UnitBenchError(Exception):
    pass


def transistors(text, cell, diodes=True):
    """(instance, model) of every kit MOSFET in one subcircuit of a netlist, diode-connected ones too unless diodes is false."""
    found = False
    inside = False
    devices = []
    for line in loop_break.logical_lines(text):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", cell.lower()]:
            inside = found = True
        elif inside and lowered[:1] == [".ends"]:
            inside = False
        elif inside and lowered and lowered[0].startswith("x") and len(words) > 5:
            model = next((word for word in lowered[5:] if word.startswith("sky130_fd_pr__") and "fet" in word), "")
            if model and (diodes or lowered[1] != lowered[2]):
                devices.append((lowered[0], model))
    if not found:
        raise UnitBenchError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise UnitBenchError(f"no transistor in {cell}")
    return devices


def device_path(instance, device, model):
    return f"{instance}.{device}.m{model}"


def load_copy(schematic_text):
    """The unit's schematic renamed rail_load, for the load of the other units."""
    lines = []
    found = False
    for line in schematic_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", UNIT]:
            words[1] = "rail_load"
            found = True
            line = " ".join(words)
        elif words[:2] == [".ends", UNIT]:
            line = ".ends rail_load"
        lines.append(line)
    if not found:
        raise UnitBenchError(f"no subcircuit {UNIT} in the unit's schematic")
    return "\n".join(lines) + "\n"


def has_cell(text, cell):
    return any(line.split()[:2] == [".subckt", cell] for line in loop_break.logical_lines(text.lower()))


def deck_text(header, netlist_path, netlist_text, schematic_text, rail_path="", rail_text=""):
    """The bench deck. The rail comes from the netlist, or else from its own schematic, because
    the bench judges the drawn unit and the rail is only its bias."""
    rail_include = ""
    if not has_cell(netlist_text, RAIL):
        if not rail_text:
            raise UnitBenchError(f"no subcircuit {RAIL} in the netlist and no schematic of it")
        rail_include = f".include {rail_path}\n"
        netlist_rail = rail_text
    else:
        netlist_rail = netlist_text
    unit = transistors(netlist_text, UNIT)
    # a diode-connected device is saturated at any current, and the kit's vdsat exceeds its vds in weak inversion
    headroom = "".join(MARGIN.format(path=device_path("xdut", device, model))
                       for device, model in transistors(netlist_text, UNIT, diodes=False))
    headroom += "".join(MARGIN.format(path=device_path("xrail", device, model))
                        for device, model in transistors(netlist_rail, RAIL, diodes=False))
    nqs = "\n".join(f"altermod m.{device_path('xdut', device, model)} acnqsmod = 1" for device, model in unit)
    ends = "".join(SUPPLY_END.format(vdd=vdd, name=("low", "high")[index])
                   for index, vdd in enumerate(SUPPLY_ENDS))
    return DECK.format(header=header, netlist=netlist_path, rail=RAIL, unit=UNIT, load_units=LOAD_UNITS,
                       load=load_copy(schematic_text), rail_include=rail_include,
                       supply_ends=ends, headroom=headroom, nqs=nqs,
                       z_units=NODE_UNITS["z"], y_units=NODE_UNITS["y"], x_units=NODE_UNITS["x"])


def worst_offset(figures):
    """The built-in offset of largest magnitude over the three supplies, with its sign."""
    return max((figures[name] for name in ("offset_uv", "offset_low_uv", "offset_high_uv")), key=abs)


def run_bench():
    folder = os.environ.get("SIGNOFF_DIR", "")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not (folder and header and netlist):
        raise UnitBenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(netlist) as handle:
        text = handle.read()
    with open(SCHEMATIC) as handle:
        schematic = handle.read()
    rail_path = os.path.abspath(RAIL_SCHEMATIC)
    with open(rail_path) as handle:
        rail = handle.read()
    deck = os.path.join(folder, "unit.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, text, schematic, rail_path, rail))
    log = loop_break.run_ngspice(deck, folder, "unit.log", NGSPICE_SECONDS)
    figures = loop_break.figures_from(log, FIGURES)
    figures["offset_worst_uv"] = worst_offset(figures)
    figures["x_loop_offset_mv"] = 0.26 * figures["offset_mv"]
    return figures


def main():
    try:
        figures = run_bench()
    except (OSError, UnitBenchError, loop_break.LoopBreakError, subprocess.TimeoutExpired) as error:
        print(f"unit_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
