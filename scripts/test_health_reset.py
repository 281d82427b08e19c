#!/usr/bin/env python3
import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import health_reset as reset


def finished(stdout, code=0):
    return subprocess.CompletedProcess([], code, stdout=stdout)


class Figure(unittest.TestCase):
    def test_count_is_read(self):
        self.assertEqual(reset.unknown_outputs("reset_tb: fault = x\nunknown_outputs = 1\n$finish called\n"), 1)

    def test_missing_line_fails(self):
        with self.assertRaises(reset.ResetError):
            reset.unknown_outputs("$finish called at 7134000 (1ps)\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(reset.ResetError):
            reset.unknown_outputs("unknown_outputs = x\n")

    def test_two_lines_fail(self):
        with self.assertRaises(reset.ResetError):
            reset.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 0\n")


class Main(unittest.TestCase):
    def run_main(self, run=None, which=lambda tool: "/bin/" + tool):
        output = io.StringIO()
        with tempfile.TemporaryDirectory() as work, \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": work}), \
                mock.patch.object(reset.shutil, "which", which), \
                mock.patch.object(subprocess, "run", run or mock.Mock()), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            code = reset.main()
        return code, output.getvalue()

    def test_largest_count_over_seeds_is_printed(self):
        logs = [finished("")] + [finished(f"unknown_outputs = {count}\n") for count in (1, 0, 2, 0)]
        code, output = self.run_main(mock.Mock(side_effect=logs))
        self.assertEqual((code, output), (0, "unknown_outputs = 2\n"))

    def test_missing_simulator_fails(self):
        code, output = self.run_main(which=lambda tool: None)
        self.assertEqual((code, output), (1, ""))

    def test_compile_error_fails(self):
        code, output = self.run_main(mock.Mock(return_value=finished("syntax error", 1)))
        self.assertEqual((code, output), (1, ""))

    def test_time_out_fails(self):
        code, output = self.run_main(mock.Mock(side_effect=subprocess.TimeoutExpired("vvp", 1)))
        self.assertEqual((code, output), (1, ""))

    def test_run_without_the_figure_fails(self):
        logs = [finished(""), finished("reset_tb: stopped\n")]
        code, output = self.run_main(mock.Mock(side_effect=logs))
        self.assertEqual((code, output), (1, ""))


if __name__ == "__main__":
    unittest.main()
