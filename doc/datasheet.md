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
- Supply current 0.49 mA at 100 kS/s, typical corner (transistors, with the
  logic's current estimated from the routed sequencer)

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

RESULTS_TABLE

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
  the OTAs' summing nodes are held at vcm.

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
figures are from the model bench at each corner on commit 64d7312.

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
