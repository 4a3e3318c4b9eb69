"""Reading ngspice wrdata tables and finding logic edges in them."""
import math
import os
import sys


class WaveformError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file as {name: (times, values)}, in the order written.

    wrdata puts a time column before every vector, so a row holds 2 N numbers.
    Lines that start with # are notes.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number row: {line[:60]!r}") from None
        if len(row) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(row)} columns, expected {2 * len(names)}")
        if any(math.isnan(value) or math.isinf(value) for value in row):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: (times, [row[2 * index + 1] for row in rows]) for index, name in enumerate(names)}


def value_at(wave, when):
    """Linear interpolation of a (times, values) pair at one time inside it."""
    times, values = wave
    if not times[0] <= when <= times[-1]:
        raise WaveformError(f"time {when:.4e} lies outside the run ({times[0]:.4e} to {times[-1]:.4e})")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def edges(wave, threshold, rising):
    """Times at which a logic waveform crosses threshold in one direction."""
    times, values = wave
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < threshold <= after or not rising and before > threshold >= after:
            share = (threshold - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def run_post(script, filename, names, compute):
    """compute(waves, vdd) on the bench's wrdata file in $SIGNOFF_DIR.

    A missing supply, an unreadable file or a WaveformError from compute ends
    the script with a message, so the bench reports no figure.
    """
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit(f"{script}: SIGNOFF_VDD is not set to a number")
    try:
        return compute(read_wrdata(os.path.join(folder, filename), names), vdd)
    except WaveformError as error:
        sys.exit(f"{script}: {error}")
