#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stage_figures import SETTLE_BEFORE_EDGE, worst_error_pct  # noqa: E402
from waveforms import WaveformError, edges, run_post, value_at  # noqa: E402

COLUMNS = ["res", "v1", "trk", "smp1", "smp2", "c3l"]
MIN_SPREAD = 0.05


# The residue is amp2's output when amp1's sampling switch opens for the
# second time after track, at the end of q1. v1a is amp1's output when C4
# leaves it at the end of p2, and v1b when C3 leaves it at the end of p3.
def trials(waves, vdd):
    """(m, residue) for every trial in the run, m being the mean of v1a and v1b."""
    half = vdd / 2
    track_ends = edges(waves["trk"], half, rising=False)
    sample_ends = edges(waves["smp1"], half, rising=False)
    c4_ends = edges(waves["smp2"], half, rising=False)
    c3_ends = edges(waves["c3l"], half, rising=False)
    found = []
    for start in track_ends:
        after = [time for time in sample_ends if time > start]
        c4_end = next((time for time in c4_ends if time > start), None)
        c3_end = next((time for time in c3_ends if time > start), None)
        if len(after) < 2 or c4_end is None or c3_end is None:
            raise WaveformError(f"the trial that tracks until {start:.4e} s has no complete cycle")
        hold_end, residue_end = after[0], after[1]
        if not hold_end < c4_end < c3_end < residue_end:
            raise WaveformError(f"the trial at {start:.4e} s has its edges out of order")
        v1a = value_at(waves["v1"], c4_end - SETTLE_BEFORE_EDGE)
        v1b = value_at(waves["v1"], c3_end - SETTLE_BEFORE_EDGE)
        found.append(((v1a + v1b) / 2, value_at(waves["res"], residue_end - SETTLE_BEFORE_EDGE)))
    return found


def slopes(found):
    """Slope of the residue against m for each pair of trials, in run order."""
    if not found or len(found) % 2:
        raise WaveformError(f"{len(found)} trials, expected pairs")
    result = []
    for (m1, res1), (m2, res2) in zip(found[::2], found[1::2]):
        if abs(m2 - m1) < MIN_SPREAD:
            raise WaveformError(f"two paired means are only {abs(m2 - m1) * 1e3:.1f} mV apart")
        result.append((res2 - res1) / (m2 - m1))
    return result


def main():
    gains = run_post("avg_figures", "avg.dat", COLUMNS, lambda waves, vdd: slopes(trials(waves, vdd)))
    for index, gain in enumerate(gains, 1):
        print(f"gain_pair{index} = {gain:.6f}")
    print(f"gain_err_pct = {worst_error_pct(gains, nominal=1):.5f}")


if __name__ == "__main__":
    main()
