# Ring amplifiers do not settle at the slow corner

**What failed.** With the filter at VCM = 0.5 V and stage 1 led by its pfet, no integrator settles to 0.1% within
its phase at ss, 1.62 V, -40 C: settle_out, settle_in and settle_mid all read 20 ns (not settled in the cycle).
The same cells settle within 8 ns at tt and fast except integrator_mid, which reads 8.00 ns at tt and 8.50 ns at
fast.

**Cause.** Small-signal settling sets the last 0.1%, because a dead zone wide enough to stop the ringing at slow
leaves a summing-node error of several mV. At the rest point the loop's crossover must be near 200 MHz at slow for
0.1% in 6 ns after the slew. An AC run of one half at its rest point (amplifier, CF, CD, the summing-node and
output loads of integrator_out, loop broken by a large inductor) puts it at 19 to 47 MHz at slow for every sizing
that keeps 40 degrees of phase margin at tt and fast, and about 90 MHz at the most, where the slow-corner phase
margin itself falls to 40 degrees. The currents are the cause: stage 1 draws 5.5 times less at slow than at tt,
the stage-2 inverter 9 times less and the output stage's rest current more than 10 times less, so the
non-dominant poles at slow sit at a few hundred MHz when tt, at 1.8 mW for the six halves, already uses most of the
amplifiers' share of the 3 mW limit.

**Attempts.** Every figure is settle_ns from the settle_out deck (schematic). Rows 1 and 5 are
`signoff sim signoff/funnelfilter.toml settle_out --corner C --samples 0`; rows 2 to 4 are the same deck run from a
copy of its run folder with the ring-amplifier cell replaced.

| Attempt | Ring amplifier | slow | tt | fast |
|---|---|---|---|---|
| 1 | stage 1 pfet 4/0.25 um and trip nfet 10/0.5 um, first-cut stage 2 and output stage | 20, limit cycle of 100 mV per side | not run | not run |
| 2 | pfet 1.92/0.15 um, trip nfet 9.22/0.5 um, 250 kohm from a1 to the dead-zone resistor, lvt output nfet | 20, 1.5 mV from final at the edge | 4.61 | 20 (CMFB drove cmc to 1.1 V at release) |
| 3 | attempt 2 with a 560 ohm source resistor on the trip nfet and the CMFB changes | 20, 1.3 mV from final | 6.45 | 4.84 |
| 4 | attempt 3 with the output devices at 0.25 and 0.3 um (3 and 2.2 um wide) | 20 | 6.97 | 5.28 |
| 5 | attempt 4 in the committed cells | 20, residual 1.79 mV | 6.97 | 5.38 |

Removing the output and summing-node capacitors while the clocks run (they are only needed for the clocks-stopped
hold) doubled the slow-corner crossover in the AC run, but in the settle deck the amplify phase then rang at slow
and at tt, and at slow the output pfet stayed on through the freeze edge and drove the output to 1.44 V.

**Status.** Open. The settle, settle_in and settle_mid rows are missed at slow with the best figure 20 ns. Meeting
them needs about three times the stage currents at slow for the same currents at tt, for example stage-2 and
output-stage currents that track stage 1 over the corners, or a higher supply or other VCM for the amplifiers.
That is an architecture change and needs its own review.
