#!/usr/bin/env python3
"""Characterises the analog core at one corner for the real-number model.

Runs the model's block benches through the corner's header and netlist, fits
the model's parameters and writes them as "name value" lines.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stage_figures import SETTLE_BEFORE_EDGE, forced_digit  # noqa: E402
from waveforms import WaveformError, edges, read_wrdata, value_at  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CYCLE_COLUMNS = ["vin", "res", "trk", "smp1", "fbc2", "c1a_dn", "c1b_up"]
COMPARATOR_COLUMNS = ["res", "latch", "hi", "lo"]

# amp1's feedback factor while it amplifies, C2 / (C1 + C2)
AMPLIFY_BETA = 0.5
# OTA output bound, about 0.2 V from either rail on each side
SWING_MARGIN = 0.4


class CharacterisationError(Exception):
    pass


# DECKS

def inline(path, seen=()):
    """Lines of a deck file with every relative .include replaced by its text."""
    path = Path(path).resolve()
    if path in seen:
        raise CharacterisationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            lines += inline(path.parent / match.group(1), seen + (path,))
        else:
            lines.append(line)
    return lines


def compose(deck, folder, name, header, netlist, replace=()):
    """Writes FOLDER/NAME.sp: the deck's title, the corner, the cells, then the deck.

    A d_cosim argument under $ROOT is copied into the run folder, because
    d_cosim lowercases its arguments.
    """
    lines = inline(ROOT / deck)
    body = "\n".join(lines[1:])
    for old, new in replace:
        if old not in body:
            raise CharacterisationError(f"{deck} has no {old!r} to replace")
        body = body.replace(old, new)
    for source in sorted(set(re.findall(r"\$ROOT/(\S+?)[\"\]]", body))):
        copy = Path(source).name.lower()
        shutil.copy(ROOT / source, Path(folder) / copy)
        body = body.replace(f"$ROOT/{source}", f"./{copy}")
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def ngspice(deck, folder):
    """Runs one deck in batch mode in its folder and returns its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise CharacterisationError(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation interrupted" in line:
            raise CharacterisationError(f"{deck}: {line.strip()}")
    return text


def printed(log, name):
    """The value printed as 'name = value' in a log, which must be there once."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise CharacterisationError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CharacterisationError(f"{name} = {found[0]!r} is not a number")
    return value


# TRACK AND CYCLES

def cycles(waves, vdd):
    """(vin, [held inputs and residues], [digits]) for each conversion of the cycle run.

    vin is read just before the sampler opens, clear of its charge kick. The
    held input is amp2's output as amp1's sampling switch opens at the
    end of the first p1, and each residue the same one cycle later. A
    cycle's digit is read from the reference controls late in its p2.
    """
    half = vdd / 2
    track_ends = edges(waves["trk"], half, rising=False)
    sample_ends = edges(waves["smp1"], half, rising=False)
    amplify_ends = edges(waves["fbc2"], half, rising=False)
    if not track_ends:
        raise WaveformError("the cycle run never ends a track")
    found = []
    for index, start in enumerate(track_ends):
        stop = track_ends[index + 1] if index + 1 < len(track_ends) else math.inf
        samples = [time for time in sample_ends if start < time < stop]
        amplifies = [time for time in amplify_ends if start < time < stop]
        if len(samples) < 2 or len(amplifies) != len(samples) - 1:
            raise WaveformError(f"the conversion that samples at {start:.4e} s has {len(samples)} samples "
                                f"and {len(amplifies)} amplify phases")
        held = [value_at(waves["res"], time - SETTLE_BEFORE_EDGE) for time in samples]
        digits = [forced_digit(waves, time, half) for time in amplifies]
        found.append((value_at(waves["vin"], start - SETTLE_BEFORE_EDGE), held, digits))
    return found


def fit_track(conversions):
    """(gain, offset) of the held input against the sampled input."""
    inputs = [vin for vin, _, _ in conversions]
    held = [values[0] for _, values, _ in conversions]
    if len(inputs) < 2 or max(inputs) - min(inputs) < 0.1:
        raise CharacterisationError("the track fit needs two inputs at least 0.1 V apart")
    gain, offset = numpy.polyfit(inputs, held, 1)
    return float(gain), float(offset)


def fit_stage(conversions, vref):
    """{digit: (gain, offset)} and the cubic term of res = G x - d Vref + offset + cubic x^3."""
    rows, targets, digits_seen = [], [], []
    for _, held, digits in conversions:
        for x, digit, res in zip(held, digits, held[1:]):
            row = [0.0] * 7
            row[digit + 1] = x
            row[digit + 4] = 1.0
            row[6] = x ** 3
            rows.append(row)
            targets.append(res + digit * vref)
            digits_seen.append(digit)
    for digit in (-1, 0, 1):
        if digits_seen.count(digit) < 3:
            raise CharacterisationError(f"digit {digit:+d} has {digits_seen.count(digit)} cycles, expected 3 or more")
    solution, _, rank, _ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(targets), rcond=None)
    if rank < 7:
        raise CharacterisationError("the cycle fit is singular")
    per_digit = {digit: (float(solution[digit + 1]), float(solution[digit + 4])) for digit in (-1, 0, 1)}
    return per_digit, float(solution[6])


# COMPARATORS

def trip_points(waves, vdd, vref):
    """(hi, lo) trip points of the rising ramp through each threshold.

    A decision is the input as the latch rises and the output as it falls.
    The trip point is halfway between the last input decided low and the first
    decided high, and must lie within 15 mV of its nominal threshold.
    """
    half = vdd / 2
    rises = edges(waves["latch"], half, rising=True)
    falls = edges(waves["latch"], half, rising=False)
    decisions = []
    for rise in rises:
        after = [time for time in falls if time > rise]
        if after:
            decisions.append((value_at(waves["res"], rise), after[0]))
    found = []
    for name, nominal in (("hi", vref / 4), ("lo", -vref / 4)):
        window = [(vin, value_at(waves[name], fall - 1e-9) > half) for vin, fall in decisions
                  if abs(vin - nominal) < 0.015]
        lows = [vin for vin, high in window if not high]
        highs = [vin for vin, high in window if high]
        if len(window) < 20 or not lows or not highs:
            raise WaveformError(f"{name}: the ramp does not cross its threshold ({len(window)} decisions)")
        if max(lows) > min(highs):
            raise WaveformError(f"{name}: decisions are not monotonic along the ramp")
        found.append((max(lows) + min(highs)) / 2)
    return tuple(found)


# OTA

def read_spectrum(path, columns):
    """(frequencies, [column arrays]) of a wrdata table of `columns` vectors."""
    waves = read_wrdata(path, columns)
    frequencies = numpy.array(waves[columns[0]][0])
    return frequencies, [numpy.array(waves[name][1]) for name in columns]


def unity_frequency(frequencies, gain):
    """First frequency where |A| falls through 1, by log interpolation."""
    for index in range(1, len(gain)):
        if gain[index - 1] >= 1 > gain[index]:
            f1, f2 = frequencies[index - 1], frequencies[index]
            g1, g2 = math.log(gain[index - 1]), math.log(gain[index])
            return math.exp(math.log(f1) + (math.log(f2) - math.log(f1)) * g1 / (g1 - g2))
    raise CharacterisationError("the OTA gain never falls through 1")


# PARAMETERS

def input_noise(parameters, cycles=10):
    """Input-referred noise of one conversion, V rms.

    A cycle's events reach its residue with the gains the model gives them
    (2 for the held input, 1 for amp2's release, C3 / C4 = 0.5 for C3), and
    the residue of cycle k is 2^k times the input.
    """
    per_cycle = (4 * parameters["sigma_sample"] ** 2 + parameters["sigma_release"] ** 2
                 + 0.25 * parameters["sigma_c3"] ** 2)
    total = parameters["sigma_track"] ** 2 + sum(per_cycle / 4 ** k for k in range(1, cycles + 1))
    return math.sqrt(total)


def characterise(folder, header, netlist, vdd, vref):
    """Runs every block bench in FOLDER and returns the model's parameters."""
    folder = Path(folder)
    parameters = {}

    ngspice(compose("benches/model_cycle.sp", folder, "model_cycle", header, netlist), folder)
    conversions = cycles(read_wrdata(folder / "model_cycle.dat", CYCLE_COLUMNS), vdd)
    parameters["track_gain"], parameters["track_offset"] = fit_track(conversions)
    per_digit, cubic = fit_stage(conversions, vref)
    for digit, name in ((1, "p1"), (0, "0"), (-1, "m1")):
        parameters[f"gain_{name}"], parameters[f"offset_{name}"] = per_digit[digit]
    parameters["cubic"] = cubic

    ngspice(compose("benches/model_comparator.sp", folder, "model_comparator", header, netlist), folder)
    waves = read_wrdata(folder / "model_comparator.dat", COMPARATOR_COLUMNS)
    parameters["threshold_hi"], parameters["threshold_lo"] = trip_points(waves, vdd, vref)

    log = ngspice(compose("benches/model_noise.sp", folder, "model_noise", header, netlist), folder)
    for event in ("track", "sample", "release", "c3"):
        parameters[f"sigma_{event}"] = printed(log, f"{event}_noise_v")

    for slow in (0, 1):
        run = folder / f"ota_slow_{slow}"
        run.mkdir(exist_ok=True)
        deck = compose("benches/model_ota.sp", run, "model_ota", header, netlist,
                       replace=((".param slow=0", f".param slow={slow}"),))
        ngspice(deck, run)
        frequencies, (real, imaginary) = read_spectrum(run / "model_ota_ac.dat", ["real", "imaginary"])
        gain = real + 1j * imaginary
        unity = unity_frequency(frequencies, numpy.abs(gain))
        parameters[f"tau_{'slow' if slow else 'fast'}_ns"] = 1e9 / (2 * math.pi * AMPLIFY_BETA * unity)

    parameters["swing"] = vdd - SWING_MARGIN
    return parameters


def write_parameters(parameters, path):
    with open(path, "w") as output:
        for name, value in parameters.items():
            output.write(f"{name} {value:.9g}\n")


def corner_environment():
    """Header, netlist, run folder, vdd and vref of the corner that signoff set."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]))
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"signoff's corner settings are missing or unreadable: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="model.params")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd, vref = corner_environment()
        parameters = characterise(folder, header, netlist, vdd, vref)
    except (CharacterisationError, WaveformError) as error:
        sys.exit(f"model_char: {error}")
    write_parameters(parameters, Path(folder) / args.out)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
