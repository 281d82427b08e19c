import cmath
import math
import os
import tempfile
import unittest

import core_parameters as parameters

G0 = 40e-6
E = 0.04


def chua_current(x, alpha=9.0, a=-8.0 / 7.0, b=-5.0 / 7.0, e_pos=E, e_neg=-E, outer_pos=None):
    """Current into x, alpha g0 (-x - f(x)), for a curve with breakpoints e_neg and e_pos."""
    slope_pos = b if outer_pos is None else outer_pos
    if x > e_pos:
        f = a * e_pos + slope_pos * (x - e_pos)
    elif x < e_neg:
        f = a * e_neg + b * (x - e_neg)
    else:
        f = a * x
    return alpha * G0 * (-x - f)


def sweep_of(current, span=0.12, step=0.0005):
    count = int(round(2 * span / step))
    return [(-span + index * step, current(-span + index * step)) for index in range(count + 1)]


class LineFit(unittest.TestCase):
    def test_known_line(self):
        slope, intercept = parameters.line_fit([(0.0, 1.0), (1.0, 3.0), (2.0, 5.0)])
        self.assertAlmostEqual(slope, 2.0)
        self.assertAlmostEqual(intercept, 1.0)

    def test_one_point_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.line_fit([(1.0, 1.0)])


class CurveFigures(unittest.TestCase):
    def test_ideal_curve(self):
        figures = parameters.curve_figures(sweep_of(chua_current), 9 * G0)
        self.assertAlmostEqual(figures["a"], -8.0 / 7.0, places=6)
        self.assertAlmostEqual(figures["b"], -5.0 / 7.0, places=6)
        self.assertAlmostEqual(figures["inner_us"], 9 / 7 * 40, places=3)
        self.assertAlmostEqual(figures["outer_pos_us"], -18 / 7 * 40, places=3)
        self.assertAlmostEqual(figures["ebrk_pos_mv"], 40.0, places=3)
        self.assertAlmostEqual(figures["ebrk_neg_mv"], -40.0, places=3)
        self.assertAlmostEqual(figures["ebrk_asym_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["loss_x_g0"], 0.0, places=6)

    def test_breakpoint_asymmetry_has_its_sign(self):
        wide = parameters.curve_figures(sweep_of(lambda x: chua_current(x, e_pos=0.042)), 9 * G0)
        narrow = parameters.curve_figures(sweep_of(lambda x: chua_current(x, e_pos=0.038)), 9 * G0)
        self.assertAlmostEqual(wide["ebrk_asym_pct"], 100 * 0.002 / 0.041, places=3)
        self.assertAlmostEqual(narrow["ebrk_asym_pct"], -100 * 0.002 / 0.039, places=3)

    def test_outer_asymmetry_both_ways(self):
        steeper = parameters.curve_figures(sweep_of(lambda x: chua_current(x, outer_pos=-0.70)), 9 * G0)
        flatter = parameters.curve_figures(sweep_of(lambda x: chua_current(x, outer_pos=-0.73)), 9 * G0)
        self.assertLess(steeper["outer_asym_pct"], 0.0)
        self.assertGreater(flatter["outer_asym_pct"], 0.0)
        pos, neg = -0.27, -2.0 / 7.0
        self.assertAlmostEqual(flatter["outer_asym_pct"], 100 * (pos - neg) / abs((pos + neg) / 2), places=2)

    def test_alpha_scales_a(self):
        # a curve drawn for alpha = 9 but read with twice the gain
        figures = parameters.curve_figures(sweep_of(chua_current), 18 * G0)
        self.assertAlmostEqual(figures["a"], -1.0 - (9.0 / 7.0) / 18.0, places=6)

    def test_short_sweep_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.curve_figures(sweep_of(chua_current, span=0.06), 9 * G0)


class RampDelay(unittest.TestCase):
    def test_known_delay_both_directions(self):
        sweep = sweep_of(chua_current)
        xs = [x for x, _ in sweep]
        currents = [current for _, current in sweep]
        for rate in (parameters.RAMP_RATE, -parameters.RAMP_RATE):
            samples = []
            for index in range(200):
                moment = index * 0.1e-9
                x = 0.03 + rate * moment if rate > 0 else 0.05 + rate * moment
                late = x - rate * 2e-9
                samples.append((moment, x, parameters.interpolate(xs, currents, late) + 1e-7))
            self.assertAlmostEqual(parameters.ramp_delay(samples, sweep, rate) * 1e9, 2.0, places=2)

    def test_few_samples_fail(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.ramp_delay([(0.0, 0.04, 0.0)], sweep_of(chua_current), parameters.RAMP_RATE)

    def test_delay_beyond_the_search_fails(self):
        sweep = sweep_of(chua_current)
        xs = [x for x, _ in sweep]
        currents = [current for _, current in sweep]
        rate = parameters.RAMP_RATE
        samples = []
        for index in range(400):
            moment = index * 0.1e-9
            x = -0.01 + rate * moment
            samples.append((moment, x, parameters.interpolate(xs, currents, x - rate * 35e-9)))
        with self.assertRaises(parameters.ParameterError):
            parameters.ramp_delay(samples, sweep, rate)


def admittances(lag_zy=0.0, lag_b=0.0, cz=2e-12, loss_y=0.0, omega=2 * math.pi * 10e6):
    low = {}
    high = {}
    gains = {("x", "y"): 9 * G0, ("y", "x"): G0, ("y", "z"): 4 * G0, ("z", "y"): -(25 / 7) * G0}
    lags = {("y", "z"): lag_zy, ("z", "y"): lag_b}
    for into in "xyz":
        for driven in "xyz":
            gain = gains.get((into, driven), 0.0)
            self_loss = {"x": 0.0, "y": -(1 + loss_y) * G0, "z": 0.0}[into] if into == driven else 0.0
            low[(into, driven)] = complex(gain + self_loss, 0.0)
            value = gain * cmath.exp(-1j * omega * lags.get((into, driven), 0.0)) + self_loss
            if into == driven:
                value -= 1j * omega * (cz if into == "z" else 2e-12)
            high[(into, driven)] = value
    return low, high


class SmallSignal(unittest.TestCase):
    def test_ideal_core(self):
        low, high = admittances()
        figures = parameters.small_signal_figures(low, high, 2 * math.pi * 10e6)
        self.assertAlmostEqual(figures["alpha"], 9.0)
        self.assertAlmostEqual(figures["beta_eff"], 100 / 7)
        self.assertAlmostEqual(figures["tau_spread_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["loop_delay_ns"], 0.0, places=6)

    def test_lag_and_its_loss_correction(self):
        low, high = admittances(lag_zy=1e-9, lag_b=2e-9)
        figures = parameters.small_signal_figures(low, high, 2 * math.pi * 10e6)
        self.assertAlmostEqual(figures["delay_zy_ns"], 1.0, places=6)
        self.assertAlmostEqual(figures["delay_b_ns"], 2.0, places=6)
        self.assertAlmostEqual(figures["loop_delay_ns"], 3.0, places=6)
        # 3 ns of lag equals a loss of beta (3 / 50) g0 on y
        low, high = admittances(lag_zy=1e-9, lag_b=2e-9, loss_y=(100 / 7) * 3 / 50)
        figures = parameters.small_signal_figures(low, high, 2 * math.pi * 10e6)
        self.assertAlmostEqual(figures["loop_delay_ns"], 0.0, places=6)

    def test_ideal_outer_focus(self):
        low, high = admittances()
        figures = parameters.small_signal_figures(low, high, 2 * math.pi * 10e6)
        self.assertAlmostEqual(figures["outer_growth"], 0.1854, places=3)

    def test_loss_on_y_damps_the_outer_focus(self):
        low, high = admittances(loss_y=0.3)
        damped = parameters.small_signal_figures(low, high, 2 * math.pi * 10e6)["outer_growth"]
        low, high = admittances(lag_zy=1e-9, lag_b=1e-9)
        lagged = parameters.small_signal_figures(low, high, 2 * math.pi * 10e6)["outer_growth"]
        self.assertLess(damped, 0.1)
        self.assertGreater(lagged, 0.25)

    def test_unequal_capacitance_spreads_tau(self):
        low, high = admittances(cz=2.2e-12)
        figures = parameters.small_signal_figures(low, high, 2 * math.pi * 10e6)
        self.assertAlmostEqual(figures["tau_spread_pct"], 100 * 0.2 / 2.0667, places=2)

    def test_dead_cell_fails(self):
        low, high = admittances()
        low[("z", "y")] = 0j
        with self.assertRaises(parameters.ParameterError):
            parameters.small_signal_figures(low, high, 2 * math.pi * 10e6)


class Files(unittest.TestCase):
    def test_missing_admittance_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "admittance.txt"), "w") as handle:
                handle.write("x y 1000 1e-6 0\n")
            with self.assertRaises(parameters.ParameterError):
                parameters.read_admittances(os.path.join(folder, "admittance.txt"))

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep.dat")
            with open(path, "w") as handle:
                handle.write("v-sweep state ix\n0 0 1e-6\n1 0.1 oops\n")
            with self.assertRaises(parameters.ParameterError):
                parameters.read_table(path, ["state", "ix"])

    def test_missing_folder_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.figures_from("/nonexistent/parameters")


if __name__ == "__main__":
    unittest.main()


class ModelParameters(unittest.TestCase):

    def figures(self, outer_pos=-G0 * 18 / 7, outer_neg=-G0 * 18 / 7):
        low, high = admittances(lag_zy=2e-9, lag_b=1e-9)
        figures = parameters.small_signal_figures(low, high, 2 * math.pi * 10e6)
        figures.update({"inner_us": 1e6 * G0 * 9 / 7, "outer_pos_us": 1e6 * outer_pos,
                        "outer_neg_us": 1e6 * outer_neg, "ebrk_pos_mv": 40.0, "ebrk_neg_mv": -39.0})
        return figures, low

    def test_ideal_core(self):
        figures, low = self.figures()
        model = parameters.model_parameters(figures, low, {"x": 3.6e-9, "y": 0.0, "z": 1.0e-9}, {}, 8)
        self.assertAlmostEqual(model["go_x"] / G0, 18 / 7)
        self.assertAlmostEqual(model["gd_inner"] / G0, 27 / 7)
        self.assertAlmostEqual(model["gd_outer_pos"], 0.0)
        self.assertAlmostEqual(model["e_neg"], -39e-3)
        self.assertAlmostEqual(model["vos_x"], 3.6e-9 / (9 * G0))
        self.assertAlmostEqual(model["vos_z"], -1.0e-9 / ((25 / 7) * G0))
        self.assertAlmostEqual(model["delay_loop"], 3e-9, delta=1e-12)
        self.assertAlmostEqual(model["gm_b8"] / G0, 25 / 7)

    def test_outer_difference_splits_both_ways(self):
        for sign in (1, -1):
            figures, low = self.figures(-G0 * (18 / 7 + sign * 0.1), -G0 * (18 / 7 - sign * 0.1))
            model = parameters.model_parameters(figures, low, {"x": 0.0, "y": 0.0, "z": 0.0}, {}, 8)
            self.assertAlmostEqual(model["gd_outer_pos"] / G0, -sign * 0.1)
            self.assertAlmostEqual(model["gd_outer_neg"] / G0, sign * 0.1)

    def test_code_sweep_scales_gm_b(self):
        figures, low = self.figures()
        codes = {code: 1e-4 * (42 + code) / 50 for code in range(16)}
        model = parameters.model_parameters(figures, low, {"x": 0.0, "y": 0.0, "z": 0.0}, codes, 8)
        self.assertAlmostEqual(model["gm_b0"] / model["gm_b8"], 42 / 50)
        self.assertAlmostEqual(model["gm_b8"] / G0, 25 / 7)

    def test_sweep_without_the_run_code_fails(self):
        figures, low = self.figures()
        with self.assertRaises(parameters.ParameterError):
            parameters.model_parameters(figures, low, {"x": 0.0, "y": 0.0, "z": 0.0}, {0: 1e-4}, 8)

    def test_garbled_code_line_fails(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("0 -1e-4\n1 nonsense\n")
        handle.close()
        self.addCleanup(os.remove, handle.name)
        with self.assertRaises(parameters.ParameterError):
            parameters.read_codes(handle.name)

    def test_loop_offset_counts_the_mean_of_y(self):
        # gm_a 360 uS, gm_b 144 uS: 1.44 nA into z' holds y at +10 uV, which gm_a turns
        # into 3.6 nA more into x; the inner gain is 72/7 g0 = 411.4 uS
        low = {("x", "y"): complex(360e-6), ("z", "y"): complex(-144e-6)}
        offsets = {"x": 41.14e-9, "y": 0.0, "z": 1.44e-9}
        node_only, loop = parameters.x_loop_offset(offsets, low)
        self.assertAlmostEqual(node_only * 1e6, 100.0, delta=0.1)
        self.assertAlmostEqual(loop * 1e6, 108.75, delta=0.1)
        offsets["z"] = -1.44e-9
        self.assertAlmostEqual(parameters.x_loop_offset(offsets, low)[1] * 1e6, 91.25, delta=0.1)

    def test_offsets_need_all_three_nodes(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("ix_zero = 1e-9\niy_zero = 2e-9\n")
        handle.close()
        self.addCleanup(os.remove, handle.name)
        with self.assertRaises(parameters.ParameterError):
            parameters.read_offsets(handle.name)
