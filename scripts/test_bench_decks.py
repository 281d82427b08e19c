import os
import tempfile
import unittest

import bench_decks


class BenchDecks(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        os.makedirs(os.path.join(self.folder, "benches"))
        os.makedirs(os.path.join(self.folder, "spice"))
        with open(os.path.join(self.folder, "benches", "small.sp"), "w") as handle:
            handle.write("small bench\n.lib /kit/sky130.lib.spice tt\n.include ../spice/slicer.sp\n"
                         ".include clock_source.inc\n.param vdd=1.8\nvdd vdd 0 {vdd}\n.end\n")
        self.netlist = os.path.join(self.folder, "cells.spice")
        with open(self.netlist, "w") as handle:
            handle.write(".subckt slicer a b\n.ends\n.SUBCKT core x y\n.ends\n")
        self.header = os.path.join(self.folder, "header.spice")
        with open(self.header, "w") as handle:
            handle.write("* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n")

    def test_plain_bench_takes_the_run_netlist(self):
        text = bench_decks.from_plain("small.sp", self.header, self.netlist, self.folder)
        lines = text.splitlines()
        self.assertEqual(lines[0], "small bench")
        self.assertIn(f".include {self.netlist}", lines)
        self.assertIn(f".include {self.folder}/benches/clock_source.inc", lines)
        self.assertNotIn(".include ../spice/slicer.sp", lines)
        self.assertFalse(any(line.startswith(".lib") or line.startswith(".param vdd") for line in lines))
        # blocks that the netlist lacks come from spice/, the others do not
        self.assertIn(f".include {self.folder}/spice/aegrng.sp", lines)
        self.assertNotIn(f".include {self.folder}/spice/slicer.sp", lines)
        self.assertNotIn(f".include {self.folder}/spice/core.sp", lines)

    def test_missing_bench_fails(self):
        with self.assertRaises(bench_decks.DeckError):
            bench_decks.from_plain("none.sp", self.header, self.netlist, self.folder)

    def test_header_at_condition(self):
        path = bench_decks.header_at(self.header, self.folder, "cold", -20.0, 1.62)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(".temp -20\n", text)
        self.assertIn(".param vdd=1.62\n", text)
        self.assertNotIn("27", text)

    def test_header_without_temperature_fails(self):
        with open(self.header, "w") as handle:
            handle.write("* tt\n.param vdd=1.8\n")
        with self.assertRaises(bench_decks.DeckError):
            bench_decks.header_at(self.header, self.folder, "cold", -20.0, 1.62)


if __name__ == "__main__":
    unittest.main()
