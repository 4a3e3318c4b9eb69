# Crossings

The locked corners pair slow transistors with cold and low supply, and fast
transistors with hot and high supply. The specification's ranges allow the
other pairings too, so `make crossings` runs the shortest bench of every
block once at four crossings (`crossings/midca_crossings.toml`, never run by
CI):

| crossing | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.98 | -40 | high |
| ff_lv_hot | ff | 1.62 | 85 | low |
| ss_rc_low | ss | 1.62 | -40 | low |
| ff_rc_high | ff | 1.98 | 85 | high |

The OTA's gain bench stands for the OTA and its CMFB, the switch bench for
the switch cells and the sampler, the stage and loop benches for the two
stages, the start-up and line benches for the bias, and the whole-converter
bench for the comparators, the reference ladder and the sequencer. Every
row keeps the limit it has in `signoff/midca.toml`.

## Results

The runs of bc090e7 and 9035ab6 are `make crossings` on a clean worktree
of the commit named, and the run of 48e5031 is the stage bench alone. Each
used the drawn cells of its commit, extracted. Each figure is the one that
the row of `signoff/midca.toml` judges, and `slow` is the bias setting.

### Commit 48e5031

The comparators are strobed in the middle of each p1, and the stage
testbench strobes them as the sequencer does. Only the stage bench was run
at the crossings (`signoff sim crossings/midca_crossings.toml stage
--corner C` on a copy of that commit's tree). The other rows were not
rerun, so the table of bc090e7 still stands for them.

| row | unit | ss_hv_cold | ff_lv_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| stage_gain | % | 0.06633 | 0.1673 | 0.03973 | 0.00465 |

### Commit bc090e7

The stages are drawn as assembled cells, c3s is a quarter of its former
size, and the sampler and the switch drivers are drawn. Two figures miss:
the stage gain and the OTA gain at ff_lv_hot. Both are on the open list.

| row | unit | ss_hv_cold | ff_lv_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| switch_reset | ohm | 136.9 | 275.6 | 783.1 | 121.8 |
| switch_sampler | ohm | 255.8 | 276.3 | 928.9 | 163.6 |
| stage_gain | % | 0.06674 | 0.1676 | 0.03919 | 0.00813 |
| pm_amp1_sample (slow=0) | deg | 84.1 | 68.84 | 74.13 | 77.92 |
| pm_amp1_sample (slow=1) | deg | 87 | 70.38 | 78.43 | 78.9 |
| pm_amp1_amplify (slow=0) | deg | 85.78 | 75.5 | 80.17 | 80.06 |
| pm_amp1_amplify (slow=1) | deg | 85.93 | 78.12 | 82.07 | 80.84 |
| pm_amp1_cm (slow=0) | deg | 71.71 | 63.4 | 66.72 | 67.91 |
| pm_amp1_cm (slow=1) | deg | 83.94 | 74.46 | 79.92 | 78.73 |
| pm_amp2_sample (slow=0) | deg | 73.47 | 57 | 64.27 | 65.75 |
| pm_amp2_sample (slow=1) | deg | 75.27 | 59.19 | 67.29 | 66.57 |
| pm_amp2_average (slow=0) | deg | 84.67 | 69.38 | 75.92 | 77.31 |
| pm_amp2_average (slow=1) | deg | 86.6 | 72.6 | 79.56 | 78.71 |
| pm_amp2_cm (slow=0) | deg | 71.67 | 62.86 | 66.89 | 67.23 |
| pm_amp2_cm (slow=1) | deg | 84.25 | 74.19 | 80.38 | 79.21 |
| startup (slow=0) | us | 0 | 0 | 0 | 0 |
| startup (slow=1) | us | 0 | 0 | 0 | 0 |
| bias_line (slow=0) | % | 0.4619 | 0.6917 | 0.3714 | 0.2939 |
| bias_line (slow=1) | % | 0.8195 | 0.2815 | 0.6561 | 0.3118 |
| dc_linearity | LSB | 0.3733 | 0.545 | 0.3806 | 0.5448 |
| ota_gain | dB | 87.06 | 78.59 | 85.19 | 81.33 |
| function | LSB | 0 | 1 | 0 | 1 |

The six codes are 25, 332, 626, 999, 173 and 813 at the two ss crossings
and 25, 332, 627, 1000, 173 and 813 at the two ff crossings (ideal 25, 332,
626, 999, 173 and 813). The supply current at 100 kS/s reads 0.32, 0.64,
0.51 and 0.36 mA in the order of the table.

### Commit 9035ab6

The first run, on the four drawn leaf cells, before the stages were
assembled. The stage gain missed at two crossings (0.121% at ss_hv_cold and
0.183% at ff_lv_hot), which led to the c3s change (see the design failures,
"Charge of the c3s switch in the held residue"). This run had no OTA gain
bench.

| row | unit | ss_hv_cold | ff_lv_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| switch_reset | ohm | 136.9 | 275.6 | 783.1 | 121.8 |
| switch_sampler | ohm | 268.3 | 288.9 | 932.3 | 172.4 |
| stage_gain | % | 0.1213 | 0.1834 | 0.07405 | 0.02421 |
| pm_amp1_sample (slow=0) | deg | 84.22 | 68.93 | 74.22 | 78.05 |
| pm_amp1_sample (slow=1) | deg | 87.07 | 70.45 | 78.5 | 78.98 |
| pm_amp1_amplify (slow=0) | deg | 85.74 | 75.39 | 79.54 | 80.04 |
| pm_amp1_amplify (slow=1) | deg | 85.95 | 78.13 | 81.98 | 80.85 |
| pm_amp1_cm (slow=0) | deg | 71.7 | 63.38 | 66.71 | 67.91 |
| pm_amp1_cm (slow=1) | deg | 83.94 | 74.45 | 79.91 | 78.73 |
| pm_amp2_sample (slow=0) | deg | 73.33 | 56.84 | 64.01 | 65.63 |
| pm_amp2_sample (slow=1) | deg | 75.13 | 59.05 | 67.09 | 66.45 |
| pm_amp2_average (slow=0) | deg | 84.72 | 69.5 | 75.87 | 77.37 |
| pm_amp2_average (slow=1) | deg | 86.59 | 72.73 | 79.59 | 78.76 |
| pm_amp2_cm (slow=0) | deg | 71.72 | 62.99 | 66.93 | 67.32 |
| pm_amp2_cm (slow=1) | deg | 84.26 | 74.28 | 80.42 | 79.25 |
| startup (slow=0) | us | 0 | 0 | 0 | 0 |
| startup (slow=1) | us | 0 | 0 | 0 | 0 |
| bias_line (slow=0) | % | 0.4619 | 0.6917 | 0.3714 | 0.2939 |
| bias_line (slow=1) | % | 0.8195 | 0.2815 | 0.6561 | 0.3118 |
| dc_linearity | LSB | 0.3744 | 0.3653 | 0.3809 | 0.7482 |
| function | LSB | 0 | 1 | 0 | 1 |

## The stage gain at ff and 1.62 V

Reading the residue before and after every switch event of the stage
testbench (scratch reruns of signoff's run folder at ff_lv_hot) splits the
0.17 to 0.18% as follows:

- the d = 0 pair is the worst. Amp1's two residues average +0.07% above two
  for d = 0 but -0.02% for d = +1 and -1, and the averaging stage adds
  +0.03 to +0.05% of its own before C3 is released, where its finite gain
  alone would give about -0.015%;
- the same happens with every cell from its schematic and at ff, 1.62 V and
  25 C, but not at ff, 1.98 V and 85 C, where d = 0 and d = +-1 agree
  within 0.001% and the averaging stage reads -0.005%;
- a non-overlap gap of 4 ns instead of one clk changes nothing, and the held
  input is settled to microvolts when amp1 samples it;
- operating points look normal (amp1's output common mode 0.875 V, cmc
  0.705 V against vbcm 0.728 V, first-stage outputs near 1.09 V).

The transfer is therefore nonlinear in a way that depends on the digit and
on the sign of the residue, at fast transistors and the low supply.

A further set of scratch reruns of the stage testbench at ff_lv_hot, one
change at a time, on the commits of the drawn stages (between 4132485 and
0a93323; their run folders were not kept), found the mechanism:

- driving the gates of the low-threshold transmission gates that pass
  signals near 0.9 V from a 1.98 V rail while the rest of the circuit stays
  at 1.62 V brings the error to 0.003%. For amp1 these are smp1, fbc1 and
  fbc2; for amp2 smp2, fb4, c3l and c3s, with c3s the largest share;
- with a 1.62 V rail, a gate passing 0.9 V has about 0.7 V from gate to
  source on each of its two devices, so its on-resistance and channel
  charge depend on the signal, which fits the digit- and sign-dependent
  error above;
- an ideal OTA gain, ideal bias and ideal reference each leave the error
  where it is, so the OTAs, the bias and the ladder are not its cause;
- tying each switch's bodies to its source side brings the error to
  0.131% at ff_lv_hot but raises it at tt from 0.022% to 0.048%.

The architecture allows bodies tied to the signal side or bootstrapped
gates for these switches. The schematics have the bodies on the rails.
Bootstrapping the gates of these seven switches has not been tried yet, and
the row stays on the open list.
