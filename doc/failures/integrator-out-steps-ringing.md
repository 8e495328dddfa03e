# Output integrator rings past 8 ns after most steps at tt

**What failed.** The settle row was met at tt on one step only, the one that settle_out takes (V2 from -0.258 to
+0.258 V differential, the output rising from the largest negative level). The settle_steps bench runs that step,
its mirror image and a step from +0.05 to +0.168 V that moves the output by about 30 mV from +50 mV. With
integrator_out extracted (`signoff sim signoff/funnelfilter.toml settle_steps --corner C --samples 0`, committed
cells, 2026-12-22) the worst amplify phase reads 8.21 ns at tt, 20 ns at slow and 6.39 ns at fast:

| Case | tt amplify / hold (ns) | fast amplify / hold (ns) | Step (mV) at tt |
|---|---|---|---|
| rise, the settle_out step | 4.81 / 1.25 | 4.78 / 1.55 | 104 |
| fall, its mirror image | 7.49 / 20 | 5.69 / 0.84 | -104 |
| mid, 30 mV from +50 mV | 8.21 / 0.04 | 6.39 / 10.16 | 34 |

The hold figures are printed, not bound, because the specification's row judges the amplify phase.

**Cause.** We read it from a copy of the bench that saves the amplifier nodes. At tt the output gates rest at
about 0.73 V (pfet) and 0.61 V (lvt nfet), so the output stage carries a large rest current and the dead zone
does not cut its transconductance. The loop then behaves as a three-stage amplifier whose second pole is the
stage-2 node with the output gates on it. After the ADC load's kick (the 2 pF sampler, reset to VCM, pulls the
output by about 29 mV in the mid case) the summing node overshoots by 3 mV at 3.2 ns and by -0.47 mV at 6.5 ns,
a mode with a period of about 6.5 ns, and 7 ns into the phase the output is still 0.7 mV from its final value
against a band of 82 uV. Of the three cases the settle_out step is the best damped.

**Attempts.** Rows 2 to 6 are runs of settle_steps (and of startup or settle_out where named) from copies of
signoff/funnelfilter.toml whose integrator_out is the committed extracted netlist with the named device sizes
edited in it, so the wiring is that of the committed layout. Row 1 was drawn, passed `signoff run
signoff/integrator_out.toml --only drc,lvs` and ran extracted from the project's configuration. Figures are the
amplify phases of rise, fall and mid and the rise case's residual (residual_out's figure).

| Attempt | tt (ns), residual | fast (ns), residual | Other rows | Kept |
|---|---|---|---|---|
| 1. Output devices 0.7 times as wide (nfet 2.1/0.25 um, pfet 1.54/0.3 um), drawn | 5.44, 7.13, 6.40; 67 uV | 5.82, 4.64, 6.68; 144 uV | settle_out's hold reads 20 ns at tt (the held level of run and reference differ, failure note "Held level of the normal cycle differs from the stretched reference"), startup at tt 210.7 ns against 190.7; residual_out at slow 0.455 mV with the edited netlist | no |
| 2. Stage-2 inverter 1.5 times as wide (pfet 2.1/0.15 um, nfet 2.94/0.35 um) | 3.96, 6.45, 6.44; 73 uV | 4.28, 4.63, 6.68; 135 uV | residual_out at slow 1.51 mV against 0.91, startup at tt 210.7 ns; with deadl 0.96 um (the same drop) 1.51 mV and with 1.2 um 1.05 mV at slow | no |
| 3. Stage-1 feedback resistor 150 to 235 kohm in place of 250 | 180 kohm: 4.84, 6.20, 5.54; 94 uV; 235 kohm: 4.85, 7.66, 8.21; 80 uV | not run | residual_out at tt 89 to 109 uV wherever all three cases settle within 8 ns (150 to 200 kohm), startup at tt 210.7 ns at 220 kohm | no |
| 4. Output capacitor 0.49 to 2 times its area, summing-node capacitor 0.66 to 1.5 times | every size leaves one case outside the band at the sampling edge (20 ns); 1.5 times the output capacitor 7.02, 6.16, 20 | not run | | no |
| 5. Further sizes of attempt 1 (0.5 to 0.95 times, each device alone, deadl 1.0 to 2.0 um, with the stage-2 and feedback changes) | 0.67 times: 5.78, 7.32, 7.23; 64 uV; 0.6 and 0.8 times: 8.51 and 8.29 ns worst | 0.67 times: 5.86, 4.75, 6.96; 143 uV | startup at tt 210.7 ns for every size from 0.67 to 0.9 times and for either device alone at 0.6 and 0.7 times; 0.95 times keeps 190.7 ns | no |
| 6. Attempt 1 with the summing-node capacitor at 0.81 times its area (15.5 um square) | 4.66, 6.79, 6.13; 69 uV | not run | startup at tt 190.7 ns, but the rise case's held output ends 139 uV from the reference's against a band of 138 uV, so settle_out's hold reads 20 ns at tt; with 16.3 um the hold passes and startup reads 210.7 ns | no |

A wider dead zone alone does not mend it either. With deadl 2.4 and 3.2 um in place of 1.44 um (the dead-zone
resistors of the committed extraction edited as above) the mid case is still outside the band at the sampling edge
at tt, and the mirrored step takes 7.97 and 8.22 ns.

The startup row is close at tt. The committed cell's first output sample after clk_on lies 1.76 mV from the final
value against the 2 mV band, and attempts 1, 2 and 5 and the 220 kohm resistor of attempt 3 move that sample's
common mode up by 0.4 to 1.3 mV, so the row slips by one clock cycle, from 190.7 to 210.7 ns, against its 200 ns
limit. The hold part of the settle row is as close. In the committed cell the rise case's held output ends 131 uV
from the reference's held output against a band of 145 uV, a difference that the failure note "Held level of the
normal cycle differs from the stretched reference" traces to the CMFB's sense switches and the late freeze.
Attempts 1 and 6 cross that band.

In these attempts the second pole moved up only with more stage-2 current, which slows the slow corner, or with
smaller output devices, which move the start-up common mode and the held level.

**Status.** Open, and the cells are unchanged. The settle_steps row stays pending with 8.21 ns at tt, so the
settle row of the specification is not met at tt for a 30 mV step from a mid-level output. The mirrored step
settles in 7.49 ns at tt and leaves the band again in the hold phase. A fix needs the start-up common mode and
the held level to be mended first (failure notes "Start-up slower than 200 ns, and common-mode charge on CF at
clk_on" and "Held level of the normal cycle differs from the stretched reference"), after which attempt 1 is the
next step.
