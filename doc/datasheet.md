# MIDCA datasheet

MIDCA is a 10-bit cyclic ADC macro on SKY130 for multiplexed biopotential
and optical front ends. One recirculating cell resolves a redundant digit
in each of ten cycles. Capacitor error averaging makes the stage gain two
without trim or digital calibration.

## Features

- 10 bits at 100 kS/s, or 25 kS/s on a quarter of the bias, selected by a pin
- +/-0.6 V differential full scale around vcm = 0.9 V, from a 0.6 V
  differential reference
- 1.62 to 1.98 V, -40 to 85 C
- No trim and no digital calibration: the stage gain error is averaged out
  in the analog domain
- Redundant signed digits tolerate comparator thresholds off by up to Vref/4
- Overrange flag on both sides, valid strobe, track output for the
  input multiplexer
- Supply current 0.49 mA at 100 kS/s and 0.18 mA at 25 kS/s, typical
  corner (transistors, with the logic's 69 uA estimated from the routed
  sequencer)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared by the analog core and the logic |
| vinp, vinn | input | differential input, +/-0.6 V full scale, common mode vcm +/- 50 mV |
| vrefp, vrefn, vcm | input | reference, vrefp - vrefn = 0.6 V around vcm = 0.9 V |
| clk | input | 25.6 MHz master clock |
| rst_n | input | asynchronous reset, active low |
| speed | input | 0 for 100 kS/s, 1 for 25 kS/s at quarter bias, taken at the start of a conversion |
| dout[9:0] | output | offset-binary code, 512 at zero input |
| valid | output | one-clk strobe with each new code |
| ovr | output | overrange, with the code |
| track | output | high while the input is sampled |

## Electrical characteristics

Unless noted, the figures come from the clean-clone `.ci/run` of commit
48e5031 (`signoff run` of `signoff/midca.toml`). The corners are tt (1.8 V,
25 C), ss_cold (1.62 V, -40 C, high resistance and capacitance) and ff_hot
(1.98 V, 85 C, low resistance and capacitance). "Transistors" means the
whole converter or its stages in ngspice, with the drawn cells as extracted
from their layout (capacitance only) and the comparators, reference ladder
and bias from their schematics. "Model" means the real-number model with
its parameters measured at that corner on the same netlists. The logic
current is OpenSTA's power report on the routed sequencer at 25.6 MHz
(flow bench, tt Liberty), which the transistor runs cannot see because the
sequencer runs as logic there.

| parameter | conditions | tt | ss_cold | ff_hot | limit | from |
|---|---|---|---|---|---|---|
| DNL (LSB) | code-density ramp, 100 kS/s | 0.3109 | 0.311 | 0.3969 | <= 0.5 | model |
| INL (LSB) | code-density ramp, 100 kS/s | 0.3117 | 0.3348 | 0.3621 | <= 1 | model |
| SNDR (dB) | -1 dBFS, 49.78 kHz, 100 kS/s | 57.06 | 58.15 | 56.08 | >= 57 | model, noise from .noise |
| DC codes from the end-point line (LSB) | six inputs, both speeds | 0.3731 | 0.3781 | 0.3732 | <= 2 | transistors, drawn stages extracted |
| DC codes from the ideal code (LSB) | six inputs, both speeds | 0 | 0 | 0 | <= 8 | transistors, drawn stages extracted |
| offset (LSB) |  | 2.475e-05 | 2.489e-05 | 8.998e-06 |  | transistors, drawn stages extracted |
| gain error against the reference (%) |  | 0.03443 | 0.03265 | 0.03499 |  | transistors, drawn stages extracted |
| model against transistors (LSB) | six DC codes | 0 | 0 | 0 | <= 1 | model and transistors |
| averaged stage gain error (%) | each digit | 0.0197 | 0.03712 | 0.00323 | <= 0.1 | transistors, drawn stages extracted |
| averaged stage gain error, 20 mismatch samples (%) | tt | 0.00955 to 0.04137 |  |  | <= 0.1 | transistors, drawn stages extracted |
| bias start-up after vdd crosses 1.62 V (us) | 100 us ramp, both settings | 0 | 0 | 0 | <= 5 | transistors, bias from its schematic |
| first code after a supply ramp from 0 V (LSB) |  | 0 | 0 | 0 | <= 8 | transistors, drawn stages extracted |
| held input moved by an overloaded channel (LSB) | selected after track | 0.002042 | 0.0001972 | 0.001578 | <= 0.5 | transistors, drawn stages extracted |
| supply current, analog (mA) | 100 kS/s | 0.4218 | | | | transistors, drawn stages extracted |
| supply current, analog (mA) | 25 kS/s | 0.1154 | | | | transistors, drawn stages extracted |
| supply current, logic (mA) | 25.6 MHz clk, both speeds | 0.0686 | | | | estimate, flow's power report on the routed sequencer |
| supply current, total (mA) | 100 kS/s | 0.490 | | | <= 0.7 | sum of the two above |
| supply current, total (mA) | 25 kS/s | 0.184 | | | <= 0.25 (stretch) | sum of the two above |
| phase margin, amp1 sample (deg) | both settings | 76.36 to 78.18 | 79.62 to 82.83 | 71.94 to 74.04 | >= 55 | transistors, drawn cells extracted |
| phase margin, amp1 amplify (deg) | both settings | 79.81 to 80.38 | 82.63 to 83.78 | 77.37 to 78.96 | >= 55 | transistors, drawn cells extracted |
| phase margin, amp1 cm (deg) | both settings | 67.14 to 78.59 | 72.23 to 84.68 | 62.13 to 73.46 | >= 55 | transistors, drawn cells extracted |
| phase margin, amp2 sample (deg) | both settings | 64.64 to 65.81 | 69.61 to 71.59 | 60 to 61.89 | >= 55 | transistors, drawn cells extracted |
| phase margin, amp2 average (deg) | both settings | 76.26 to 77.88 | 81.33 to 83.44 | 71.97 to 74.72 | >= 55 | transistors, drawn cells extracted |
| phase margin, amp2 cm (deg) | both settings | 66.65 to 78.6 | 72.29 to 85.04 | 61.47 to 73.48 | >= 55 | transistors, drawn cells extracted |

SNDR misses 57 dB at ff_hot. The noise is an estimate from `.noise` (see
Noise budget), and the three attempts to lower it are in the design
failures. The six DC inputs are -0.5705, -0.2113, +0.1337 and +0.5705 V at
100 kS/s and -0.3971 and +0.3523 V at 25 kS/s. Their codes are 25, 332,
626, 999, 173 and 813 at every corner, from the transistors and from the
model alike.

## Conversion timing

A conversion is 32 phases of 8 clk at 100 kS/s (256 clk, 10 us) or of
32 clk at 25 kS/s (1024 clk, 40 us), with a 25.6 MHz clk. The input is
tracked for the first two phases, while `track` is high, and sampled as
`track` falls. The chip's multiplexer must settle its next channel while
`track` is low and stay put while it is high.

- The code of a conversion appears on `dout` with `ovr` one clk after the
  next conversion starts, and `valid` is high for that one clk. The latency
  from the sampling edge to `valid` is 30 phases and 1 clk.
- The first conversion after reset and the first after a change of `speed`
  give no `valid`, because the bias and the common-mode loops settle
  during them.
- `speed` is synchronised by two flip-flops and taken at the start of a
  conversion, so a change in the middle of a conversion takes effect at the
  next one.
- `rst_n` is asynchronous. In reset every switch is in its track state and
  the OTAs' summing nodes are held at vcm. rst_n must be held low until the
  supply is within 1.62 to 1.98 V, and asserted again after any supply dip,
  because the OTAs start at 0 V and only the reset state clears that.

## Reference input

The reference ladder of eight res_high_po segments draws about 1.5 uA from
vrefp to vrefn at tt (computed from the segment resistance, not simulated).
The switched capacitors take their charge from the reference only at the
edges of p2 and p3 (0.5 pF a side for each half of C1 and C2), which the
reference's decoupling must supply. The testbenches use 100 pF on each
reference pin behind 50 ohm.

## Noise budget

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so these figures are estimates from `.noise` of the drawn stages
in each sampling configuration (MIDCA design notes, Noise estimate). Each is
the rms differential voltage that the opening switch freezes, and the last
rows are referred to the input.

| event | tt (uV) | ss_cold (uV) | ff_hot (uV) |
|---|---|---|---|
| track, across C4 | 164 | 117 | 201 |
| p1, across C1 and C2, each cycle | 287 | 244 | 335 |
| p2, amp2's summing node at its output, each cycle | 267 | 177 | 331 |
| p3, across C3, each cycle | 246 | 156 | 305 |
| input-referred, track | 164 | 117 | 201 |
| input-referred, ten cycles | 372 | 303 | 441 |
| input-referred, one conversion (`noise_uv`) | 406 | 325 | 484 |
| quantisation, LSB / sqrt(12) | 338 | 338 | 338 |
| SNDR from noise and quantisation alone (dB) | 57.09 | 58.13 | 56.13 |

In its cycle's residue the p1 error counts twice, the p2 error once and
C3's error half, and the residue of cycle k is divided by 2^k on its way to
the input. The SNDR of the model
bench lies within 0.06 dB of the last row, so distortion adds little. These
figures are from the model bench at each corner on commit 64d7312, and the
run of 48e5031 gave the same sampled noise and noise_uv.

## Curves

DNL and INL from the code-density ramp (model, tt):

![DNL and INL](datasheet_linearity.png)

Output spectrum of a -1 dBFS, 49.78 kHz tone at 100 kS/s, 4096 codes (model, tt):

![spectrum](datasheet_spectrum.png)

Stage gain error of amp1 alone (raw) and averaged, over the 20 mismatch
samples at tt (transistors, extracted stages):

![stage gain error](datasheet_stage_mismatch.png)

Loop gain of each OTA in each switch configuration at tt and full bias
(transistors, extracted cells, Tian's probes):

![loop gain](datasheet_loop_gain.png)

The drawn stages, x2 stage (mdac) and averaging stage (avg):

![mdac](layout_mdac.png)

![avg](layout_avg.png)
