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

The leaf cells are xschem schematics in `xschem/`. The OTA, CMFB, both
switch cells, the sampler, the switch driver and the two stages built from
them (mdac and avg) are also drawn in Magic by the scripts in `layout/`.
The analog core `core` and the top level `midca` are SPICE in `spice/`.
The sequencer is in `rtl/` and runs in ngspice's d_cosim (Icarus) in the
transistor benches. `rtl/midca_model.sv` is the macro for the chip's own
simulations: the same sequencer around a real-number model of the core
(`rtl/midca_core_model.sv`), whose parameters the model bench measures at
each corner. The cells, their ports, the phase timing, the model and the
noise estimate are described in `doc/design.md`, and `doc/datasheet.md` is
the datasheet.

## Results

All figures below come from one `.ci/run` (`make check`, that is `signoff
run` on every configuration in `signoff/`) of commit 48e5031 in a clean
clone with an empty HOME. It ended with SIGNOFF OPEN for `midca` (only the
SNDR row failing, which is on the open list), SIGNOFF PASS for each of the
eight drawn cells, and all five planted faults caught. The commits after it
change only documents and the open list. The datasheet is
`doc/datasheet.md`.

The stage, adc, power-up and channel testbenches simulate the flat
extraction of the drawn mdac, avg and sampler and of the 23 drawn switch
drivers. The stage, channel and model-cycle testbenches drive the core
from generated controls that strobe the comparators at the clk where the
sequencer strobes them. The loop and OTA testbenches simulate the
extracted OTA, CMFB and switch cells, and the switch testbench the extracted switch cells and
sampler. The comparators, the reference ladder and the bias are simulated
from their schematics, so the start-up and line rows are schematic figures.
The wires that join the blocks at the core level are neither drawn nor
estimated. The model rows come from the real-number model with its
parameters measured at each corner on the same netlists, and its noise is
an estimate from `.noise`. The logic rows come from the sequencer in Icarus
and from the stock OpenROAD flow.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| averaged stage gain error (%) | `stage_gain` | <= 0.1 | 0.0197 | 0.03712 | 0.00323 |
| DC codes from the end-point line (LSB) | `dc_linearity` | <= 2 | 0.3731 | 0.3781 | 0.3732 |
| DC codes from the ideal code (LSB) | `function` | <= 8 | 0 | 0 | 0 |
| DC codes from the ideal code, tt run (LSB) | `function_tt` | <= 8 | 0 |  |  |
| offset, reported (LSB) | `dc_offset` |  | 2.475e-05 | 2.489e-05 | 8.998e-06 |
| gain error against the reference, reported (%) | `dc_gain_error` |  | 0.03443 | 0.03265 | 0.03499 |
| supply current at 100 kS/s, transistors only (mA) | `supply_current` | <= 0.7 | 0.4218 |  |  |
| supply current at 25 kS/s, transistors only, stretch (mA) | `supply_current_25k` | <= 0.25 | 0.1154 |  |  |
| bias start-up after vdd crosses 1.62 V, both settings (us) | `startup` | <= 5 | 0 | 0 | 0 |
| reset switch closed at vcm (ohm) | `switch_reset` | <= 1000 | 187.7 | 783.1 | 121.8 |
| sampler switch closed, 0.6 to 1.2 V (ohm) | `switch_sampler` | <= 1000 | 262 | 928.9 | 163.6 |
| bias output spread, 1.62 to 1.98 V, both settings (%) | `bias_line` | <= 1 | 0.3105 to 0.423 | 0.4619 to 0.8195 | 0.2815 to 0.6917 |
| held input moved by an overloaded channel (LSB) | `channel_change` | <= 0.5 | 0.002042 | 0.0001972 | 0.001578 |
| first code after a supply ramp from 0 V (LSB) | `powerup` | <= 8 | 0 | 0 | 0 |
| OTA DC gain over +/-0.6 V of output (dB) | `ota_gain` | >= 80 | 85.83 | 85.19 | 81.33 |
| DNL from a code-density ramp, model (LSB) | `dnl` | <= 0.5 | 0.3109 | 0.311 | 0.3969 |
| INL from a code-density ramp, model (LSB) | `inl` | <= 1 | 0.3117 | 0.3348 | 0.3621 |
| INL, stretch, model (LSB) | `inl_half` | <= 0.5 | 0.3117 | 0.3348 | 0.3621 |
| SNDR, -1 dBFS at 49.78 kHz, 100 kS/s, model with noise from .noise (dB) | `sndr` | >= 57 | 57.06 | 58.15 | 56.08 |
| model against transistors, six DC codes (LSB) | `model_agreement` | <= 1 | 0 | 0 | 0 |
| sequencer bench failures, logic | `sequencer_bench` | 0 | 0 |  |  |
| unknown outputs after reset, logic | `sequencer_reset` | 0 | 0 |  |  |
| routing, antenna and DRC violations, logic | `flow_violations` | 0 | 0 |  |  |
| setup slack, slow corner, 5% derate, logic (ns) | `flow_setup_slack` | >= 0 | 2.008 |  |  |
| hold slack, fast corner, 5% derate, logic (ns) | `flow_hold_slack` | >= 0 | 0.1536 |  |  |
| phase margin amp1_sample, both settings (deg) | `pm_amp1_sample` | >= 55 | 76.36 to 78.18 | 79.62 to 82.83 | 71.94 to 74.04 |
| phase margin amp1_amplify, both settings (deg) | `pm_amp1_amplify` | >= 55 | 79.81 to 80.38 | 82.63 to 83.78 | 77.37 to 78.96 |
| phase margin amp1_cm, both settings (deg) | `pm_amp1_cm` | >= 55 | 67.14 to 78.59 | 72.23 to 84.68 | 62.13 to 73.46 |
| phase margin amp2_sample, both settings (deg) | `pm_amp2_sample` | >= 55 | 64.64 to 65.81 | 69.61 to 71.59 | 60 to 61.89 |
| phase margin amp2_average, both settings (deg) | `pm_amp2_average` | >= 55 | 76.26 to 77.88 | 81.33 to 83.44 | 71.97 to 74.72 |
| phase margin amp2_cm, both settings (deg) | `pm_amp2_cm` | >= 55 | 66.65 to 78.6 | 72.29 to 85.04 | 61.47 to 73.48 |
| averaged stage gain error, 20 mismatch samples at tt (%) | `stage_gain_mismatch` | <= 0.1 | 0.00955 to 0.04137 | | |

The six codes are 25, 332, 626, 999, 173 and 813 at every corner, the
ideal codes of the inputs -0.5705, -0.2113, +0.1337 and +0.5705 V at
100 kS/s and -0.3971 and +0.3523 V at 25 kS/s. At ss_cold the adc bench
found its operating point only by ngspice's transient fallback, which
signoff notes; its codes are ideal there. The model gives the same six
codes at every corner. The supply current rows are
those of the transistor circuit, in which the sequencer runs in d_cosim.
The flow bench estimates the logic's current at 68.6 uA from the routed
sequencer at 25.6 MHz (MIDCA design notes, Logic implementation), an
estimate, so the macro draws about 0.49 mA at 100 kS/s and 0.18 mA at
25 kS/s at tt. The reference ladder draws about 1.5 uA from vrefp to vrefn
at tt (0.6 V over
eight 48.5 kohm segments, computed, not simulated), which is the
reference input current apart from the charge that the switched capacitors
take at the phase edges.

A drawn cell has its own configuration, which passes DRC, LVS and one row
on the cell:

| cell | size (um) | area (um2) | own row |
|---|---|---|---|
| mdac | 168.5 x 229.3 | 38639 | mean of the two residues against two, stage alone |
| avg | 247.9 x 95.7 | 23729 | averaged residue against the mean of its inputs, stage alone |
| mdac_sw | 168.5 x 88.8 | 14967 | closed unity-gain reset; planted layout fault caught by LVS |
| avg_sw | 96.0 x 95.7 | 9189 | closed unity-gain reset |
| ota | 68.6 x 114.4 | 7848 | A0 of the extracted OTA with the extracted CMFB |
| cmfb | 48.0 x 20.7 | 992 | closed init switch from cmc to vbcm |
| sampler | 13.2 x 21.3 | 281 | closed resistance, 0.6 to 1.2 V |
| clkdrv | 8.6 x 7.6 | 66 | slowest edge into the amp2 reset gates |

The two stages take 0.062 mm2 against the plan's 0.05 mm2 for the drawn
core, and with the sampler and the 23 drivers the drawn part is 0.064 mm2
(see the layout notes in `doc/design.md`).

`make crossings` ran every block's shortest bench at the four crossings of
the ranges that the locked corners leave out (`doc/crossings.md`). Two rows
miss there and are on the open list: the stage gain error reaches 0.167%
at ff, 1.62 V and 85 C (stage bench alone, commit 48e5031), from the low
gate drive of the transmission gates that pass signals near 0.9 V, and the
OTA gain is 78.6 dB at the same crossing (commit bc090e7).

The whole-converter bench took 21.4, 24.3 and 22.1 minutes at tt, ss_cold
and ff_hot when the three corners ran together with nothing else on a
machine of 8 AMD EPYC cores at 2.0 GHz (wall-clock time of `signoff sim
... adc --corner C`, commit e0a8585), against a budget of 10 minutes a
corner, which it misses on that machine (see the design failures). Its clk
is a tanh of a sine with 0.7 ns edges, which has no breakpoints, the deck
uses KLU and keeps ngspice's default trtol of 7 beside the digital bridges.

`.ci/run` took 55 minutes (3292 s) in the clean-clone run of commit
48e5031, on a machine of 8 Intel Xeon cores at 2.0 GHz, against the 30
minutes that CI aims at. For its first 9 minutes one whole-converter run
of a working copy ran beside it. The `midca` configuration spent 2333 s on
its spec check and 715 s on its faults.

`signoff run signoff/midca.toml --release` was run on a second clean clone
of commit 9a2d1d7 (after `make all`). Its spec check failed with 27 of 28
items passed, the SNDR row at ff_hot, because a release allows no open row.
Its three faults were caught, and it ended SIGNOFF FAIL (exit 1 after 4894
s). `--release` on `signoff/clkdrv.toml` gave SIGNOFF PASS. No release can be cut while the
SNDR row stays open.

## Use

Two commands set up and check everything on a fresh machine:

```
make convert    # netlists, layouts, sequencer, then the whole converter at tt
make check      # tests, then signoff run on every configuration in signoff/
```

Both need `signoff`, the project's sign-off tool, which is installed on the
machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is on the open list in `signoff/pending`,
which `make check` prints. `make convert` runs `signoff sim
signoff/midca.toml adc --corner tt`. It prints the six codes on the line
that starts with `adc tt:` (`code1` to `code6` beside `ideal1` to `ideal6`)
and leaves the run's deck, log and waveforms under
`build/signoff/midca.sim.adc/`. The other tools (ngspice, xschem, Magic,
Netgen, KLayout, Icarus, Verilator, Yosys, OpenROAD with its flow scripts
under `$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT`) come with the
machine. `.ci/run` installs pytest and NumPy, and GNU time where it is
missing.

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws every cell in `layout/` with Magic into `build/layout/` |
| `make plots` | redraws the layout pictures in `doc/` |
| `make datasheet-plots` | redraws the datasheet's curves in `doc/` from the run folders of the last `signoff run` of `signoff/midca.toml` (needs matplotlib) |
| `make model` | builds the model's Verilator testbench, which the model and agreement benches run |
| `make flow` | runs the stock OpenROAD flow of the sequencer into `build/flow/` and prints its violations, slacks and logic current |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges (`crossings/midca_crossings.toml`, not run by CI); `doc/crossings.md` records the results |
