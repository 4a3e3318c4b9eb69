#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of one signoff run."""
import argparse
import glob
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_figures import code_density, read_codes  # noqa: E402
from stage_figures import COLUMNS as STAGE_COLUMNS  # noqa: E402
from stage_figures import slopes, trials  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

TONE_CYCLES = 2039
LOOPS = {"dm1": "amp1 differential", "dm2": "amp2 differential", "cm1": "amp1 common mode", "cm2": "amp2 common mode"}
STATES = {0: "track", 1: "p1", 2: "p2", 3: "p3"}


def linearity(folder, out):
    codes = [code for _, code, _, _ in read_codes(folder / "ramp.txt")]
    dnl, inl = code_density(codes)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    index = numpy.arange(1, 1023)
    top.plot(index, dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(index, inl, linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_ylim(-1, 1)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def spectrum(folder, out):
    codes = numpy.array([code for _, code, _, _ in read_codes(folder / "tone.txt")], dtype=float)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * numpy.log10(power / power[TONE_CYCLES] + 1e-30)
    frequency = numpy.arange(len(power)) * 100.0 / len(codes)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(frequency[1:], power_db[1:], linewidth=0.5)
    axis.set_xlabel("frequency (kHz) at 100 kS/s")
    axis.set_ylabel("dB to the tone")
    axis.set_ylim(-120, 5)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def stage_mismatch(spec, out):
    raw, averaged = [], []
    folders = glob.glob(str(spec / "stage" / "tt_sample_*"))
    for folder in sorted(folders, key=lambda name: int(name.rsplit("_", 1)[1])):
        waves = read_wrdata(Path(folder) / "stage.dat", STAGE_COLUMNS)
        per_digit = slopes(trials(waves, 1.8))
        averaged.append(max(abs(gain / 2 - 1) * 100 for gain, _ in per_digit.values()))
        raw.append(max(abs(gain / 2 - 1) * 100 for _, gain in per_digit.values()))
    if not raw:
        raise SystemExit(f"no mismatch samples under {spec / 'stage'}")
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    samples = numpy.arange(1, len(raw) + 1)
    axis.semilogy(samples, raw, "o", label="amp1 alone (raw)")
    axis.semilogy(samples, averaged, "s", label="averaged")
    axis.axhline(0.1, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axis.set_xlabel("mismatch sample at tt")
    axis.set_ylabel("worst |G/2 - 1| (%)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def loop_gain(folder, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for state, state_name in STATES.items():
        for loop, loop_name in LOOPS.items():
            path = folder / f"loop_{state}_{loop}.dat"
            if not path.exists():
                continue
            waves = read_wrdata(path, ["tm", "tp"])
            frequency = numpy.array(waves["tm"][0])
            magnitude.semilogx(frequency, 20 * numpy.log10(waves["tm"][1]), linewidth=0.7,
                               label=f"{loop_name}, {state_name}")
            phase.semilogx(frequency, waves["tp"][1], linewidth=0.7)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=5, ncol=2)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/midca/spec", help="signoff's spec folder of the run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec, out = Path(args.spec), Path(args.out)
    linearity(spec / "model" / "tt", out / "datasheet_linearity.png")
    spectrum(spec / "model" / "tt", out / "datasheet_spectrum.png")
    stage_mismatch(spec, out / "datasheet_stage_mismatch.png")
    loop_gain(spec / "loop" / "tt_slow_0", out / "datasheet_loop_gain.png")


if __name__ == "__main__":
    main()
