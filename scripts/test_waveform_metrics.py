#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform_metrics as metrics

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "waveform_metrics.py")
VDD = 1.8
VCM = 0.9


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def samples(stop=45e-6, step=2e-9):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def clock_wave(time, period=1e-6, edge=1e-9):
    wave = []
    for moment in time:
        phase = moment % period
        if phase < edge:
            wave.append(VDD * phase / edge)
        elif phase < period / 2:
            wave.append(VDD)
        elif phase < period / 2 + edge:
            wave.append(VDD * (1 - (phase - period / 2) / edge))
        else:
            wave.append(0.0)
    return wave


def ideal_bits(time, state, period=1e-6, delay=3e-9):
    """BIT as a perfect slicer makes it: the sign of state at each rising edge, held."""
    bits = []
    for moment in time:
        edge = math.floor((moment - delay) / period) * period
        level = state[max(0, min(len(state) - 1, int(round(edge / (time[1] - time[0])))))]
        bits.append(VDD if level > 0 else 0.0)
    return bits


def irregular(time, start=0.0, level=0.08):
    """Square wave whose half periods alternate between 0.5 and 1.5 us (interval CV 0.5)."""
    state, edge, sign, index = [], start, 1.0, 0
    for moment in time:
        if moment < start:
            state.append(0.0)
            continue
        while moment >= edge + (0.5e-6 if index % 2 == 0 else 1.5e-6):
            edge += 0.5e-6 if index % 2 == 0 else 1.5e-6
            sign, index = -sign, index + 1
        state.append(sign * level)
    return state


def supply_ramp(time, ramp=2e-6):
    return [VDD * min(1.0, moment / ramp) for moment in time]


def powerup_columns(time, state, release):
    supply = supply_ramp(time)
    return {
        "time": time,
        "x": [VCM + value for value in state],
        "vcm": [VCM] * len(time),
        "hold": [level if moment < release else 0.0 for moment, level in zip(time, supply)],
        "supply": supply,
    }


def yield_columns(time, state, pulses=()):
    """Columns of yield.dat at a steady supply, HOLD high inside each (start, stop) of pulses."""
    held = [any(start <= moment < stop for start, stop in pulses) for moment in time]
    return {
        "time": time,
        "x": [VCM + (0.0 if hold else value) for hold, value in zip(held, state)],
        "vcm": [VCM] * len(time),
        "hold": [VDD if hold else 0.0 for hold in held],
        "supply": [VDD] * len(time),
    }


def kick_columns(time, state, pulses, offsets=(0.0, 0.0, 0.0)):
    """Columns of kick.dat with HOLD high inside each (start, stop) of pulses.

    While HOLD is high the states sit at VCM plus offsets (x, y, z).
    """
    def held(moment):
        return any(start <= moment < stop for start, stop in pulses)

    x = [VCM + (offsets[0] if held(moment) else value) for moment, value in zip(time, state)]
    return {
        "time": time,
        "x": x,
        "y": [VCM + (offsets[1] if held(moment) else 0.2 * value) for moment, value in zip(time, state)],
        "z": [VCM + (offsets[2] if held(moment) else 0.3 * value) for moment, value in zip(time, state)],
        "vcm": [VCM] * len(time),
        "hold": [VDD if held(moment) else 0.0 for moment in time],
        "supply": [VDD] * len(time),
    }


def ip_columns(state, time, bits=None, supply_current=0.5e-3, reference=10e-6, pulses=()):
    """Columns of ip.dat, HOLD high inside each (start, stop) of pulses."""
    return {
        "time": time,
        "x": [VCM + value for value in state],
        "vcm": [VCM] * len(time),
        "clk": clock_wave(time),
        "bit": bits if bits is not None else ideal_bits(time, state),
        "hold": [VDD if any(start <= moment < stop for start, stop in pulses) else 0.0 for moment in time],
        "vdd": [VDD] * len(time),
        "isupply": [supply_current] * len(time),
        "iref": [reference] * len(time),
    }


class Crossings(unittest.TestCase):
    def test_sine_has_its_known_count(self):
        frequency, phase = 1.37e6, 0.3
        time = samples()
        state = [0.05 * math.sin(2 * math.pi * frequency * moment + phase) for moment in time]
        expected = [
            (number * math.pi - phase) / (2 * math.pi * frequency)
            for number in range(200)
            if 5e-6 <= (number * math.pi - phase) / (2 * math.pi * frequency) <= 40e-6
        ]
        found = metrics.crossing_times(time, state, 5e-6, 40e-6)
        self.assertEqual(len(found), len(expected))
        for moment, exact in zip(found, expected):
            self.assertAlmostEqual(moment, exact, delta=1e-10)
        self.assertLess(metrics.interval_cv(found), 1e-3)

    def test_ripple_under_hysteresis_is_not_counted(self):
        time = samples()
        state = [0.5e-3 * math.sin(2 * math.pi * 20e6 * moment) for moment in time]
        self.assertEqual(metrics.crossing_times(time, state, 5e-6, 40e-6), [])

    def test_alternating_intervals_give_known_cv(self):
        # intervals of 1 us and 3 us alternate: mean 2, standard deviation 1
        edges, moment, long_next = [], 4.5e-6, False
        while moment < 45e-6:
            edges.append(moment)
            moment += 3e-6 if long_next else 1e-6
            long_next = not long_next
        time = samples()
        state = []
        for instant in time:
            passed = sum(1 for edge in edges if edge <= instant)
            state.append(0.02 if passed % 2 else -0.02)
        found = metrics.crossing_times(time, state, 5e-6, 40e-6)
        self.assertAlmostEqual(metrics.interval_cv(found), 0.5, delta=0.01)

    def test_cv_is_zero_with_too_few_intervals(self):
        self.assertEqual(metrics.interval_cv([1e-6, 2e-6]), 0.0)


class Startup(unittest.TestCase):
    def test_exponential_growth_to_a_plateau(self):
        tau = 0.2e-6
        time = samples()
        state = [min(1e-3 * math.exp(moment / tau), 0.1) for moment in time]
        self.assertAlmostEqual(metrics.startup_time(time, state), tau * math.log(80), delta=5e-9)

    def test_later_larger_peak_delays_startup(self):
        time = samples()
        early = [0.1 if 1e-6 < moment < 2e-6 else 0.01 for moment in time]
        late = [0.05 if 1e-6 < moment < 2e-6 else (0.1 if moment > 30e-6 else 0.01) for moment in time]
        self.assertLess(metrics.startup_time(time, early), 1.01e-6)
        self.assertGreater(metrics.startup_time(time, late), 29.9e-6)

    def test_zero_signal_fails(self):
        with self.assertRaises(metrics.WaveformError):
            metrics.startup_time([0, 1e-6], [0.0, 0.0])


class BitErrors(unittest.TestCase):
    def setUp(self):
        self.time = samples()
        self.state = [0.05 * math.sin(2 * math.pi * 0.23e6 * moment + 0.4) for moment in self.time]
        self.clock = clock_wave(self.time)

    def count(self, bits):
        return metrics.bit_errors(self.time, self.state, self.clock, bits, VDD / 2, 5e-6, 40e-6)

    def test_ideal_slicer_has_no_errors(self):
        self.assertEqual(self.count(ideal_bits(self.time, self.state)), 0)

    def test_inverted_bits_all_fail(self):
        inverted = [VDD - level for level in ideal_bits(self.time, self.state)]
        edges = metrics.rising_edges(self.time, self.clock, VDD / 2, 5e-6, 40e-6)
        loud = [edge for edge in edges if abs(metrics.interpolate(self.time, self.state, edge)) >= 10e-3]
        self.assertGreaterEqual(len(loud), 30)
        self.assertEqual(self.count(inverted), len(loud))

    def one_error_at(self, read_after_edge):
        bits = ideal_bits(self.time, self.state)
        edge = 20e-6 + 0.5e-9
        moment = edge + read_after_edge
        for index, instant in enumerate(self.time):
            if abs(instant - moment) < 3e-9:
                bits[index] = VDD - bits[index]
        return bits

    def test_error_seen_at_the_early_read_alone(self):
        self.assertEqual(self.count(self.one_error_at(5e-9)), 1)

    def test_error_seen_at_the_late_read_alone(self):
        self.assertEqual(self.count(self.one_error_at(1e-6 - 10e-9)), 1)

    def test_stream_biased_to_ones_counts_every_bit(self):
        state = [abs(value) + 0.02 for value in self.state]
        for index in range(0, len(state), 4000):
            state[index] = -0.05
        bits = ideal_bits(self.time, state)
        errors = metrics.bit_errors(self.time, state, self.clock, bits, VDD / 2, 5e-6, 40e-6)
        self.assertGreater(errors, 30)

    def test_stream_biased_to_zeros_counts_every_bit(self):
        state = [-abs(value) - 0.02 for value in self.state]
        bits = ideal_bits(self.time, state)
        errors = metrics.bit_errors(self.time, state, self.clock, bits, VDD / 2, 5e-6, 40e-6)
        self.assertGreater(errors, 30)

    def test_quiet_edges_are_not_judged(self):
        state = [0.005 * math.sin(2 * math.pi * 0.23e6 * moment) for moment in self.time]
        with self.assertRaises(metrics.WaveformError):
            metrics.bit_errors(self.time, state, self.clock, [0.0] * len(state), VDD / 2, 5e-6, 40e-6)


class Rms(unittest.TestCase):

    def test_sine(self):
        time = [index * 1e-9 for index in range(50001)]
        values = [0.08 * math.sin(2 * math.pi * 1e6 * moment) for moment in time]
        self.assertAlmostEqual(metrics.rms_between(time, values, 5e-6, 45e-6), 0.08 / math.sqrt(2), delta=1e-4)

    def test_square_wave(self):
        time = [index * 1e-9 for index in range(20001)]
        values = [0.05 if int(moment * 2e6) % 2 else -0.05 for moment in time]
        self.assertAlmostEqual(metrics.rms_between(time, values, 1e-6, 19e-6), 0.05, delta=1e-3)

    def test_truncated_record_fails(self):
        time = [index * 1e-9 for index in range(1000)]
        with self.assertRaises(metrics.WaveformError):
            metrics.rms_between(time, [0.0] * 1000, 0.0, 5e-6)


class PositiveFraction(unittest.TestCase):
    def test_sine_spends_half_its_time_above_zero(self):
        time = samples(stop=40e-6, step=5e-9)
        wave = [math.sin(2 * math.pi * moment / 1.3e-6) for moment in time]
        self.assertAlmostEqual(metrics.positive_fraction(time, wave, 5e-6), 0.5, delta=0.01)

    def test_offset_sine_both_ways(self):
        # sin above -0.5 for 2/3 of each period, above +0.5 for 1/3
        time = samples(stop=40e-6, step=5e-9)
        up = [0.5 + math.sin(2 * math.pi * moment / 1e-6) for moment in time]
        down = [-0.5 + math.sin(2 * math.pi * moment / 1e-6) for moment in time]
        self.assertAlmostEqual(metrics.positive_fraction(time, up, 5e-6), 2 / 3, delta=0.005)
        self.assertAlmostEqual(metrics.positive_fraction(time, down, 5e-6), 1 / 3, delta=0.005)

    def test_counts_from_the_start_only(self):
        time = samples(stop=40e-6, step=5e-9)
        wave = [1.0 if moment < 5e-6 else -1.0 for moment in time]
        self.assertAlmostEqual(metrics.positive_fraction(time, wave, 5e-6), 0.0, places=6)

    def test_record_ending_before_the_start_fails(self):
        time = samples(stop=4e-6, step=5e-9)
        with self.assertRaises(metrics.WaveformError):
            metrics.positive_fraction(time, [1.0] * len(time), 5e-6)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.time = samples()
        self.state = [0.05 * math.sin(2 * math.pi * 0.23e6 * moment + 0.4) for moment in self.time]

    def path(self, name="ip.dat"):
        return os.path.join(self.folder, name)

    def test_power_adds_the_reference(self):
        write_wrdata(self.path(), ip_columns(self.state, self.time))
        figures = metrics.ip_figures(self.path())
        self.assertAlmostEqual(figures["power_mw"], VDD * (0.5e-3 + 10e-6) * 1e3, delta=1e-6)
        self.assertEqual(figures["bit_errors"], 0)
        self.assertEqual(figures["crossings"], 16)
        self.assertEqual(figures["rearms"], 0)

    def test_ip_counts_rises_of_hold_after_its_release(self):
        pulses = [(0.0, 1e-6), (12e-6, 14e-6), (30e-6, 31e-6)]
        write_wrdata(self.path(), ip_columns(self.state, self.time, pulses=pulses))
        self.assertEqual(metrics.ip_figures(self.path())["rearms"], 2)

    def test_ip_startup_of_a_run_that_rearms_is_the_record_length(self):
        growing = [0.05 * min(1.0, moment / 1e-6) * math.sin(2 * math.pi * 0.23e6 * moment + 0.4)
                   for moment in self.time]
        runaway = [0.4 if 12e-6 <= moment < 12.5e-6 else value for moment, value in zip(self.time, growing)]
        write_wrdata(self.path(), ip_columns(runaway, self.time))
        self.assertLess(metrics.ip_figures(self.path())["startup_us"], 12.6)
        write_wrdata(self.path(), ip_columns(runaway, self.time, pulses=[(12.5e-6, 15e-6)]))
        figures = metrics.ip_figures(self.path())
        self.assertEqual(figures["rearms"], 1)
        self.assertAlmostEqual(figures["startup_us"], 1e6 * self.time[-1], delta=1e-9)

    def test_ip_without_hold_fails(self):
        columns = ip_columns(self.state, self.time)
        del columns["hold"]
        write_wrdata(self.path(), columns)
        with self.assertRaises(metrics.WaveformError):
            metrics.ip_figures(self.path())

    def test_truncated_waveform_fails(self):
        columns = ip_columns(self.state, self.time)
        keep = len(self.time) * 2 // 3
        write_wrdata(self.path(), {name: values[:keep] for name, values in columns.items()})
        with self.assertRaises(metrics.WaveformError):
            metrics.ip_figures(self.path())

    def test_cut_line_fails(self):
        write_wrdata(self.path(), ip_columns(self.state, self.time))
        with open(self.path(), "a") as handle:
            handle.write("4.5e-05 0.9\n")
        with self.assertRaises(metrics.WaveformError):
            metrics.ip_figures(self.path())

    def test_garbled_number_fails(self):
        write_wrdata(self.path(), ip_columns(self.state, self.time))
        with open(self.path()) as handle:
            lines = handle.readlines()
        lines[100] = lines[100].replace("e", "x", 1)
        with open(self.path(), "w") as handle:
            handle.writelines(lines)
        with self.assertRaises(metrics.WaveformError):
            metrics.ip_figures(self.path())

    def test_nan_fails(self):
        columns = ip_columns(self.state, self.time)
        columns["x"][500] = float("nan")
        write_wrdata(self.path(), columns)
        with self.assertRaises(metrics.WaveformError):
            metrics.ip_figures(self.path())

    def test_missing_column_fails(self):
        columns = ip_columns(self.state, self.time)
        del columns["iref"]
        write_wrdata(self.path(), columns)
        with self.assertRaises(metrics.WaveformError):
            metrics.ip_figures(self.path())

    def test_missing_file_fails_from_the_command_line(self):
        result = subprocess.run([sys.executable, SCRIPT, "ip", self.folder], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no such file", result.stderr)
        self.assertNotIn("=", result.stdout)

    def test_yield_figures_of_a_regular_oscillation(self):
        write_wrdata(self.path("yield.dat"), yield_columns(self.time, self.state))
        figures = metrics.yield_figures(self.path("yield.dat"))
        self.assertEqual(figures["double_scroll"], 0)
        self.assertGreaterEqual(figures["crossings"], 6)
        self.assertAlmostEqual(figures["x_positive_fraction"], 0.5, delta=0.02)

    def test_irregular_intervals_pass_the_criterion(self):
        # half periods of 0.5, 1.5, 0.5, 1.5 ... us: CV = 0.5, 34 crossings from 5 to 30 us
        time = samples(stop=30.05e-6, step=5e-9)
        state, edge, sign, index = [], 0.0, 1.0, 0
        for moment in time:
            while moment >= edge + (0.5e-6 if index % 2 == 0 else 1.5e-6):
                edge += 0.5e-6 if index % 2 == 0 else 1.5e-6
                sign, index = -sign, index + 1
            state.append(sign * 0.08)
        write_wrdata(self.path("yield.dat"), yield_columns(time, state))
        figures = metrics.yield_figures(self.path("yield.dat"))
        self.assertEqual(figures["double_scroll"], 1)
        self.assertEqual(figures["rearms"], 0)
        self.assertAlmostEqual(figures["interval_cv"], 0.5, delta=0.02)

    def test_yield_sample_that_rearms_fails(self):
        # the same oscillation passes on crossings alone, but HOLD rises again at 20 us
        time = samples(stop=30.05e-6, step=5e-9)
        state = irregular(time)
        write_wrdata(self.path("yield.dat"), yield_columns(time, state, pulses=[(0.0, 1e-6), (20e-6, 22e-6)]))
        figures = metrics.yield_figures(self.path("yield.dat"))
        self.assertGreaterEqual(figures["crossings"], 6)
        self.assertEqual(figures["rearms"], 1)
        self.assertEqual(figures["double_scroll"], 0)
        self.assertAlmostEqual(figures["release_us"], 1.0, delta=0.01)

    def test_yield_release_late_is_not_a_rearm(self):
        time = samples(stop=30.05e-6, step=5e-9)
        write_wrdata(self.path("yield.dat"), yield_columns(time, irregular(time), pulses=[(0.0, 3e-6)]))
        figures = metrics.yield_figures(self.path("yield.dat"))
        self.assertEqual(figures["rearms"], 0)
        self.assertEqual(figures["double_scroll"], 1)
        self.assertAlmostEqual(figures["release_us"], 3.0, delta=0.01)

    def test_yield_without_hold_fails(self):
        time = samples(stop=30.05e-6, step=5e-9)
        columns = yield_columns(time, irregular(time))
        del columns["hold"]
        write_wrdata(self.path("yield.dat"), columns)
        with self.assertRaises(metrics.WaveformError):
            metrics.yield_figures(self.path("yield.dat"))

    def test_large_periodic_orbit_after_powerup_fails(self):
        time = samples(stop=45e-6, step=5e-9)
        state = [0.3 * math.sin(2 * math.pi * 0.4e6 * moment + 0.3) for moment in time]
        write_wrdata(self.path("powerup.dat"), powerup_columns(time, state, release=15.3e-6))
        figures = metrics.powerup_figures(self.path("powerup.dat"))
        self.assertEqual(figures["double_scroll"], 0)
        self.assertEqual(figures["crossings"], 24)
        self.assertAlmostEqual(figures["x_peak_mv"], 300, delta=1)

    def test_release_follows_the_hold_not_the_ramp(self):
        time = samples(stop=45e-6, step=5e-9)
        write_wrdata(self.path("powerup.dat"), powerup_columns(time, irregular(time), release=15.3e-6))
        figures = metrics.powerup_figures(self.path("powerup.dat"))
        self.assertAlmostEqual(figures["release_us"], 15.3, delta=0.01)

    def test_hold_never_released_fails(self):
        time = samples(stop=45e-6, step=5e-9)
        write_wrdata(self.path("powerup.dat"), powerup_columns(time, irregular(time), release=50e-6))
        with self.assertRaises(metrics.WaveformError):
            metrics.powerup_figures(self.path("powerup.dat"))

    def test_command_line_prints_figures(self):
        write_wrdata(self.path(), ip_columns(self.state, self.time))
        result = subprocess.run([sys.executable, SCRIPT, "ip", self.folder], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
        self.assertEqual(names, ["crossings", "interval_cv", "startup_us", "bit_errors", "power_mw",
                                 "x_positive_fraction", "rearms"])


class Kick(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "kick.dat")
        self.time = samples(stop=40.05e-6, step=5e-9)

    def kicked(self, after):
        """Irregular oscillation, a 0.5 V kick of 60 ns at 20 us, then after(moment)."""
        state = []
        base = irregular(self.time)
        for moment, value in zip(self.time, base):
            if moment < 20e-6:
                state.append(value)
            elif moment < 20.06e-6:
                state.append(0.5)
            else:
                state.append(after(moment, value))
        return state

    def figures(self, columns):
        write_wrdata(self.path, columns)
        return metrics.kick_figures(self.path)

    def test_hold_and_recovery(self):
        state = self.kicked(lambda moment, value: value)
        figures = self.figures(kick_columns(self.time, state, [(20.06e-6, 23.06e-6)], offsets=(1e-3, -3e-3, 2e-3)))
        self.assertEqual(figures["recovered"], 1)
        self.assertEqual(figures["scroll_before"], 1)
        self.assertEqual(figures["hold_pulses"], 1)
        self.assertAlmostEqual(figures["x_kick_mv"], 500, delta=1)
        self.assertAlmostEqual(figures["release_error_mv"], 3, delta=0.01)
        self.assertAlmostEqual(figures["hold_after_kick_us"], 3.06, delta=0.01)
        self.assertAlmostEqual(figures["interval_cv"], 0.5, delta=0.05)

    def test_large_orbit_after_the_kick_fails(self):
        state = self.kicked(lambda moment, value: 0.8 * math.sin(2 * math.pi * 0.4e6 * moment))
        figures = self.figures(kick_columns(self.time, state, []))
        self.assertEqual(figures["recovered"], 0)
        self.assertEqual(figures["hold_pulses"], 0)
        self.assertNotIn("release_error_mv", figures)

    def test_window_ends_twenty_microseconds_after_the_kick(self):
        early = self.kicked(lambda moment, value: value if moment < 29.5e-6 else 0.3 * math.sin(2 * math.pi * 0.4e6 * moment))
        late = self.kicked(lambda moment, value: value if moment >= 29.5e-6 else 0.3 * math.sin(2 * math.pi * 0.4e6 * moment))
        self.assertEqual(self.figures(kick_columns(self.time, early, []))["recovered"], 0)
        self.assertEqual(self.figures(kick_columns(self.time, late, []))["recovered"], 1)

    def test_rising_edges_after_the_first_release_are_counted(self):
        state = self.kicked(lambda moment, value: value)
        pulses = [(0.0, 15e-6), (20.06e-6, 23.06e-6), (38e-6, 41e-6)]
        self.assertEqual(self.figures(kick_columns(self.time, state, pulses))["hold_pulses"], 2)

    def test_truncated_run_fails(self):
        state = self.kicked(lambda moment, value: value)
        columns = kick_columns(self.time, state, [(20.06e-6, 23.06e-6)])
        keep = sum(1 for moment in self.time if moment < 35e-6)
        write_wrdata(self.path, {name: values[:keep] for name, values in columns.items()})
        with self.assertRaises(metrics.WaveformError):
            metrics.kick_figures(self.path)

    def test_garbled_hold_fails(self):
        state = self.kicked(lambda moment, value: value)
        write_wrdata(self.path, kick_columns(self.time, state, [(20.06e-6, 23.06e-6)]))
        with open(self.path) as handle:
            lines = handle.readlines()
        fields = lines[4200].split()
        fields[5] = "1.8OO"
        lines[4200] = " ".join(fields) + "\n"
        with open(self.path, "w") as handle:
            handle.writelines(lines)
        with self.assertRaises(metrics.WaveformError):
            metrics.kick_figures(self.path)

    def test_missing_hold_column_fails(self):
        state = self.kicked(lambda moment, value: value)
        columns = kick_columns(self.time, state, [(20.06e-6, 23.06e-6)])
        del columns["hold"]
        with self.assertRaises(metrics.WaveformError):
            self.figures(columns)


if __name__ == "__main__":
    unittest.main()
