#!/usr/bin/env python3
"""Raw-bit figures on the model at one process corner, with the beta trim search.

    python3 scripts/raw_bits.py      signoff command bench (reads SIGNOFF_*)

The parameters deck and the slicer's offset bench run at the corner, with gm_b over the 16
beta codes. Each code runs 1e5 bits on the model. A code qualifies when the window detector
never re-arms, the ones fraction lies within 0.49 to 0.51 and no autocorrelation from lag 2
to 1000 exceeds 0.05 in magnitude; of those the smallest lag-1 magnitude wins. The chosen
code is then held while the blocks run again at -20 and 85 C and at 1.62 and 1.98 V on the
corner's process, and 1e6 bits at each of these and at the corner itself give the worst ones
fraction, lag-1 and autocorrelation over lags 2 to 1000, so that a periodic orbit at a held
code cannot pass. tau_drift_pct is the largest change of tau over the four conditions from the
corner's own. A condition that is the corner's own runs once. The 2 Mb/s figures come from the
corner's own parameters.
"""

import os
import re
import subprocess
import sys

import numpy

import bench_decks
import bit_statistics
import core_parameters
import model_runner

SEARCH_BITS = 100_000
FINAL_BITS = 1_000_000
LAG_FIRST = 2
LAG_LAST = 1000
LAG_LIMIT = 0.05
ONES_LOW = 0.49
ONES_HIGH = 0.51
LAG1_LIMIT = 0.02
CONDITIONS = ((-20.0, 1.62), (-20.0, 1.98), (85.0, 1.62), (85.0, 1.98))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BitsError(Exception):
    pass


def slicer_figures(log_text):
    """Offset and threshold of the slicer, in volts, from the offset bench's thresholds.

    In swap state 0 the bit rises at x = T0 and in state 1 at T1. The model decides on
    (x - vth) + vos unswapped and (vth - x) + vos swapped, so vth = (T0 + T1) / 2 and
    vos = (T1 - T0) / 2.
    """
    thresholds = []
    for state in (0, 1):
        found = re.search(rf"threshold_{state}_mv\s*=\s*({NUMBER})", log_text)
        if not found:
            raise BitsError(f"slicer bench printed no threshold for swap state {state}")
        thresholds.append(float(found.group(1)) * 1e-3)
    return {"vth_slicer": (thresholds[0] + thresholds[1]) / 2.0,
            "vos_slicer": (thresholds[1] - thresholds[0]) / 2.0}


def judge(bits, rearms):
    """Figures of one search run, and whether the code qualifies."""
    ones = bit_statistics.ones_fraction(bits)
    if len(rearms) or ones in (0.0, 1.0):
        return {"ones": ones, "lag1": 1.0, "worst_lag": 0, "worst": 1.0, "rearms": len(rearms)}, False
    values = bit_statistics.autocorrelation(bits, LAG_LAST)
    lag, worst = bit_statistics.worst_lag(bits, LAG_FIRST, LAG_LAST)
    figures = {"ones": ones, "lag1": float(values[1]), "worst_lag": lag, "worst": worst, "rearms": 0}
    qualifies = ONES_LOW <= ones <= ONES_HIGH and abs(worst) <= LAG_LIMIT
    return figures, qualifies


def choose(results):
    """Code with the smallest lag-1 magnitude among those that qualify; otherwise the code that
    misses its limits by the least, so that the figures still show how far the corner is."""
    qualified = [code for code, (_, ok) in results.items() if ok]
    if qualified:
        return min(qualified, key=lambda code: abs(results[code][0]["lag1"])), True

    def shortfall(code):
        figures = results[code][0]
        if figures["rearms"]:
            return float("inf")
        return max(abs(figures["ones"] - 0.5) / (ONES_HIGH - 0.5), abs(figures["lag1"]) / LAG1_LIMIT,
                   abs(figures["worst"]) / LAG_LIMIT)
    return min(results, key=shortfall), False


def worst(finals):
    """Ones fraction farthest from 0.5 and the largest lag-1 magnitude over the runs."""
    if not finals:
        raise BitsError("no final runs")
    ones = max((value for value, _ in finals.values()), key=lambda value: abs(value - 0.5))
    return ones, max(abs(lag1) for _, lag1 in finals.values())


def same_condition(temp, supply):
    try:
        corner_temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        corner_vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    except ValueError:
        raise BitsError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
    return abs(corner_temp - temp) < 0.01 and abs(corner_vdd - supply) < 1e-4


def final_figures(bits):
    """Ones fraction, lag-1 and the largest autocorrelation magnitude over lags 2 to 1000.

    A record stuck at one level has no autocorrelation and counts as fully correlated.
    """
    ones = bit_statistics.ones_fraction(bits)
    if ones in (0.0, 1.0):
        return ones, 1.0, 1.0
    values = bit_statistics.autocorrelation(bits, LAG_LAST)
    return ones, float(values[1]), float(numpy.max(numpy.abs(values[LAG_FIRST:LAG_LAST + 1])))


def tau_drift(taus, corner="corner"):
    """Largest change of tau over the conditions from the corner's own, in percent."""
    if corner not in taus or len(taus) < 2:
        raise BitsError("tau drift needs the corner's tau and at least one other condition")
    reference = taus[corner]
    if not reference > 0.0:
        raise BitsError(f"the corner's tau is {reference:.3g} ns")
    return max(100.0 * abs(value / reference - 1.0) for name, value in taus.items() if name != corner)


def blocks(folder, header, netlist, vdd, name, code, codes=()):
    """tau in ns and the model parameters from the parameters deck and the slicer bench at one
    condition."""
    figures, parameters = core_parameters.simulate(folder, header, netlist, vdd, code, codes, name=name)
    slicer = bench_decks.run(folder, f"{name}_slicer", bench_decks.from_plain("slicer.sp", header, netlist))
    parameters.update(slicer_figures(slicer))
    return figures["tau_ns"], parameters


def run_bench():
    folder, header, netlist, vdd = core_parameters.signoff_environment()
    corner_tau, corner = blocks(folder, header, netlist, vdd, "corner", 8, tuple(range(16)))

    results = {}
    for code in range(16):
        bits, rearms, _ = model_runner.run(folder, f"code{code}", corner, SEARCH_BITS, code=code)
        results[code] = judge(bits, rearms)
        figures = results[code][0]
        print(f"code {code}: ones {figures['ones']:.4f}, lag-1 {figures['lag1']:+.4f}, worst "
              f"{figures['worst']:+.4f} at lag {figures['worst_lag']}, re-arms {figures['rearms']}")
    code, found = choose(results)

    runs = {"corner": corner}
    taus = {"corner": corner_tau}
    for temp, supply in CONDITIONS:
        # the corner's own temperature and supply are already in the corner's run
        if same_condition(temp, supply):
            continue
        name = f"{'m' if temp < 0 else ''}{abs(temp):.0f}c_{supply:.2f}".replace(".", "v")
        condition_header = bench_decks.header_at(header, folder, f"header_{name}", temp, supply)
        taus[name], runs[name] = blocks(folder, condition_header, netlist, f"{supply:g}", name, code)

    figures = {"code": code, "search_met": int(found)}
    finals = {}
    lags = {}
    for name, parameters in runs.items():
        bits, rearms, _ = model_runner.run(folder, f"final_{name}", parameters, FINAL_BITS, code=code)
        ones, lag_one, lags[name] = final_figures(bits)
        finals[name] = (ones, lag_one)
        figures[f"ones_{name}"], figures[f"lag1_{name}"] = finals[name]
        figures[f"lags_{name}"] = lags[name]
        figures[f"rearms_{name}"] = len(rearms)
        figures[f"tau_ns_{name}"] = taus[name]
    figures["ones_fraction"], figures["lag1"] = worst(finals)
    figures["lag_worst"] = max(lags.values())
    figures["tau_drift_pct"] = tau_drift(taus)

    bits, rearms, _ = model_runner.run(folder, "final_2mbps", corner, FINAL_BITS, code=code, clock_ns=500.0)
    ones, lag_one, _ = final_figures(bits)
    figures["ones_fraction_2mbps"] = ones
    figures["lag1_2mbps"] = abs(lag_one)
    figures["rearms_2mbps"] = len(rearms)
    return figures


def main():
    try:
        figures = run_bench()
    except (BitsError, bench_decks.DeckError, core_parameters.ParameterError, model_runner.ModelError,
            bit_statistics.BitError, subprocess.TimeoutExpired) as error:
        print(f"raw_bits: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
