#!/usr/bin/env python3
"""Normalised parameters that the oscillator core realises, from its own blocks.

    python3 scripts/core_parameters.py             signoff command bench (reads SIGNOFF_*)
    python3 scripts/core_parameters.py DIR         figures from the files of an earlier run

The whole IP is simulated with x, y and z' forced to VCM plus a test voltage, so that every
load on the states (slicer, hold switches, window detector, wires) is included. Currents into
the three nodes give the transadmittances at 1 kHz and 10 MHz, a slow ramp of x gives the
diode's dc slopes and breakpoints, and a triangle on x gives the diode's delay at each breakpoint.
"""

import cmath
import math
import os
import re
import subprocess
import sys

import bench_decks
import bit_statistics
import model_runner

G0_NOMINAL = 40e-6
ALPHA = 9.0
BETA = 100.0 / 7.0
A_SLOPE = -8.0 / 7.0
B_SLOPE = -5.0 / 7.0
SWEEP_SPAN = 0.12
SWEEP_SETTLE = 3e-6
SWEEP_TIME = 24e-6
INNER_SPAN = 0.02
OUTER_FROM = 0.055
OUTER_TO = 0.092
RAMP_RATE = 1.7e6
RAMP_TOP = 0.092
LOW_HZ = 1e3
HIGH_HZ = 10e6
DELAY_WINDOW = 0.015
OUTER_FOCUS = complex(0.185, 3.047)
NGSPICE_MINUTES = 20
MODEL_BITS = 100000


class ParameterError(Exception):
    pass


def line_fit(points):
    """Least-squares slope and intercept of (x, y) pairs."""
    if len(points) < 2:
        raise ParameterError("line fit: fewer than two points")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0.0:
        raise ParameterError("line fit: every point at one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def curve_figures(sweep, gain_xy):
    """Slopes, breakpoints and a, b of the x node from its dc curve.

    sweep holds (x - VCM, current into x) pairs; gain_xy is alpha g0, the current into x per
    volt of y. The x node obeys C dx/dt = alpha g0 (y - x - f(x)), so f(x) = -I/(alpha g0) - x.
    """
    def between(low, high):
        return [(x, current) for x, current in sweep if low <= x <= high]

    lowest = min(x for x, _ in sweep)
    highest = max(x for x, _ in sweep)
    if lowest > -OUTER_TO or highest < OUTER_TO:
        raise ParameterError(f"dc sweep covers {lowest * 1e3:.1f} to {highest * 1e3:.1f} mV, "
                             f"needs +-{OUTER_TO * 1e3:.0f} mV")
    inner, center = line_fit(between(-INNER_SPAN, INNER_SPAN))
    outer_pos, offset_pos = line_fit(between(OUTER_FROM, OUTER_TO))
    outer_neg, offset_neg = line_fit(between(-OUTER_TO, -OUTER_FROM))
    if inner == outer_pos or inner == outer_neg:
        raise ParameterError("dc sweep: inner and outer lines are parallel")
    ebrk_pos = (offset_pos - center) / (inner - outer_pos)
    ebrk_neg = (offset_neg - center) / (inner - outer_neg)
    if not ebrk_neg < 0.0 < ebrk_pos:
        raise ParameterError(f"breakpoints at {ebrk_neg * 1e3:.2f} and {ebrk_pos * 1e3:.2f} mV "
                             "do not straddle VCM")
    a_slope = -inner / gain_xy - 1.0
    b_pos = -outer_pos / gain_xy - 1.0
    b_neg = -outer_neg / gain_xy - 1.0
    outer_mean = (outer_pos + outer_neg) / 2.0
    return {
        "inner_us": inner * 1e6,
        "outer_pos_us": outer_pos * 1e6,
        "outer_neg_us": outer_neg * 1e6,
        "outer_asym_pct": 100.0 * (outer_pos - outer_neg) / abs(outer_mean),
        "a": a_slope,
        "b": (b_pos + b_neg) / 2.0,
        "ebrk_pos_mv": ebrk_pos * 1e3,
        "ebrk_neg_mv": ebrk_neg * 1e3,
        "ebrk_asym_pct": 100.0 * (ebrk_pos + ebrk_neg) / ((ebrk_pos - ebrk_neg) / 2.0),
        "loss_x_g0": ALPHA * ((a_slope - A_SLOPE) + ((b_pos + b_neg) / 2.0 - B_SLOPE)) / 2.0,
    }


def interpolate(xs, ys, at):
    """Linear interpolation on increasing xs."""
    if at < xs[0] or at > xs[-1]:
        raise ParameterError(f"no dc point at {at * 1e3:.2f} mV")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def ramp_delay(samples, sweep, rate):
    """Delay of the current behind the dc curve along one straight ramp of x.

    samples holds (time, x, current) pairs on a ramp of slope rate (V/s, either sign). The
    current is fitted as the dc curve at x(t - delay) plus a constant, which takes the
    displacement current of the node's own capacitance. The delay is found by a coarse scan
    and a golden-section refinement of the squared error.
    """
    if len(samples) < 10:
        raise ParameterError("ramp delay: fewer than ten samples near the breakpoint")
    xs = [x for x, _ in sweep]
    currents = [current for _, current in sweep]

    def error(delay):
        shifted = []
        for _, x, current in samples:
            shifted.append(current - interpolate(xs, currents, x - rate * delay))
        mean = sum(shifted) / len(shifted)
        return sum((value - mean) ** 2 for value in shifted)

    step = 0.05e-9
    candidates = [index * step for index in range(-100, 601)]
    scores = [error(delay) for delay in candidates]
    best = scores.index(min(scores))
    if best in (0, len(candidates) - 1):
        raise ParameterError("ramp delay: best fit at the edge of the search, -5 to +30 ns")
    low, high = candidates[best - 1], candidates[best + 1]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(40):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    return (low + high) / 2.0


def diode_delays(transient, sweep, ebrk_pos, ebrk_neg):
    """Mean delay over the rising and falling ramps through each breakpoint, in seconds."""
    delays = {}
    for name, breakpoint in (("pos", ebrk_pos), ("neg", ebrk_neg)):
        found = []
        for direction in (1, -1):
            window = []
            for index in range(1, len(transient)):
                moment, x, current = transient[index]
                slope = (x - transient[index - 1][1]) / (moment - transient[index - 1][0])
                if abs(x - breakpoint) <= DELAY_WINDOW and slope * direction > 0.5 * RAMP_RATE:
                    window.append((moment, x, current))
            if not window:
                raise ParameterError(f"triangle never passes the {name} breakpoint going "
                                     f"{'up' if direction > 0 else 'down'}")
            found.append(ramp_delay(window, sweep, direction * RAMP_RATE))
        delays[name] = sum(found) / len(found)
    return delays


def focus_growth(alpha, beta, slope, loss_y, loss_z, tau, delays, guess):
    """Root near guess of the linearised core, in units of 1/tau of y.

    The x node has the slope alpha g0 (1 + slope) of the region (b outside the breakpoints),
    every cross term lags by its own delay (in tau), and y and z' carry their extra losses.
    Each node's own time constant scales its row.
    """
    def characteristic(s):
        lag = {pair: cmath.exp(-s * delay) for pair, delay in delays.items()}
        matrix = [
            [-alpha * (1.0 + slope) / tau["x"], alpha * lag[("x", "y")] / tau["x"], 0.0],
            [lag[("y", "x")] / tau["y"], -(1.0 + loss_y) / tau["y"], 4.0 * lag[("y", "z")] / tau["y"]],
            [0.0, -(beta / 4.0) * lag[("z", "y")] / tau["z"], -loss_z / tau["z"]],
        ]
        a = [[(s if row == column else 0.0) - matrix[row][column] for column in range(3)] for row in range(3)]
        return (a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1])
                - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0])
                + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]))

    s = guess
    for _ in range(60):
        value = characteristic(s)
        step = 1e-7
        slope_s = (characteristic(s + step) - value) / step
        if slope_s == 0:
            break
        s -= value / slope_s
    if abs(characteristic(s)) > 1e-6 * max(1.0, abs(s) ** 3):
        raise ParameterError("focus growth: no root found near the outer focus")
    return s


def small_signal_figures(low, high, omega_high):
    """Normalised figures from the transadmittances.

    low and high map (into, driven) node pairs to the complex current delivered into node
    'into' per volt on node 'driven', at 1 kHz and 10 MHz.
    """
    g0 = low[("y", "x")].real
    gain_xy = low[("x", "y")].real
    gain_zy = low[("y", "z")].real
    gain_b = -low[("z", "y")].real
    for name, value in (("gm_xy", g0), ("gm_a", gain_xy), ("gm_zy", gain_zy), ("gm_b", gain_b)):
        if not value > 0.0:
            raise ParameterError(f"{name} is {value:.3g} S, not positive")

    def delay(pair):
        ratio = high[pair] / low[pair]
        return -cmath.phase(ratio) / omega_high

    capacitance = {node: -high[(node, node)].imag / omega_high for node in "xyz"}
    tau = {
        "x": ALPHA * capacitance["x"] / gain_xy,
        "y": capacitance["y"] / g0,
        "z": (BETA / 4.0) * capacitance["z"] / gain_b,
    }
    tau_mean = sum(tau.values()) / 3.0
    beta_eff = gain_zy * gain_b / g0 ** 2
    loss_y = -low[("y", "y")].real / g0 - 1.0
    loss_z = -low[("z", "z")].real / g0

    # lead of the z' node's own impedance against a plain capacitor, e.g. a series resistor
    impedance_z = -1.0 / high[("z", "z")]
    lead_z = cmath.phase(impedance_z * 1j * omega_high * capacitance["z"]) / omega_high

    # a static loss on y cancels loop lag as -beta (d / tau) g0 does
    delay_zy, delay_b = delay(("y", "z")), delay(("z", "y"))
    residual = delay_zy + delay_b - lead_z - loss_y * tau["y"] / beta_eff

    # growth of the outer focus with every lag, in units of 1/tau of y (0.185 ideal)
    delays = {("x", "y"): delay(("x", "y")) / tau["y"], ("y", "x"): delay(("y", "x")) / tau["y"],
              ("y", "z"): (delay_zy - lead_z) / tau["y"], ("z", "y"): delay_b / tau["y"]}
    relative = {node: value / tau["y"] for node, value in tau.items()}
    growth = focus_growth(gain_xy / g0, beta_eff, B_SLOPE, loss_y, loss_z, relative, delays, OUTER_FOCUS)
    return {
        "g0_us": g0 * 1e6,
        "alpha": gain_xy / g0,
        "alpha_10mhz": abs(high[("x", "y")]) / abs(high[("y", "x")]),
        "beta_eff": beta_eff,
        "beta_eff_10mhz": abs(high[("y", "z")]) * abs(high[("z", "y")]) / abs(high[("y", "x")]) ** 2,
        "cx_pf": capacitance["x"] * 1e12,
        "cy_pf": capacitance["y"] * 1e12,
        "cz_pf": capacitance["z"] * 1e12,
        "tau_x_ns": tau["x"] * 1e9,
        "tau_y_ns": tau["y"] * 1e9,
        "tau_z_ns": tau["z"] * 1e9,
        "tau_ns": tau_mean * 1e9,
        "tau_spread_pct": 100.0 * (max(tau.values()) - min(tau.values())) / tau_mean,
        "loss_y_g0": loss_y,
        "loss_z_g0": loss_z,
        "delay_a_ns": delay(("x", "y")) * 1e9,
        "delay_xy_ns": delay(("y", "x")) * 1e9,
        "delay_zy_ns": delay_zy * 1e9,
        "delay_b_ns": delay_b * 1e9,
        "lead_z_ns": lead_z * 1e9,
        "loop_delay_ns": residual * 1e9,
        "outer_growth": growth.real,
    }


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_table(path, columns):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        names = [name.lower() for name in header]
        missing = [name for name in columns if name not in names]
        if missing:
            raise ParameterError(f"{path}: no column {', '.join(missing)}")
        picks = [names.index(name) for name in columns]
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise ParameterError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            try:
                values = [float(fields[pick]) for pick in picks]
            except ValueError:
                raise ParameterError(f"{path}:{number}: not a number") from None
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise ParameterError(f"{path}:{number}: not a finite number")
            rows.append(tuple(values))
    if len(rows) < 2:
        raise ParameterError(f"{path}: fewer than two rows")
    return rows


def read_admittances(path):
    """Lines 'into driven hz real imag' written by the deck."""
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such file")
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 5 or fields[0] not in "xyz" or fields[1] not in "xyz":
                raise ParameterError(f"{path}:{number}: unreadable line")
            try:
                hertz, real, imag = (float(field) for field in fields[2:])
            except ValueError:
                raise ParameterError(f"{path}:{number}: not a number") from None
            table[(fields[0], fields[1], hertz)] = complex(real, imag)
    low, high = {}, {}
    for into in "xyz":
        for driven in "xyz":
            for hertz, store in ((LOW_HZ, low), (HIGH_HZ, high)):
                if (into, driven, hertz) not in table:
                    raise ParameterError(f"{path}: no admittance into {into} from {driven} at {hertz:g} Hz")
                store[(into, driven)] = table[(into, driven, hertz)]
    return low, high


def read_offsets(path):
    """Currents into x, y and z' with every state at VCM, from the operating point."""
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    currents = {}
    for node in "xyz":
        found = re.search(rf"i{node}_zero\s*=\s*(" + NUMBER + ")", text)
        if not found:
            raise ParameterError(f"{path}: no i{node}_zero")
        currents[node] = float(found.group(1))
    return currents


def read_codes(path):
    """Lines 'code current' of gm_b at 1 kHz: current into z' per volt of y."""
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such file")
    codes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ParameterError(f"{path}:{number}: unreadable line")
            try:
                code, current = int(fields[0]), float(fields[1])
            except ValueError:
                raise ParameterError(f"{path}:{number}: not a number") from None
            if not 0 <= code <= 15 or not -current > 0.0:
                raise ParameterError(f"{path}:{number}: code {code} gives gm_b {-current:.3g} S")
            codes[code] = -current
    return codes


def model_parameters(figures, low, offsets, codes, code):
    """Parameters of the real-number model, in SI units, from one run's measurements.

    The x node's dc curve fixes go_x as the mean outer conductance, so that the diode's own
    outer slopes carry only the difference of the two. gm_b at the other codes scales from the
    run's code by the code sweep, because only that code's gm_b has its 10 MHz figures.
    """
    inner = figures["inner_us"] * 1e-6
    outer_pos = figures["outer_pos_us"] * 1e-6
    outer_neg = figures["outer_neg_us"] * 1e-6
    go_x = -(outer_pos + outer_neg) / 2.0
    gm_a = low[("x", "y")].real
    gm_xy = low[("y", "x")].real
    gm_b = -low[("z", "y")].real
    loop = (figures["delay_zy_ns"] + figures["delay_b_ns"] - figures["lead_z_ns"]) * 1e-9
    parameters = {
        "cx": figures["cx_pf"] * 1e-12,
        "cy": figures["cy_pf"] * 1e-12,
        "cz": figures["cz_pf"] * 1e-12,
        "gm_a": gm_a,
        "go_x": go_x,
        "gd_inner": inner + go_x,
        "gd_outer_pos": outer_pos + go_x,
        "gd_outer_neg": outer_neg + go_x,
        "e_pos": figures["ebrk_pos_mv"] * 1e-3,
        "e_neg": figures["ebrk_neg_mv"] * 1e-3,
        "vos_x": offsets["x"] / gm_a,
        "gm_xy": gm_xy,
        "go_y": -low[("y", "y")].real,
        "gm_zy": low[("y", "z")].real,
        "vos_y": offsets["y"] / gm_xy,
        "go_z": -low[("z", "z")].real,
        "vos_z": -offsets["z"] / gm_b,
        # the model has no lead, so a measured lead counts as no delay
        "delay_a": max(0.0, figures["delay_a_ns"] * 1e-9),
        "delay_xy": max(0.0, figures["delay_xy_ns"] * 1e-9),
        "delay_loop": max(0.0, loop),
    }
    if codes:
        if code not in codes:
            raise ParameterError(f"code sweep has no code {code}")
        for each, value in codes.items():
            parameters[f"gm_b{each}"] = gm_b * value / codes[code]
    else:
        parameters[f"gm_b{code}"] = gm_b
    return parameters


def x_loop_offset(offsets, low):
    """Input shift of f(x), in volts, from the x node's current error alone and from the loop.

    Inside the breakpoints a current error I into x shifts f(x) by I / (72/7 g0). The z'
    integrator holds the mean of y where gm_b's current cancels its own zero-input current,
    and gm_a carries that mean of y into x as one more current error.
    """
    gain_a = low[("x", "y")].real
    inner_gain = gain_a * (-A_SLOPE)
    mean_y = offsets["z"] / -low[("z", "y")].real
    return offsets["x"] / inner_gain, (offsets["x"] + gain_a * mean_y) / inner_gain


def figures_from(folder, code=8):
    """Figures of one run, and the model's parameters from the same files."""
    low, high = read_admittances(os.path.join(folder, "admittance.txt"))
    figures = small_signal_figures(low, high, 2.0 * math.pi * HIGH_HZ)
    gain_xy = low[("x", "y")].real
    # the slow ramp draws C dx/dt from the source, taken out with the 1 kHz capacitance
    displacement = -low[("x", "x")].imag / (2.0 * math.pi * LOW_HZ) * 2.0 * SWEEP_SPAN / SWEEP_TIME
    sweep = [(x, current + displacement) for _, x, current in
             read_table(os.path.join(folder, "sweep.dat"), ["time", "state", "ix"])]
    sweep.sort()
    sweep = [point for number, point in enumerate(sweep) if number == 0 or point[0] > sweep[number - 1][0]]
    figures.update(curve_figures(sweep, gain_xy))
    transient = read_table(os.path.join(folder, "triangle.dat"), ["time", "state", "ix"])
    # No row judges the knee delays. Under mismatch the knee can lag beyond the search, so such a
    # run says so and leaves the two figures out rather than losing its other figures.
    try:
        delays = diode_delays(transient, sweep, figures["ebrk_pos_mv"] / 1e3, figures["ebrk_neg_mv"] / 1e3)
    except ParameterError as error:
        print(f"core_parameters: no diode delay figures for this run: {error}")
    else:
        figures["diode_delay_pos_ns"] = delays["pos"] * 1e9
        figures["diode_delay_neg_ns"] = delays["neg"] * 1e9

    offsets = read_offsets(os.path.join(folder, "offset.txt"))
    node_only, loop = x_loop_offset(offsets, low)
    figures["x_node_offset_mv"] = 1e3 * node_only
    figures["x_offset_mv"] = 1e3 * loop
    codes_path = os.path.join(folder, "codes.txt")
    codes = read_codes(codes_path) if os.path.isfile(codes_path) else {}
    return figures, model_parameters(figures, low, offsets, codes, code)


def code_levels(code, vdd):
    return [float(vdd) if (code >> bit) & 1 else 0.0 for bit in range(4)]


def deck_text(header, netlist, root, vdd, code=8, codes=()):
    own = "\n".join(bench_decks.own_includes(netlist, root))
    ramp = RAMP_TOP / RAMP_RATE
    levels = "\n".join(f"vb{bit} b{bit} 0 {level:g}" for bit, level in enumerate(code_levels(code, vdd)))
    sweep = []
    for each in codes:
        sweep += [f"alter vb{bit} dc = {level:g}" for bit, level in enumerate(code_levels(each, vdd))]
        sweep += ["ac lin 1 1k 1k", "let re = real(i(vzs))", f'echo "{each} $&re" >> codes.txt']
    sweep += [f"alter vb{bit} dc = {level:g}" for bit, level in enumerate(code_levels(code, vdd))]
    sweep = "\n".join(sweep) if codes else ""
    return f"""aegrng core parameters
.include {header}
.include {netlist}
.include {bench_decks.STANDARD_CELLS}
{own}
.include {root}/benches/iref_source.inc

.param t1={ramp:.6e} v1={RAMP_TOP} t2={3 * ramp:.6e} v2={-RAMP_TOP} t3={5 * ramp:.6e} v3={RAMP_TOP}
.param t4={5 * ramp + 1e-9:.6e} v4={RAMP_TOP}

vsupply vdd 0 {vdd}
xref iref vss iref_source
vss vss 0 0
{levels}
vclock clk 0 0
xdut vdd vss iref clk b0 b1 b2 b3 bit hold aegrng

ex xdut.x xs xdut.vcm vss 1
ey xdut.y ys xdut.vcm vss 1
ez xdut.z zs xdut.vcm vss 1
vxs xs vss dc 0 ac 0 pwl(0 0 {{t1}} {{v1}} {{t2}} {{v2}} {{t3}} {{v3}} {{t4}} {{v4}})
vys ys vss dc 0 ac 0
vzs zs vss dc 0 ac 0

.control
set num_threads=1
option reltol=1e-4
set wr_singlescale
set wr_vecnames

op
let ix_zero = i(vxs)
let iy_zero = i(vys)
let iz_zero = i(vzs)
echo "ix_zero = $&ix_zero" > offset.txt
echo "iy_zero = $&iy_zero" >> offset.txt
echo "iz_zero = $&iz_zero" >> offset.txt

echo "" > admittance.txt
foreach driven x y z
  alter vxs acmag = 0
  alter vys acmag = 0
  alter vzs acmag = 0
  alter v{{$driven}}s acmag = 1
  foreach hertz {LOW_HZ:g} {HIGH_HZ:g}
    ac lin 1 $hertz $hertz
    foreach into x y z
      let re = real(i(v{{$into}}s))
      let im = imag(i(v{{$into}}s))
      echo "$into $driven $hertz $&re $&im" >> admittance.txt
    end
  end
end
alter vxs acmag = 0

* gm_b over the beta codes
echo "" > codes.txt
alter vys acmag = 1
{sweep}
alter vys acmag = 0

* triangle through both breakpoints at {RAMP_RATE * 1e-6:g} mV/ns
tran 0.2n {5 * ramp:.6e} 0 0.2n
let state = v(xs)
let ix = i(vxs)
wrdata triangle.dat state ix

* the dc curve as a slow ramp, because the operating point of the whole IP does not converge
* with x held far from VCM
alterparam t1 = {SWEEP_SETTLE / 2:.6e}
alterparam v1 = {-SWEEP_SPAN}
alterparam t2 = {SWEEP_SETTLE:.6e}
alterparam v2 = {-SWEEP_SPAN}
alterparam t3 = {SWEEP_SETTLE + SWEEP_TIME:.6e}
alterparam v3 = {SWEEP_SPAN}
alterparam t4 = {SWEEP_SETTLE + SWEEP_TIME + 1e-6:.6e}
alterparam v4 = {SWEEP_SPAN}
reset
tran 5n {SWEEP_SETTLE + SWEEP_TIME:.6e} {SWEEP_SETTLE:.6e} 5n
let state = v(xs)
let ix = i(vxs)
wrdata sweep.dat state ix
.endc
.end
"""


def simulate(folder, header, netlist, vdd, code=8, codes=(), name="parameters"):
    """One run of the parameters deck in folder; returns its figures and model parameters."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        bench_decks.run(folder, name, deck_text(header, netlist, root, vdd, code, codes), NGSPICE_MINUTES)
    except bench_decks.DeckError as error:
        raise ParameterError(str(error)) from None
    return figures_from(folder, code)


def signoff_environment():
    values = [os.environ.get(name, "") for name in
              ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")]
    if not all(values):
        raise ParameterError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    return values


def run_bench():
    """The parameters bench: the figures, then the model's ones fraction on this run's parameters
    (the mismatch samples give the spread of the ones fraction that the x-loop offsets cause)."""
    folder, header, netlist, vdd = signoff_environment()
    figures, parameters = simulate(folder, header, netlist, vdd)
    bits, rearms, _ = model_runner.run(folder, "model", parameters, MODEL_BITS)
    figures["ones_fraction"] = bit_statistics.ones_fraction(bits)
    figures["model_rearms"] = len(rearms)
    return figures


def main(arguments):
    try:
        figures = figures_from(arguments[0])[0] if arguments else run_bench()
    except (ParameterError, model_runner.ModelError, subprocess.TimeoutExpired) as error:
        print(f"core_parameters: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
