# Extracted integrator_out does not settle

**What failed.** The drawn output integrator does not settle within its phase at any corner. With the ring
amplifier and the CMFB as they stand in their redesign for a common mode of 0.5 V, extracted, settle_out prints
settle_ns = 20 (not settled) at tt, slow and fast, where the same schematics settle in 5.23 ns at tt and 3.90 ns
at fast (at slow the schematic does not settle either). Each extracted run is `signoff sim signoff/integrator_out.toml settle_out --corner CORNER --samples 0`, and the
figures are in the layout notes, section "Extracted settling".

**Cause.** The first layout put 6.5 to 8.6 fF of tracks on every inner node of the ring amplifier, and the
amplifier of that time rang with more than 5 fF there. The second layout brings those nodes to 1.9 to 3.3 fF
(layout notes, section "Extracted capacitance against the schematic"), which the present amplifier tolerates. What
now stops the step is the coupling of the CMFB's own nets to clocks and outputs. The sense capacitors are 12 fF,
so 1 to 2 fF from a clock edge onto virtual, plate or a sense plate is a large part of the charge that the CMFB
integrates each cycle. Extracted at tt, the output common mode settles near 600 mV with the sense capacitors at the
sides of the cell and near 420 mV with them above the top row, against a VCM of 500 mV, and each refresh kicks the
difference too, through couplings that differ between the two sides (virtual 1.09 fF to outn and 0.77 fF to outp,
sensen 1.31 fF to cmc and sensep none).

The schematic with the extracted wiring lumped to vss settles. Each run is `signoff sim CONFIG settle_out
--corner tt --samples 0 --schematic`, where CONFIG is a copy of signoff/integrator_out.toml whose ringamp, cmfb or
integrator_out schematic is a copy with the loads named:

| Loads to vss | settle_ns | amp_settle_ns | hold_settle_ns |
|---|---|---|---|
| none | 5.23 | 5.23 | 0.22 |
| ring amplifier: a1 3.4, trip 3.3, upper 3.0, lower 3.3, mid 2.4, pgate 2.2, ngate 2.1 fF | 8.48 | 8.48 | 0.52 |
| CMFB as first extracted: paln 44, palate 17, sensep and sensen 30, virtual 65, drive 21, plate 33 fF | 20 | 5.57 | 20 |
| paln 44 and palate 17 fF alone | 20 | 5.51 | 20 |
| sensep, sensen, virtual, drive and plate alone, as first extracted | 5.33 | 5.33 | 0.20 |
| paln 20 and palate 8 fF | 5.23 | 5.23 | 0.22 |
| paln 10 and palate 5 fF | 5.23 | 5.23 | 0.22 |
| sump and sumn 200, outp and outn 275, cmc 59 fF, CMFB: paln 10, palate 11.5, sensep and sensen 41, virtual 56, drive 22, plate 46 fF | 5.15 | 5.15 | 0.20 |
| the same with the ring amplifier loads above | 6.65 | 6.65 | 0.20 |

The extracted netlist with part of its coupling moved to vss, simulated by a CONFIG whose integrator_out cell
names the edited copy as `extracted` (layout with the delay capacitor above the top row, commit "CMFB delay
capacitor above the top row on the riser of its node, sense switches beside the delay inverters"):

| Couplings moved to vss | settle_ns | amp_settle_ns | hold_settle_ns |
|---|---|---|---|
| none | 20 | 20 | 20 |
| every coupling of the CMFB's own nets and of cmc | 20 | 6.83 | 20 |
| every coupling of the ring amplifiers' own nets | 20 | 20 | 20 |

With the CMFB's couplings grounded the amplify phase settles, but the held output still drifts by about 0.5 mV
over the hold phase, which no lumped load reproduced. Its source is not found.

**Attempts.** Each layout was extracted with `signoff extract signoff/integrator_out.toml integrator_out` and
summed as in the layout notes. The runs at tt are `signoff sim signoff/integrator_out.toml settle_out --corner tt
--samples 0`.

| Layout | a1, trip, mid, upper, lower, pgate, ngate (fF) | paln, virtual (fF) | settle at tt |
|---|---|---|---|
| tracks in one channel, amplifier of the first cut | 8.2, none, none, 7.6, 7.1, 8.6, 6.5 | | 20 ns |
| columns across a gap, all resistors at the axis | 5.02, 3.94, 1.08, 4.28, 4.61, 2.60, 2.39 | 44.2, 64.6 | not run |
| as above, own strips and heads contacted at the gap end only | 4.16, 2.98, 0.85, 3.75, 4.02, 2.32, 2.12 | 44.2, 64.6 | not run |
| dead-zone pair between stage 2 and the gate switches | 3.48, 3.39, 2.38, 3.04, 3.38, 2.32, 2.13 | 44.2, 64.6 | not run |
| as above, drains of stage 1 on one line, narrower lanes | 3.41, 3.26, 2.37, 2.96, 3.27, 2.24, 2.08 | 44.2, 64.6 | 20 ns, residual 0.10 mV |
| feedback head below the gap, trip resistor beside stage 1 | 3.34, 2.85, 3.10, 2.99, 3.12, 2.24, 1.94 | 36.2, 70.4 | not run |
| delay capacitor above the top row | as above | 10.3, 56.4 | 20 ns, residual 0.075 mV, output common mode near 600 mV |
| sense capacitors above the top row too (committed) | 3.33, 2.84, 3.09, 2.98, 3.10, 2.21, 1.92 | 10.6, 27.6 | 20 ns, residual 0.28 mV, output common mode near 420 mV |

Wider lanes (0.66 and 0.86 um pitch, on the third layout) lowered no node by more than 0.17 fF and raised a1.
xcn1 in one finger (on the fourth) took 0.47 fF off trip and put 0.14 fF on a1, and in four fingers it raised
both.

**Fix.** Open. The layout keeps the ring amplifiers' own nodes near 3 fF and paln near 10 fF. The CMFB's
virtual, plate and sense nets have to be shielded from the clocks and the outputs, or the CMFB has to integrate
enough charge that 1 to 2 fF of coupling no longer sets its common mode. Both wait for the CMFB's sizes.
