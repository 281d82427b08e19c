#!/usr/bin/env python3
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tau_loop

NETLIST = """* cells
.subckt gm_unit inp inn out vtn vr vss n=1
xp2 out vp vr vr sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends gm_unit
.subckt tau_bias b0 b1 b2 b3 vtn vtb vdd vss wi=0.84
xp1 s1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 mult=2
xp2 s2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 s3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=4 mult=4
xp1b s1b bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 mult=2
xp2b s2b bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 mult=2
.ends tau_bias
"""


def cell_lines(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt tau_bias "))
    stop = next(index for index, line in enumerate(lines) if index > start and line.startswith(".ends"))
    return lines[start:stop + 1]


def device(lines, name):
    return next(line for line in lines if line.split()[0] == name)


class SplitLoops(unittest.TestCase):
    def test_each_output_gate_moves_behind_its_probe(self):
        lines = cell_lines(tau_loop.split_loops(NETLIST))
        self.assertEqual(device(lines, "xp2").split()[:5], ["xp2", "s2", "vp_break", "vdd", "vdd"])
        self.assertEqual(device(lines, "xp2b").split()[:5], ["xp2b", "s2b", "bp_break", "vdd", "vdd"])
        self.assertIn("ps=4.58", device(lines, "xp2"))
        self.assertIn("vloop_main vp_break vp 0", lines)
        self.assertIn("vloop_beta bp_break bp 0", lines)

    def test_the_diode_and_the_copies_stay_on_the_loop_net(self):
        lines = cell_lines(tau_loop.split_loops(NETLIST))
        for name in ("xp1", "xp3"):
            self.assertEqual(device(lines, name).split()[2], "vp")
        self.assertEqual(device(lines, "xp1b").split()[2], "bp")

    def test_other_cells_are_untouched(self):
        self.assertIn("xp2 out vp vr vr", tau_loop.split_loops(NETLIST))

    def test_netlist_without_the_cell_fails(self):
        with self.assertRaises(tau_loop.LoopError):
            tau_loop.split_loops(NETLIST.replace("tau_bias", "bias_core"))

    def test_netlist_without_a_core_gate_fails(self):
        with self.assertRaises(tau_loop.LoopError):
            tau_loop.split_loops(NETLIST.replace("xp2b s2b bp", "xp2b s2b bq"))


class Figures(unittest.TestCase):
    LOG = "Note: noise\nmain_dc_gain = {0}\nmain_peak_gain = {1}\nbeta_dc_gain = {2}\nbeta_peak_gain = {3}\n"

    def test_a_known_gain_gives_its_margin(self):
        figures = tau_loop.figures_from(self.LOG.format(0.4, 0.5, 0.3, 0.25))
        self.assertAlmostEqual(figures["peak_gain"], 0.5)
        self.assertAlmostEqual(figures["gain_margin_db"], 20 * math.log10(2), places=6)

    def test_the_worse_loop_is_taken_in_either_order(self):
        first = tau_loop.figures_from(self.LOG.format(0.4, 0.7, 0.3, 0.35))
        second = tau_loop.figures_from(self.LOG.format(0.3, 0.35, 0.4, 0.7))
        self.assertAlmostEqual(first["peak_gain"], 0.7)
        self.assertAlmostEqual(second["peak_gain"], 0.7)

    def test_missing_figure_fails(self):
        text = self.LOG.format(0.4, 0.5, 0.3, 0.25).replace("beta_peak_gain = 0.25\n", "")
        with self.assertRaises(tau_loop.LoopError):
            tau_loop.figures_from(text)

    def test_garbled_or_empty_figure_fails(self):
        for value in ("", "nan", "0.5x", "0"):
            with self.assertRaises(tau_loop.LoopError):
                tau_loop.figures_from(self.LOG.format(0.4, 0.5, 0.3, value))


class Deck(unittest.TestCase):
    def test_both_cores_are_probed_and_read_from_their_own_voltage_run(self):
        text = tau_loop.deck("/h.spice", "/n.spice")
        self.assertIn("imain 0 xbias.vp dc 0 ac 0", text)
        self.assertIn("ibeta 0 xbias.bp dc 0 ac 0", text)
        self.assertIn("ac1.t_voltage_main", text)
        self.assertIn("ac3.t_voltage_beta", text)
        self.assertLess(text.index("imain"), text.index(".control"))


if __name__ == "__main__":
    unittest.main()
