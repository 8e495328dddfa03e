# Held level of the normal cycle differs from the stretched reference

**What failed.** settle_mismatch reads 20 ns in 13 of the 20 mismatch seeds of settle_out with integrator_out
extracted (`signoff sim signoff/funnelfilter.toml settle_out --corner tt --samples 20 -j 3`, committed cells). Ten
of them fail in the hold phase, where the held output of the normal cycle ends 0.2 to 0.6 mV from the reference
run's held output, and three more by an amplify phase of 8.28 to 8.70 ns (three of the ten also exceed 8 ns
there). The same 20 seeds on the schematic all pass (4.88 to 6.14 ns, `--schematic`). In
settle_in at tt the hold part fails in the same way once the dead-zone resistor is short enough for the amplify
phase to settle (failure note "integrator_in misses 8 ns at tt with its wire loads").

**Cause.** We read it from the waveforms of copies of the settle_in and settle_out decks that save the gate
nodes, the output device currents, the freeze and CMFB controls and the clock phases. The clamped gates are not
the cause. At the sampling edge the output gates of the normal and the reference cycle stand within 20 mV of each
other, and the charge that the freeze couples through the clamped gates moves the differential output by about
-0.15 mV in both. Two other effects make the difference.

- The CMFB's sense switches open on a delayed copy of pa. With the wiring of paln and palate (18 fF each in the
  wire-load estimates of integrator_in, on top of the 10 fF delay capacitor) they open about 1 ns after pa falls in
  integrator_in and 0.9 ns after in the extracted integrator_out, where 0.4 ns was intended. ps rises about 0.8 ns
  after pa falls in a normal cycle, so for a while the sense plates are pulled to VCM while they are still on the
  held outputs, and the outputs are drained towards VCM. After the stretched cycle ps rises 0.15 to 0.2 ns later
  (measured from the fall of pae), so the reference loses less. Why the clock generator's gap depends on the length
  of the cycle before was not traced. In seed 1 of the extracted runs, normal and reference cycle agree within 0.05
  mV until ps rises, and end their hold phases 0.6 mV apart. In settle_in at tt the same overlap accounts for about
  0.08 mV.
- The freeze reaches the output stages 0.3 to 0.35 ns after pae falls (idle, frozenb and frozen in turn). With a
  3.5 um dead-zone resistor the amplifiers of integrator_in are still in their last correction at the sampling
  edge, with 1.2 uA of differential output current, while in the reference they are at rest. The normal cycle
  puts another 0.24 fC onto the outputs before the gates are clamped, about 0.12 mV of the 0.24 mV between the two
  held levels at tt. With the freeze driven straight from pae (behavioural sources in the copy of the deck) the
  held levels came 0.19 mV apart. 0.08 mV of that arose at the rise of ps, and the rest within 1 ns of the
  sampling edge, while the normal cycle's output was still rising.

**Attempts.** settle_in is `signoff sim signoff/funnelfilter.toml settle_in --corner tt --samples 0`, with
integrator_in's dead-zone resistor at 3.5 um unless noted, because at the committed 5.5 um the amplify phase does
not settle and the hold part cannot be judged. settle_out is the same command for settle_out with `--schematic`.
The mismatch column is settle_out with `--samples 20 -j 3` on the layout drawn for the attempt, extracted (layout
script changed to follow the cells, `signoff run signoff/integrator_out.toml --only drc,lvs` passed). Figures are
settle_ns (amplify, hold) and residual_abs_mv.

| Change | settle_in at tt | settle_out at tt, schematic | settle_out mismatch at tt, extracted |
|---|---|---|---|
| none (committed, resistor 5.5 um) | 20 (20, 0), 0.011 mV | 5.19 (5.19, 0.22), 0.080 mV | 5.16 to 20 ns, 13 of 20 outside |
| A1: sense switches also opened by ps (palate is the NOR of paln and ps), nfet sense switches, no delay capacitor | 20 (8.44, 20), 0.089 mV | 5.27 (5.27, 0.21), 0.084 mV | 5.84 to 20 ns, 2 of 20 outside; nominal 6.79 ns |
| A2: A1 with a 4.0 um resistor in integrator_in | 20 (20, 0.22), 0.004 mV | as A1 | as A1 |
| A3: A1 and an output-stage cut, 1 um clamps on the output gates driven one gate after the sampling edge | 8.55 (8.55, 0.83), 0.069 mV | 5.22 (5.22, 0.20), 0.079 mV | not run, no layout |
| A4: A3 with 1.68 um pfets in the NOR of palate | 8.55 (8.55, 0.85), 0.070 mV | 5.28 (5.28, 0.21), 0.080 mV | 5.37 to 20 ns, 6 of 20 outside; nominal 6.87 ns |

In A1 the two seeds that still fail (12 and 13) end their hold phases 0.14 and 0.12 mV apart against bands of 0.11
mV, and their amplifiers still move at the sampling edge (amplify 7.88 and 8.10 ns). In A4 five of the six failing
seeds have an amplify phase of 8.15 to 8.45 ns, and the sixth (seed 3) is 0.11 mV apart already at the sampling
edge. Hold failures with a settled amplify phase thus fell from seven seeds to one in both attempts. The cut does
what it should: at 3.5 um the output current after the sampling edge falls from 0.24 to 0.12 fC and the hold part of
settle_in passes. With the clocks stopped the cut stays off, and kick at tt reads 12.5 ns with A4 (`signoff sim
signoff/funnelfilter.toml kick --corner tt --samples 0`, integrator_out extracted).

In the nominal run both redrawn layouts settle the amplify phase more slowly than the committed one (6.79 and 6.87
ns at tt against 4.81 ns, with an overshoot of 2.5 mV 3 ns into the phase where the committed layout has 0.46 mV).
The schematics do not show it (5.19, 5.27 and 5.28 ns), and the 1.68 um pfets of A4 did not change it, so it follows
the wiring of the redrawn rows, not the later closing of the sense switches. Under mismatch the spread of the
amplify phase is alike (5.16 to 8.70 ns committed, 5.84 to 8.10 ns in A1, 5.37 to 8.45 ns in A4). The mismatch seeds
of a redrawn cell are not the same draws as those of the committed one, because the devices are numbered anew.

On the schematic the 20 seeds pass with A4 as they did with the committed cells (4.81 to 6.36 ns, hold parts 0.17 to
0.30 ns, against 4.88 to 6.14 ns and 0.16 to 0.51 ns; `signoff sim signoff/funnelfilter.toml settle_out --corner tt
--samples 20 --schematic -j 4`). The schematic has no wiring on paln and palate, so its sense switches never reached
the rise of ps. The residual of the nominal schematic run rises from 0.0795 mV (committed) to 0.0837 mV with A1 and
0.0802 mV with A4, over the 0.08 mV of residual_out. Extracted it stays below (0.062 and 0.068 mV, committed 0.074
mV).

The layout script had to raise a riser for every capacitor drawn above the top row. With the nfet sense switches
both ends of sensep and sensen lie in one channel, no riser was chosen, and xcsp and xcsn were left out of the
drawing (LVS: 12 capacitors in the layout, 14 in the schematic).

**Status.** Open, and the cells are left as they were. The two causes of the different held levels are known, and
A3 and A4 remove both in settle_in at tt, but settle_in then misses by its amplify phase (8.55 ns at 3.5 um). Under
mismatch the extracted integrator_out still misses in seeds whose amplify phase runs past 8 ns, as it did before.
The next steps are the amplify phase under mismatch, and A4 drawn with the amplifier's wiring of the committed
layout, compared net by net with the committed extraction (a1, upper, lower, pgate, ngate and the outputs).
