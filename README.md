# MIDCA

MIDCA is a 10-bit cyclic ADC macro on SKY130 for a wearable vital-signs
chip. It converts the multiplexed ECG and PPG front-end outputs at
100 kS/s, or at 25 kS/s on a quarter of the bias, from a 1.62 to 1.98 V
supply over -40 to 85 C. Full scale is +/-0.6 V differential around
vcm = 0.9 V, set by a 0.6 V differential reference from the chip.

One cell is recirculated for all ten cycles. A multiply-by-two stage forms
the residue 2x - d Vref twice, with its two input capacitors exchanged, and
an averaging stage adds the two results on crossed capacitors. The ratio
errors of the two residues are equal and opposite, so the stage gain is
exactly two to first order without trim or digital calibration (Song,
Tompsett and Lakshmikumar, "A 12-bit 1-Msample/s capacitor error-averaging
pipelined A/D converter", IEEE JSSC, 1988, section IV.A). Each cycle
resolves one redundant digit in {-1, 0, +1} from two comparators at
+/-Vref/4.

## Block diagram

```
 vinp/vinn -> sampler -> C4 of the averaging stage
                               |
      +---> avg: ota + cmfb + avg_sw (C3 crossed, C4 = 2 C3) --- res ---+--> comparators hi, lo
      |                                                                 |        (refladder taps)
      |     mdac: ota + cmfb + mdac_sw (C1 = C2, d Vref)  <--- res -----+             |
      +------------------ v1 ------+                                          hi, lo  v
                                                                   sequencer (SystemVerilog)
 bias (beta multiplier, start-up, two settings) -> OTAs, comparators       | 23 controls
                                                                     clkdrv -> every switch
```

The leaf cells are xschem schematics in `xschem/`. The two stages and the
top level `midca` are SPICE in `spice/`. The sequencer is in `rtl/` and runs
in ngspice's d_cosim (Icarus) in the transistor benches. The cells, their
ports and the phase timing are described in `doc/design.md`.

## Results

RESULTS_TABLE

## Use

Two commands set up and check everything on a fresh machine:

```
make convert    # netlists, sequencer, and the whole converter at tt: its six codes
make check      # tests, then signoff run on every configuration in signoff/
```

`make check` needs `signoff`, the project's sign-off tool, which is
installed on the machine. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the open list
in `signoff/pending`, which `make check` prints. The other tools (ngspice,
xschem, Icarus, Yosys and the SKY130 PDK under `$PDK_ROOT`) come with the
machine, and `.ci/run` installs pytest.
