Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan and reported only faults they could show. A second reading of the plan and the specification found three more cases (C1 to C3), which were then run on the circuit. Design work found one more at the slow corner (N1), an architecture change, and one at tt (N2). Its two proposed fixes were reviewed the same way before either was built, and that review's findings are A1 to A3 for the dropped proposal and S1 to S5 for the adopted one. The table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. Where a test is not built yet, the table says so, and the item is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A dead zone of 0.25 mV half-width at each summing node gives -44.6 to -46.6 dBc THD for 400 mVpp at 200 kHz, because the rest-point error is carried into every integrator through its branches, nearly in phase.
     - Serious
     - Budget the signal-correlated summing-node residual at the sampling edge to 0.08 mV on every integrator, with the highest stage-1 times stage-2 gain in integrator_in. The model keeps every summing node as a state.
     - settle_in, settle_mid and settle_out print residual_mv now. The model test with a forced 0.25 mV dead zone and the thd row need the model, which is not built yet (pending).
   * - R2
     - The common-mode path through the leapfrog is positive feedback (1.17 per cycle with the CMFBs idle). Sized by branch over CF, the CM loop of integrator_mid grows by 1.2 to 2.8 per cycle.
     - Serious
     - Each CMFB removes 30% to 70% of its output CM error per refresh at every corner, with the integrator clocks stopped and running.
     - cmfb bench (integrator_mid, cmc 100 mV off, clocks stopped and running) with the project rows cmfb_ratio_* and cmfb_sign_*; cm_settled; wakeup prints each output CM at the clk_on edge.
   * - R3
     - After pe falls, the summing node floats with CF only and a light load, a 7 to 18 times faster loop, kicked by the summing-node switches. A limit cycle in hold passes any settle row timed from the amplify edge.
     - Serious
     - settle_ns is the later of amplify settling and hold settling, the hold phase timed from pe falling with its real light load.
     - settle_out, settle_in, settle_mid and settle_mismatch; wakeup prints each integrator's largest excursion between release and clk_on.
   * - R4
     - Gate-delay non-overlap doubles at ss, -40 C, so the next stage samples before the 8 ns that the settle row allows. A settle figure taken to the value at the end of the same phase cannot fail.
     - Serious
     - Non-overlap gap and early lead from res_high_po and MIM delays, window of at least 8.3 ns at every corner, settle reference from a stretched amplify phase, valid from p1e.
     - clockgen bench with the project rows clock_high, clock_gap and clock_window at every corner, and at the crossings outside CI; the settle benches print window_ns.
   * - R5
     - In power-down at ff, 1.98 V, 85 C, the output nfet with VCM on its drain conducts tens to hundreds of uA per half from the vcm pin, which a vdd-only figure never sees.
     - Serious
     - Output-stage gate clamps while hold is high, ring-amplifier n-wells on vdd, and the power-down figure sums the vdd and vcm pin currents.
     - powerdown at fast (pd_current), printing vdda, both pin currents and every output nfet current, and at every corner (pd_current_corners). At ff, 85 C, 1.62 V outside CI it reads 0.031 uA (`signoff sim benches/records.toml powerdown --corner fast --at vdd=1.62 --samples 0`, integrator_out extracted, doc/crossings.md).
   * - R6
     - A header switched on at en charges CF to about 0.9 V against the clamps in the 60 ns before release, so the filter wakes from a rail.
     - Serious
     - The header is switched by release, on the edge that opens the clamps.
     - startup prints cf_mv, the worse of the charge on CF once the clamps are off (hold below 10% of the supply) and at clk_on, with 300 mV differential on V2 (project row cf_at_release, at most 5 mV); wakeup at every corner.
   * - R7
     - The starting capacitor values give -3.56 dB at 2 MHz and a 1.56 dB response error.
     - Minor
     - model/coefficients.py fits CF of integrator_in and integrator_out (0.890 pF) to the prototype at 2 MHz.
     - tests/test_coefficients.py; the response bench (gain_2m, function_tt).
   * - R8
     - A full step on V2 moves the output only 33 mV, while the 2 pF load reset to VCM pulls an output at 150 mV per side back by 117 mV every cycle.
     - Minor
     - settle_out holds the output at its largest level with the load reset to VCM.
     - settle_out.
   * - R9
     - A 20 mV tone at 2 MHz reads -4.0 dB where 200 mV reads -3.0 dB, because the dead zone reads as loss.
     - Minor
     - Response tones of at least 50 mV.
     - response (60 mV differential per tone).
   * - R10
     - CI time rests on an unmeasured 600 points per cycle, and 75 to 95 runs.
     - Minor
     - Measure points per cycle on settle_out first, record each bench's CPU time, start the longest runs first.
     - doc/cpu_time.md; the first full CI run's time.
   * - R11
     - The serial wake-up order cannot reach the 1 us stretch.
     - Minor
     - The CMFB settles during amplifier start-up, and the integrator clocks start about 200 ns after en.
     - wakeup at every corner (wakeup, wakeup_stretch).
   * - R12
     - pfet_01v8 leaks about 2.4 nA/um at ff, 100 C, so the header alone can take the power-down share.
     - Minor
     - One header device simulated at fast before sizing.
     - powerdown at fast; the header check in doc/clocking.md.
   * - C1
     - With both output gates clamped, stage 2's dead-zone resistor sits between vdd and vss (0.2 mA per half at 10 kohm), and stage 2's pfet can conduct from a clamped drain back into vdda.
     - Serious
     - A transmission gate, off while hold is high, between stage 2's upper output and the clamped output-pfet gate. The ring amplifier has hold, holdb and vdd ports, and settling is tuned with the switch in place.
     - powerdown at fast (pd_current): 0.037 uA from the vdd and vcm pins together, each output nfet near 1 pA, in the schematic signoff run of 2026-12-20.
   * - C2
     - A fixed ready count can raise ready before the output has settled at the slow corner, or after 2 us, and the wakeup row passes either way.
     - Serious
     - The ready count is stated in the sequencer. wake_us is the later of ready and 1% settling.
     - wakeup at every corner, with the project row ready_after_settling (ready_margin_ns of at least 0). Ready rises 1.2255 us after en (READY_COUNT = 60), 249 ns after settling at tt, 269 ns at slow and 229 ns at fast (signoff run of 2026-12-21).
   * - C3
     - One set of phases cannot start the CMFB before the integrators.
     - Serious
     - Separate CMFB phases (c1, c2 and complements) gated by cmfb_on, integrator phases gated by clk_on, and separate CMFB phase ports on every integrator.
     - wakeup with the project row cmfb_starts_first (cmfb_lead_ns of at least 20). The CMFB phases start 140 ns before the integrator phases at every corner.
   * - N1
     - Found in design work, after the review. At ss, 1.62 V, -40 C an nfet_01v8_lvt switch with its source near 0.81 V has about 30 kohm um and a pfet_01v8 with its n-well on vdd about 71 Mohm um, so the first cut, at a VCM near mid-rail, could neither sample nor transfer its branches in a phase, its ring amplifiers' first stages ran at 1 to 5 uA, and gain_2m read -19.5 dB at slow.
     - Serious
     - Two architecture changes were reviewed (below). Proposal A was dropped for A1 to A3. Proposal B was adopted: the filter runs at VCM = 0.5 V at every corner, every switch sees 0.66 V or less at slow, and stage 1 of the ring amplifier is led by its pfet with an nfet_01v8_lvt on cmc setting the trip point.
     - Every bench takes the corner's vcm, and every switch's node voltage at slow is written beside its size (doc/integrators.md, Switches). The settle, startup, cmfb, response and wakeup benches at slow run in CI. What is still missed at slow is in signoff/pending.
   * - N2
     - Extracted integrator_out at tt: a 30 mV step from +50 mV takes 8.21 ns, settle_out's step 4.81 ns.
     - Moderate
     - None adopted. Six attempts each left a step unsettled or broke another row.
     - settle_steps bench, project row settle_steps (pending).
   * - A1
     - Proposal A (summing nodes at each stage 1's trip point, signal nodes at 0.5 V): every capacitor on a summing node holds the trip point minus VCM, which power-down resets, so the CMFB must supply and hold about 1 pC per summing node, with bottom-plate drive of 2.0 to 3.8 V.
     - Serious
     - Proposal A dropped.
     - None needed; shown by the review with single-cell runs.
   * - A2
     - Proposal A: at release the output common mode jumps by up to 0.91 V at fast, and at clk_on the damping and branch plates take another 0.30 pC after the CMFB has settled. The startup row fails at every corner.
     - Serious
     - Proposal A dropped.
     - None needed; shown by the review.
   * - A3
     - Proposal A: a CMFB inverter with input and output parked at 0.5 V draws 1.2 to 1.5 uA per nfet at ff, 85 C, 3.5 to 4.6 uA in all, against the 1 uA power-down limit.
     - Serious
     - Proposal A dropped.
     - None needed; shown by the review.
   * - S1
     - Proposal B: the trip point now moves about 2.1 V per V of cmc, so the CMFB as first built, at its old gain, swings the output common mode rail to rail with the clocks stopped.
     - Serious
     - Two 18 fF sense capacitors against a CI of 200 fF (2 Cs/CI = 0.18), and a 560 ohm source resistor on the trip device that flattens the trip-point slope to 1.95 to 2.21 V/V over the corners.
     - cmfb bench at tt, slow and fast in CI (rows cmfb_ratio_*, cmfb_sign_*): with the clocks stopped the CMFB removes 46 to 54% of the error per refresh at every corner with no sign change, signoff run of 2026-12-21. With the clocks running the largest ratio is 0.740, 1.115 and 0.732 at tt, slow and fast (pending), from the cmfb bench lengthened to 900 ns for that half (`signoff sim signoff/funnelfilter.toml cmfb --corner C --samples 0`, commit "cmfb bench runs the clocks-running half to 900 ns and measure.py refuses a common mode that still moves in the last refresh; the 560 ns run read the running ratio low at tt and fast"). The charge on CF is a second common-mode state that holds the running loop near 0.74 per refresh (failure note "Common-mode loop gain with the pfet-led first stage"). The sense capacitors are now 38 fF against a CI of 400 fF, the same ratio, so that 1 to 2 fF of layout coupling no longer sets the common mode (failure note "Extracted integrator_out does not settle").
   * - S2
     - Proposal B: one half with integrator_out's capacitors, kicked with 10 fC at slow with the clocks stopped, limit-cycles at 100 to 150 mVpp.
     - Serious
     - Output and summing-node capacitors to vss that stabilise the clocks-stopped hold (1.5 to 2 pF per output, 0.3 to 0.6 pF per summing node), kept on while the clocks run.
     - kick bench (10 fC on each integrator's summing node, clocks stopped) with the project row kick_recovery, at most 100 ns at tt, slow and fast in CI: kick_recovery reads 7.8, 11.5 and 5.5 ns at tt, slow and fast (signoff run of 2026-12-21) and at most 24 ns at the crossings (doc/crossings.md).
   * - S3
     - Proposal B: a 0.15 um pfet leading stage 1 halves the stage-1 gain, and the summing-node residual rises to about 0.21 mV at fast against the 0.08 mV budget of R1.
     - Serious
     - A 250 kohm resistor from stage 1's output to the middle of the dead-zone resistor, an lvt output nfet of 0.25 um and an output pfet of 0.3 um that raise the output stage's own gain (doc/failures/ringamp-residual-finite-gain.md).
     - residual_mv and residual_abs_mv of settle_out, settle_in and settle_mid at tt, slow and fast in CI, with the project rows residual_out, residual_in and residual_mid: residual_out reads 0.074, 0.91 and 0.142 mV at tt, slow and fast, residual_in 0.011, 3.12 and 0.139 mV and residual_mid 0.32, 2.03 and 0.18 mV (signoff run of 2026-12-21). The budget is met only by integrator_out and integrator_in at tt, so the repair is incomplete and the three rows are pending.
   * - S4
     - Proposal B: the trip-point device adds noise without signal, which takes the ring amplifiers from 120 uVrms to 200 to 290 uVrms at the filter output.
     - Serious
     - The 560 ohm source resistor degenerates the trip device. The amplifiers' share is not met yet (doc/failures/ringamp-noise.md).
     - noise bench, .noise of the three integrators in the amplify configuration at tt, slow and fast (`make noise`, outside CI because the sparse solver that .noise needs is slow): the ring amplifiers' estimate at the filter output is 951, 376 and 1665 uVrms at tt, slow and fast (`signoff sim signoff/funnelfilter.toml noise --corner C --samples 0` of 2026-12-21 at commit "CPU of the clean-clone CI run", integrator_out extracted), against their 120 uVrms share. The share is not met (failure note "Ring-amplifier noise far above its share"), and the noise row waits for the model.
   * - S5
     - Proposal B: the CMFB inverter's pfet of 6/0.5 um draws 0.40 uA at slow, so a refresh removes only 15 to 20% of the error in a 9 ns phase.
     - Serious
     - Inverter of nfet_01v8_lvt 3.2/1 um and pfet 1.6/0.15 um, tripping close to the settled cmc.
     - A DC run of the inverter at its trip point gives 5.6, 37 and 80 uA at slow, tt and fast (doc/integrators.md, Results); the cmfb rows at slow in CI: with the clocks stopped a refresh at slow removes 46 to 54% of the error, and cmc settles at 0.662 V (signoff run of 2026-12-21).
