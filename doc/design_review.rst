Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second reading of the plan added the cases D1
to D4, and D5 records a change we made to the switch plan. The changed plan
(D2 to D5, the bias currents, the CMFB clocking and the sequencer's timing)
was reviewed again by a reviewer who had only the specification and the
changed plan, which gave E1 to E4. The rework of the OTA changed the
architecture again, and its plan (a local first-stage common-mode loop on a
replica, a long single tail, cmc on part of the output sinks) was reviewed
by a reviewer who had only the specification and that plan, which gave O1
to O12. The reviewer built a rough transistor model of the plan, so its
figures show mechanisms rather than the final design. S1 is the comparator
strobe on amp1's sampling edge, and moving the strobe to the middle of the
phase was reviewed the same way, which gave S2 to S8 from small ngspice
runs of the reviewer's own comparator and a linear model of amp2. Each row names the
failing case, its severity, the fix, and the test or run that covers it.
Status says whether that test or run exists and passes today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - C3 released at its left plate at the end of p3 injects a charge that
       follows v1b into C4, a gain error of 0.06 to 0.23%.
     - serious
     - C3 is released by its summing-node plate switch (``c3s``) one clk
       before its left-plate switch (``c3l``), so the injection is a
       constant offset.
     - stage bench, every corner and the 20-sample mismatch run
     - met: 0.0197, 0.0371 and 0.0032% at tt, ss_cold and ff_hot, 0.0096 to 0.0414% over 20 mismatch samples, comparators strobed (clean-clone CI run of commit 48e5031, drawn core)
   * - R2
     - A standard transmission gate at 0.9 V, ss_cold and 1.62 V is about
       65 kohm, which puts a pole inside the reset loop and starves the
       sampler.
     - serious
     - LVT transmission gates, bodies at the rails (see D5), with the
       unity-gain resets and the sampler at or below 1 kohm at ss_cold,
       1.62 V and 0.9 V. A digit of 0 splits C1 and C2 between vrefp and
       vrefn, so no switch goes to vcm in the signal path.
     - loop and stage benches at ss_cold; switch resistance run (below)
     - met: 783 ohm reset (drawn) and 932 ohm sampler at ss_cold; loop rows met with the reworked OTA
   * - R3
     - At ss_cold the ramp crosses 1.62 V at its last point, and at ff_hot
       a plain beta multiplier moves 12 %/V while the supply still ramps.
     - serious
     - t0 = 100 us x 1.62/vdd from the ramp, a 20 us hold, and a bias whose
       outputs stay within 1% from 1.62 to 1.98 V.
     - startup bench, both settings, every corner
     - met: 0 us at every corner and setting, 0.28 to 0.82% over the supply range
   * - R4
     - The noise list missed amp2's summing-node release, C3's release and
       the OTAs' sampled noise, which fails the SNDR row with Cc = 0.5 pF.
     - serious
     - Noise budgeted at ff_hot from every sampling event, Cc >= 1.5 pF,
       THD budgeted at -68 dBc, tone at -1 dBFS.
     - model bench at every corner, noise from .noise of the drawn stages
       in each sampling configuration; noise budget table in the datasheet
     - missed at ff_hot: 57.06, 58.15 and 56.08 dB at tt, ss_cold and
       ff_hot with 406, 325 and 484 uV of noise (clean-clone CI run of
       commit 48e5031); the OTAs' sampled noise, not Cc or kT/C, sets it (three
       attempts in the design failures)
   * - R5
     - round(raw/4) leaves ties open, and the end inputs of +/-0.57 V land
       on ties.
     - moderate
     - code = clamp(512 + ((raw + 2) >>> 2), 0, 1023) everywhere, end
       inputs at +/-0.5705 V.
     - sequencer testbench and the testbench around the real-number model
       (ties on both sides); measurement tests
     - both pass (279 and 1867 checks); measurement tests pass
   * - R6
     - ``ovr`` never rises for a negative overload.
     - moderate
     - ``ovr`` when all eleven digits are equal.
     - sequencer testbench and the seq bench around the real-number model,
       +/-0.65 V at both speeds
     - both pass; the seq bench catches the planted rounding fault
   * - R7
     - One input per digit gives no slope.
     - moderate
     - Two held inputs per forced digit, a slope per digit, the worst
       printed.
     - stage bench and its measurement tests (known slopes, worst in either
       order)
     - met; tests pass
   * - R8
     - The logic current is 60 to 80 uA and the transistor run cannot see
       it.
     - minor
     - Logic budgeted at 80 uA from the flow's power report.
     - flow bench
     - met: 68.6 uA at tt from the flow's power report on the routed
       sequencer (clean-clone CI run of commit 48e5031), an estimate
   * - D1
     - A bias that never starts carries only leakage, which is constant at
       the end of the hold, so t_start_us reads 0 and passes.
     - serious
     - The start-up figure fails unless every output current at the end of
       the hold lies within a band around its design value for the corner
       and setting.
     - startup bench and its measurement tests (dead-bias case)
     - fixed: a final current outside a factor of two of its design value fails the figure; dead-bias test passes
   * - D2
     - An OTA with an nfet input pair in unity-gain reset can power up with
       its outputs at a rail and stay there.
     - serious
     - Both stages tie their summing nodes to vcm while ``init`` is high,
       which the sequencer holds during reset. A small switch also ties
       each cmc to vbcm while init is high.
     - power-up bench, a supply ramp with no initial conditions at every
       corner
     - met: the power-up row reads 0 LSB at every corner
   * - D3
     - A sampler switch whose body follows the signal forward-biases its
       junction when the multiplexer selects an overloaded channel after
       track.
     - serious
     - Every switch body sits at its rail (D5), so no junction of an open
       switch can be forward-biased by the signals. A run with the channel
       change holds channel A while channel B at -1.0 V is selected.
     - channel-change bench at every corner
     - met: 0.06, 0.002 and 0.19 LSB at tt, ss_cold and ff_hot
   * - D4
     - The bias follows the ``speed`` pin at once, so a change in
       mid-conversion starves a conversion that is still marked valid.
     - serious
     - The bias input ``slow`` comes from the sequencer's registered speed,
       which changes only at the start of a conversion.
     - adc bench (speed rises in the middle of the fourth conversion);
       sequencer testbench
     - met: the fourth code at tt is 1000 against 999
   * - D5
     - Bodies tied to the signal side need a p-well over deep n-well for
       each nfet and leave D3 open.
     - moderate
     - LVT devices with bodies at the rails, made wider for the same
       resistance: 30 um pfet and 10 um nfet for the resets and the
       sampler.
     - switch resistance run at ss_cold
     - met: see R2
   * - E1
     - At ss_cold the 792 ohm reset switch and the 1.65 pF summing node put
       a feedback pole at about 123 MHz, four times the loop's crossover.
       A two-stage macromodel set to 60 degrees at tt drops to 51 to 56
       degrees in unity-gain reset, against the 55 degree rows.
     - moderate
     - Phase margin is measured in the reset configurations with the real
       switch cells at ss_cold. The reset switches are widened if the loop
       bench shows the loss.
     - loop bench, ``pm_amp1_sample_deg`` and ``pm_amp2_sample_deg`` at
       ss_cold, both settings
     - met with the reworked OTA: 60 degrees or more in the resets at every corner and setting
   * - E2
     - The whole-converter run spent about 60 time points in every clk
       period and took 18.7 s for each simulated microsecond, about 54
       minutes a corner against a 10 minute budget.
     - serious
     - The transient's step limit defaulted to its 1 ns print step. It is now
       40 ns, and the clk edges remain breakpoints, so no edge is missed. The
       deck keeps ngspice's default tolerances. A comparison with tighter
       tolerances has not been run.
     - adc bench run times, recorded in the README
     - missed: 21.4, 24.3 and 22.1 minutes at tt, ss_cold and ff_hot on commit e0a8585, the three corners run together with nothing else on a machine of 8 EPYC cores at 2.0 GHz (drawn core, tanh clock without breakpoints, KLU, trtol 7); 9.3, 8.7 and 9.9 minutes on commit bc1b98b, before the stages were drawn, on a machine that was not recorded (see the design failures)
   * - E3
     - While rst_n is low phi_a is held high, so the CMFB's sense caps are
       never refreshed. After power-up they can hold the outputs, and
       through the resets the summing nodes, near vbcm (0.68 to 0.77 V)
       instead of vcm, and the small init switches cannot override an OTA.
     - moderate
     - A small switch in each CMFB ties cmc to vbcm while init is high, so
       the sense caps leave reset charged to vbcm - vcm. The discarded
       first conversion gives the CMFB 16 more refresh periods.
     - power-up bench at every corner
     - covered in part: an init switch now ties cmc to vbcm in reset, and the power-up row passes
   * - E4
     - The six held inputs of the stage bench kept the residue within
       +/-0.3 V, half the range that the loop uses, so an OTA that loses
       gain near its swing limit still passed.
     - minor
     - The held inputs are now +0.17/+0.58, -0.14/+0.14 and -0.58/-0.17 V,
       which reach a residue of +/-0.56 V.
     - stage bench
     - fixed
   * - O1
     - With the summing nodes following the outputs (reset, or hold on C4), an OTA whose outputs start at 0 V keeps its pair off, the local loop can only cut the load current, and the outputs stay at 0 V at ss_cold and ff_hot. In hold it latched from a common mode of 0.5 V.
     - serious
     - A 1.25 uA pull-down on each first-stage output (x1, x2) that does not depend on the input common mode, so the local loop holds x near x_ref with the pair off. 0.25 uA still latched in hold at ss_cold.
     - power-up bench at every corner (supply ramp from 0 V, no initial conditions); a latch transient from 0, 0.4 and 0.5 V in reset and hold at ss_cold and ff_hot, both settings (design run, not in CI)
     - met: power-up 0 LSB; the latch run recovered in all 16 cases, but in hold without init both stages stay at 0 V, so a reset is required after power-up
   * - O2
     - The local loop overrides the first cut's positive loop rather than removing it, so the loop at the load gates reads negative at DC, and the polarity and device types of the local amplifier were not stated.
     - moderate
     - The x_ref-side drains feed the load-gate diode, loads and diode are LVT pfets. The loop at the load gates has one right-half-plane pole with the loop broken and one counter-clockwise encirclement, so it is stable.
     - Tian probe at the load-gate node, amp2 at full bias, four states, three corners (design run, not in CI)
     - crosses unity once at 3.0 to 3.2 MHz, 41 to 57 degrees from the critical point; amp1 and quarter bias not probed
   * - O3
     - Indirect compensation into the cascode source returns the differential gain above unity near 160 MHz at -194 degrees, and amp2 in hold oscillated at ss_cold.
     - serious
     - Miller Cc (1.5 pF) into x through a native nfet in triode whose gate tracks the bias, so the nulling resistance follows the bias setting and corner.
     - loop bench, every corner and both settings
     - met: 60.8 degrees worst over the six rows; gain margin at least 12.75 dB at the first -180 degree crossing (design run)
   * - O4
     - Regular pfet loads leave the local amplifier no headroom at ff_hot, and LVT loads at L = 2 um cost A0 there.
     - moderate
     - LVT pfet loads of 80/4 um.
     - ota bench (A0 over +/-0.6 V of output) at every corner
     - met: see the ota_gain row; 77.4 dB at quarter bias and ff_hot in a design run, outside the row
   * - O5
     - A two-diode replica for vcas leaves the pair 0.12 V of Vds at ff_hot.
     - moderate
     - vcas from an LVT pfet follower on the tail node, so the pair keeps 0.13 to 0.31 V at any input common mode.
     - ota and stage benches at every corner
     - met
   * - O6
     - gm1/Cc gives 24.5 to 30.7 MHz against the plan's 30 MHz.
     - moderate
     - Input pair widened to 40/1 um.
     - open-loop design run with 2.5 pF on each output
     - open: 29.4 MHz at ff_hot with 2.5 pF, 30.8 and 33.9 MHz at tt and ss_cold; settling is met in the stage bench
   * - O7
     - x - x_ref sets the second-stage current to about 1% a mV, and the OTA could draw 230 uA.
     - moderate
     - Tail mirrored from its own L = 2 um diode fed from the replica.
     - operating points at every corner (design run); supply current of the adc bench
     - x - x_ref within 6 mV, 182 to 191 uA an OTA at full bias
   * - O8
     - While init holds cmc at vbcm, the output common mode is open loop and drifts.
     - serious
     - No change: init lasts only while rst_n is low, the summing nodes are tied to vcm then, and the first conversion after reset is discarded.
     - stage bench (init for its first microsecond) and power-up bench at every corner
     - met: stage and power-up rows pass at every corner
   * - O9
     - The plan had no noise budget.
     - minor
     - Noise is budgeted in the architecture and is estimated from .noise with the model.
     - model bench, noise_uv at every corner
     - estimated: 406, 325 and 484 uV at tt, ss_cold and ff_hot against the 250 uV budget (see R4)
   * - O10
     - 200 uA in all is ambiguous.
     - minor
     - The budget is per OTA and bias setting.
     - supply current of the adc bench
     - 182 to 191 uA an OTA at full bias, 48 to 52 uA at quarter bias (design run)
   * - O11
     - Values the plan leaves out (input common mode, sink split, local amplifier currents).
     - minor
     - Given in the schematic notes: sink two thirds fixed and one third on cmc, 5 uA local tails.
     - none of its own
     - noted
   * - O12
     - Crossing unity once fails at quarter bias through the image of O3.
     - minor
     - Fixed with O3.
     - loop bench, both settings
     - met: every common-mode loop in phase at DC with one crossing
   * - S1
     - latch rose as rst1 opened, so comparator kick-back moved amp1's sample: 0.122% at tt.
     - serious
     - Strobe at c = L/2.
     - stage bench, every corner and 20 samples; fault strobe_on_sample
     - met: 0.0197% at tt, 0.0096 to 0.0414% over 20 samples
   * - S2
     - The stage reads 0.168% at ff, 1.62 V and 85 C with latch held low, which no strobe timing mends.
     - serious
     - No change here. The error comes from the low gate drive of the transmission gates near 0.9 V at that crossing (crossings notes).
     - stage bench at the crossings (make crossings)
     - open: 0.167% at ff_lv_hot (stage bench at the crossings, commit 48e5031)
   * - S3
     - A preamplifier pair taken as (res_p, res_n) sits 150 mV off balance at the trip point and gives a few mV at quarter bias, so hi failed to set in 2 of 6 seeds at ss.
     - serious
     - None needed. The plan described the pairs wrongly: each pair takes one input and one tap (inp with thp, thn with inn), so both are balanced at the trip point.
     - adc bench, two inputs at 25 kS/s at every corner
     - met: codes 173 and 813 at 25 kS/s, ideal at every corner (CI of 48e5031)
   * - S4
     - A speed change inside a p1 could end it with no strobe or with two.
     - moderate
     - None needed. slow is loaded only at c = 0 of phase 0, so L holds for a whole conversion.
     - seq bench (speed changes, eleven strobes a conversion, no stray strobe)
     - met: 0 failures
   * - S5
     - A model that sets its residue at the end of p3 reads 0 for d11 at the middle of phase 31.
     - moderate
     - None needed. The model sets the residue as fbc1 rises, at the start of p3.
     - seq bench (independent digit and code reference), agree bench
     - met: 0 seq failures, model and transistor codes equal at every corner (CI of 48e5031)
   * - S6
     - If d11 replaced the registered digit, C2's reference controls would change inside phase 31.
     - minor
     - None needed. The reference halves load only at strobes in p1, and the strobe of phase 31 changes raw alone.
     - midca_seq_tb (every control against the phase table at every clk)
     - met
   * - S7
     - The plan gave both strobe edges 3 clk before the sample, but latch falls 2 clk (78 ns) before it at 100 kS/s and 14 clk at 25 kS/s.
     - minor
     - Design notes corrected. The reviewer found under 0.1 uV of the kick left at the sample at every worst corner and both settings.
     - none of its own
     - fixed
   * - S8
     - Decisions of a few mV at quarter bias were not monotonic at reltol 1e-3 in the reviewer's runs, and each strobe adds time points.
     - moderate
     - No change. The decks that measure the stage gain force their digits and run at reltol 1e-4, and the redundancy absorbs decision errors in the adc bench.
     - adc bench codes at every corner; stage bench run time
     - met: ideal codes at every corner (CI of 48e5031); the strobes add 22% time points (10,694 to 13,085) to the stage bench at tt
