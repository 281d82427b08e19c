#!/usr/bin/env python3
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import buffer_stability as stability

NETLIST = """* cells
.subckt other a b
xm1 a fol_drain b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt vcm_buffer vref vcm ibias vdd vss
xmn_fol_sink1 fol_drain ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
xmn_shunt vcm_drive fol_drain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
xc_comp fol_drain vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends vcm_buffer
"""


def cell_lines(text, cell="vcm_buffer"):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    stop = next(index for index, line in enumerate(lines) if index > start and line.startswith(".ends"))
    return lines[start:stop + 1]


class SplitLoop(unittest.TestCase):
    def test_shunt_gate_moves_behind_the_probe(self):
        lines = cell_lines(stability.split_loop(NETLIST))
        shunt = next(line for line in lines if line.startswith("xmn_shunt"))
        self.assertEqual(shunt.split()[:5], ["xmn_shunt", "vcm_drive", "loop_break", "vss", "vss"])
        self.assertIn("ps=13.74", shunt)
        self.assertIn("vloop loop_break fol_drain 0", lines)
        self.assertEqual(lines[-2], "vloop loop_break fol_drain 0")

    def test_drains_and_capacitor_stay_on_the_loop_net(self):
        lines = cell_lines(stability.split_loop(NETLIST))
        sink = next(line for line in lines if line.startswith("xmn_fol_sink1"))
        self.assertEqual(sink.split()[1], "fol_drain")
        comp = next(line for line in lines if line.startswith("xc_comp"))
        self.assertEqual(comp.split()[1], "fol_drain")
        self.assertEqual(sum(1 for line in lines if "loop_break" in line.split()[2:3]), 1)

    def test_other_cells_are_untouched(self):
        self.assertIn(".subckt other a b\nxm1 a fol_drain b b", stability.split_loop(NETLIST))

    def test_netlist_without_the_net_fails(self):
        joined = NETLIST.replace("xmn_shunt vcm_drive fol_drain", "xmn_shunt vcm_drive shunt_gate")
        with self.assertRaises(stability.StabilityError):
            stability.split_loop(joined)

    def test_netlist_without_the_cell_fails(self):
        with self.assertRaises(stability.StabilityError):
            stability.split_loop(NETLIST.replace("vcm_buffer", "vcm_follower"))


class Figures(unittest.TestCase):
    def test_every_figure_is_read(self):
        text = "\n".join(f"{name} = {number}.5" for number, name in enumerate(stability.FIGURES))
        figures = stability.figures_from("Note: noise\n" + text + "\n")
        self.assertEqual(figures["phase_margin_deg"], len(stability.FIGURES) - 0.5)

    def test_missing_or_empty_figure_fails(self):
        text = "\n".join(f"{name} = 1" for name in stability.FIGURES[:-1]) + "\nphase_margin_deg = \n"
        with self.assertRaises(stability.StabilityError):
            stability.figures_from(text)


if __name__ == "__main__":
    unittest.main()
