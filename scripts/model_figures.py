"""Code-density linearity, tone SNDR and code agreement of converter runs."""
import math

import numpy

CODES = 1024
MIN_HITS = 32


class FigureError(Exception):
    pass


def read_codes(path):
    """(input, code, ovr, slow) of every line of a model run's output file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            vin, code, overrange, slow = float(words[0]), int(words[1]), int(words[2]), int(words[3])
        except ValueError:
            raise FigureError(f"{path}:{number}: not an 'input code ovr slow' line: {line[:60]!r}") from None
        if not math.isfinite(vin) or not 0 <= code < CODES or overrange not in (0, 1) or slow not in (0, 1):
            raise FigureError(f"{path}:{number}: value out of range: {line[:60]!r}")
        found.append((vin, code, overrange, slow))
    if not found:
        raise FigureError(f"{path}: no conversions")
    return found


def code_density(codes):
    """(DNL, INL) of codes 1 to 1022 from a ramp past both ends of the range.

    A code's width is its share of the hits over the mean of codes 1 to 1022,
    and INL at a code is the sum of the DNL up to and including it, so the
    line runs through the end points. A code that the ramp never hits is a
    missing code, with a DNL of -1, wherever it lies.
    """
    codes = numpy.asarray(codes, dtype=int)
    if codes.size and (codes.min() < 0 or codes.max() >= CODES):
        raise FigureError(f"a code lies outside 0 to {CODES - 1}")
    if codes.size < MIN_HITS * CODES:
        raise FigureError(f"{codes.size / CODES:.1f} hits a code on average, fewer than {MIN_HITS}")
    hits = numpy.bincount(codes, minlength=CODES)
    inner = hits[1:-1].astype(float)
    mean = inner.mean()
    if mean <= 0:
        raise FigureError("no conversion landed inside the code range")
    dnl = inner / mean - 1
    inl = numpy.cumsum(dnl)
    return dnl, inl


def worst(values):
    """Largest magnitude among the values."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise FigureError("no finite values to take a worst from")
    return float(numpy.max(numpy.abs(values)))


def sndr_db(codes, cycles):
    """SNDR of a coherent tone of `cycles` periods in a power-of-two record.

    The signal is the tone's own bin. Noise and distortion are every other
    bin up to half the sample rate, without DC.
    """
    samples = numpy.asarray(codes, dtype=float)
    count = samples.size
    if count < 64 or count & (count - 1):
        raise FigureError(f"{count} samples; the record must be a power of two of at least 64")
    if math.gcd(cycles, count) != 1 or not 0 < cycles < count // 2:
        raise FigureError(f"{cycles} periods in {count} samples is not coherent")
    spectrum = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise FigureError("the record has no tone or no noise")
    return 10 * math.log10(signal / rest)


def agreement(model, transistors):
    """Worst code difference between two equally long lists of codes."""
    if len(model) != len(transistors) or not model:
        raise FigureError(f"{len(model)} model codes against {len(transistors)} transistor codes")
    return max(abs(a - b) for a, b in zip(model, transistors))
