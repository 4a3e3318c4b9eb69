# MIDCA design notes

MIDCA is a 10-bit cyclic converter built from one recirculating cell. The cell
has two fully differential switched-capacitor stages. Amp1 with C1 and C2 is
the multiply-by-two stage, and amp2 with C3 and C4 averages the two residues
that amp1 produces with C1 and C2 exchanged. The averaging follows Song,
Tompsett and Lakshmikumar, "A 12-bit 1-Msample/s capacitor error-averaging
pipelined A/D converter" (IEEE JSSC, 1988), section IV.A.

## Cells and ports

Leaf cells are xschem schematics in `xschem/`, netlisted by `make netlists`
into `build/xschem/CELL.spice`. The levels above them are hand-written SPICE
in `spice/`. Ports are listed in subcircuit order.

| cell | ports |
|---|---|
| ota | vdd vss inp inn outp outn cmc ibias |
| cmfb | vdd vss outp outn cmc vcm vbcm phi_a phi_a_b phi_b phi_b_b init init_b |
| mdac_sw | vdd vss vcm vrefp vrefn vip vin sp sn op on rst rst_b smp smp_b fbc1 fbc1_b fbc2 fbc2_b c1a_up c1a_up_b c1a_dn c1a_dn_b c1b_up c1b_up_b c1b_dn c1b_dn_b c2a_up c2a_up_b c2a_dn c2a_dn_b c2b_up c2b_up_b c2b_dn c2b_dn_b init init_b |
| avg_sw | vdd vss vcm vip vin sp sn op on c4p c4n rst rst_b smp smp_b fb4 fb4_b c3l c3l_b c3s c3s_b init init_b |
| sampler | vdd vss vinp vinn c4p c4n trk trk_b |
| comparator | vdd vss inp inn thp thn latch q qb ibias |
| refladder | vdd vss vrefp vrefn thp thn |
| bias | vdd vss slow ib_amp1 ib_amp2 ib_hi ib_lo vbcm |
| clkdrv | vdd vss in out out_b |

The SPICE levels above the cells are `mdac` (amp1, its CMFB and `mdac_sw`),
`avg` (amp2, its CMFB and `avg_sw`), `core` and `midca`. `core` holds every
analog block: the 23 switch drivers, the bias, the reference ladder, the
sampler, both stages and the two comparators. Its ports are vdd, vss, vinp,
vinn, vrefp, vrefn and vcm, the 23 control inputs `s_*` in the order of
`spice/core.spice`, and the comparator outputs `hi` and `lo`. `midca` is
`core` with the sequencer in d_cosim and its bridges. The stage and channel
testbenches drive `core` from generated control waveforms, and the real-number
model (`rtl/midca_core_model.sv`) has its ports.

Conventions that every cell keeps:

- The OTA gives v(outp) - v(outn) = A (v(inp) - v(inn)). The positive half of
  a stage therefore sits on the OTA's `inn` and `outp`. In the switch cells
  `sp` is the summing node on the OTA's `inn`, `sn` the one on `inp`, and
  `op`/`on` are the OTA's `outp`/`outn`.
- A control `x` closes its switches when high. Every control comes with its
  complement `x_b` from its own `clkdrv`.
- Every `ibias` port sinks a current that the bias cell sources from a pfet
  mirror into a diode-connected nfet_01v8 (L = 1 um) inside the user.
- `vbcm` is the gate voltage of a diode-connected nfet_01v8 (L = 1 um) at
  2.5 uA per um of width. The OTA's common-mode control devices run at that
  current density, so cmc = vbcm holds the outputs at vcm. It scales with the
  bias setting.
- Bias currents at 100 kS/s are 5 uA into each OTA, 2.5 uA into each
  comparator, and 5 uA in the vbcm replica. At 25 kS/s (`slow` high) every
  current is a quarter of that.

## Phase timing

One conversion is 32 phases. A phase lasts L = 8 clk at 100 kS/s and L = 32
clk at 25 kS/s. Within a phase the clk count c runs from 0 to L - 1.

- c = 0 is the non-overlap gap. A switch that is closed in this phase and not
  in the previous one closes at c = 1.
- A switch that is open in the next phase opens at the end of c = L - 1. An
  early switch (the unity-gain resets and C3's summing-node plate) opens one
  clk before that, at the end of c = L - 2.
- A switch that is closed in two consecutive phases stays closed across the
  gap between them.

Cycle k (1 to 10) takes phases 3k - 1 (p1), 3k (p2) and 3k + 1 (p3). Phases 0
and 1 track the input.

| control | closed in phases | early | function |
|---|---|---|---|
| trk | 0, 1 | no | sampler on, C4 on the input |
| rst2 | 0, 1, every p2 | yes | amp2 unity-gain reset |
| smp2 | every p2 | no | C4 left plates on amp1's outputs |
| fb4 | every p1 and p3 | no | C4 in amp2's feedback |
| c3l | every p2 and p3 | no | C3 left plates on amp1's outputs, crossed |
| c3s | every p2 and p3 | yes | C3 right plates on amp2's summing nodes |
| rst1 | 0, 1, every p1 | yes | amp1 unity-gain reset |
| smp1 | 0, 1, every p1 | no | C1 and C2 left plates on amp2's outputs |
| fbc2 | every p2 | no | C2 in amp1's feedback |
| fbc1 | every p3 | no | C1 in amp1's feedback |
| c1a_up, c1a_dn, c1b_up, c1b_dn | every p2, by digit | no | C1 halves to the reference |
| c2a_up, c2a_dn, c2b_up, c2b_dn | every p3, by digit | no | C2 halves to the reference |
| phi_a | even phases | no | CMFB refresh caps on vcm and vbcm |
| phi_b | odd phases | no | CMFB refresh caps across the sense caps |
| latch | c = L/2 of every p1, and of phase 31 | no | comparator strobe |
| init | while in reset | no | summing nodes to vcm, cmc to vbcm |

C1 and C2 are each split into halves a and b on both sides. A control `up`
puts the half's positive side on vrefp and its negative side on vrefn, and
`dn` does the reverse. The digit sets the halves as follows.

| digit | half a | half b |
|---|---|---|
| +1 | up | up |
| 0 | up | dn |
| -1 | dn | dn |

The digit is +1 when `hi` is set, -1 when `lo` is clear, and 0 otherwise. It
is registered at the end of the strobe and drives the reference controls of
the following p2 (C1) and p3 (C2).

The comparators are strobed in the middle of the phase because their
kick-back moves the residue on both edges of latch. Amp1 takes its sample
of the residue when rst1 opens at the end of c = L - 2, and a move held
there is shared by C1 and C2, so the averaging cannot remove it. With the
strobe at c = L/2, latch rises 3 clk and falls 2 clk (78 ns) before that
instant at 100 kS/s, 15 and 14 clk before it at 25 kS/s, and the residue
has settled for 3 clk after smp1 loads it at c = 1 before the decision.

## Reference input

The reference ladder is eight res_high_po segments of 0.5/72 um, about
48.5 kohm each at tt, so it draws about 1.5 uA from vrefp to vrefn. Through
the 50 ohm reference source of the testbenches that is a drop of 0.08 mV a
side, 0.03% of the 0.6 V reference. The switched capacitors draw charge
from the reference only at the edges of p2 and p3, and the 100 pF of
decoupling in the testbenches supplies it.

## Switches and drivers

Every switch is a transmission gate of LVT devices, its nfet on the control
and its pfet on the complement from the same `clkdrv`. The driver's out
leads out_b by 0.22 to 0.46 ns into the largest switch (clkdrv
configuration), so each gate loses its nfet channel first. Drivers with
matched edges read a larger stage gain error (see the design failures), so
the skew is kept.

c3s is the one switch that opens while its stage is in feedback, so the part
of its channel charge that reaches amp2's summing node stays on C4. It is a
quarter of the size of the other summing-node switches (pfet 3/0.35 um, nfet
1.5/0.15 um), about 1.6 kohm at ss_cold, which with C3 is a pole near
200 MHz.

## OTA

Both stages use the same two-stage fully differential Miller OTA (`ota`).
The first stage is an LVT nfet pair (40/1 um, 15 uA a side at full bias)
with LVT cascodes and LVT pfet loads (80/4 um). The cascode gate comes from
an LVT pfet follower on the tail node, so the pair keeps 0.13 to 0.31 V of
Vds at any input common mode. The tail (56/2 um, 30 uA) is mirrored from a
diode of its own length and stays saturated down to an input common mode of
about 0.7 V at ss_cold, while the summing nodes stay between 0.77 and
1.14 V in the stage bench at every corner.

The first-stage common mode is set by a local loop. Two small LVT pairs
(5 uA each) compare x1 and x2 with x_ref, and their x_ref-side drains drive
the diode that biases the loads. x_ref is the gate of a replica of the
second-stage pfet at 1/12 of its current, so the local loop sets the second
stage at its design current. A 1.25 uA pull-down on each of x1 and x2 lets
the local loop hold x near x_ref when the pair is off, so an OTA whose
outputs start at 0 V recovers while init is high. Without init, in hold,
both stages stay at 0 V at every corner, so only a reset clears that
state.

The second stage is an LVT pfet (64/1 um, about 60 uA) with an nfet sink in
two parts: two thirds fixed from ibias and one third on cmc at the vbcm
density. The output common-mode loop therefore runs through one stage.
Miller Cc (1.5 pF) goes from each output to x through a native nfet in
triode whose gate comes from a native diode on x_ref, so the nulling
resistance follows the bias current in both settings.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| A0 over +/-0.6 V of output, full bias (dB) | 85.8 | 85.3 | 81.3 |
| A0, quarter bias (dB) | 82.6 | 82.5 | 77.4 |
| unity-gain frequency, 2.5 pF a side, full bias (MHz) | 30.8 | 33.9 | 29.4 |
| supply current, full bias (uA) | 182 | 191 | 186 |
| slew, tail over Cc (V/us) | 20 | 20 | 21 |

A0 at full bias comes from the ota bench. The other figures come from
design runs outside CI on the same schematic. The unity-gain frequency at
ff_hot is below the 30 MHz of the budget, and the stage still settles well
inside its phase, as the stage bench shows.

## Layout

The drawn cells are Magic Tcl scripts in `layout/`, one a cell, which place
the kit's devices and draw their own wires. `layout/common.tcl` holds the
rect, via, pin, device and strip procedures that the scripts source. `make layout` writes
`build/layout/CELL.gds`, and each drawn cell has its own configuration of
kind analog in `signoff/` (DRC, LVS, extraction and one row on the cell).
The two stages place the drawn ota, cmfb and switch cell as instances and
draw the wires between them. The converter testbenches simulate the flat
extraction of mdac, avg, sampler and the 23 clkdrv instances through their
`layout` keys in `signoff/midca.toml`; the loop and OTA testbenches
simulate the extracted ota, cmfb and switch cells on their own.

| cell | size (um) | area (um2) | own row | pictured in |
|---|---|---|---|---|
| mdac | 168.5 x 229.3 | 38639 | mean of the two residues against two, stage alone | `doc/layout_mdac.png` |
| avg | 247.9 x 95.7 | 23729 | averaged residue against the mean of its inputs, stage alone | `doc/layout_avg.png` |
| mdac_sw | 168.5 x 88.8 | 14967 | closed unity-gain reset (and the planted layout fault) | `doc/layout_mdac_sw.png` |
| avg_sw | 96.0 x 95.7 | 9189 | closed unity-gain reset | `doc/layout_avg_sw.png` |
| ota | 68.6 x 114.4 | 7848 | A0 with the drawn CMFB | `doc/layout_ota.png` |
| cmfb | 48.0 x 20.7 | 992 | closed init switch from cmc to vbcm | `doc/layout_cmfb.png` |
| sampler | 13.2 x 21.3 | 281 | closed resistance, 0.6 to 1.2 V | `doc/layout_sampler.png` |
| clkdrv | 8.6 x 7.6 | 66 | slowest edge into the amp2 reset gates | `doc/layout_clkdrv.png` |

The two stages take 0.062 mm2 against the plan's 0.05 mm2 for the drawn
core, and the cells inside them 0.042 mm2. mdac stacks mdac_sw, the OTA and
the CMFB on one axis, which leaves most of the width beside the OTA empty;
a placement with the OTA turned under mdac_sw would bring the pair near
0.05 mm2. With the sampler and the 23 drivers the drawn part is 0.064 mm2.

- mdac_sw places the eight 0.25 pF halves of C1 and C2 in a 4 x 2
  common-centroid core with a ring of dummies tied to vss. Each half has one
  switch stack beside it, and the negative half mirrors the positive one.
  The summing nodes are the shared top plates on metal4.
- avg_sw places, for each half, a row of dummy, C4, C4, dummy and C3, with
  the negative half mirrored about the cell's axis. C3 sits at the row's
  end with no dummy beyond it. Its switches sit under the plates they
  serve.
- ota places its input pair and its first-stage loads each as ABBA halves
  with dummies at the row ends, mirrors the rest of the devices about the
  cell's axis and puts one Cc on each side. The three native nfets share one
  thick-oxide region.
- cmfb places the sense and refresh capacitors of each output symmetric
  about the axis, with the init switch on the axis.
- The open unity-gain reset couples each output to its own summing node by
  2.5 fF (mdac_sw) and 6.6 fF (avg_sw), a capacitor in parallel with the
  feedback capacitor that the averaging does not cancel. Both cells carry
  always-off copies of the reset pair, connected crosswise from each output
  to the other half's summing node and drawn with the same strips, so the
  couplings cancel by construction (2.51 against 2.48 fF, and 6.60 against
  6.58 fF). avg_sw has the same copies of its c3s switch, which keep the
  released C3 plate from moving the held residue.
- mdac places mdac_sw, amp1 and its CMFB on one axis. The summing nodes
  leave from the inner joint of the plate columns, cross the reference and
  input rails on metal5 over a metal4 screen tied to vcm, and reach the OTA
  inputs 5.5 um from the axis.
- avg places the CMFB, amp2 turned by 90 degrees and avg_sw on one axis.
  The summing nodes run on metal5 between the control lines, and one
  metal4 finger under each run, over the other input's riser, matches
  avg_sw's coupling to the crossed input with the same coupling to the
  direct one (0.42 against 0.44 fF).
- sampler mirrors its two transmission gates about the axis, with trk and
  trk_b shared below them and tapped at mirrored places.
- clkdrv has one column a stage between full-width rails, with the input on
  the left edge and both outputs on the right.

## Logic implementation

The sequencer is placed and routed by the stock OpenROAD flow scripts on
sky130hd, with the settings in `flow/config.mk` and the constraints in
`flow/constraint.sdc`. The flow bench (`bash flow/run.sh`, or `make flow`)
runs the whole flow and the flow's KLayout DRC from scratch into
`build/flow`, then times the final database again with one corner's Liberty
loaded at a time. `scripts/flow_figures.py` reads the reports and prints the
figures.

- The flow repairs two corners in one session, ss_100C_1v60 for setup and
  ff_n40C_1v95 for hold, with 0.1 ns of margin on each. The SDC derates every
  cell and net by 5% (early 0.95, late 1.05).
- The clock tree is built from clkbuf_2 and clkbuf_4 only. The default tree
  of nine clkbuf_16 also met timing and drew 90 uA in place of 72 uA at tt.
- Both corners are timed on the flow's own extraction, which has one
  nominal RC corner.
- The DRC deck is the platform's, run on one thread. Violations count the
  detailed router's DRC errors, the nets that fail its antenna check and the
  KLayout markers.

| ports | constraint | reason |
|---|---|---|
| hi, lo | input delay 1 ns min, 15 ns max, driven like a nor2_1 | they move only after latch rises and resolve within 10 ns, and are captured at the edge that ends the strobe |
| rst_n, speed | 5 ns max delay, no hold check | asynchronous, each released through a two-stage synchroniser |
| the 23 switch controls | settled 5 ns after clk, 15 fF | first inverter of a clkdrv and up to 100 um of wire |
| dout, valid, ovr, track | 10 ns output delay, 10 fF | registered by the chip on the next clk |

The figures below are from the flow bench in the clean-clone CI run of
commit 48e5031, whose sequencer strobes the comparators at c = L/2.

| figure | value |
|---|---|
| cells (with taps, without fill) | 635, of which 64 flip-flops |
| cell area | 4400 um2, 48% of the core |
| die | 99.0 x 99.0 um |
| violations (routing, antenna, DRC) | 0 |
| worst setup slack, ss_100C_1v60 | 2.008 ns, at the latch port |
| worst hold slack, ff_n40C_1v95 | 0.154 ns, into the speed synchroniser |
| logic supply current, tt_025C_1v80 | 68.6 uA (123.5 uW at 1.8 V) |

Setup is bound by the 5 ns given to the switch controls. The same flow at
commit 64d7312, with the strobe in the last clk of the phase, gave
1.966 ns, 0.151 ns and 67.1 uA.

The logic current is an estimate. It comes from OpenSTA's power report on
the routed design at 25.6 MHz, with every data input toggling in one clk
cycle of ten and that activity carried through the registers and gates.
At commit 64d7312 the flip-flops took 57% of it, almost all on their
clock pins, and the clock tree 37%. Five times the input activity added
38 uW in a trial run,
so the estimate depends little on the assumed activity. The datasheet adds
it to the supply current of the transistor run, in which the logic runs in
d_cosim.

## Real-number model

`rtl/midca_core_model.sv` models the analog core with the ports of the
transistor core (`core` in `spice/core.spice`), so the real sequencer runs
around it as it runs around the transistors. It acts on the edges of the
switch controls and holds amp2's output (the residue) as a real number.

| event | model |
|---|---|
| trk falls (end of track) | residue = g_t (vinp - vinn) + o_t + n_track |
| smp1 falls (end of p1) | held = residue + n_sample |
| fbc2 rises (p2) | digit d from the reference controls of C1 |
| fbc1 rises (p3) | residue = mean of v1a and v1b + n_release, with target G_d held - d Vref + o_d + c held^3 |
| c3s falls (end of p3) | residue += (C3 / C4) n_c3 |
| latch rises | hi = residue > t_hi, lo = residue > t_lo |

amp1 settles with one pole of time constant tau: v1a = T (1 - e^(-t/tau))
from reset, and v1b = T + (v1a - T) e^(-t/tau) from v1a, where t is the
length of p2 and T the target. Both outputs are clipped at the OTA's swing.
Every n is a normal draw of its own sigma from a seeded generator that
gives the same draws in Icarus and Verilator. With `+noiseless` they are
zero.

The parameters are measured at the corner by the command benches `model`
and `agree` (`scripts/model_bench.py`), through the corner's header and
netlist, on the drawn stages where they are drawn:

| parameters | bench | how |
|---|---|---|
| g_t, o_t, G_d and o_d for each digit, c | `benches/model_cycle.sp` | two conversions of six cycles with forced digits at +/-0.51 V, four held inputs a digit, the comparators strobed as the sequencer strobes them; least squares on the held input and residue read as amp1 samples |
| t_hi, t_lo | `benches/model_comparator.sp` | the bias, the ladder and both comparators on a 30 mV ramp through each threshold, one decision every 78 ns |
| tau at each bias setting | `benches/model_ota.sp` | tau = 1 / (2 pi beta f_u), with f_u from the OTA's open-loop gain and beta = C2 / (C1 + C2) = 0.5 |
| n_track, n_sample, n_release, n_c3 | `benches/model_noise.sp` | `.noise` of both stages in each switch configuration (below) |
| swing | none | vdd - 0.4 V, an estimate; only overloads reach it |

## Noise estimate

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the model's noise is an estimate from `.noise`. The noise
deck holds both drawn stages, the sampler and the comparator load in the
switch configuration just before each sampling switch opens, with the
operating point set as in the loop bench. The output of each analysis is
the voltage that the opening switch freezes on its capacitors, as it
reaches the held input or the residue, integrated from 10 Hz to 100 GHz:

| event | configuration | frozen voltage |
|---|---|---|
| track | sampler on, amp2 in unity-gain reset | across C4 as rst2 opens |
| p1, every cycle | amp1 in unity-gain reset, amp2 holding through C4 | across C1 and C2 as rst1 opens |
| p2, every cycle | amp1 amplifying, amp2 in reset with C3 and C4 on amp1 | charge of amp2's summing node over C4 as rst2 opens |
| p3, every cycle | amp1 exchanged, amp2 averaging | across C3 as c3s opens |

Each value therefore holds the kT/C of the switches and the sampled noise
of both OTAs in that configuration. The noise figure of the model bench,
`noise_uv`, is the input-referred sum of one conversion:
n_track^2 + sum over the ten cycles of (4 n_sample^2 + n_release^2 +
n_c3^2 / 4) / 4^k. The comparators' noise, the reference's and the clock's
jitter are not counted. The first estimate took the OTA alone in unity gain
with 1 pF of load and added kT/C from the capacitor sizes. It gave 470 uV at
tt and 56.3 dB, and is replaced by the deck above, which keeps the real
loads, switches and both OTAs.

## Model figures

The model bench runs the model and the sequencer in Verilator
(`build/rtl/model/Vmidca_model_tb`, built by `make rtl`), which runs the
long records about 80 times faster than Icarus.

- DNL and INL come from a code-density ramp from -0.62 to +0.62 V over
  36,864 conversions at 100 kS/s (36 hits a code on average). A code's
  width is its share of the hits over the mean of codes 1 to 1022, and INL
  is the running sum of the DNL, so it is the end-point INL.
- SNDR comes from 4096 conversions of a -1 dBFS tone of 2039 periods
  (49.78 kHz at 100 kS/s), without a window. Noise and distortion are every
  bin but DC and the tone's.
- The noise draws use seed 1. With 36 hits a code, noise of 0.35 LSB rms
  moves each code's count by a few hits, which is most of the DNL below.

The agreement bench runs the same characterisation, then `benches/adc.sp`
on the transistors (included, not copied), and the model on the six inputs
that the transistor converter sampled, at the same speeds, with the noise
off because the transistors make none in a transient.
