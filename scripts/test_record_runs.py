import os
import tempfile
import unittest

import record_runs


def make_run(root, figures):
    for (bench, corner), lines in figures.items():
        folder = os.path.join(root, "spec", bench, corner)
        os.makedirs(folder)
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(lines)


class ReadRun(unittest.TestCase):
    def test_figures_by_bench_and_corner(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, {("ip", "tt"): "crossings = 152\nx_positive_fraction = 0.47\n",
                            ("ip", "ss"): "crossings = 0\nnoise line\n"})
            results = record_runs.read_run(root)
        self.assertEqual(results["ip"]["tt"]["crossings"], 152)
        self.assertEqual(results["ip"]["ss"]["crossings"], 0)
        self.assertAlmostEqual(results["ip"]["tt"]["x_positive_fraction"], 0.47)

    def test_folder_without_figures_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, {("ip", "tt"): "Error: no convergence\n"})
            with self.assertRaises(record_runs.RecordError):
                record_runs.read_run(root)

    def test_missing_run_fails(self):
        with self.assertRaises(record_runs.RecordError):
            record_runs.read_run("/nonexistent/run")


class Verdict(unittest.TestCase):
    def test_both_sides_of_a_window(self):
        self.assertEqual(record_runs.verdict(0.41, 0.42, 0.58), "missed")
        self.assertEqual(record_runs.verdict(0.59, 0.42, 0.58), "missed")
        self.assertEqual(record_runs.verdict(0.50, 0.42, 0.58), "met")
        self.assertEqual(record_runs.verdict(3.0, None, 2.0), "missed")
        self.assertEqual(record_runs.verdict(-3.0, -2.0, None), "missed")

    def test_table_judges_the_window(self):
        results = {"ip": {"tt": {"x_positive_fraction": 0.47}, "ss": {"x_positive_fraction": 0.97}}}
        text = record_runs.table(results, {}, {"x_positive_fraction": (0.42, 0.58, "R14")})
        self.assertIn("0.97 (missed)", text)
        self.assertIn("0.47 (met)", text)


class CoreSource(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "aegrng.toml")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_drawn_core_with_extracted_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, '[[cell]]\nname = "core"\nextracted = "core.spice"\n')
            self.assertIn("extracted", record_runs.core_source(path))

    def test_schematic_core(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, '[library]\ncells = ["gm_cell"]\n')
            self.assertEqual(record_runs.core_source(path), "the schematic core")


if __name__ == "__main__":
    unittest.main()
