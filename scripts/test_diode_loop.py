#!/usr/bin/env python3
import cmath
import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import diode_loop
import loop_break

# two-pole loop through a transistor whose gate is on vt: dc gain 10 Meg / 100 k, poles at
# 1 MHz (drain) and 30 MHz (gate line), so the margin is known in closed form
RUN = """* run at test
.model nfet_test nmos level=1 kp=2 vto=0.4 cgso=1e-11
.include models.spice
vdd vdd 0 2
vx x 0 dc 0.9 ac 1 pwl(0 0.9 1n 1.0)
xdut x vdd chua_diode
.subckt chua_diode x vdd
m1 d vt s 0 nfet_test w=10u l=1u
rs s 0 100k
rd vdd d 10meg
cd d 0 {cd}
g2 0 vt d x 1m
rvt vt 0 1k
cvt vt 0 {cvt}
.ends chua_diode
.control
echo "inner_us = 1"
.endc
.end
"""


def expected_margin(gain, first_hz, second_hz):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = abs(gain / ((1 + 1j * middle / first_hz) * (1 + 1j * middle / second_hz)))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first_hz)) - math.degrees(math.atan(low / second_hz))


class LoopDeck(unittest.TestCase):
    def test_control_dropped_gate_moved_includes_absolute(self):
        text = diode_loop.loop_deck(RUN.format(cd="15.9f", cvt="5.3p"), "/runs/tt")
        self.assertNotIn("inner_us", text)
        self.assertIn(".include /runs/tt/models.spice", text.splitlines())
        self.assertIn("m1 d loop_break s 0 nfet_test w=10u l=1u", text)
        self.assertIn("vloop loop_break vt 0", text)
        self.assertIn("iprobe 0 xdut.vt dc 0 ac 0", text)
        self.assertEqual(text.count(".control"), 1)
        self.assertTrue(text.rstrip().endswith(".end"))

    def test_missing_or_doubled_instance_fails(self):
        text = RUN.format(cd="1f", cvt="1p")
        with self.assertRaises(loop_break.LoopBreakError):
            diode_loop.loop_deck(text.replace("xdut x vdd chua_diode", ""), "/runs")
        with self.assertRaises(loop_break.LoopBreakError):
            diode_loop.loop_deck(text.replace("xdut x vdd chua_diode", "xa x vdd chua_diode\nxb x vdd chua_diode"),
                                 "/runs")

    def test_line_without_gates_fails(self):
        with self.assertRaises(loop_break.LoopBreakError):
            diode_loop.loop_deck(RUN.format(cd="1f", cvt="1p").replace("m1 d vt s", "m1 d vg s"), "/runs")

    def test_garbled_figure_fails(self):
        with self.assertRaises(loop_break.LoopBreakError):
            loop_break.figures_from("loop_dc_gain_db = 40\nloop_unity_mhz = nan(\n", diode_loop.FIGURES)


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
class KnownLoop(unittest.TestCase):
    def run_loop(self, cd, cvt):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(RUN.format(cd=cd, cvt=cvt))
        with open(os.path.join(folder, "models.spice"), "w") as handle:
            handle.write("* none\n")
        saved = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = folder
        try:
            return diode_loop.run_bench()
        finally:
            if saved is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = saved

    def test_two_pole_margin(self):
        figures = self.run_loop(f"{1 / (2 * math.pi * 10e6 * 1e6):.6g}", f"{1 / (2 * math.pi * 1e3 * 30e6):.6g}")
        self.assertAlmostEqual(figures["loop_dc_gain_db"], 40, delta=0.3)
        self.assertAlmostEqual(figures["loop_phase_margin_deg"], expected_margin(100, 1e6, 30e6), delta=1.5)
        self.assertGreater(figures["loop_unity_mhz"], 40)
        self.assertLess(figures["loop_unity_mhz"], 60)

    def test_second_pole_moved_down(self):
        figures = self.run_loop(f"{1 / (2 * math.pi * 10e6 * 1e6):.6g}", f"{1 / (2 * math.pi * 1e3 * 10e6):.6g}")
        self.assertAlmostEqual(figures["loop_phase_margin_deg"], expected_margin(100, 1e6, 10e6), delta=1.5)

    def test_missing_run_deck_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        os.environ["SIGNOFF_DIR"] = folder
        try:
            with self.assertRaises(OSError):
                diode_loop.run_bench()
        finally:
            del os.environ["SIGNOFF_DIR"]


if __name__ == "__main__":
    unittest.main()
