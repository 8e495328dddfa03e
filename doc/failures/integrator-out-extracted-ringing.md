# Extracted integrator_out does not settle

**What failed.** The drawn output integrator did not settle within its phase at any corner. With the ring
amplifier and the CMFB as they stand in their redesign for a common mode of 0.5 V, extracted, settle_out printed
settle_ns = 20 (not settled) at tt, slow and fast, where the same schematics settle in 5.25 ns at tt and 3.90 ns
at fast (at slow the schematic does not settle either). In the extracted run the output common mode sat at 440 to
480 mV, the output took a step of about -56 mV in common mode 3 ns into the amplify phase, and the held output
crept by 0.15 mV through the hold phase. kick_recovery failed as well: with the clocks stopped, integrator_out's
differential output moved by 1.5 to 3 mV in every CMFB cycle (kick_ns_out = 309 ns at tt, the whole run).

**Cause.** Four effects of the wiring, each found by probing a copy of the settle deck and by moving groups of
extracted couplings to vss:

- The freeze logic was sized for the schematic. frozen and frozenb carry 42 and 47 fF extracted, 16 fF of it
  between the two, and frozenb was driven by two 1 um pfets in series. The output stages were released about 2 ns
  after the amplify phase started and frozen about 1 ns after the sampling edge, and the release edge put 4.5 fC
  onto cmc (frozenb 3.8 fF, frozen 1.3 fF). That was the common-mode step.
- The timeout node recent falls by about 10 mV/ns while pa is high and is recharged in every hold phase. Its long
  wire to a MIM capacitor beside the array coupled 6 fF to cmc or the CMFB plate and 1.2 and 0.3 fF to outp and
  outn. The held output crept as recent recharged, and the stretched amplify phase of the settle deck's reference
  run let cmc drift by 0.4 mV/ns, so run and reference ended their hold phases 0.1 to 0.2 mV apart.
- The CMFB integrates the charge that reaches its floating input between the opening of its auto-zero switch and
  the end of the refresh. Every coupling of virtual to a line that changes between those two instants (palate,
  paln, pa, pab, ca, cab, ps, psb, cs, csb) shifts the output common mode by the charge over 2 Cs, about 28 mV per
  fC. With 3.6 fF of such coupling the common mode settled 40 to 60 mV from VCM.
- Single clock risers passed the tracks of one summing node or one output only: pse beside sumn put 0.25 mV of
  differential charge on the floating summing nodes late in every hold phase, and cs beside outp moved the held
  output by 1 mV at each refresh. With the clocks stopped, the sense switches in the middle of the CMFB rows took
  the output tracks past the CMFB's clocks, which turned each refresh into a differential step.

Moving every coupling of virtual to the clock lines and every coupling of recent to vss in the extracted netlist of
the attempt "3 um pfets in the idle NOR" below (a copy of signoff/integrator_out.toml naming it as `extracted`)
gave settle_ns = 6.99 at tt, hold 1.40 ns, and an output common mode of 497 to 505 mV.

**Attempts.** Each layout was drawn by layout/integrator_out.py, passed `signoff run signoff/integrator_out.toml
--only drc,lvs`, and was extracted with `signoff extract signoff/integrator_out.toml integrator_out`. The first
table holds the earlier layouts, run with signoff/integrator_out.toml as recorded in the layout notes of their time.
Every run of the second table but the last is `signoff sim CONFIG settle_out --corner C --samples 0`, where CONFIG
is a copy of signoff/integrator_out.toml whose deck is benches/settle_out.sp with more nodes saved; the printed
figures come from the unchanged measurement. Common mode is (outp + outn)/2 in the reference run, amplify / hold.

| Layout | a1, trip, mid, upper, lower, pgate, ngate (fF) | paln, virtual (fF) | settle at tt |
|---|---|---|---|
| tracks in one channel, amplifier of the first cut | 8.2, none, none, 7.6, 7.1, 8.6, 6.5 | | 20 ns |
| columns across a gap, all resistors at the axis | 5.02, 3.94, 1.08, 4.28, 4.61, 2.60, 2.39 | 44.2, 64.6 | not run |
| as above, own strips and heads contacted at the gap end only | 4.16, 2.98, 0.85, 3.75, 4.02, 2.32, 2.12 | 44.2, 64.6 | not run |
| dead-zone pair between stage 2 and the gate switches | 3.48, 3.39, 2.38, 3.04, 3.38, 2.32, 2.13 | 44.2, 64.6 | not run |
| as above, drains of stage 1 on one line, narrower lanes | 3.41, 3.26, 2.37, 2.96, 3.27, 2.24, 2.08 | 44.2, 64.6 | 20 ns, residual 0.10 mV |
| feedback head below the gap, trip resistor beside stage 1 | 3.34, 2.85, 3.10, 2.99, 3.12, 2.24, 1.94 | 36.2, 70.4 | not run |
| delay capacitor above the top row | as above | 10.3, 56.4 | 20 ns, residual 0.075 mV, output common mode near 600 mV |
| sense capacitors above the top row too | 3.33, 2.84, 3.09, 2.98, 3.10, 2.21, 1.92 | 10.6, 27.6 | 20 ns, residual 0.28 mV, output common mode near 420 mV |

| Attempt | settle_ns (amplify, hold) at tt | at fast | Residual at tt | Common mode (mV) | What it showed |
|---|---|---|---|---|---|
| sense capacitors above the top row (start) | 20 (20, 20) | not run | 0.265 mV | 439 / 460 | outputs released 2 ns late |
| stronger freeze logic (4/0.2 um pfets in the NOR, 3 and 1.5 um in the frozen inverter) | 20 (20, 20) | not run | 0.095 mV | 438 / 460 | release on time, cmc still kicked by frozenb |
| cmc, virtual, plate, sump and sumn one empty track from clocks, frozen one from frozenb | 9.95 (7.66, 9.95) | not run | 0.074 mV | 453 / 477 | held output creeps 0.12 mV |
| 3 um pfets in the idle NOR | 9.93 (7.33, 9.93) | 9.94 (6.37, 9.94) | 0.066 mV | 452 / 460 | freeze 0.65 ns after the sampling edge |
| recent on a 5/7 um nfet gate in the CMFB row, two empty tracks between quiet and noisy nets | 9.93 (7.44, 9.93) | 5.59 (5.59, 0.89) | 0.035 mV | 489 / 483 | late kick from pse onto sumn |
| as above, dead zone 2.0 um | 9.93 (7.76, 9.93) | not run | 0.067 mV | | |
| as above, dead zone 2.8 um | 8.10 (8.10, 1.18) | not run | 0.110 mV | | |
| as above, dead zone 3.4 um | 6.51 (6.51, 1.14) | not run | 0.123 mV | | |
| as above, dead zone 4.0 um | 7.27 (7.27, 1.14) | 5.45 (5.45, 0.89) | 0.104 mV | | |
| as above, dead zone 5.0 um | 20 (20, 1.16) | not run | 0.007 mV | | |
| dead zone 1.44 um, pa, pae, ps and pse on mirrored riser pairs | 6.71 (6.71, 1.26) | 5.69 (5.69, 1.19) | 0.092 mV | 570 / 564 | virtual's riser 1.2 um from pab's |
| three empty riser pitches between quiet and noisy nets | 10.22 (4.77, 10.22) | 10.17 (4.93, 10.17) | 0.077 mV | 510 / 503 | cs's riser beside outp's: 1 mV at each refresh |
| outp and outn treated as quiet nets | 10.22 (7.05, 10.22) | not run | 0.109 mV | 555 / 552 | |
| outputs kept from clock risers only | 10.20 (6.51, 10.20) | 10.15 (5.50, 10.15) | 0.097 mV | 536 / 531 | late kick from cs and drive onto the held outputs |
| sense switches mirrored at the row ends | 5.55 (5.55, 1.26) | 5.33 (5.33, 1.69) | 0.083 mV | 526 / 519 | 1 to 2 fC still reach virtual |
| as above, quiet risers also kept from the branch and damping nets | not run | not run | | | extracted only: virtual 1.35 fF to paln, 1.17 fF to pae |
| sense switches mirrored, Cs 38 fF and CI 400 fF (committed) | 4.79 (4.79, 1.27) | 4.79 (4.79, 1.57) | 0.074 mV | 516 / 510 | |

The dead-zone runs name deadl on the two amplifier instances of integrator_out; the committed cell keeps 1.44 um,
whose residual is the smallest and which settles once the layout is symmetric. The last row is
`signoff sim signoff/funnelfilter.toml settle_out --corner C --samples 0`.

**Fix.** The freeze logic is sized for its extracted load, recent is an nfet gate capacitor next to the freeze
logic, and the layout script keeps the nets that hold charge (cmc, virtual, plate, sump, sumn) two empty track
pitches and three empty riser pitches from clocks and ramps, frozen one pitch from frozenb, clock risers three
pitches from the outputs, gives the clock ports that cross the summing-node tracks a mirrored pair of risers, and
places the CMFB's sense switches as a mirrored pair. The CMFB's sense capacitors and CI are twice their first
values in the same ratio, so the charge that still reaches virtual moves the common mode half as far. The figures
of the committed layout are in the layout notes, section "Extracted settling".

The output common mode still sits 10 to 16 mV above VCM at tt. virtual keeps 0.80 fF to pab, 0.44 fF to palate,
0.33 fF to cs and 0.24 fF to paln: pab crosses the stubs of virtual in the CMFB's channel and the strip that joins
the sense capacitors. Keeping the quiet nets' risers from the branch and damping nets as well moved virtual next
to paln and pae instead (1.35 and 1.17 fF), so it was not kept. That part stays open.

Also open: under mismatch (`signoff sim -j 1 signoff/funnelfilter.toml settle_out --corner tt --samples 3`) two of
the first three seeds read 20 ns, because the output held after the freeze differs by 0.2 and 0.5 mV between the
normal cycle and the stretched reference cycle; the amplify phase settles in 5.2 to 8.6 ns.
