#!/usr/bin/env python3
"""Characterises the core at the corner and runs the real-number model.

model: a code-density ramp and a -1 dBFS tone near Nyquist at 100 kS/s.
agree: the model on the six DC inputs of the adc bench, beside the
transistor converter on the adc deck itself.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from adc_figures import COLUMNS, FAST, SLOW, conversions  # noqa: E402
from model_char import (ROOT, CharacterisationError, characterise, compose, corner_environment,  # noqa: E402
                        input_noise, ngspice, write_parameters)
from model_figures import FigureError, agreement, code_density, read_codes, sndr_db, worst  # noqa: E402
from waveforms import WaveformError, read_wrdata  # noqa: E402

MODEL = ROOT / "build/rtl/model/Vmidca_model_tb"
VREF = 0.6

# 36 hits a code on average over a ramp 20 mV past each end
RAMP_CONVERSIONS = 36 * 1024
RAMP_FROM, RAMP_TO = -0.62, 0.62

# 2039 periods in 4096 conversions: 49.78 kHz at 100 kS/s
TONE_CONVERSIONS = 4096
TONE_CYCLES = 2039
TONE_AMPLITUDE = VREF * 10 ** (-1 / 20)

SEED = 1


def run_model(folder, parameters, name, arguments):
    """Runs the model's testbench and returns its conversions."""
    if not MODEL.exists():
        raise CharacterisationError(f"{MODEL} is not built (make model)")
    out = Path(folder) / f"{name}.txt"
    log = Path(folder) / f"{name}.log"
    command = [str(MODEL), f"+params={parameters}", f"+out={out}", f"+seed={SEED}", *arguments]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CharacterisationError(f"the model's {name} run failed (exit {done.returncode}); see {log}")
    return read_codes(out)


def model_figures(folder, parameters_path, parameters):
    ramp = run_model(folder, parameters_path, "ramp",
                     ["+mode=ramp", f"+count={RAMP_CONVERSIONS}", f"+from={RAMP_FROM}", f"+to={RAMP_TO}"])
    dnl, inl = code_density([code for _, code, _, _ in ramp])
    tone = run_model(folder, parameters_path, "tone",
                     ["+mode=tone", f"+count={TONE_CONVERSIONS}", f"+cycles={TONE_CYCLES}",
                      f"+amplitude={TONE_AMPLITUDE}"])
    return {
        "dnl_lsb": worst(dnl),
        "inl_lsb": worst(inl),
        "sndr_db": sndr_db([code for _, code, _, _ in tone], TONE_CYCLES),
        "noise_uv": input_noise(parameters) * 1e6,
    }


def agree_figures(folder, header, netlist, vdd, parameters_path):
    deck = compose("benches/adc.sp", folder, "adc", header, netlist)
    ngspice(deck, folder)
    found = conversions(read_wrdata(Path(folder) / "adc.dat", COLUMNS), vdd)
    if len(found) != FAST + SLOW:
        raise WaveformError(f"{len(found)} valid codes from the transistors, expected {FAST + SLOW}")
    speeds = [0] * FAST + [1] * SLOW
    inputs = Path(folder) / "agree_inputs.txt"
    inputs.write_text("".join(f"{vin:.9f} {speed}\n" for (vin, _, _, _), speed in zip(found, speeds)))
    # ngspice's devices make no noise in a transient, so neither does the model here.
    model = run_model(folder, parameters_path, "agree", ["+mode=list", f"+list={inputs}", "+noiseless"])
    if [slow for _, _, _, slow in model] != speeds:
        raise FigureError("the model's conversions ran at other speeds than the transistors'")
    figures = {}
    for index, ((vin, code, _, _), (_, model_code, _, _)) in enumerate(zip(found, model), 1):
        figures[f"code{index}"] = code
        figures[f"model_code{index}"] = model_code
    figures["agree_lsb"] = agreement([code for _, code, _, _ in model], [code for _, code, _, _ in found])
    return figures


def printable(parameters):
    """The model's parameters as figures, each name with its unit."""
    for name, value in parameters.items():
        if name.startswith("sigma_"):
            yield f"{name}_uv", value * 1e6
        elif name.startswith(("threshold_", "offset_")) or name == "track_offset":
            yield f"{name}_mv", value * 1e3
        elif name == "cubic":
            yield "cubic_per_v2", value
        elif name == "swing":
            yield "swing_v", value
        else:
            yield name, value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["model", "agree"])
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd, vref = corner_environment()
        parameters = characterise(folder, header, netlist, vdd, vref)
        parameters_path = Path(folder) / "model.params"
        write_parameters(parameters, parameters_path)
        if args.bench == "model":
            figures = model_figures(folder, parameters_path, parameters)
        else:
            figures = agree_figures(folder, header, netlist, vdd, parameters_path)
    except (CharacterisationError, FigureError, WaveformError) as error:
        sys.exit(f"{args.bench}: {error}")
    for name, value in printable(parameters):
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
