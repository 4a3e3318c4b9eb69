#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stage_figures import SETTLE_BEFORE_EDGE, print_gains, slopes  # noqa: E402
from waveforms import WaveformError, edges, run_post, value_at  # noqa: E402

COLUMNS = ["x", "v1", "trk", "smp1", "fbc2", "fbc1", "c1a_dn", "c1b_up"]


# The held input x is the stage input when the sampling switch opens at the
# end of p1. v1a is the output when C2 leaves the feedback at the end of p2,
# and v1b when C1 leaves it at the end of p3. Their mean cancels the first
# order of the C1/C2 mismatch, as the averaging stage does.
def trials(waves, vdd):
    """(digit, x, mean of v1a and v1b, v1a) for every trial in the run."""
    half = vdd / 2
    sample_ends = edges(waves["smp1"], half, rising=False)
    first_ends = edges(waves["fbc2"], half, rising=False)
    second_ends = edges(waves["fbc1"], half, rising=False)
    found = []
    for start in edges(waves["trk"], half, rising=False):
        later = [[time for time in times if time > start] for times in (sample_ends, first_ends, second_ends)]
        if not all(later):
            raise WaveformError(f"the trial that tracks until {start:.4e} s has no complete cycle")
        hold_end, first_end, second_end = (times[0] for times in later)
        if not hold_end < first_end < second_end:
            raise WaveformError(f"the trial at {start:.4e} s has its edges out of order")
        probe = first_end - 20e-9
        up = value_at(waves["c1b_up"], probe) > half
        down = value_at(waves["c1a_dn"], probe) > half
        if up and down:
            raise WaveformError(f"the trial at {start:.4e} s drives both references")
        digit = 1 if up else -1 if down else 0
        v1a = value_at(waves["v1"], first_end - SETTLE_BEFORE_EDGE)
        v1b = value_at(waves["v1"], second_end - SETTLE_BEFORE_EDGE)
        found.append((digit, value_at(waves["x"], hold_end - SETTLE_BEFORE_EDGE), (v1a + v1b) / 2, v1a))
    return found


def main():
    per_digit = run_post("mdac_figures", "mdac.dat", COLUMNS, lambda waves, vdd: slopes(trials(waves, vdd)))
    print_gains(per_digit, "v1a")


if __name__ == "__main__":
    main()
