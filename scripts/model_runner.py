"""Runs the real-number model (model/aegrng_model.sv under Verilator) on a parameter set."""

import os
import subprocess

import bit_statistics

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BINARY = os.path.join(ROOT, "build", "model", "obj", "Vmodel_tb")
SKIP_BITS = 30
STEP = 2e-9
MINUTES = 10


class ModelError(Exception):
    pass


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")


def run(folder, name, parameters, bits, code=8, clock_ns=1000.0, skip=SKIP_BITS, record_x=False):
    """Bits of one model run, and the x record and hold re-arm times where asked.

    Returns (bits, rearms, x) with x as (time, value) pairs at each rising edge, or None.
    """
    if not os.access(BINARY, os.X_OK):
        raise ModelError(f"{BINARY}: not built (make model)")
    parameter_path = os.path.join(folder, f"{name}.txt")
    bits_path = os.path.join(folder, f"{name}.bits")
    hold_path = os.path.join(folder, f"{name}.hold")
    x_path = os.path.join(folder, f"{name}.x")
    # one integration step for every bench, unless the parameter set names its own
    write_parameters(parameter_path, dict({"step": STEP}, **parameters))
    command = [BINARY, f"+aegrng_params={parameter_path}", f"+bits={bits}", f"+skip={skip}",
               f"+code={code}", f"+clock_ns={clock_ns:g}", f"+bits_out={bits_path}",
               f"+hold_out={hold_path}"]
    if record_x:
        command.append(f"+x_out={x_path}")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=MINUTES * 60)
    if result.returncode != 0:
        raise ModelError(f"model run {name} failed, see {folder}/{name}.log")
    try:
        record = bit_statistics.read_bits(bits_path, bits)
    except bit_statistics.BitError as error:
        raise ModelError(str(error)) from None
    with open(hold_path) as handle:
        rearms = [float(line) for line in handle if line.strip()]
    samples = None
    if record_x:
        samples = []
        with open(x_path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if len(fields) != 2:
                    raise ModelError(f"{x_path}:{number}: unreadable line")
                samples.append((float(fields[0]), float(fields[1])))
    for path in (bits_path, x_path):
        if os.path.exists(path):
            os.remove(path)
    return record, rearms, samples
