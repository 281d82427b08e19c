#!/usr/bin/env python3
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_break
import unit_bench
import unit_rail

NETLIST = """* cells
.subckt gm_unit inp inn out vtn vr vcp vdd vss n=1
xt tail vtn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m={2*n}
xm1 m1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.65
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 p1 d1 vr vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.6
.ends gm_unit
.subckt mirror_rail vcm vr vcp vtn vdd vss
xng g x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xnm x nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xcc x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends mirror_rail
"""

EXTRACTED = """.subckt gm_unit inp inn out vtn vr vcp vdd vss
X0 out vr m2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.5
X1 vr vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5
X2 x vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
.ends
"""

SCHEMATIC = """* unit
.subckt gm_unit inp inn out vtn vr vcp vdd vss n=1
xt tail vtn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m={2*n} mult={2*n}
.ends gm_unit
"""


class Transistors(unittest.TestCase):
    def test_schematic_devices_and_models(self):
        self.assertEqual(unit_bench.transistors(NETLIST, "gm_unit"),
                         [("xt", "sky130_fd_pr__nfet_01v8"), ("xm1", "sky130_fd_pr__nfet_01v8_lvt"),
                          ("xp1", "sky130_fd_pr__pfet_01v8_lvt")])

    def test_extracted_names_are_lowered_and_capacitors_skipped(self):
        self.assertEqual(unit_bench.transistors(EXTRACTED, "gm_unit"),
                         [("x0", "sky130_fd_pr__nfet_01v8_lvt"), ("x1", "sky130_fd_pr__pfet_01v8_lvt")])

    def test_diodes_can_be_left_out(self):
        netlist = NETLIST.replace("xp1 p1 d1 vr", "xp1 d1 d1 vr")
        self.assertEqual([device for device, _ in unit_bench.transistors(netlist, "gm_unit", diodes=False)],
                         ["xt", "xm1"])
        self.assertEqual(len(unit_bench.transistors(netlist, "gm_unit")), 3)

    def test_missing_cell_fails(self):
        with self.assertRaises(unit_bench.UnitBenchError):
            unit_bench.transistors(NETLIST, "gm_cell")

    def test_cell_without_transistors_fails(self):
        with self.assertRaises(unit_bench.UnitBenchError):
            unit_bench.transistors(".subckt gm_unit a b\nr1 a b 1k\n.ends\n", "gm_unit")


class Deck(unittest.TestCase):
    def test_every_unit_device_gets_the_channel_delay_and_a_margin(self):
        deck = unit_bench.deck_text("header.spice", "cells.spice", NETLIST, SCHEMATIC)
        self.assertIn("altermod m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt acnqsmod = 1", deck)
        self.assertIn("altermod m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt acnqsmod = 1", deck)
        self.assertNotIn("altermod m.xrail", deck)
        self.assertIn("@m.xrail.xng.msky130_fd_pr__nfet_01v8[vdsat]", deck)
        self.assertIn("alter vsupply dc = 1.62", deck)
        self.assertIn("alter vsupply dc = 1.98", deck)

    def test_rail_comes_from_its_schematic_when_the_netlist_lacks_it(self):
        unit_only = NETLIST[:NETLIST.index(".subckt mirror_rail")]
        rail = NETLIST[NETLIST.index(".subckt mirror_rail"):]
        deck = unit_bench.deck_text("header.spice", "cells.spice", unit_only, SCHEMATIC, "/rail.sp", rail)
        self.assertIn(".include /rail.sp", deck)
        self.assertIn("@m.xrail.xng.msky130_fd_pr__nfet_01v8[vdsat]", deck)
        self.assertNotIn(".include /rail.sp", unit_bench.deck_text("h", "c", NETLIST, SCHEMATIC, "/rail.sp", rail))
        with self.assertRaises(unit_bench.UnitBenchError):
            unit_bench.deck_text("header.spice", "cells.spice", unit_only, SCHEMATIC)

    def test_load_is_a_renamed_copy_of_the_schematic(self):
        load = unit_bench.load_copy(SCHEMATIC)
        self.assertIn(".subckt rail_load inp inn out vtn vr vcp vdd vss n=1", load)
        self.assertIn(".ends rail_load", load)
        self.assertNotIn("gm_unit", load)

    def test_schematic_without_the_unit_fails(self):
        with self.assertRaises(unit_bench.UnitBenchError):
            unit_bench.load_copy(SCHEMATIC.replace("gm_unit", "gm_cell"))
        with self.assertRaises(unit_rail.RailBenchError):
            unit_rail.load_copy(SCHEMATIC.replace("gm_unit", "gm_cell"))


class RailBreak(unittest.TestCase):
    def test_second_stage_gate_moves_behind_the_probe(self):
        lines = loop_break.split_loop(NETLIST, unit_rail.RAIL, unit_rail.LOOP_NET).splitlines()
        stage = next(line for line in lines if line.startswith("xng"))
        self.assertEqual(stage.split()[2], "loop_break")
        mirror = next(line for line in lines if line.startswith("xnm"))
        self.assertEqual(mirror.split()[1], "x")
        self.assertIn("vloop loop_break x 0", lines)


class Figures(unittest.TestCase):
    LOG = "gm_us = 12.6\nlag_ns = 1.25\noffset_uv = -2.5\n"

    def test_figures_are_read(self):
        figures = loop_break.figures_from(self.LOG, ("gm_us", "lag_ns", "offset_uv"))
        self.assertEqual(figures, {"gm_us": 12.6, "lag_ns": 1.25, "offset_uv": -2.5})

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(loop_break.LoopBreakError):
            loop_break.figures_from(self.LOG, ("gm_us", "headroom_mv"))
        with self.assertRaises(loop_break.LoopBreakError):
            loop_break.figures_from("lag_ns = nan(ind)x\n", ("lag_ns",))

    def test_worst_offset_keeps_its_sign_in_both_orders(self):
        self.assertEqual(unit_bench.worst_offset({"offset_uv": 10.0, "offset_low_uv": -71.0, "offset_high_uv": 13.0}),
                         -71.0)
        self.assertEqual(unit_bench.worst_offset({"offset_uv": -10.0, "offset_low_uv": 5.0, "offset_high_uv": 71.0}),
                         71.0)


if __name__ == "__main__":
    unittest.main()
