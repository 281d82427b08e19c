import json
import os
import tempfile
import unittest

import datasheet

CORNERS = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
           {"name": "ss", "process": "ss", "vdd": 1.62, "temp": -20}]


def make_run(root, lines, items, figures, benches=("ip",)):
    os.makedirs(os.path.join(root, "spec"))
    with open(os.path.join(root, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    with open(os.path.join(root, "spec", "table.md"), "w") as handle:
        handle.write("| Row |\n")
    for bench in benches:
        os.makedirs(os.path.join(root, "spec", bench, "tt"))
    report = {"verdict": "OPEN", "figures": figures,
              "checks": {"spec": {"items": [{"name": name, "status": status} for name, status in items.items()],
                                  "notes": []}}}
    with open(os.path.join(root, "report.json"), "w") as handle:
        json.dump(report, handle)


def row(name, **limits):
    return datasheet.Row(dict({"name": name, "figure": f"ip.{name}"}, **limits), True)


class Worst(unittest.TestCase):
    def judge(self, first, second, worst, **limits):
        with tempfile.TemporaryDirectory() as root:
            status = "pass" if all(datasheet.within(value, limits.get("min"), limits.get("max"))
                                   for value in (first, second)) else "fail"
            make_run(root, [f"figure,tt,{first},,schematic", f"figure,ss,{second},,schematic"],
                     {"figure": status}, {"spec.figure": worst})
            return datasheet.judge_rows([row("figure", **limits)], CORNERS, datasheet.Run(root))[0]

    def test_lower_limit_in_both_orders(self):
        self.assertEqual(self.judge(3.0, 7.0, 3.0, min=1)["worst"], 3.0)
        self.assertEqual(self.judge(7.0, 3.0, 3.0, min=1)["worst"], 3.0)

    def test_upper_limit_in_both_orders(self):
        self.assertEqual(self.judge(3.0, 7.0, 7.0, max=10)["worst"], 7.0)
        self.assertEqual(self.judge(7.0, 3.0, 7.0, max=10)["worst"], 7.0)

    def test_window_in_both_orders(self):
        self.assertEqual(self.judge(0.45, 0.52, 0.52, min=0.4, max=0.55)["worst"], 0.52)
        self.assertEqual(self.judge(0.52, 0.45, 0.52, min=0.4, max=0.55)["worst"], 0.52)
        result = self.judge(0.3, 0.5, 0.3, min=0.4, max=0.55)
        self.assertEqual((result["worst"], result["status"]), (0.3, "missed"))

    def test_report_disagreeing_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.judge(3.0, 7.0, 7.0, min=1)


class ReadRun(unittest.TestCase):
    def test_garbled_line_fails(self):
        for line in ("figure,tt,0.5", "figure,tt,half,,schematic", "figure,tt,0.5,,schematic,extra",
                     "figure,tt sample x,0.5,,schematic"):
            with tempfile.TemporaryDirectory() as root:
                make_run(root, ["figure,ss,0.4,,schematic", line], {"figure": "pass"}, {})
                with self.assertRaises(datasheet.DatasheetError, msg=line):
                    datasheet.read_values(os.path.join(root, "spec", "values.csv"))

    def test_missing_run_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.Run("/nonexistent/run")

    def test_bench_not_in_the_run(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, [], {"bits_ones": "fail"}, {}, benches=())
            results = datasheet.judge_rows([datasheet.Row({"name": "bits_ones", "figure": "bits.ones_fraction",
                                                           "min": 0.49, "max": 0.51}, True)],
                                           CORNERS, datasheet.Run(root))
        self.assertEqual(results[0]["status"], "not run")

    def test_bench_without_figure_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, [], {"figure": "fail"}, {})
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.judge_rows([row("figure", min=1)], CORNERS, datasheet.Run(root))

    def test_unparsed_bits_line_fails(self):
        with tempfile.TemporaryDirectory() as root:
            path = os.path.join(root, "command.log")
            with open(path, "w") as handle:
                handle.write("code 0: ones 0.5, lag-1 +0.01, worst -0.02 at lag 2, re-arms 0\nsegfault\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_bits_log(path)


class Area(unittest.TestCase):
    NETLIST = """* tiny
.subckt finger a b vss n=2
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l={n / 2} nf=1 m={n} mult={n}
+ ad=0.5 as=0.5 pd=3 ps=3
.ends
.subckt pair a b vdd vss
xf a b vss finger n=4
xr1 a b vss sky130_fd_pr__res_high_po w=0.5 l=10
cwire a vss 5f
.ends
.subckt caps a b vdd vss
xc a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=3
xi a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
.ends
.subckt top a b vdd vss
xp a b vdd vss pair
xq a b vdd vss caps
.ends
"""

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as root:
            path = os.path.join(root, "tiny.sp")
            with open(path, "w") as handle:
                handle.write(self.NETLIST)
            subcircuits = datasheet.read_subcircuits([path])
        areas = datasheet.block_areas(subcircuits, "top", {"sky130_fd_sc_hd__inv_1": 3.75}, (1.0, 2.0))
        # four fingers of 2 x 2 with 1 of diffusion each, and the resistor's 0.5 x 10
        self.assertEqual(set(areas), {"pair", "caps"})
        self.assertAlmostEqual(areas["pair"][0], 4 * (4 + 1) + 5)
        self.assertAlmostEqual(areas["pair"][1], 0)
        self.assertAlmostEqual(areas["caps"][0], 3.75)
        self.assertAlmostEqual(areas["caps"][1], 3 * 5 * 6)

    def test_unknown_device_fails(self):
        with tempfile.TemporaryDirectory() as root:
            path = os.path.join(root, "tiny.sp")
            with open(path, "w") as handle:
                handle.write(".subckt top a vss\nxq a vss vss sky130_fd_pr__npn_05v5 m=1\n.ends\n")
            subcircuits = datasheet.read_subcircuits([path])
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.subcircuit_area(subcircuits, "top", {}, {}, (1.0, 1.0))

    def test_wiring_factor_from_the_core(self):
        self.assertAlmostEqual(datasheet.wiring_factor(1000.0, 200.0, 200.0), 4.0)



class Reachable(unittest.TestCase):
    def test_only_what_the_top_instantiates(self):
        subcircuits = {
            "aegrng": {"instances": [("xcore", "core", {}), ("xm", "sky130_fd_pr__nfet_01v8", {})]},
            "core": {"instances": [("xa", "gm_cell", {}), ("xb", "gm_cell", {})]},
            "gm_cell": {"instances": []},
            "gm_unit": {"instances": []},
        }
        self.assertEqual(datasheet.reachable(subcircuits, "aegrng"), {"aegrng", "core", "gm_cell"})

    def test_missing_top_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.reachable({"core": {"instances": []}}, "aegrng")


class Definitions(unittest.TestCase):
    def test_condition_follows_its_row_alone(self):
        rows = [row("slicer_offset", max=5, about="offset sigma"), row("power", max=1.1, about="supply power"),
                row("startup", max=5, about="start-up time")]
        lines = datasheet.definitions_table(rows).splitlines()
        self.assertIn("offset sigma; the slicer_offset figures hold for CLK edges of 1 ns", lines[2])
        self.assertTrue(lines[3].endswith("| supply power |"))
        self.assertIn("start-up time; a run in which HOLD rises after its first release reads the run's length",
                      lines[4])


if __name__ == "__main__":
    unittest.main()
