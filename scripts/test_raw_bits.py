import unittest
import unittest.mock

import numpy

import raw_bits


class SlicerFigures(unittest.TestCase):

    def test_offset_and_threshold(self):
        figures = raw_bits.slicer_figures("threshold_0_mv = 3\nthreshold_1_mv = -1\noffset_mv = 2\n")
        self.assertAlmostEqual(figures["vth_slicer"], 1e-3)
        self.assertAlmostEqual(figures["vos_slicer"], -2e-3)

    def test_missing_threshold_fails(self):
        with self.assertRaises(raw_bits.BitsError):
            raw_bits.slicer_figures("threshold_0_mv = 3\nerror: offset not measured\n")


class Search(unittest.TestCase):

    def stream(self, ones, seed):
        return (numpy.random.default_rng(seed).random(100000) < ones).astype(int)

    def test_fair_stream_qualifies(self):
        figures, qualifies = raw_bits.judge(self.stream(0.5, 1), [])
        self.assertTrue(qualifies)
        self.assertLess(abs(figures["lag1"]), 0.01)

    def test_biased_streams_fail_both_ways(self):
        for ones in (0.47, 0.53):
            _, qualifies = raw_bits.judge(self.stream(ones, 2), [])
            self.assertFalse(qualifies)

    def test_far_lag_rejects(self):
        bits = self.stream(0.5, 3)
        generator = numpy.random.default_rng(4)
        for index in range(600, len(bits)):
            if generator.random() < 0.3:
                bits[index] = bits[index - 600]
        figures, qualifies = raw_bits.judge(bits, [])
        self.assertFalse(qualifies)
        self.assertEqual(figures["worst_lag"], 600)

    def test_rearm_rejects(self):
        _, qualifies = raw_bits.judge(self.stream(0.5, 5), [12e-6])
        self.assertFalse(qualifies)

    def result(self, ones, lag1, ok):
        return ({"ones": ones, "lag1": lag1, "worst": 0.0, "rearms": 0}, ok)

    def test_smallest_lag1_wins_in_either_order(self):
        for order in ((3, 9), (9, 3)):
            results = {order[0]: self.result(0.5, 0.010, True), order[1]: self.result(0.5, -0.004, True),
                       12: self.result(0.5, 0.001, False)}
            self.assertEqual(raw_bits.choose(results), (order[1], True))

    def test_nearest_miss_when_none_qualifies(self):
        results = {1: self.result(0.53, 0.0, False), 2: self.result(0.512, 0.0, False)}
        self.assertEqual(raw_bits.choose(results), (2, False))


class Condition(unittest.TestCase):

    def test_corner_condition_is_recognised(self):
        with unittest.mock.patch.dict("os.environ", {"SIGNOFF_TEMP": "-20", "SIGNOFF_VDD": "1.62"}):
            self.assertTrue(raw_bits.same_condition(-20.0, 1.62))
            self.assertFalse(raw_bits.same_condition(-20.0, 1.98))
            self.assertFalse(raw_bits.same_condition(85.0, 1.62))

    def test_garbled_environment_fails(self):
        with unittest.mock.patch.dict("os.environ", {"SIGNOFF_TEMP": "cold", "SIGNOFF_VDD": "1.62"}):
            with self.assertRaises(raw_bits.BitsError):
                raw_bits.same_condition(-20.0, 1.62)


class Finals(unittest.TestCase):

    def test_periodic_stream_shows_in_the_far_lags(self):
        # period 5, as the limit cycle 00011: lag 5 is 1 while lag 1 is small
        bits = numpy.tile(numpy.array([0, 0, 0, 1, 1]), 20000)
        ones, lag_one, far = raw_bits.final_figures(bits)
        self.assertAlmostEqual(ones, 0.4)
        self.assertLess(abs(lag_one), 0.2)
        self.assertGreater(far, 0.99)

    def test_fair_stream_is_quiet(self):
        bits = (numpy.random.default_rng(7).random(100000) < 0.5).astype(int)
        _, lag_one, far = raw_bits.final_figures(bits)
        self.assertLess(abs(lag_one), 0.01)
        self.assertLess(far, 0.02)

    def test_stuck_stream_counts_as_correlated(self):
        self.assertEqual(raw_bits.final_figures(numpy.ones(5000, dtype=int)), (1.0, 1.0, 1.0))


class TauDrift(unittest.TestCase):

    def test_largest_change_either_way(self):
        self.assertAlmostEqual(raw_bits.tau_drift({"corner": 100.0, "a": 111.0, "b": 85.0}), 15.0)
        self.assertAlmostEqual(raw_bits.tau_drift({"corner": 100.0, "a": 85.0, "b": 111.0}), 15.0)
        self.assertAlmostEqual(raw_bits.tau_drift({"corner": 50.0, "a": 51.0}), 2.0)

    def test_missing_corner_fails(self):
        with self.assertRaises(raw_bits.BitsError):
            raw_bits.tau_drift({"a": 100.0, "b": 90.0})
        with self.assertRaises(raw_bits.BitsError):
            raw_bits.tau_drift({"corner": 100.0})


class Worst(unittest.TestCase):

    def test_farthest_ones_and_largest_lag1_both_orders(self):
        finals = {"a": (0.507, 0.004), "b": (0.489, -0.015), "c": (0.5, 0.01)}
        self.assertEqual(raw_bits.worst(finals), (0.489, 0.015))
        finals = {"a": (0.489, 0.01), "b": (0.507, -0.015)}
        self.assertEqual(raw_bits.worst(finals), (0.489, 0.015))

    def test_no_runs_fail(self):
        with self.assertRaises(raw_bits.BitsError):
            raw_bits.worst({})


if __name__ == "__main__":
    unittest.main()
