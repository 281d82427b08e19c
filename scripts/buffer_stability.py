#!/usr/bin/env python3
"""Level and loop stability of the common-mode buffer, as a signoff command bench.

    python3 scripts/buffer_stability.py     reads SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST

The buffer cell has no probe of its own. A copy of the netlist is made in which the shunt
device's gate is parted from the follower's drain by a 0 V source, and Middlebrook's double
injection is run across it. Prints phase_margin_deg, vcm_v and vcm_err_mv, with the loop's dc
gain and unity-gain frequency.
"""

import os
import subprocess
import sys

import loop_break
from loop_break import LoopBreakError as StabilityError

CELL = "vcm_buffer"
LOOP_NET = "fol_drain"
BREAK_NET = loop_break.BREAK_NET
PROBE = loop_break.PROBE
NGSPICE_SECONDS = 300
FIGURES = ("vcm_v", "vcm_err_mv", "supply_ua", "loop_dc_gain_db", "loop_unity_mhz", "phase_margin_deg")

DECK = """aegrng common-mode buffer, level and loop stability with the core's load
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vss vss 0 0

* iref as the SoC makes it, band gap over res_high_po, copied into the string as the bias
* tree does, and a fifth of it into the buffer's bias input
vbandgap top vss 1.2
vcopy top string 0
xr_iref1 string iref_1 vss sky130_fd_pr__res_high_po w=1 l=45
xr_iref2 iref_1 iref_2 vss sky130_fd_pr__res_high_po w=1 l=45
xr_iref3 iref_2 iref_3 vss sky130_fd_pr__res_high_po w=1 l=45
xr_iref4 iref_3 iref_4 vss sky130_fd_pr__res_high_po w=1 l=45
xr_iref5 iref_4 iref_5 vss sky130_fd_pr__res_high_po w=1 l=45
xr_iref6 iref_5 iref_6 vss sky130_fd_pr__res_high_po w=1 l=45
xr_iref7 iref_6 iref_7 vss sky130_fd_pr__res_high_po w=1 l=45
xr_iref8 iref_7 vss vss sky130_fd_pr__res_high_po w=1 l=45
fvref vss vref vcopy 1
vdd_bias bias_supply 0 {{vdd}}
fbias bias_supply ibias vcopy 0.2

* the bias tree's 90 kOhm string and filter
xr_vref1 vref vref_1 vss sky130_fd_pr__res_high_po w=1 l=45
xr_vref2 vref_1 vref_2 vss sky130_fd_pr__res_high_po w=1 l=45
xr_vref3 vref_2 vref_3 vss sky130_fd_pr__res_high_po w=1 l=45
xr_vref4 vref_3 vref_4 vss sky130_fd_pr__res_high_po w=1 l=45
xr_vref5 vref_4 vref_5 vss sky130_fd_pr__res_high_po w=1 l=45
xr_vref6 vref_5 string_end vss sky130_fd_pr__res_high_po w=1 l=45
vstring string_end vss 0
xc_vref vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwire_vref vref vss 10f
cwire_ibias ibias vss 10f

xbuffer vref vcm ibias vdd vss vcm_buffer

* load on vcm as in the core: about 0.5 pF of nfet gates and the wire along it
xgates vss vcm vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_vcm vcm vss 60f

* current injection for the loop probe
iprobe vss xbuffer.{loop} dc 0 ac 0

.control
set num_threads=1
save v(vcm) v(vref) i(vdd) i(vcopy) i(vstring)
op

* the string's own resistance, from its voltage and current
let string_ohm = v(vref) / i(vstring)
let target = i(vcopy) * string_ohm
let vcm_v = v(vcm)
let vcm_err_mv = 1000 * (v(vcm) - target)
let supply_ua = -1e6 * i(vdd)
echo "vcm_v = $&vcm_v"
echo "vcm_err_mv = $&vcm_err_mv"
echo "supply_ua = $&supply_ua"

* voltage injection through the probe, then current injection into the follower's drain
save v(xbuffer.{loop}) v(xbuffer.{split}) i(v.xbuffer.{probe})
alter @v.xbuffer.{probe}[acmag] = 1
ac dec 40 1k 1g
let forward_v = v(xbuffer.{split})
let return_v = v(xbuffer.{loop})
let t_voltage = -return_v / forward_v
alter @v.xbuffer.{probe}[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
let into_forward = -i(v.xbuffer.{probe})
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


def split_loop(text, cell=CELL, net=LOOP_NET):
    """The netlist with the shunt device's gate moved behind the loop probe."""
    return loop_break.split_loop(text, cell, net)


def figures_from(log_text):
    return loop_break.figures_from(log_text, FIGURES)


def run_bench():
    folder = os.environ.get("SIGNOFF_DIR", "")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not (folder and header and netlist):
        raise StabilityError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(netlist) as handle:
        split = split_loop(handle.read())
    split_path = os.path.join(folder, "buffer_split.spice")
    with open(split_path, "w") as handle:
        handle.write(split)
    deck = os.path.join(folder, "buffer.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, netlist=split_path, loop=LOOP_NET, split=BREAK_NET, probe=PROBE))
    text = loop_break.run_ngspice(deck, folder, "buffer.log", NGSPICE_SECONDS)
    return figures_from(text)


def main():
    try:
        figures = run_bench()
    except (OSError, StabilityError, subprocess.TimeoutExpired) as error:
        print(f"buffer_stability: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
