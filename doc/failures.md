# Design failures

Each note gives what failed, its cause and the fix.

## Sequencer ran 10% fast in d_cosim

The first valid code came at 18.41 us instead of 20.29 us. The input
adc_bridge had in_low below in_high, so a clk edge passed through an unknown
level, and Icarus saw two rising edges whenever that level landed on its own
time step. We set in_low equal to in_high (vdd/2).

## 36-bit output port hung ngspice

The d_cosim shim for Icarus holds 32 bits a port, and a 36-bit output made
ngspice hang until the time-out. The wrapper now splits the outputs into
`out_high[35:32]` and `out[31:0]`, declared in that order, so the instance
lists its nodes as one 36-bit vector would.

## Speed lost after reset

A first draft of the sequencer loaded the speed register only on a change,
so `slow` stayed low after reset with `speed` high. Speed is now taken at the
end of c = 0 of every phase 0.

## Standard transmission gates near vcm

At ss_cold (1.62 V, -40 C) a 10 um LVT nfet alone is 15.9 kohm at 0.9 V, and
a regular-threshold gate of the same size is 115 kohm. The resets and the
sampler use a 30 um LVT pfet beside a 10 um LVT nfet, which measures
792 ohm in the switch bench at ss_cold.

## Comparator hysteresis

A NAND SR latch straight on the StrongARM outputs loaded them unequally in
its two states, so a 1 mV decision depended on the one before it. Matched
inverters now buffer both outputs ahead of a NOR SR latch.

## Comparator pairs off balance at the trip point

With the pairs wired as (inp, inn) and (thp, thn), each sat 150 mV off
balance at the threshold, which saturates a weak-inversion pair and leaves
about 6% of the preamplifier gain. The pairs now take (inp, thp) and
(thn, inn), so both are near balance at the trip point.

## Comparator offset at quarter bias

At ff_hot and 25 kS/s the preamplifier gain falls to about 1.4, and
1/0.3 um cross-coupled latch devices gave 15.8 mV of offset sigma. The latch
now has 2/0.5 um cross-coupled devices and an 8/0.5 um input pair, for
5.4 mV.

## Bias headroom and line sensitivity

A standard pfet needs 1.19 V of gate drive at 5 uA at ss_cold, which leaves
no room for a cascode at 1.62 V, and a first cascode went into triode and
moved the outputs by 1.2 to 3% over the supply range. The mirrors are now
LVT pfets with L = 3 um units and L = 2 um cascodes, and the core has an LVT
nfet cascode gated at vbn, which gives 0.3 to 0.8% from 1.62 to 1.98 V.

## Mirror ratio with multi-finger devices

An nf = 2 LVT pfet gave 0.91 of two nf = 1 devices in the model, so the
comparator currents came out 10% high. The bias repeats unit instances.

## Model stop at ss_cold

pfet_01v8 at W = 0.42 um and L = 20 um stops the ss model at -40 C with
"Pclm not positive". The start-up pull-up is 0.42/4 um, gated by vbn.

## Quarter-bias ratio

With the beta multiplier's M1 in moderate inversion (W/L = 0.5), doubling R
gave only a third of the current. M1 is now W/L = 1/4, which gives 1/3.9 at
tt.

## OTAs latched at 0 V after the operating point

The stage bench's operating point found both OTAs with their outputs at
0 V. With the inputs tied to the outputs by the resets, the nfet input pair
is off and nothing can pull the outputs up, and the CMFB only drove cmc
further down. The init switches (1/1 um) could not lift the summing nodes
against the output sinks. They are now 8/4 um, and the stage bench holds
init high for its first microsecond as the sequencer does in reset.

## First-stage start-up transient in the stage bench

The first trial of the stage bench, 250 ns after init fell, read a slope
0.15% off because the output common mode was still settling. The bench now
tracks for 2.5 us before its first trial. In the converter the first
conversion after reset is discarded for the same reason.

## OTAs latch low after a supply ramp

The power-up bench (supply from 0 V, no initial conditions) first ran with
the OTA of commit d2b46d9, a partial rework with a cascoded tail. About
1.4 us after reset was released, amp2 went from track into hold, its outputs
fell to 0 V and the code read 512 against 683. In hold the summing nodes
float on C4, so the input common mode follows the output common mode, and
with the cascoded tail in triode the pair's current fell with it. That inner
loop is positive and outran the CMFB. Commit 9f3eb4e restored the first-cut
OTA, and with it the power-up row was met at every corner (0 LSB in the
make check run of that commit). The first cut
still has the inner loop through its tail conductance, which the loop bench
shows as a negative common-mode loop gain at DC (see the next notes).

## Channel-change bench read the start-up, not the channel

The first version compared the held input of the first trial with that of a
second trial in which the overloaded channel was selected. At ff_hot the
first trial, 2.4 us after init fell, held 12 mV low, so the bench reported
9.9 LSB. The bench now runs a settling trial first and compares the second
and third, which gives 0.19 LSB at ff_hot.

## OTA common-mode loop

The first-cut OTA acts on the first-stage loads through cmc. In the reset
states its input common mode follows the output, and the tail's output
conductance closes an inner positive loop, so the common-mode loop gain is
negative at DC and the loop bench prints no common-mode margin. At quarter
bias the loop also crosses unity a second time near 20 to 30 MHz. A rework
with a cascoded tail, a local first-stage common-mode loop and cmc on the
output sinks reached 57 to 86 degrees on all 36 loop figures, but latched
low at the first hold in the stage bench, because the cascoded tail leaves
too little room below an input common mode of 0.9 V. These were the first
two attempts at the stability rows. The third attempt, the OTA now in place,
keeps cmc on a third of the output sinks, sets the first-stage common mode
with a local loop referenced to a replica of the second-stage pfet, and uses
a long single tail that stays saturated down to an input common mode of
about 0.7 V at ss_cold. All six rows are met with it (notes below).

## Loop deck operating point

The loop deck finds its operating point by gmin stepping, and with the first
cut it did not finish at tt within 10 minutes, while ss_cold and ff_hot
finished. The plates of capacitors between open switches have no DC path,
so every homotopy struggled. The deck now gives every node 1e14 ohm to
ground (`rshunt`), far above any impedance the loop sees from 10 Hz up, and
sets the OTAs' inner nodes near their bias with node sets. Margins that the
old deck found were unchanged, and the deck takes 22 to 58 s a corner. With
the drawn mdac_sw (whose off copies of the reset pair add junctions to the
summing nodes) the old deck's operating point failed at ss_cold and quarter
bias, which the shunt also cures.

With every cell of the stages drawn and extracted, the clean-clone run at tt
and quarter bias lost four of its six margins: Newton failed from the node
sets at every operating point, gmin stepping took over, and at the fourth
state a transient operating point settled with the output common mode off
vcm, so the deck printed no margin. Two guesses were off at quarter bias:
the OTAs' inner nodes, set for full bias, and the bias diodes ib1, ib2,
vbcm, ib_hi and ib_lo, which had no guess at all (found by removing node
sets group by group from a deck that had every node set from a converged
solution). Those node sets now move with the bias setting. At tt both
settings find every operating point by Newton and the deck takes 40 s;
ff_hot (quarter bias) and ss_cold (both settings) still fall back to gmin
stepping, which converges, and take 2.0 and 3.5 minutes (signoff sim of the
loop bench, one corner at a time, commit 0c5ac40).

## Indirect compensation resonated

Compensation into the cascode source, as in the first cut, gave complex
poles near 80 to 100 MHz once the first stage had its local common-mode
loop, with 11 to 53 degrees in unity gain, and a series resistor made it
worse. Cc now goes to x through a nulling resistor. A fixed poly resistor
could not serve both bias settings (quarter bias needs about three times the
value, and amp2_sample read 44 degrees at ff_hot), and an LVT pfet resistor
had no headroom at ss_cold. The resistor is a native nfet in triode whose
gate comes from a native diode on x_ref, so it follows the bias current.

## Cascode and tail bias

A diode stack for vcas left the pair 0.09 V of Vds at ff_hot, and an
overdrive-based diode collapsed at quarter bias. vcas now comes from an LVT
pfet follower on the tail node. An L = 4 um tail mirrored from the L = 1 um
ibias diode gave 46 uA instead of 28 uA and saturated the local loop, so the
tail is mirrored from a diode of its own length fed from the replica.

## Output sinks and second-stage length

With the whole sink on cmc the common-mode loop gain flattened near 0.7
above 10 MHz and crossed unity twice, so two thirds of the sink are fixed
and one third is on cmc. Longer second-stage pfets raised A0 but cut
amp2_sample to 47 to 53 degrees, so the 64/1 um device stays.

## OTA latched at 0 V with weak pull-downs

With 0.25 uA pull-downs on x1 and x2, amp2 stayed at 0 V in hold at ss_cold
and full bias. In weak inversion the local amplifier needs about 0.2 V of
imbalance to cut the loads to that current, which turns the second stage
off. The pull-downs are 1.25 uA, and a latch run from 0, 0.4 and 0.5 V
recovers in reset and hold at ss_cold and ff_hot in both settings. Local
tails of 2.5 uA also slowed the load-gate node (common-mode margins of 47
to 55 degrees) and are now 5 uA.

## Both stages held at 0 V in hold without init

The design notes once said that an OTA whose outputs start at 0 V cannot
stay there in reset or in hold. A transient of the core in the p1
configuration with init low (amp2 holding on C4, amp1 in unity-gain reset
sampling it), started at full supply with both stages' outputs and summing
nodes at 0 V, left both output common modes at 0.008 to 0.032 V after 20 us
at tt, ss_cold, ff_hot and the four crossings, and so did a start with only
the outputs at 0 V. With init high every case recovered within 0.2 us, and
the converter powered up with rst_n low converts at every corner. The
circuit is unchanged. The design notes and the datasheet now say that rst_n must be
held low while the supply comes up and after any supply dip.

## Reset switch coupling across the feedback capacitors

The first extraction of mdac_sw read 1.185% of stage gain error at tt
against 0.033% on the schematic. The open unity-gain reset (a 30 um pfet
beside a 10 um nfet) couples each output to its own summing node, 6.2 fF at
first and 2.5 fF after the strips were thinned, which is a capacitor in
parallel with C2 in one phase and C1 in the other. The averaging does not
cancel it, so the error is about Cp/C2. The same happened in avg_sw across
C4 (5 fF, 0.29%) and across the open c3s switch, which carried the drift of
the released C3 plate onto the summing node (0.090% at ff_hot). Each cell
now has always-off copies of those switches connected crosswise (output to
the other half's summing node, and the other half's C3 plate to this
summing node), drawn with the same strips, so the coupling cancels by
construction. A first avg_sw used metal5 patches tuned to the extractor
instead, which were neither kit devices nor in the schematic, and were
replaced. With the copies the stage reads 0.019% (mdac_sw drawn alone) and
0.054% (avg_sw drawn alone) at tt.

## Layout slips in the switch cells

- The mdac_sw script loaded its own earlier .mag and drew every device a
  second time 0.155 um away, so LVS read W = 8.175 for 8. The script now
  deletes the old view first, and `make layout` deletes the old GDS so that
  a script error cannot leave a stale one.
- Dummy capacitors left floating made the switch bench's operating point
  singular, and its transient fallback read 1280 ohm instead of 778 ohm.
  Every dummy is tied to vss.
- Bottom-plate wires 1.34 um from a MIM failed capm.11, and a bus placed at
  a fixed height ran into the reset stack and shorted vdd to vip, vin and
  smp. Channels are 3.5 um and the bus sits below the lowest device.
- The op and on bus lines side by side coupled 22.9 fF and loaded the two
  outputs unequally. They are now interleaved with reference lines (1.3 fF).
- In avg_sw the summing-node track ran beside amp1's vip track (2.05 fF
  against 0.38 fF to vin), which moved the held residue when amp1 reset.
  The summing track now sits nearest the switches with the crossed input
  screened by vcm.

## Averaged stage gain spread from the switch drivers

With the reworked OTA the 20-sample stage run at tt missed the 0.1% row in
sample 17: 0.117% with every cell from its schematic, 0.134% with the four
drawn cells extracted. The first-cut OTA in the same testbench read 0.100%
in that sample, so the spread is not the OTA's. Reading the residue around
each step showed that the averaging stage loses 0.02% of the residue when
C3 is released (0.06 to 0.09% in sample 17), and that the loss remains with
an ideal switch in place of c3s. Runs of that sample with the mismatch of
one block at a time turned off gave 0.060% with nominal switch drivers and
0.071% with nominal drivers for c3s and c3l alone, while nominal OTAs,
switch cells, sampler, comparators or bias left it at 0.11 to 0.12%. The
drivers were minimum-size inverters (0.42/0.15 um), and wider drivers
reduce the loss in that sample (0.098% at four times the width, 0.093% at
eight, 0.090% at sixteen) without removing it, so the mechanism is not yet
understood.

With the two drawn switch cells extracted the error rises by a further
0.02%: in avg_sw the summing node couples 0.24 fF to amp1's negative output
and 0.01 fF to its positive one, so amp1's reset in p1 moves the held
residue by 0.02% of its value.

The averaged gain error grows with the speed of the switch-driver edges:
drivers of sixteen times the width read 0.103% at tt with every sample
near it. The drivers now have L = 0.3 um throughout (edges about twice as
slow and twice the gate area), which gives 0.045% at tt and 0.021 to
0.0997% over the 20 samples with the four drawn cells extracted. That meets
the row with very little margin in sample 7, and the mechanism behind the
dependence on the driver edges is still open.

## Charge of the c3s switch in the held residue

Reading the residue of every trial just before and after each switch event
(stage testbench at tt, drawn cells extracted, scratch copies of the
signoff run folders) located most of the spread. The residue step when c3s
opens grows with the held signal: 0.006% of gain in the nominal run, 0.050%
in sample 7, 0.046% at the ss / 1.98 V / -40 C crossing and +0.060% at the
ff / 1.62 V / 85 C crossing. Amp2 is in feedback when c3s opens, so the part
of the switch's channel charge that goes to the summing node stays on C4.
How that charge splits depends on the impedances on both sides of the
switch (amp2's output stage and the c3l switch behind C3), and both depend
on the signal, so the charge is not the constant offset that the plan
expected. In sample 7 amp2's output common mode also sat 100 mV below vcm
(cmc 90 mV below vbcm), which doubles the step. Tried in the same runs:

- without the 12 fF between the c3s and c3l_b control lines in avg_sw: no
  change in sample 7;
- a non-overlap gap of 4 ns instead of one clk: no change;
- c3l four times wider: 20% less in sample 7, a third at ff / 1.62 V;
- only the c3s pfet at a quarter: twice the nominal step;
- both c3s devices and their crossed copies at a quarter (pfet 3/0.35,
  nfet 1.5/0.15 um): 2.5 times less in sample 7, 3 times less at the cold
  crossing and 20 times less at the hot one.

c3s and its copies are now a quarter of their former size. At ss_cold the
switch is still about 1.6 kohm, a pole near 200 MHz with C3, and the amp2
average loop keeps 81 deg (ss_cold) and 72 deg (ff_hot). The stage
testbench at tt now reads 0.044%, and 0.026 to 0.076% over the 20 samples
(`signoff sim signoff/midca.toml stage --corner tt`, before the stages were
drawn as assembled cells).
With the stages, sampler and drivers drawn and extracted, the clean-clone
CI run of commit e0a8585 reads 0.019% at tt and 0.010 to 0.041% over the 20
samples.

## Layout slips in the stages, the sampler and the drivers

- Via4 drawn at its 0.8 um cut gets no cut in Magic's GDS ("no room for
  contacts"), which left an LVS open in mdac. Magic's via4 is drawn at
  1.18 um, the cut with its metal4 enclosure, under a metal5 pad of at least
  1.6 um (met5.1). A pad offset from its metal5 riser left notches under
  that width, so they are joined by one full-width segment.
- Metal3 and metal4 wider than 3 um need 0.4 um to other metal of their
  layer (met3.3d, m4.5ab), not 0.3 um.
- In mdac the first exit of the summing nodes beside mdac_sw's vip rail
  added 0.016 fF to sp-vip, and risers 1.1 um from the OTA's x1 and x2
  coupled about 1 fF into them. The wires now leave from the inner joint of
  the plate columns, and the risers sit 5.5 um from the axis.
- In avg the first routing of op ran beside the sp via stack and added
  0.38 fF op-sp. op now leaves down the fb4 drain strip behind a vss screen.
- avg_sw couples its summing nodes 0.23 fF to the crossed input and 0.01 fF
  to the other, which cost 0.021% of stage gain in hold. The avg script adds
  one metal4 finger under each summing-node run over the other input's
  riser, which brings the difference to 0.003 fF in the extraction.
- mdac_sw had the same crossed coupling, 0.288 fF from sp to vip and none
  to vin: the init switch's sp strip faced the input strip of the first l2b
  sample switch, and the metal4 summing wire crossed the metal3 input rail,
  which has no crossed copy. That l2b switch is now turned so that its plate
  strip faces sp, and sp crosses the rails on metal5 over a metal4 screen on
  vcm that reaches 8 um past the crossing (Magic counts fringe that far).
  The difference is now 0.013 fF. Turning the init switch instead moved sp
  next to the crossed output and was dropped.
- At L = 0.15 the kit's generator puts the second finger's gate contact of
  a two-finger nfet on top, in the way of the strips. The sampler's nfet is
  one 10 um finger.
- The drawn sampler couples each input 5.7 fF to its C4 node through the
  finger strips. This is harmless because amp2's summing node is already
  released when the sampler opens (the channel bench reads 0.001 LSB).

## Driver skew

The drawn clkdrv showed out switching 218 to 455 ps ahead of out_b into the
amp2 reset switch, with the same skew on the schematic: y rises through the
1 um pfet MP1 while xd falls through the pass gate. With MP1 at 3 um the
skew fell to 86 to 134 ps (clkdrv configuration, three corners), but the
stage testbench at tt read 0.038% instead of 0.027% (scratch rerun of the
signoff run folder with only MP1 changed in the extracted driver): the
averaging stage's own error went from -0.008 to -0.015% and the c3s step
from -0.009 to -0.012%. Each transmission gate then loses its nfet and its
pfet closer together, and the charge they leave on the summing node
changes. MP1 stays at 1 um, and the skew is a property of the driver that
the stage figures include.

## Whole-converter bench time on the drawn core

With every cell of the stages drawn and extracted and an 8 ns step limit,
the adc bench took 37.9, 39.4 and 39.9 minutes at tt, ss_cold and ff_hot,
the three corners run together with nothing else on a machine of 8 AMD EPYC
(family 23, 2.0 GHz) cores, against the 10 minute budget (wall-clock time of
`signoff sim` with a copy of `signoff/midca.toml` under another name, one
corner each, on commit 0c5ac40). Earlier figures on this bench came from
runs whose machine was not recorded, so they do not compare. Counting time
points over the first 6 us showed where they go: idle clk periods take 5
points each, and 45% of the points after 2 us fall in the first 2 ns after
the switch control edges, where the drivers and switches move.

One cause lay in ngspice rather than in the circuit: with any XSPICE A device in
the circuit it cuts trtol from 7 to 1 for every device. The bridges and the
sequencer hold no analog state, so `benches/converter.inc` sets xtrtol back
to 7, the default of every other transistor bench. The same three runs then
took 21.4, 24.3 and 22.1 minutes, with the same six codes at each corner
(commit e0a8585) and figures within 0.003 LSB of line error, 0.002% of gain
error and 0.03 uA of supply current of the runs at 1. Over the first 10 us
at tt, 1 ns bridge edges instead of 200 ps changed the Newton iterations by
0.2%, and the trapezoidal method saved 20% of them; neither was kept. The
bench still misses its 10 minutes on this machine.

The three attempts at the 10 minutes, in order: a 40 ns step limit with a
clk without breakpoints and KLU (design review E2; 9.3, 8.7 and 9.9 minutes
on commit bc1b98b, before the stages were drawn); an 8 ns step limit instead
of 4 ns once the stages and drivers were drawn (commit 98e66e9; 15.0, 15.4
and 15.6 minutes at 4 ns before it, the same codes with 27% fewer points at
8 ns; machine not recorded); and trtol kept at 7 (above). The bench time
stays on the open list with its best figure.

## SNDR at ff_hot

The model bench at commit 64d7312 gave 57.05 dB at tt, 58.16 dB at ss_cold
and 56.07 dB at ff_hot against 57 dB, with 406, 325 and 484 uV of
input-referred noise from `.noise` of the drawn stages in their sampling
configurations (`signoff sim` of the model bench, one corner each). The
plan budgeted 250 uV at ff_hot. DNL and INL are met at every corner, so the
miss is noise. At ff_hot the four events freeze 201 uV (track), 335 uV
(p1, across C1 and C2), 331 uV (p2, at amp2's output) and 305 uV (p3,
across C3), where the kT/C of 1 pF a side is 99 uV. The sampled noise of the
two OTAs in those configurations is therefore most of it. The OTA alone in
unity gain has about 15 nV/rtHz at the input up to 10 MHz, rising to 30 nV
at 100 MHz, and its unity-gain loop passes noise to about 200 MHz.

Three attempts, each the model bench at ff_hot:

- The drawn design as it is: 56.07 dB, 484 uV (extracted stages).
- Cc doubled to 2.9 pF in the OTA schematic: 56.08 dB, 482 uV (schematic
  run, `--schematic`). The differential phase margins rose to 92 to 104
  degrees at tt, and the noise did not fall, because the closed unity-gain
  loop still passes noise past 100 MHz.
- Every unit capacitor doubled in area (C1, C2, C3 and C4), Cc as drawn:
  56.46 dB, 449 uV (schematic run). The kT/C halves but the OTAs' part barely
  moves.

None of the three reaches 57 dB, and none was drawn. The row stays on the
open list with its best drawn figure.

A per-device breakdown of the p1 event at tt (ngspice's integrated noise
contributions, the noise deck run by hand on the corner's netlist of commit
64d7312, 286 uV in all) puts 39% of the variance in amp2, which holds the
residue, 30% in amp1, in reset, 27% in the switches of mdac_sw and 3% in
avg_sw's. Inside each OTA the output stage's nfet sinks (W = 7 and 8 um,
L = 1 um, on ibias and cmc) give about as much as the input pair, because
their noise reaches the output directly at the frequencies where the loop
gain has run out. The next step is a lower transconductance in those sinks
(longer channels or source degeneration) with the OTA and both stages drawn
again, which was not tried.

## CI time

The clean-clone `.ci/run` of commit 9a2d1d7 took 90 minutes (5417 s)
against the 30 minutes that CI aims at. The `midca` configuration took 73
of them. Its longest runs are the whole-converter deck, which the adc bench
runs at three corners and the agreement bench runs again beside the
model's characterisation, 42 to 44 minutes a corner there. Three other
whole-converter runs from another working copy shared the 8 cores for most
of the run, so the figure is pessimistic. Even alone on the machine, one
agreement run takes about 30 minutes (the characterisation and the 21 to
24 minutes of the whole-converter deck), so the aim is out of reach until
that deck is faster. KLU in the stage and channel decks (the same time
points in 15 to 30% less time at tt) is in the run.

A clock driven straight into the sequencer as a digital source (d_source at
25.6 MHz into d_cosim, 200 ns step limit) gave the same six codes at tt in
half the time (11.5 against 23.9 minutes, 35,159 against 52,227 time
points, `signoff sim` on a copy of commit ef83847). Icarus's d_cosim shim
then reported 57 time reversals, because ngspice rejects time points that
the logic has already passed, and any ngspice error voids the run. With an
8 ns limit the errors went away and so did the saving, so it was not kept.


## Comparator strobe on amp1's sampling edge

The sequencer strobed the comparators in the last clk of every p1, so latch
rose on the clk edge that opens rst1, where amp1 takes its sample of the
residue. The stage, channel and model-cycle testbenches held latch low, so
no bench that measured the stage gain saw the comparators at work. With the
stage testbench strobing as the sequencer did (commit aed6225, `signoff
sim` of the stage bench at tt), the averaged gain error read 0.122% at tt,
with the d = 0 slope at 2.0024, and 0.055 to 0.140% over the 20 mismatch
samples, 13 of them above 0.1%. The kick-back of both comparators moves
amp2's output in that instant, and the part of the move that C1 and C2 hold
alike is an error common to both of amp1's phases, which the averaging
cannot remove.

The strobe clk was moved earlier in the same testbench at tt (design runs
on copies of that commit):

| latch high in clk | gain error (%) | slopes of the +1 and -1 digits |
|---|---|---|
| c = 7 (as built) | 0.122 | 1.9994, 1.9995 |
| c = 6 | 0.023 | 1.9995, 1.9995 |
| c = 5 | 0.0067 | 1.9999, 1.9999 |
| c = 4 | 0.0197 | 1.9996, 1.9996 |
| latch held low (commit e927629) | 0.0187 | 1.9996, 1.9996 |

At c = 5 latch falls one clk before the sample, and the +1 and -1 slopes
still differ from those with latch held low, so the falling edge still
moves the sample. The smaller figure there is not a margin to rely on. At
c = 4 every slope reads as with latch held low. The strobe is now at
c = L/2 (c = 4 at 100 kS/s and c = 16 at 25 kS/s), which keeps both edges
at least two clk ahead of the sample and scales with the bias setting. In
design runs with these controls the stage testbench reads 0.0197% at tt, 0.0371% at
ss_cold, 0.0032% at ff_hot, 0.0096 to 0.0414% over the 20 samples and
0.167% at the ff / 1.62 V / 85 C crossing. The `strobe_on_sample` fault
puts the strobe back in the last clk.
