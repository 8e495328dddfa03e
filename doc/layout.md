# Layout of integrator_out

The output integrator is drawn by layout/integrator_out.py with klayout.db, device by device, as the kit's
KLayout PCells cannot be loaded here. `make layout` writes build/integrator_out.gds and `make layout-png` redraws
doc/integrator_out_layout.png (made by layout/plot_layout.py, which records itself in the PNG's Software field).
The script starts with tables that copy spice/integrator_out.sp, spice/ringamp.sp, spice/cmfb.sp, spice/tgate.sp
and spice/nswitch.sp line by line, so a changed size in a schematic is a changed number in a table.

![integrator_out](integrator_out_layout.png)

## Floorplan

The cell is 202.4 by 127.9 um, 25,890 um2 (integrator_out.area_um2, printed by
`signoff run signoff/integrator_out.toml --only drc,lvs`). From the bottom up it holds:

- the capacitor array of CF, CD and the V2 branch, 144 um wide, inside a ring of dummy units;
- a bus region, where one metal3 bus per capacitor net runs between two grounded metal3 shields;
- the switch nfets in one row;
- the ring amplifier, a p row and an n row facing each other across a gap, with the folded feedback resistors
  of both halves at the axis;
- the freeze logic and the CMFB in two rows;
- the CMFB's sense and delay capacitors above the top row;
- on each side, two columns of single capacitors: CX on the left and CX, CI and CH on the right next to the
  transistors, COUT outside them.

Ports are labelled on metal4 pins along the top edge, in the schematic's port order. sump and sumn carry plain
labels on their risers, so that the settle bench can probe them in the extracted netlist.

## Symmetry

The cell is mirrored about x = 0. Every device of the p half (ring amplifier xampp, its damping, branch and clamp
switches, CX and COUT) is the exact mirror of its n partner, and the two nets of a pair share one metal2 track or
lane and have mirrored risers. The devices that serve both halves (the freeze logic, the CMFB, the branch short
switch) sit in the middle of their rows. The sense, reference and park switches of the CMFB are mirrored pairs at
the ends of their rows, so the output tracks pass no clock of the CMFB on one side only. The sense capacitors stand
mirrored about the axis above the top row. The array is mirrored too, with p and n units exchanged, so that every
capacitor half has its centroid on the axis.

## Transistor rows

| Row | Devices | Terminals face |
|---|---|---|
| 0 | switch nfets, branch short | a channel below, next to the bus region |
| 1 | ring amplifier pfets | ports: a channel below; own nets: the gap above |
| 2 | ring amplifier nfets, the trip and dead-zone resistors | own nets: the gap below; ports: a channel above |
| 3 | freeze logic and CMFB pfets, switch pfets | a channel above |
| 4 | freeze logic and CMFB nfets, switch nfets, the gate capacitor of recent | a channel below, next to row 3's |

Every device of rows 0, 3 and 4 is a single finger with 0.29 um of source and drain, as the schematics' ad and as
assume. recent, the timeout node of the freeze logic, falls by about 10 mV/ns while the clocks run, so its
capacitor is an nfet gate of 5 by 7 um in row 4 and its wire stays inside the freeze logic. Each terminal leaves on
a metal1 stub to a metal2 track of its net. The gate is contacted beyond the diffusion and taken out beside the
source, so the gate stub never runs along the drain, which would add Miller capacitance over its whole length. A
source on the row's own supply (vss in an n row, vdd in a p row) is strapped to its guard ring instead of going to
a track. Within a row every device meets the channel side, so a short device has short stubs. Tracks may run over
these rows. A net in more than one channel, on a capacitor or at a port has a metal4 riser.

Every row sits inside its own guard ring of tap with a contact every 0.5 um: p+ tap on vss around the n rows and
n+ tap on vdd inside the n-well of the p rows. All n-wells are on vdd, as the schematics put the pfet bodies on vdd
and not on the gated vdda.

## Quiet nets

cmc, the CMFB's virtual and plate, and the summing nodes hold charge between clock edges, and the outputs float
while the output stages are frozen. The script (QUIET, NOISY, APART, HELD and SPLIT) places their tracks and risers
by these rules:

| Between | Tracks | Risers |
|---|---|---|
| cmc, virtual, plate, sump, sumn and a clock, the freeze logic's nets, drive, paln, palate or recent | two empty pitches | three empty pitches |
| outp, outn and the same nets | | three empty pitches |
| frozen and frozenb | one empty pitch | one empty pitch |

pa, pae, ps and pse cross the summing-node tracks on their way to the top edge, so each has a mirrored pair of
risers and its edges reach sump and sumn alike.

## Ring amplifier

Each half is drawn as columns of a pfet in row 1 below an nfet in row 2, from the axis outward:

| Column | Row 1 (p) | Row 2 (n) |
|---|---|---|
| 0 | head of the feedback resistor on a1 | xtrip (w 1 um, l 0.51 um), standing |
| 1 | xip1 | xcn1, two fingers about a shared drain on a1 |
| 2 | xip2 | xin2 |
| 3 | | xdeadu and xdeadl, standing, 1.01 um apart |
| 4 | xgatep.xp | xgatep.xn |
| 5 | xgaten.xp | xgaten.xn |
| 6 | xclampp | xclampn |
| 7 | xop | xon |

The terminals on the half's own nets (a1, trip, mid, upper, lower, pgate, ngate) face the gap between the rows,
and the ports face the channels on the far sides. In the gap each own net has one lane of local interconnect,
0.17 um wide on a 0.46 um pitch, reached by metal1 stubs and mcons. Two nets share a lane where they do not
overlap, and the halves share their lanes, so the gap holds three lanes and is 2.37 um high. A gate on an own net
is contacted on the gap side, a gate on a port on the channel side. A source or drain strip on an own net has
mcons only at its gap end, and local interconnect carries it along the strip, so no metal1 runs beside the
neighbouring strip. The drain of xip1 lies under the shared drain of xcn1, so the two meet on one straight stub.
The rows' guard rings are open on the gap and split where a resistor stands, so that no resistor lies in an
n-well. The channels of rows 1 and 2 lie beyond the rings, so no metal2 runs over the devices of the amplifier.

The feedback resistor (res_high_po, 0.35 um wide, 249 um) is folded into 23 legs at a 0.56 um pitch between
column 0 and the axis, and returns along the bottom to a last leg in column 0. Its head on a1 ends that leg in row
1 under xtrip and meets the gap, and its head on mid stands above row 2, where a bridge of local interconnect over
the guard ring joins it to the far heads of the dead-zone pair. Magic extracts a bent res_high_po with the length
of its centre line less half a width at every corner, so the script sets the height of the fold from that rule
(249.04 um extracted). The dead-zone resistors (0.72 um each) and xtrip stand across row 2 with one head on the
gap. A res_high_po needs at least 0.51 um of body in Magic's rules, because Magic takes 0.08 um at each end as the
contact surround and asks for 0.35 um between them, so spice/ringamp.sp gives xtrip 0.51 um and not 0.5 um. The
dead-zone pair of each half is mirrored about its own centre, and the pairs of the two halves are mirror images
with the same surroundings.

## CMFB capacitors

The delay capacitor xlatec and the sense capacitors xcsp and xcsn stand above row 4, each on the metal4 riser of
its top plate (paln, sensep, sensen), which keeps those nets short and off the bus region. The bottom plates meet
on metal3 strips 1.34 um from every capm: vss above the capacitors, reaching the nearest vss riser, and virtual
below them, reaching the riser of virtual at the axis. Other risers keep 2.4 um clear of these capacitors.

## Capacitor array

CF, CD and the branch are built from one unit, a cap_mim_m3_1 of 3.06 by 3.06 um, 20.7 fF at typical
(2.0 fF/um2 and 0.19 fF/um of perimeter on edges 0.025 um smaller than drawn). The schematic gives each capacitor
as m units (spice/integrator_out.sp). The counts keep the ratios of the coefficient fit (model/coefficients.txt):

| Capacitor (per side) | Units | Value at tt | Fit | Ratio to CF | Fit ratio |
|---|---|---|---|---|---|
| CF | 43 | 0.891 pF | 0.890 pF | | |
| CD | 12 | 0.249 pF | 0.250 pF | 0.2791 | 0.2809 |
| branch from V2 | 14 | 0.290 pF | 0.291 pF | 0.3256 | 0.3267 |

Each unit has the same metal: a 2 by 2 via3 contact and a 0.73 um metal4 patch at its centre, a metal4 stub to
its top-plate track and a metal3 tab with a via2 to its plate track. Magic counts metal4 over a capm as coupling
to the plate below (the capm in fact screens it), so the patch is kept small. What it still adds is the same on
every unit, about 0.37 fF in a lone unit, and the ratios do not move.

The 138 units fill 22 columns of 7 rows, with 16 inner dummies and a ring of 62 dummies around them (24 by 9
sites, pitch 6.06 by 4.66 um). A column holds one capacitor kind, its p units reached from the channel on its left
and its n units from the channel on its right. Each channel carries two metal4 top-plate tracks, two metal2
plate tracks and a grounded metal2 and metal4 shield between the two columns. The right half mirrors the left
with p and n exchanged, so each half capacitor has its centroid on the axis in x; within the columns the rows are
placed so that every centroid is on the middle row:

| Half | Centroid offset in x | in y |
|---|---|---|
| xcfp, xcfn | -0.07, +0.07 um | 0 |
| xb2p, xb2n | +0.43, -0.43 um | 0 |
| xcdp, xcdn | 0 | 0 |

The offsets come from the columns of odd height: a column of 7 holds 4 units of one half and 3 of the other.
The ring dummies are tied to vss through one metal3 frame that holds all their plates, with each top plate taken
to the frame by a via3 outside its capm. An inner dummy shares the plate of the unit below it and has its top
plate tied to that plate, so it is a shorted dummy, which LVS drops.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, KLayout (sky130A_mr.drc) and Magic (drc(full)) | `signoff run signoff/integrator_out.toml --only drc,lvs` | pass, no marker |
| LVS | same run | match |
| Extraction and match | `signoff extract signoff/integrator_out.toml integrator_out` | build/extracted/integrator_out.spice, 332 devices, 901 capacitors |
| Planted fault (tests/faults/array_plate_via.patch) | `signoff run signoff/integrator_out.toml --only faults` | caught by Magic's capm.8 - via2.4 at 207 places |

LVS holds every device to its schematic size within 1% (the MIM units by area after the parallel units are
merged, xcn1 after its two fingers are merged).

## Extracted capacitance against the schematic

Each figure is the total capacitance of the net in build/extracted/integrator_out.spice, written by
`signoff extract signoff/integrator_out.toml integrator_out` (parasitics "c"). It is the sum of every capacitor
element with the net on either terminal, coupling capacitors included at their full value, for example

```
awk -v n=xampp_a1 '/^C/ && ($2==n || $3==n) {s+=$4} END {print s*1e15}' build/extracted/integrator_out.spice
```

Device capacitance (junctions, gates, the resistor bodies of the res_high_po model) is not in these figures. The
schematic column gives the wire-load estimates that stood in the schematics before the layout replaced them.

| Net | Schematic estimate (fF) | Extracted (fF) | Largest parts (fF) |
|---|---|---|---|
| xampp.a1 | 2 | 3.34 | 1.08 to vss, 1.00 to trip, 0.41 to vdd |
| xampp.trip | none | 2.86 | 1.45 to vss, 1.00 to a1, 0.27 to cmc |
| xampp.mid | 1 | 3.10 | 2.68 to vss, 0.12 to cmc, 0.10 to outp |
| xampp.upper | 2 | 2.98 | 0.76 to lower, 0.75 to vss, 0.60 to pgate |
| xampp.lower | 2 | 3.09 | 1.15 to vss, 0.76 to upper, 0.56 to ngate |
| xampp.pgate | none | 2.21 | 0.60 to upper, 0.46 to vdd, 0.32 to ngate |
| xampp.ngate | none | 1.92 | 0.73 to vss, 0.56 to lower, 0.32 to pgate |
| xcmfb.paln | none | 18.4 | 4.48 to vss, 3.32 to stopped, 2.67 to palate |
| xcmfb.palate | none | 18.5 | 4.94 to vss, 4.61 to recent, 2.67 to paln |
| xcmfb.sensep | none | 7.95 | 3.17 to vss, 1.21 to outp, 0.69 to recent |
| xcmfb.sensen | none | 7.70 | 3.18 to vss, 1.34 to outn, 0.74 to palate |
| xcmfb.virtual | 3 | 24.1 | 9.89 to vss, 2.15 to hold, 1.63 to plate |
| xcmfb.drive | 3 | 21.5 | 4.62 to stopped, 3.73 to vss, 2.53 to pae |
| xcmfb.plate | none | 46.4 | 23.6 to vss, 5.74 to vdd, 4.64 to b2lp |
| sump | 5 | 196 | 109 to vss, 33.3 to outp, 22.0 to sumn |
| sumn | 5 | 196 | 107 to vss, 33.2 to outn, 22.0 to sump |
| outp | 15, and 5 in the ring amplifier | 261 | 158 to vss, 33.3 to sump, 30.3 to outn |
| outn | 15, and 5 in the ring amplifier | 260 | 156 to vss, 33.2 to sumn, 30.3 to outp |
| cmc | 5, and 5 in the CMFB | 52.3 | 27.1 to vss, 5.21 to hold, 5.09 to vcm |

The n half of the ring amplifier has the same values within 0.02 fF. Every inner node of a half carries 1.9 to
3.3 fF, against 6.5 to 8.6 fF in the layout of tracks that this one replaced. Three stay above 3 fF: a1, whose
coupling to trip is inside xcn1 (its drain strip between its two source strips), lower, which runs the longest
lane, and mid, whose bridge over the guard ring is 9 um long. The big nets are set by the array, the bus region and
the side capacitors. The wiring between sump and outp adds 33 fF to CF (0.89 pF), and each summing node couples
13 fF to the opposite output.

Couplings that are small but matter, from the same netlist:

| Between | fF | Why it matters |
|---|---|---|
| virtual and pab, palate, cs, paln | 0.80, 0.44, 0.33, 0.24 | integrated by the CMFB, which sets the output common mode about 10 to 16 mV high |
| plate and b2lp (b2ln) | 4.64 (0.11) | the V2 branch of one side only reaches the CMFB's plate |
| recent and outp, outn | 0.70, 0.41 | the timeout ramp, about 120 mV in each hold phase, reaches the held outputs |
| pse and sump, sumn | 0.10, 0.11 | one riser of pse once put 0.25 mV of differential charge on the summing nodes |

## Extracted settling

The settle row of signoff/integrator_out.toml runs benches/settle_out_alone.sp, in which integrator_out is the only
cell of the project, so signoff judges it on the extracted netlist. It is settle_out with the clock generator
replaced by ideal phase sources and with the next stage's V3 branch and the two ADC samplers written out from kit
devices at the sizes of tgate, nswitch and adc_sampler. The stimulus, the stretched reference run and the printed
figures are those of settle_out.

The phase sources take their timing from the clockgen bench, which measures the clock generator inside the filter
with the three integrators on its phase lines. Each corner of integrator_out.toml holds the high time, the gap, the
early lead and rise, the delay from the clock edge and the 10-90% edge times as clk_* parameters, and these must be
measured again when the load on a phase line changes. The CMFB phases are given the timing of the integrator
phases, which they follow within 30 ps in the clockgen run.

Both decks agree on the schematic at tt. The step differs most, because it is read at the pa rise, where the ADC
sampler starts to load the output, and the edges there are not exactly those of the clock generator.

| Deck | Command | settle_ns | residual_mv | step_mv | final_mv | CPU |
|---|---|---|---|---|---|---|
| settle_out.sp | `signoff sim signoff/funnelfilter.toml settle_out --corner tt --samples 0 --schematic` | 5.237 | 0.0833 | 93.3 | -144.07 | 72 s |
| settle_out_alone.sp | `signoff sim signoff/integrator_out.toml settle_out --corner tt --samples 0 --schematic` | 5.264 | 0.0837 | 86.6 | -143.98 | 17 s |

The two decks above ran on the cells of commit 2e04084. On the drawn cell as committed, the settle row of
integrator_out.toml reads 6.13, 20 (not settled) and 4.81 ns at tt, slow and fast (`signoff run
signoff/integrator_out.toml` of 2026-12-21), where settle_out in the whole clock path reads 4.81, 20 and 4.78 ns.
The difference at tt between the two benches is not looked into yet. Over the three steps of the settle_steps
bench, the worst amplify phase in the whole clock path is 8.21, 20 and 6.39 ns at tt, slow and fast (`signoff sim
signoff/funnelfilter.toml settle_steps --corner C --samples 0` of 2026-12-22), a 30 mV step from an output of
+50 mV at tt and fast. The settle row is therefore not met at tt for that step (failure note "Output integrator
rings past 8 ns after most steps at tt").

Each run is `signoff sim signoff/funnelfilter.toml BENCH --corner CORNER --samples 0 --out build/sim/NAME` on the
layout of the commit "CMFB sense and integrating capacitors doubled in the same ratio; wire-load estimates from the
new extraction". It simulates build/integrator_out.gds extracted with capacitance (parasitics "c") and every other
cell as a schematic; the schematic rows add `--schematic`. The common mode is (outp + outn)/2 at the end of the
reference run's amplify and hold phases, read from its raw file.

| Bench | Corner | Figure | Result | Limit |
|---|---|---|---|---|
| settle_out | tt | settle_ns (amplify, hold) | 4.79 (4.79, 1.27) | at most 8 |
| settle_out | tt | residual_abs_mv | 0.074 | at most 0.08 |
| settle_out | tt | output common mode, amplify / hold | 516 / 510 mV | VCM 500 mV |
| settle_out | fast | settle_ns (amplify, hold) | 4.79 (4.79, 1.57) | at most 8 |
| settle_out | fast | residual_abs_mv | 0.142 | at most 0.08 |
| settle_out | fast | output common mode, amplify / hold | 519 / 511 mV | VCM 500 mV |
| settle_out | slow | settle_ns | 20 (not settled) | at most 8 |
| settle_out | slow | residual_abs_mv | 0.864 | at most 0.08 |
| settle_out, schematic | tt | settle_ns (amplify, hold), residual_abs_mv | 5.19 (5.19, 0.22), 0.080 | |
| settle_out, schematic | fast | settle_ns (amplify, hold), residual_abs_mv | 3.96 (3.96, 0.16), 0.151 | |
| settle_out, mismatch samples 1, 2, 3 | tt | settle_ns (amplify, hold) | 20 (5.62, 20), 20 (8.56, 20), 5.17 (5.17, 1.83) | at most 8 |
| settle_out, mismatch samples 1, 2, 3 | tt | residual_abs_mv | 6.35, 31.4, 5.78 | |
| kick | tt | kick_ns (in, mid, out) | 7.88 (4.54, 4.54, 7.88) | at most 100 |
| kick | fast | kick_ns (in, mid, out) | 5.53 (3.48, 3.38, 5.53) | at most 100 |
| cmfb | tt | cm_ratio_min / max, stopped | 0.517 / 0.526 | 0.3 / 0.7 |
| cmfb | tt | cm_ratio_min / max, running | 0.516 / 0.693 | 0.3 / 0.7 |
| cmfb | tt | sign_changes, stopped / running | 0 / 0 | 0 |
| cmfb | slow | cmc_v | 0.662 V | at most 0.72 |
| cmfb | slow | cm_ratio_min / max, stopped | 0.462 / 0.539 | 0.3 / 0.7 |
| cmfb | slow | cm_ratio_min / max, running | 0.481 / 1.131 | 0.3 / 0.7 |
| cmfb | slow | sign_changes, stopped / running | 0 / 0 | 0 |

The cmfb bench judges integrator_mid, a schematic with the wire-load estimates taken from this extraction. Its
running half then ended at 560 ns, before the common mode settled, which reads the running ratios low at tt and
fast (failure note "Common-mode loop gain with the pfet-led first stage", section "Bench length"). At
slow the output integrator still does not settle (failure note "Ring amplifiers do not settle at the slow corner"),
and the CMFB's largest ratio with the clocks running stays above 0.7. The same cmfb run read 1.29 with Cs and CI
at their first values (layout of the commit "integrator_out layout: outputs and summing nodes kept off clock
risers, mirrored sense switches, split clock risers"), and every other cmfb row at slow was met in both runs. The
residual at fast is the amplifier's finite gain, as in the schematic (failure note "Summing-node residual above
0.08 mV at fast").

The mismatch rows are `signoff sim -j 1 signoff/funnelfilter.toml settle_out --corner tt --samples 3`, the first
three of the 20 seeds of the settle_mismatch row. In samples 1 and 2 the amplify phase settles, but the held output
of the normal cycle and that of the reference run's stretched cycle differ by 0.2 and 0.5 mV after the freeze, so
the hold phase reads the whole cycle. The residual with mismatch is the offset between the two halves' trip points
(6 to 31 mV at the summing nodes), not a settling error. The cause of the different hold levels is not found.

The failure note "Extracted integrator_out does not settle" gives the runs that led here.

## Redrawing for a new schematic

- Change the sizes and devices in the tables RINGAMP, CMFB and INTEGRATOR_OUT to match spice/.
- Put every new or renamed device in ROWS or, for the ring amplifier, in AMPLIFIER (columns of one half from the
  axis outward, p devices first), and remove those that went. The script stops if a pair is not drawn alike or if
  a device of a table has no place.
- The feedback resistor takes as many legs as its length needs, and the script stops if it does not fit. A
  resistor in AMPLIFIER needs the gaps of 1.6 um beside its column and at least 0.51 um of body.
- The 0.79 um in front of xip1 lines its drain up with the shared drain of xcn1 and equals one finger pitch of
  xcn1 (0.29 um plus its length); change it with that length.
- If CF, CD or the branch change, change UNIT or the units in INTEGRATOR_OUT and the patterns of ARRAY (the script
  counts the units against the table), and the m of the capacitors in spice/integrator_out.sp.
- New single capacitors go into SIDE_LEFT and SIDE_RIGHT, and into SIDE_PAIRS if they are mirrored. A small CMFB
  capacitor whose top plate is one of the CMFB's own nets goes into ABOVE.
- A new net that holds charge between clock edges goes into QUIET, a new clock or ramp into NOISY, and a new clock
  port whose riser crosses the summing-node tracks into SPLIT.
- Remake tests/faults/array_plate_via.patch if the lines it changes move.
