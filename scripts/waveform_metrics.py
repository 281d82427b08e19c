#!/usr/bin/env python3
"""Figures of the oscillator and the raw bits, read from ngspice wrdata files.

    python3 scripts/waveform_metrics.py ip DIR      whole IP: crossings, interval_cv, startup_us
                                                    (the record's length if HOLD re-arms),
                                                    bit_errors, power_mw, x_positive_fraction,
                                                    rearms of HOLD after its first release
    python3 scripts/waveform_metrics.py yield DIR   oscillator: double_scroll, crossings, interval_cv,
                                                    rearms of HOLD after its first release
    python3 scripts/waveform_metrics.py core DIR    the core alone, without HOLD
    python3 scripts/waveform_metrics.py powerup DIR the same from 15 to 45 us after a supply ramp,
                                                    x_peak_mv and release_us
    python3 scripts/waveform_metrics.py kick DIR    x kicked at 20 us: recovered, hold_pulses and more

DIR defaults to $SIGNOFF_DIR. The decks write DIR/ip.dat, DIR/yield.dat, DIR/core.dat, DIR/powerup.dat or
DIR/kick.dat with `set wr_singlescale` and `set wr_vecnames`; ip.dat also holds isupply (current
out of the supply) and iref (the reference current), both positive, and ip.dat, yield.dat,
powerup.dat and kick.dat hold the HOLD pin and the supply.
"""

import math
import os
import sys

HYSTERESIS = 1e-3
QUIET_EDGE = 10e-3
EARLY_READ = 5e-9
LATE_READ = 10e-9
MIN_EACH_LEVEL = 5
KICK_TIME = 20e-6
RECOVERY_TIME = 20e-6
RECOVERY_WINDOW = 10e-6


class WaveformError(Exception):
    pass


def read_wrdata(path, needed):
    """Columns of a wrdata file with a header line, as lists of floats keyed by name."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise WaveformError(f"{path}: empty file")
        names = [name.lower() for name in header]
        missing = [name for name in needed if name not in names]
        if missing:
            raise WaveformError(f"{path}: no column {', '.join(missing)}")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number") from None
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise WaveformError(f"{path}:{number}: not a finite number")
            for name, value in zip(names, values):
                columns[name].append(value)
    time = columns[names[0]]
    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def require_span(time, start, stop, what):
    if time[0] > start or time[-1] < stop:
        raise WaveformError(
            f"{what}: waveform covers {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
            f"needs {start * 1e6:.3f} to {stop * 1e6:.3f} us")


def interpolate(time, values, at):
    """Linear interpolation of values at time at (time increasing)."""
    low, high = 0, len(time) - 1
    if at < time[low] or at > time[high]:
        raise WaveformError(f"no sample at {at * 1e6:.4f} us")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (at - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing_times(time, signal, start, stop, hysteresis=HYSTERESIS):
    """Times at which signal changes sign between start and stop.

    A change counts once the signal is past the hysteresis on the other side. Its time is
    the last zero crossing before that, interpolated.
    """
    require_span(time, start, stop, "crossings")
    crossings = []
    side = 0
    for index, (moment, value) in enumerate(zip(time, signal)):
        if moment < start:
            continue
        if moment > stop:
            break
        if value > hysteresis:
            now = 1
        elif value < -hysteresis:
            now = -1
        else:
            continue
        if side and now != side:
            back = index
            while back > 0 and (signal[back - 1] > 0) == (value > 0):
                back -= 1
            if back == 0:
                raise WaveformError("crossing with no zero before it")
            before, after = signal[back - 1], signal[back]
            share = before / (before - after)
            crossings.append(time[back - 1] + share * (time[back] - time[back - 1]))
        side = now
    return crossings


def interval_cv(crossings):
    """Standard deviation over mean of the intervals; 0 with fewer than two intervals."""
    intervals = [later - earlier for earlier, later in zip(crossings, crossings[1:])]
    if len(intervals) < 2:
        return 0.0
    mean = sum(intervals) / len(intervals)
    variance = sum((interval - mean) ** 2 for interval in intervals) / len(intervals)
    return math.sqrt(variance) / mean


def startup_time(time, signal):
    """First t at which the peak of |signal| over [0, t] reaches 80% of its peak over [t, end]."""
    size = len(time)
    later_peak = [0.0] * size
    peak = 0.0
    for index in range(size - 1, -1, -1):
        peak = max(peak, abs(signal[index]))
        later_peak[index] = peak
    if later_peak[0] == 0.0:
        raise WaveformError("startup: the signal is zero throughout")
    earlier_peak = 0.0
    for index in range(size):
        earlier_peak = max(earlier_peak, abs(signal[index]))
        if earlier_peak >= 0.8 * later_peak[index]:
            return time[index]
    raise WaveformError("startup: never reached")


def rising_edges(time, clock, threshold, start, stop):
    """Interpolated times at which clock rises through threshold, between start and stop."""
    edges = []
    for index in range(1, len(time)):
        before, after = clock[index - 1], clock[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if start <= moment <= stop:
                edges.append(moment)
    return edges


def bit_errors(time, state, clock, bit, threshold, start, stop):
    """Bits whose BIT differs from the sign of state at their rising clock edge.

    BIT is read 5 ns after the edge and 10 ns before the next one; an error at either read
    counts. Edges where |state| is under 10 mV are not judged. A stream with fewer than five
    ones or five zeros counts every bit as an error.
    """
    require_span(time, start, stop, "bit errors")
    edges = rising_edges(time, clock, threshold, start, time[-1])
    judged = [edge for edge in edges if edge <= stop]
    if len(judged) < 2:
        raise WaveformError("bit errors: fewer than two clock edges in the window")
    errors = 0
    ones = zeros = 0
    for number, edge in enumerate(judged):
        following = edges[number + 1] if number + 1 < len(edges) else None
        if following is None:
            break
        level = interpolate(time, state, edge)
        if abs(level) < QUIET_EDGE:
            continue
        expected = 1 if level > 0 else 0
        early = 1 if interpolate(time, bit, edge + EARLY_READ) > threshold else 0
        late = 1 if interpolate(time, bit, following - LATE_READ) > threshold else 0
        ones += early
        zeros += 1 - early
        if early != expected or late != expected:
            errors += 1
    judged_bits = ones + zeros
    if judged_bits == 0:
        raise WaveformError("bit errors: no edge was judged")
    if ones < MIN_EACH_LEVEL or zeros < MIN_EACH_LEVEL:
        return judged_bits
    return errors


def mean_between(time, values, start, stop):
    """Time average of values from start to stop, trapezoidal."""
    require_span(time, start, stop, "mean")
    total = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        left, right = max(t0, start), min(t1, stop)
        if right <= left:
            continue
        v0, v1 = values[index - 1], values[index]
        slope = (v1 - v0) / (t1 - t0)
        total += (v0 + slope * (left - t0) + v0 + slope * (right - t0)) * 0.5 * (right - left)
    return total / (stop - start)


def rms_between(time, values, start, stop):
    """Root mean square of values from start to stop, from the trapezoidal mean of the square."""
    return math.sqrt(mean_between(time, [value * value for value in values], start, stop))


def positive_fraction(time, values, start):
    """Share of the time from start to the end of the record during which values is above zero."""
    stop = time[-1]
    if stop <= start:
        raise WaveformError(f"positive fraction: the record ends at {stop * 1e6:.3f} us, "
                            f"before {start * 1e6:.3f} us")
    require_span(time, start, stop, "positive fraction")
    above = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        left, right = max(t0, start), t1
        if right <= left:
            continue
        v0, v1 = values[index - 1], values[index]
        if v0 > 0 and v1 > 0:
            above += right - left
        elif v0 > 0 or v1 > 0:
            zero = t0 + (t1 - t0) * v0 / (v0 - v1)
            above += max(0.0, zero - left) if v0 > 0 else max(0.0, right - max(zero, left))
    return above / (stop - start)


def ip_figures(path, start=5e-6, stop=40e-6):
    """The whole IP's figures.

    A run in which HOLD rises after its first release has left its double scroll and not
    started up: its startup_us is the record's length, since otherwise the runaway's own peak
    would stand as the start-up.
    """
    columns = read_wrdata(path, ["x", "vcm", "clk", "bit", "hold", "vdd", "isupply", "iref"])
    time = columns[next(iter(columns))]
    state = [x - vcm for x, vcm in zip(columns["x"], columns["vcm"])]
    supply = columns["vdd"]
    threshold = 0.5 * mean_between(time, supply, start, stop)
    crossings = crossing_times(time, state, start, stop)
    supply_power = [volts * amps for volts, amps in zip(supply, columns["isupply"])]
    reference_power = [volts * amps for volts, amps in zip(supply, columns["iref"])]
    power = mean_between(time, supply_power, start, stop) + mean_between(time, reference_power, start, stop)
    rearms = hold_pulses({"hold": columns["hold"], "supply": supply})
    startup = time[-1] if rearms else startup_time(time, state)
    return {
        "crossings": len(crossings),
        "interval_cv": interval_cv(crossings),
        "startup_us": startup * 1e6,
        "bit_errors": bit_errors(time, state, columns["clk"], columns["bit"], threshold, start, stop),
        "power_mw": power * 1e3,
        "x_positive_fraction": positive_fraction(time, state, start),
        "rearms": rearms,
    }


def oscillator_state(path):
    columns = read_wrdata(path, ["x", "vcm"])
    time = columns[next(iter(columns))]
    return time, [x - vcm for x, vcm in zip(columns["x"], columns["vcm"])]


def scroll_figures(time, state, start, stop):
    crossings = crossing_times(time, state, start, stop)
    cv = interval_cv(crossings)
    return {
        "double_scroll": 1 if len(crossings) >= 6 and cv >= 0.3 else 0,
        "crossings": len(crossings),
        "interval_cv": cv,
    }


def core_figures(path, start=5e-6, stop=30e-6):
    time, state = oscillator_state(path)
    figures = scroll_figures(time, state, start, stop)
    figures["x_positive_fraction"] = positive_fraction(time, state, start)
    return figures


def yield_figures(path, start=5e-6, stop=30e-6):
    """The core's figures, failed when HOLD rises again after its first release.

    Every re-arm restarts the core and sets the health test's sticky fault, so a sample that
    needs one does not meet the criterion, however many crossings its restarts add.
    """
    columns = read_wrdata(path, ["x", "vcm", "hold", "supply"])
    time = columns[next(iter(columns))]
    state = [x - vcm for x, vcm in zip(columns["x"], columns["vcm"])]
    figures = scroll_figures(time, state, start, stop)
    figures["x_positive_fraction"] = positive_fraction(time, state, start)
    figures["release_us"] = 1e6 * time[first_release(columns)]
    figures["rearms"] = hold_pulses(columns)
    if figures["rearms"]:
        figures["double_scroll"] = 0
    return figures


def hold_levels(columns):
    """HOLD as booleans, high above half the supply at each sample."""
    return [hold > 0.5 * supply for hold, supply in zip(columns["hold"], columns["supply"])]


def first_release(columns):
    """Index of the first sample at which HOLD is low with the supply within 10% of its peak."""
    supply = columns["supply"]
    full = 0.9 * max(supply)
    for index, (high, level) in enumerate(zip(hold_levels(columns), supply)):
        if level >= full and not high:
            return index
    raise WaveformError("hold: never released")


def hold_pulses(columns):
    """Rising edges of HOLD after its first release."""
    held = hold_levels(columns)[first_release(columns):]
    return sum(1 for earlier, later in zip(held, held[1:]) if later and not earlier)


def peak_between(time, state, start, stop):
    return max(abs(value) for moment, value in zip(time, state) if start <= moment <= stop)


def powerup_figures(path, start=15e-6, stop=45e-6):
    columns = read_wrdata(path, ["x", "vcm", "hold", "supply"])
    time = columns[next(iter(columns))]
    state = [x - vcm for x, vcm in zip(columns["x"], columns["vcm"])]
    figures = scroll_figures(time, state, start, stop)
    figures["x_peak_mv"] = 1e3 * peak_between(time, state, start, stop)
    figures["release_us"] = 1e6 * time[first_release(columns)]
    return figures


def kick_figures(path, kick=KICK_TIME):
    """Recovery after a kick on x at time kick.

    recovered is the double-scroll criterion in the window that ends RECOVERY_TIME after the
    kick. hold_pulses counts rising edges of HOLD after its first release. release_error_mv is
    the largest offset of x, y or z' from VCM when the first hold after the kick lets go.
    """
    columns = read_wrdata(path, ["x", "y", "z", "vcm", "hold", "supply"])
    time = columns[next(iter(columns))]
    stop = kick + RECOVERY_TIME
    require_span(time, 0.0, stop, "kick")
    vcm = columns["vcm"]
    state = [x - level for x, level in zip(columns["x"], vcm)]
    held = hold_levels(columns)
    before = scroll_figures(time, state, 5e-6, kick)
    after = scroll_figures(time, state, stop - RECOVERY_WINDOW, stop)
    figures = {
        "recovered": after["double_scroll"],
        "crossings": after["crossings"],
        "interval_cv": after["interval_cv"],
        "scroll_before": before["double_scroll"],
        "hold_pulses": hold_pulses(columns),
        "x_kick_mv": 1e3 * peak_between(time, state, kick, kick + 1e-6),
    }
    for index in range(1, len(time)):
        if time[index] > kick and held[index - 1] and not held[index]:
            offsets = [abs(columns[name][index - 1] - vcm[index - 1]) for name in ("x", "y", "z")]
            figures["release_error_mv"] = 1e3 * max(offsets)
            figures["hold_after_kick_us"] = 1e6 * (time[index] - kick)
            break
    return figures


MEASURES = {"ip": ip_figures, "yield": yield_figures, "core": core_figures, "powerup": powerup_figures,
            "kick": kick_figures}


def main(arguments):
    if not arguments or arguments[0] not in MEASURES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("waveform_metrics: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    measure = MEASURES[arguments[0]]
    try:
        figures = measure(os.path.join(folder, arguments[0] + ".dat"))
    except WaveformError as error:
        print(f"waveform_metrics: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
