#!/usr/bin/env python3
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import WaveformError, edges, run_post, value_at  # noqa: E402

BITS = [f"dout{bit}" for bit in range(10)]
COLUMNS = ["vin", "track", "valid", "ovr"] + BITS + ["idd"]
FAST, SLOW = 4, 2
VREF = 0.6
LSB = 2 * VREF / 1024


def ideal_code(vin):
    """round(512 + Vin/LSB), halves rounding up, clamped to the code range."""
    return min(1023, max(0, math.floor(512 + vin / LSB + 0.5)))


def conversions(waves, vdd):
    """(input, code, ovr, strobe time) for every valid strobe.

    A code's input is the differential input at the last fall of track
    before its strobe, when that conversion sampled.
    """
    half = vdd / 2
    strobes = edges(waves["valid"], half, rising=True)
    falls = edges(waves["valid"], half, rising=False)
    samples = edges(waves["track"], half, rising=False)
    found = []
    for strobe in strobes:
        ends = [time for time in falls if time > strobe]
        if not ends:
            raise WaveformError(f"the valid strobe at {strobe:.4e} s never ends")
        middle = (strobe + ends[0]) / 2
        before = [time for time in samples if time < strobe]
        if not before:
            raise WaveformError(f"the valid strobe at {strobe:.4e} s has no sampling instant before it")
        code = sum(1 << bit for bit, name in enumerate(BITS) if value_at(waves[name], middle) > half)
        found.append((value_at(waves["vin"], before[-1]), code, value_at(waves["ovr"], middle) > half, strobe))
    return found


def mean_current(wave, start, stop):
    """Average of a current over [start, stop] by the trapezoid rule."""
    times, values = wave
    if not times[0] <= start < stop <= times[-1]:
        raise WaveformError(f"the current window {start:.4e} to {stop:.4e} s lies outside the run")
    points = [(start, value_at(wave, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(wave, stop)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def figures(found, current):
    """Every figure of the adc bench, from the six conversions and the supply current."""
    if len(found) != FAST + SLOW:
        raise WaveformError(f"{len(found)} valid codes, expected {FAST + SLOW}")
    inputs = [vin for vin, _, _, _ in found]
    codes = [code for _, code, _, _ in found]
    low, high = 0, FAST - 1
    if not inputs[low] < 0 < inputs[high]:
        raise WaveformError("the end inputs at 100 kS/s do not straddle zero")
    slope = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    # A converter stuck at one code has a flat line that fits every code.
    if slope * LSB < 0.5:
        raise WaveformError(f"the end codes {codes[low]} and {codes[high]} span less than half the ideal range")
    line = [codes[low] + slope * (vin - inputs[low]) for vin in inputs]
    result = {
        "code_err_lsb": max(abs(code - ideal_code(vin)) for vin, code in zip(inputs, codes)),
        "line_err_lsb": max(abs(code - fit) for code, fit in zip(codes, line)),
        "offset_lsb": codes[low] + slope * (0 - inputs[low]) - 512,
        "gain_err_pct": (slope * LSB - 1) * 100,
        "ovr_count": sum(flag for _, _, flag, _ in found),
    }
    strobes = [time for _, _, _, time in found]
    # one whole conversion at each speed, strobe to strobe
    result["idd_ma"] = mean_current(current, strobes[1], strobes[2]) * 1e3
    result["idd_slow_ma"] = mean_current(current, strobes[FAST], strobes[FAST + 1]) * 1e3
    return result


# The power-up run must hold exactly one code, and only its error is printed.
def single(found):
    """The code error of a run that makes exactly one valid code."""
    if len(found) != 1:
        raise WaveformError(f"{len(found)} valid codes, expected 1")
    vin, code, _, _ = found[0]
    return {"code_err_lsb": abs(code - ideal_code(vin))}


def main():
    one = sys.argv[1:] == ["--single"]
    if sys.argv[1:] and not one:
        sys.exit("usage: adc_figures.py [--single]")

    def compute(waves, vdd):
        found = conversions(waves, vdd)
        return found, single(found) if one else figures(found, waves["idd"])

    found, result = run_post("adc_figures", "adc.dat", COLUMNS, compute)
    for index, (vin, code, _, _) in enumerate(found, 1):
        print(f"vin{index}_mv = {vin * 1e3:.3f}")
        print(f"code{index} = {code}")
        print(f"ideal{index} = {ideal_code(vin)}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
