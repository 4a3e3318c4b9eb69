#!/usr/bin/env python3
"""Writes the switch-control PWL sources of the stage testbench.

Each trial tracks one held input, runs one cycle with a forced digit and then
holds the averaged residue while amp1 samples it. The phase rules are those of
the sequencer: a 1-clk gap opens every phase, and early switches open one clk
before the others.
"""
import argparse
import re
import sys
from pathlib import Path

CLK = 1 / 25.6e6
PHASE_CLK = 8
EDGE = 0.2e-9

# phases of one trial: track, track, p1, p2, p3, p1 again. Switches open
# at the end of q1 even where t0 closes them again, so that amp1's sample of
# the residue ends with an edge as it does in the converter.
TRIAL = ["t0", "t1", "p1", "p2", "p3", "q1"]

# control: (phases where it is closed, opens one clk early)
CONTROLS = {
    "trk": ({"t0", "t1"}, False),
    "rst2": ({"t0", "t1", "p2"}, True),
    "smp2": ({"p2"}, False),
    "fb4": ({"p1", "p3", "q1"}, False),
    "c3l": ({"p2", "p3"}, False),
    "c3s": ({"p2", "p3"}, True),
    "rst1": ({"t0", "t1", "p1", "q1"}, True),
    "smp1": ({"t0", "t1", "p1", "q1"}, False),
    "fbc2": ({"p2"}, False),
    "fbc1": ({"p3"}, False),
}

# The comparators latch for one clk of every p1, at the clk where the
# sequencer strobes them, because their kick-back moves the residue.
STROBED = {"p1", "q1"}
SEQUENCER = Path(__file__).resolve().parents[1] / "rtl" / "midca_seq.sv"

# digit: which reference control each C half takes
HALVES = {1: ("up", "up"), 0: ("up", "dn"), -1: ("dn", "dn")}


def reference_phases(digit):
    """Closed phases of the eight reference controls for one digit."""
    half_a, half_b = HALVES[digit]
    closed = {}
    for cap, phase in (("c1", "p2"), ("c2", "p3")):
        for half, way in (("a", half_a), ("b", half_b)):
            for option in ("up", "dn"):
                closed[f"{cap}{half}_{option}"] = {phase} if option == way else set()
    return closed


def intervals(phases_closed, early, start_phase, count):
    """(on, off) times in clk for one control over `count` phases."""
    spans = []
    for index in range(count):
        name, closed = phases_closed(index)
        if not closed:
            continue
        begin = (start_phase + index) * PHASE_CLK
        previous = index > 0 and phases_closed(index - 1)[1] and phases_closed(index - 1)[0] != "q1"
        following = index + 1 < count and phases_closed(index + 1)[1] and name != "q1"
        on = begin if previous else begin + 1
        off = begin + PHASE_CLK - (1 if early else 0) if not following else begin + PHASE_CLK
        if spans and spans[-1][1] == on:
            spans[-1] = (spans[-1][0], off)
        else:
            spans.append((on, off))
    return spans


def pwl(name, spans, level="vdd"):
    points = ["0 0"]
    for on, off in spans:
        t_on, t_off = on * CLK, off * CLK
        points += [f"{t_on:.6e} 0", f"{t_on + EDGE:.6e} {{{level}}}",
                   f"{t_off:.6e} {{{level}}}", f"{t_off + EDGE:.6e} 0"]
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return f"v{name} s_{name} 0 pwl(" + "\n+ ".join(rows) + ")"


def waveforms(digits, lead_phases):
    """Every control over the whole run: lead_phases of track, then one trial a digit."""
    phases = [("t1", None)] * lead_phases
    for digit in digits:
        phases += [(label, digit) for label in TRIAL]
    return schedule(phases), len(phases)


def strobe_clk(source):
    """The clk c of the comparator strobe in a phase of PHASE_CLK, from the sequencer's source text."""
    found = re.findall(r"localparam\s+logic\s*\[4:0\]\s*STROBE_FAST\s*=\s*5'd(\d+)\s*;", source)
    if len(found) != 1:
        raise ValueError(f"the sequencer has {len(found)} STROBE_FAST definitions, expected 1")
    clk = int(found[0])
    if not 1 <= clk < PHASE_CLK:
        raise ValueError(f"STROBE_FAST = {clk} lies outside clk 1 to {PHASE_CLK - 1} of a phase")
    return clk


def schedule(phases, strobe=None):
    """PWL sources of every control for a list of (phase label, digit of its cycle)."""
    if strobe is None:
        strobe = strobe_clk(SEQUENCER.read_text())
    names = list(CONTROLS) + list(reference_phases(0))
    count = len(phases)

    lines = []
    for name in names:
        early = CONTROLS.get(name, (None, False))[1]

        def closed(index, name=name):
            label, digit = phases[index]
            if name in CONTROLS:
                return label, label in CONTROLS[name][0]
            return label, digit is not None and label in reference_phases(digit)[name]

        lines.append(pwl(name, intervals(closed, early, 0, count)))

    # comparator strobe, one clk in every p1
    spans = [(index * PHASE_CLK + strobe, index * PHASE_CLK + strobe + 1)
             for index, (label, _) in enumerate(phases) if label in STROBED]
    lines.append(pwl("latch", spans))

    # CMFB clocks alternate phase by phase
    for name, parity in (("phi_a", 0), ("phi_b", 1)):
        spans = [(index * PHASE_CLK + 1, (index + 1) * PHASE_CLK) for index in range(count) if index % 2 == parity]
        lines.append(pwl(name, spans))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--digits", default="1,1,0,0,-1,-1")
    parser.add_argument("--lead", type=int, default=8, help="phases of track before the first trial")
    args = parser.parse_args(argv)
    digits = [int(word) for word in args.digits.split(",")]
    if any(digit not in HALVES for digit in digits):
        sys.exit("digits must be -1, 0 or 1")
    lines, count = waveforms(digits, args.lead)
    print("* Generated by scripts/stage_controls.py; edit the script, not this file.")
    print(f"* {len(digits)} trials, {count} phases of {PHASE_CLK} clk")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
