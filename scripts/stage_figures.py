#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import WaveformError, edges, run_post, value_at  # noqa: E402

COLUMNS = ["x", "res", "v1", "trk", "smp1", "fbc2", "c1a_dn", "c1b_up"]
SETTLE_BEFORE_EDGE = 2e-9


# The held input x is amp2's output when amp1's sampling switch opens at the
# end of p1, and the residue is amp2's output when it opens again one cycle
# later. v1a is amp1's output when C2 leaves its feedback at the end of p2.
# Two trials share each digit, so each digit gives a slope.
def trials(waves, vdd):
    """(digit, x, res, v1a) for every trial in the run."""
    half = vdd / 2
    track_ends = edges(waves["trk"], half, rising=False)
    sample_ends = edges(waves["smp1"], half, rising=False)
    amplify_ends = edges(waves["fbc2"], half, rising=False)
    found = []
    for start in track_ends:
        after = [time for time in sample_ends if time > start]
        amplify = [time for time in amplify_ends if time > start]
        if len(after) < 2 or not amplify:
            raise WaveformError(f"the trial that tracks until {start:.4e} s has no complete cycle")
        hold_end, residue_end, amplify_end = after[0], after[1], amplify[0]
        if not hold_end < amplify_end < residue_end:
            raise WaveformError(f"the trial at {start:.4e} s has its edges out of order")
        digit = forced_digit(waves, amplify_end, half)
        found.append((digit,
                      value_at(waves["res"], hold_end - SETTLE_BEFORE_EDGE),
                      value_at(waves["res"], residue_end - SETTLE_BEFORE_EDGE),
                      value_at(waves["v1"], amplify_end - SETTLE_BEFORE_EDGE)))
    return found


def forced_digit(waves, amplify_end, half):
    """The digit that C1's reference controls force, read 20 ns before p2 ends."""
    probe = amplify_end - 20e-9
    up = value_at(waves["c1b_up"], probe) > half
    down = value_at(waves["c1a_dn"], probe) > half
    if up and down:
        raise WaveformError(f"the cycle that amplifies until {amplify_end:.4e} s drives both references")
    return 1 if up else -1 if down else 0


def slopes(found):
    """{digit: (averaged slope, amp1 slope)} from exactly two trials a digit."""
    result = {}
    for digit in (1, 0, -1):
        pair = [trial for trial in found if trial[0] == digit]
        if len(pair) != 2:
            raise WaveformError(f"digit {digit:+d} has {len(pair)} trials, expected 2")
        (_, x1, res1, v11), (_, x2, res2, v12) = pair
        if abs(x2 - x1) < 0.05:
            raise WaveformError(f"digit {digit:+d}: the two held inputs are only {abs(x2 - x1) * 1e3:.1f} mV apart")
        result[digit] = ((res2 - res1) / (x2 - x1), (v12 - v11) / (x2 - x1))
    return result


def worst_error_pct(values, nominal=2):
    """Largest |G/nominal - 1| in percent."""
    return max(abs(gain / nominal - 1) * 100 for gain in values)


def print_gains(per_digit, second):
    """Print each digit's gain and its second figure, named second, then both worst errors."""
    for digit, (gain, other) in sorted(per_digit.items(), reverse=True):
        name = {1: "p1", 0: "0", -1: "m1"}[digit]
        print(f"gain_d{name} = {gain:.6f}")
        print(f"{second}_gain_d{name} = {other:.6f}")
    print(f"gain_err_pct = {worst_error_pct(g for g, _ in per_digit.values()):.5f}")
    print(f"{second}_gain_err_pct = {worst_error_pct(o for _, o in per_digit.values()):.5f}")


def main():
    per_digit = run_post("stage_figures", "stage.dat", COLUMNS, lambda waves, vdd: slopes(trials(waves, vdd)))
    print_gains(per_digit, "raw")


if __name__ == "__main__":
    main()
