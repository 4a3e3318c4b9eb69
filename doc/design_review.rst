Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second reading of the plan added the cases D1
to D4, and D5 records a change we made to the switch plan. The changed plan
(D2 to D5, the bias currents, the CMFB clocking and the sequencer's timing)
was reviewed again by a reviewer who had only the specification and the
changed plan, which gave E1 to E4. Each row names the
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
     - see below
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
     - see below
   * - R3
     - At ss_cold the ramp crosses 1.62 V at its last point, and at ff_hot
       a plain beta multiplier moves 12 %/V while the supply still ramps.
     - serious
     - t0 = 100 us x 1.62/vdd from the ramp, a 20 us hold, and a bias whose
       outputs stay within 1% from 1.62 to 1.98 V.
     - startup bench, both settings, every corner
     - see below
   * - R4
     - The noise list missed amp2's summing-node release, C3's release and
       the OTAs' sampled noise, which fails the SNDR row with Cc = 0.5 pF.
     - serious
     - Noise budgeted at ff_hot from every sampling event, Cc >= 1.5 pF,
       THD budgeted at -68 dBc, tone at -1 dBFS.
     - model bench (not built yet)
     - open
   * - R5
     - round(raw/4) leaves ties open, and the end inputs of +/-0.57 V land
       on ties.
     - moderate
     - code = clamp(512 + ((raw + 2) >>> 2), 0, 1023) everywhere, end
       inputs at +/-0.5705 V.
     - sequencer testbench (ties on both sides); measurement tests
     - see below
   * - R6
     - ``ovr`` never rises for a negative overload.
     - moderate
     - ``ovr`` when all eleven digits are equal.
     - sequencer testbench, +/-0.65 V at both speeds
     - see below
   * - R7
     - One input per digit gives no slope.
     - moderate
     - Two held inputs per forced digit, a slope per digit, the worst
       printed.
     - stage bench and its measurement tests (known slopes, worst in either
       order)
     - see below
   * - R8
     - The logic current is 60 to 80 uA and the transistor run cannot see
       it.
     - minor
     - Logic budgeted at 80 uA from the flow's power report.
     - flow bench (not built yet)
     - open
   * - D1
     - A bias that never starts carries only leakage, which is constant at
       the end of the hold, so t_start_us reads 0 and passes.
     - serious
     - The start-up figure fails unless every output current at the end of
       the hold lies within a band around its design value for the corner
       and setting.
     - startup bench and its measurement tests (dead-bias case)
     - see below
   * - D2
     - An OTA with an nfet input pair in unity-gain reset can power up with
       its outputs at a rail and stay there.
     - serious
     - Both stages tie their summing nodes to vcm while ``init`` is high,
       which the sequencer holds during reset. A power-up run that ramps
       vdd from 0 V with no initial conditions is still to be written.
     - power-up run (not built yet)
     - open
   * - D3
     - A sampler switch whose body follows the signal forward-biases its
       junction when the multiplexer selects an overloaded channel after
       track.
     - serious
     - Every switch body sits at its rail (D5), so no junction of an open
       switch can be forward-biased by the signals. A run with the channel
       change is still to be written.
     - channel-change run (not built yet)
     - open
   * - D4
     - The bias follows the ``speed`` pin at once, so a change in
       mid-conversion starves a conversion that is still marked valid.
     - serious
     - The bias input ``slow`` comes from the sequencer's registered speed,
       which changes only at the start of a conversion.
     - adc bench (speed rises in the middle of the fourth conversion);
       sequencer testbench
     - see below
   * - D5
     - Bodies tied to the signal side need a p-well over deep n-well for
       each nfet and leave D3 open.
     - moderate
     - LVT devices with bodies at the rails, made wider for the same
       resistance: 30 um pfet and 10 um nfet for the resets and the
       sampler.
     - switch resistance run at ss_cold
     - see below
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
     - see below
   * - E2
     - The whole-converter run spent about 60 time points in every clk
       period and took 18.7 s for each simulated microsecond, about 54
       minutes a corner against a 10 minute budget.
     - serious
     - The transient's step limit defaulted to its 1 ns print step. It is now
       40 ns, and the clk edges remain breakpoints, so no edge is missed. The
       deck keeps ngspice's default tolerances.
     - adc bench run times, recorded in the README
     - see below
   * - E3
     - While rst_n is low phi_a is held high, so the CMFB's sense caps are
       never refreshed. After power-up they can hold the outputs, and
       through the resets the summing nodes, near vbcm (0.68 to 0.77 V)
       instead of vcm, and the small init switches cannot override an OTA.
     - moderate
     - Not fixed yet. The discarded first conversion gives the CMFB 16
       refresh periods. The power-up run with the sense caps charged to
       0 V and +/-0.5 V must show the first valid code.
     - power-up run (not built yet)
     - open
   * - E4
     - The six held inputs of the stage bench kept the residue within
       +/-0.3 V, half the range that the loop uses, so an OTA that loses
       gain near its swing limit still passed.
     - minor
     - The held inputs are now +0.17/+0.58, -0.14/+0.14 and -0.58/-0.17 V,
       which reach a residue of +/-0.56 V.
     - stage bench
     - fixed
