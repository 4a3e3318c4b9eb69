#!/usr/bin/env python3
"""Runs the sequencer's reset test and its testbench around the core model.

The model testbench runs once for each parameter file given. x_outputs comes
from the reset test, and failures and checks are summed over every run.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESET_BENCH = ROOT / "build/rtl/midca_seq_reset_tb.vvp"
MODEL_BENCH = ROOT / "build/rtl/midca_seq_model_tb.vvp"
TIME_LIMIT_S = 600

FIGURE = re.compile(r"^(\w+) = (.*)$")
COUNTS = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(Exception):
    pass


def counts(text, names):
    """The last count printed under each name, as "name = N"."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if not re.fullmatch(r"\d+", match.group(2).strip()):
                raise BenchError(f"unreadable line: {line.strip()}")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} printed")
    return found


def reset_figures(text):
    """x_outputs, failures and checks of the reset test's log."""
    totals = [COUNTS.match(line.strip()) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if not totals:
        raise BenchError("the reset test printed no pass and fail counts")
    passed, failed = (int(value) for value in totals[-1].groups())
    figures = counts(text, ["x_outputs"])
    figures.update(failures=failed, checks=passed + failed)
    if figures["checks"] == 0:
        raise BenchError("the reset test made no check")
    return figures


def model_figures(text):
    """failures and checks of one run of the model testbench."""
    figures = counts(text, ["failures", "checks"])
    if figures["checks"] == 0:
        raise BenchError("the model testbench made no check")
    if figures["failures"] > figures["checks"]:
        raise BenchError(f"{figures['failures']} failures in {figures['checks']} checks")
    return figures


def combine(reset, models):
    if not models:
        raise BenchError("no run of the model testbench")
    return {
        "x_outputs": reset["x_outputs"],
        "failures": reset["failures"] + sum(model["failures"] for model in models),
        "checks": reset["checks"] + sum(model["checks"] for model in models),
    }


def show_failures(output, limit=20):
    failing = [line for line in output.splitlines() if line.startswith("FAIL")]
    for line in failing[:limit]:
        print(f"  {line}")
    if len(failing) > limit:
        print(f"  ... and {len(failing) - limit} more")


def run(command, log):
    """Runs one simulation and returns its output, which is also written to log."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} ran past {TIME_LIMIT_S} s") from None
    except OSError as error:
        raise BenchError(f"{' '.join(command)} could not start: {error}") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-5:])
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}; see {log}\n{tail}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="+", help="parameter files of the core model")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/rtl/seq")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        output = run(["vvp", "-n", str(RESET_BENCH)], folder / "reset.log")
        reset = reset_figures(output)
        print(f"reset test: {reset['failures']} of {reset['checks']} checks failed")
        show_failures(output)
        models = []
        for params in args.params:
            name = Path(params).stem
            output = run(["vvp", "-n", str(MODEL_BENCH), f"+params={params}", "+noiseless"], folder / f"{name}.log")
            try:
                models.append(model_figures(output))
            except BenchError as error:
                raise BenchError(f"{name}: {error}") from None
            print(f"model testbench with {name}: {models[-1]['failures']} of {models[-1]['checks']} checks failed")
            show_failures(output)
        figures = combine(reset, models)
    except BenchError as error:
        sys.exit(f"seq_bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
