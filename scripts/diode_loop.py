#!/usr/bin/env python3
"""Phase margin of the Chua diode's tail-gate loop, run after the diode bench.

    python3 scripts/diode_loop.py     reads run.sp in SIGNOFF_DIR (or the working folder)

The diode regulates its tail gate line on a one-unit replica of its pair, through xts, whose
gate is on that line. A copy of the bench's own netlist is made with the gates on the line
parted from it by a 0 V probe, and Middlebrook's double injection is run with x held at VCM
and at VCM -+ 100 mV. Prints loop_phase_margin_deg (the least of the three), with the loop's
dc gain and unity-gain frequency at VCM.
"""

import os
import re
import subprocess
import sys

import loop_break
from loop_break import LoopBreakError

CELL = "chua_diode"
LOOP_NET = "vt"
NGSPICE_SECONDS = 300
LEVELS = ("0.9", "0.8", "1.0")
FIGURES = ("loop_dc_gain_db", "loop_unity_mhz", "loop_phase_margin_deg")

CONTROL = """.control
set num_threads=1
alter vx acmag = 0
let least = 1000
foreach level {levels}
  alter vx dc = $level

  * voltage injection across the probe, then current injection into the line
  alter @v.{instance}.{probe}[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 10g
  set voltage_plot = $curplot
  let t_voltage = -v({instance}.{net}) / v({instance}.{split})
  alter @v.{instance}.{probe}[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 10g
  let into_forward = -i(v.{instance}.{probe})
  let t_current = (1 - into_forward) / into_forward
  let loop = ({{$voltage_plot}}.t_voltage * t_current - 1) / ({{$voltage_plot}}.t_voltage + t_current + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac unity_hz when loop_db = 0 fall = 1
  meas ac phase_at_unity find loop_deg at = unity_hz
  let margin = 180 + phase_at_unity
  echo "margin at $level = $&margin"
  if margin < least
    let least = margin
  end
  if $level = 0.9
    let dc_gain_db = loop_db[0]
    let unity_mhz = unity_hz / 1e6
    echo "loop_dc_gain_db = $&dc_gain_db"
    echo "loop_unity_mhz = $&unity_mhz"
  end
  alter @iprobe[acmag] = 0
end
echo "loop_phase_margin_deg = $&least"
.endc
.end
"""


def find_instance(lines, cell):
    """Name of the one top-level instance of cell."""
    names = []
    depth = 0
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:1] == [".subckt"]:
            depth += 1
        elif lowered[:1] == [".ends"]:
            depth -= 1
        elif depth == 0 and lowered and lowered[0].startswith("x"):
            plain = [word for word in lowered[1:] if "=" not in word]
            if plain and plain[-1] == cell.lower():
                names.append(lowered[0])
    if len(names) != 1:
        raise LoopBreakError(f"expected one instance of {cell}, found {len(names)}")
    return names[0]


def loop_deck(text, folder):
    """The bench's netlist without its control block, loop broken, includes made absolute."""
    kept = []
    in_control = False
    for line in loop_break.logical_lines(text):
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False
        elif not in_control and lowered != ".end":
            match = re.match(r"^(\.include|\.lib)\s+(['\"]?)([^'\"\s]+)\2(.*)$", line.strip(), re.IGNORECASE)
            if match and not os.path.isabs(match.group(3)):
                line = f"{match.group(1)} {os.path.join(folder, match.group(3))}{match.group(4)}"
            kept.append(line)
    if not kept or not any(line.lower().startswith(".subckt") for line in kept):
        raise LoopBreakError("the bench netlist holds no subcircuit")
    instance = find_instance(kept, CELL)
    split = loop_break.split_loop("\n".join(kept), CELL, LOOP_NET)
    probe_line = f"iprobe 0 {instance}.{LOOP_NET} dc 0 ac 0\n"
    control = CONTROL.format(levels=" ".join(LEVELS), instance=instance, net=LOOP_NET,
                             split=loop_break.BREAK_NET, probe=loop_break.PROBE)
    return "aegrng Chua diode tail loop, broken at its gate line\n" + split + probe_line + control


def run_bench():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    with open(os.path.join(folder, "run.sp")) as handle:
        deck_text = loop_deck(handle.read(), folder)
    loop_folder = os.path.join(folder, "loop")
    os.makedirs(loop_folder, exist_ok=True)
    deck = os.path.join(loop_folder, "diode_loop.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    text = loop_break.run_ngspice(deck, loop_folder, "diode_loop.log", NGSPICE_SECONDS)
    margins = re.findall(r"^margin at \S+ = (\S+)\s*$", text, re.MULTILINE)
    if len(margins) != len(LEVELS):
        raise LoopBreakError(f"{len(margins)} of {len(LEVELS)} levels gave a margin")
    return loop_break.figures_from(text, FIGURES)


def main():
    try:
        figures = run_bench()
    except (OSError, LoopBreakError, subprocess.TimeoutExpired) as error:
        print(f"diode_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
