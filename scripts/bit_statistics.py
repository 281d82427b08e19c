"""Statistics of a raw-bit record: ones fraction and autocorrelation."""

import numpy


class BitError(Exception):
    pass


def read_bits(path, expected):
    """The record written by the model's testbench, one character 0 or 1 a bit."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise BitError(f"{path}: {error.strerror}") from None
    data = data.strip()
    bits = numpy.frombuffer(data, dtype=numpy.uint8).astype(numpy.int64) - ord("0")
    if bits.size and (bits.min() < 0 or bits.max() > 1):
        raise BitError(f"{path}: a character other than 0 or 1")
    if bits.size != expected:
        raise BitError(f"{path}: {bits.size} bits, expected {expected}")
    return bits


def ones_fraction(bits):
    if len(bits) == 0:
        raise BitError("no bits")
    return float(numpy.mean(bits))


def autocorrelation(bits, max_lag):
    """Normalised autocorrelation at lags 0 to max_lag, by FFT of the zero-mean record."""
    count = len(bits)
    if count < 2 * max_lag or max_lag < 1:
        raise BitError(f"{count} bits are too few for lags up to {max_lag}")
    centred = numpy.asarray(bits, dtype=float) - numpy.mean(bits)
    variance = numpy.dot(centred, centred) / count
    if variance == 0.0:
        raise BitError("constant record: autocorrelation undefined")
    size = 1 << int(numpy.ceil(numpy.log2(2 * count)))
    spectrum = numpy.fft.rfft(centred, size)
    raw = numpy.fft.irfft(spectrum * numpy.conj(spectrum), size)[: max_lag + 1]
    return raw / (count * variance)


def lag1(bits):
    return float(autocorrelation(bits, 1)[1])


def worst_lag(bits, first, last):
    """Lag from first to last with the largest autocorrelation magnitude, and that value."""
    values = autocorrelation(bits, last)
    window = numpy.abs(values[first:last + 1])
    index = int(numpy.argmax(window))
    return first + index, float(values[first + index])
