#!/usr/bin/env python3
"""RMS of x on the model against the whole IP, both from x = VCM + 1 mV with y = z' = VCM.

    python3 scripts/model_agreement.py      signoff command bench (reads SIGNOFF_*)

The whole IP runs the ip bench's deck. The model takes its parameters from the parameters
deck at the same corner, starts released with x at 1 mV, and is clocked at 100 MHz so that x
is read every 10 ns; the slicer plays no part in the figure.
"""

import os
import subprocess
import sys

import bench_decks
import core_parameters
import model_runner
import waveform_metrics

START = 5e-6
STOP = 40e-6
RUN = 45e-6
READ_NS = 10.0
X_START = 1e-3


def transistor_rms(folder, header, netlist):
    bench_decks.run(folder, "ip", bench_decks.from_plain("ip.sp", header, netlist))
    columns = waveform_metrics.read_wrdata(os.path.join(folder, "ip.dat"), ["x", "vcm"])
    time = columns[next(iter(columns))]
    state = [x - vcm for x, vcm in zip(columns["x"], columns["vcm"])]
    return waveform_metrics.rms_between(time, state, START, STOP)


def model_rms(folder, parameters):
    parameters = dict(parameters, hold_powerup=0.0, x_start=X_START)
    edges = int(round(RUN / (READ_NS * 1e-9)))
    _, rearms, samples = model_runner.run(folder, "model", parameters, edges, clock_ns=READ_NS,
                                          skip=0, record_x=True)
    time = [moment for moment, _ in samples]
    state = [value for _, value in samples]
    return waveform_metrics.rms_between(time, state, START, STOP), len(rearms)


def main():
    try:
        folder, header, netlist, vdd = core_parameters.signoff_environment()
        _, parameters = core_parameters.simulate(folder, header, netlist, vdd)
        measured = transistor_rms(folder, header, netlist)
        modelled, rearms = model_rms(folder, parameters)
    except (bench_decks.DeckError, core_parameters.ParameterError, model_runner.ModelError,
            waveform_metrics.WaveformError, subprocess.TimeoutExpired) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1
    if measured <= 0.0:
        print("model_agreement: x of the whole IP has no RMS", file=sys.stderr)
        return 1
    print(f"rms_transistor_mv = {measured * 1e3:.6g}")
    print(f"rms_model_mv = {modelled * 1e3:.6g}")
    print(f"model_rearms = {rearms}")
    print(f"rms_error_pct = {100.0 * abs(modelled - measured) / measured:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
