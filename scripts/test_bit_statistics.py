import os
import tempfile
import unittest

import numpy

import bit_statistics as stats


class BitStatisticsTest(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_reads_record(self):
        path = self.write("0110\n")
        self.assertEqual(list(stats.read_bits(path, 4)), [0, 1, 1, 0])

    def test_truncated_record_fails(self):
        path = self.write("0110")
        with self.assertRaises(stats.BitError):
            stats.read_bits(path, 5)

    def test_garbled_record_fails(self):
        path = self.write("01x0")
        with self.assertRaises(stats.BitError):
            stats.read_bits(path, 4)

    def test_missing_record_fails(self):
        with self.assertRaises(stats.BitError):
            stats.read_bits("/nonexistent/bits.txt", 4)

    def test_biased_both_ways(self):
        generator = numpy.random.default_rng(7)
        high = (generator.random(200000) < 0.8).astype(int)
        low = (generator.random(200000) < 0.2).astype(int)
        self.assertAlmostEqual(stats.ones_fraction(high), 0.8, delta=0.005)
        self.assertAlmostEqual(stats.ones_fraction(low), 0.2, delta=0.005)

    def test_alternating_stream(self):
        bits = numpy.array([0, 1] * 5000)
        self.assertAlmostEqual(stats.lag1(bits), -1.0, delta=1e-3)
        values = stats.autocorrelation(bits, 4)
        self.assertAlmostEqual(values[2], 1.0, delta=1e-3)

    def test_independent_bits(self):
        bits = (numpy.random.default_rng(3).random(100000) < 0.5).astype(int)
        self.assertLess(abs(stats.lag1(bits)), 0.01)

    def test_known_lag(self):
        # each bit repeated at lag 7 with probability 0.9
        generator = numpy.random.default_rng(5)
        bits = (generator.random(100000) < 0.5).astype(int)
        for index in range(7, len(bits)):
            if generator.random() < 0.9:
                bits[index] = bits[index - 7]
        lag, value = stats.worst_lag(bits, 2, 100)
        self.assertEqual(lag, 7)
        self.assertGreater(value, 0.7)

    def test_worst_lag_finds_negative(self):
        bits = numpy.array([0, 0, 1, 1] * 2000)
        lag, value = stats.worst_lag(bits, 2, 3)
        self.assertEqual(lag, 2)
        self.assertAlmostEqual(value, -1.0, delta=1e-2)

    def test_constant_record_fails(self):
        with self.assertRaises(stats.BitError):
            stats.lag1(numpy.ones(100, dtype=int))

    def test_short_record_fails(self):
        with self.assertRaises(stats.BitError):
            stats.autocorrelation(numpy.array([0, 1, 1]), 1000)


if __name__ == "__main__":
    unittest.main()
