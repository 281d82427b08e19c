import unittest

import merge_parallel

NETLIST = """* core, extracted by Magic
.subckt core x vss vdd
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=0.42 l=0.5
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=1
X3 x vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 x vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X5 vss x sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 a x vss sky130_fd_pr__res_high_po_0p35 l=10
X7 a x vss sky130_fd_pr__res_high_po_0p35 l=10
Cw0 a x 1.5e-15
.ends
"""


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, nets, model, parameters = merge_parallel.split_instance(line)
            found[name] = (nets, model, parameters)
    return found


class Merge(unittest.TestCase):
    def setUp(self):
        self.merged = instances(merge_parallel.merge(NETLIST))

    def test_fingers_drawn_either_way_become_one(self):
        nets, model, parameters = self.merged["X0"]
        self.assertEqual(parameters["m"], "2")
        self.assertEqual(parameters["mult"], "2")
        self.assertNotIn("X1", self.merged)
        # X1 has its source on a, so its junctions are swapped before averaging
        source_side = "as" if nets[2] == "vss" else "ad"
        self.assertAlmostEqual(float(parameters[source_side]), (0.2 + 0.3) / 2)

    def test_other_length_stays_apart(self):
        self.assertEqual(self.merged["X2"][2]["m"], "1")

    def test_capacitor_plates_keep_their_order(self):
        self.assertEqual(self.merged["X3"][2]["m"], "2")
        self.assertEqual(self.merged["X5"][0], ["vss", "x"])

    def test_resistors_and_wiring_are_copied(self):
        text = merge_parallel.merge(NETLIST)
        self.assertIn("X6", self.merged)
        self.assertIn("X7", self.merged)
        self.assertIn("Cw0 a x 1.5e-15", text)

    def test_scale_suffixes(self):
        self.assertAlmostEqual(merge_parallel.number("2.5k", ""), 2500)
        self.assertAlmostEqual(merge_parallel.number("3meg", ""), 3e6)
        with self.assertRaises(merge_parallel.MergeError):
            merge_parallel.number("wide", "")

    def test_continuation_lines_are_joined(self):
        text = NETLIST.replace("w=0.42 l=0.5\nX1", "\n+ w=0.42 l=0.5\nX1")
        self.assertEqual(instances(merge_parallel.merge(text))["X0"][2]["m"], "2")


if __name__ == "__main__":
    unittest.main()
