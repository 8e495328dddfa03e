# Layout of integrator_out

The output integrator is drawn by layout/integrator_out.py with klayout.db, device by device, as the kit's
KLayout PCells cannot be loaded here. `make layout` writes build/integrator_out.gds and `make layout-png` redraws
doc/integrator_out_layout.png (made by layout/plot_layout.py, which records itself in the PNG's Software field).
The script starts with tables that copy spice/integrator_out.sp, spice/ringamp.sp, spice/cmfb.sp, spice/tgate.sp
and spice/nswitch.sp line by line, so a changed size in a schematic is a changed number in a table.

![integrator_out](integrator_out_layout.png)

## Floorplan

The cell is 206.0 by 115.9 um, 23,874 um2 (integrator_out.area_um2, printed by
`signoff run signoff/integrator_out.toml --only drc,lvs`). From the bottom up it holds:

- the capacitor array of CF, CD and the V2 branch, 144 um wide, inside a ring of dummy units;
- a bus region, where one metal3 bus per capacitor net runs between two grounded metal3 shields;
- the transistors in five rows in the middle, up to 64 um wide;
- on each side, two columns of single capacitors: CX, recentc and latec or CI and CH next to the transistors,
  COUT and CS outside them.

Ports are labelled on metal4 pins along the top edge of the transistors, in the schematic's port order. sump and
sumn carry plain labels on their risers, so that the settle bench can probe them in the extracted netlist.

## Symmetry

The cell is mirrored about x = 0. Every device of the p half (ring amplifier xampp, its damping, branch and clamp
switches, the CMFB sense path, CX, COUT and CS) is the exact mirror of its n partner, and the two nets of a pair
share one metal2 track and have mirrored risers. The devices that serve both halves (the freeze logic, the CMFB
amplifier and integrator, the branch short switch) sit in the middle of their rows. The array is mirrored too,
with p and n units exchanged, so that every capacitor half has its centroid on the axis.

## Transistor rows

| Row | Devices | Terminals face |
|---|---|---|
| 0 | switch nfets, branch short | a channel below, next to the bus region |
| 1 | ring amplifier nfets, the dead-zone resistors | one channel shared with row 2 |
| 2 | ring amplifier pfets | the channel of row 1 |
| 3 | freeze logic and CMFB pfets, switch pfets | a channel above |
| 4 | freeze logic and CMFB nfets | a channel below, next to row 3's |

Every device is a single finger with 0.29 um of source and drain, as the schematics' ad and as assume. Each
terminal leaves on a metal1 stub to a metal2 track of its net. The gate is contacted below the diffusion and taken
out beside the source, so the gate stub never runs along the drain, which would add Miller capacitance over its
whole length. A source on the row's own supply (vss in an n row, vdd in a p row) is strapped to the far side of the
guard ring instead of going to a track, and the vdda sources of the ring amplifier pfets are strapped to a metal2
rail on the far side of row 2, which reaches the channel by one stub at each end of the row. Within a row every
device meets the channel side, so a short device has short stubs. Tracks may run over the rows. In the shared channel of rows 1 and 2 a stub
from above and one from below at the same x set the order of their tracks; the gap of 6.6 um at the start of row 2
lines the two rows up so that no two such orders contradict each other. A net in more than one channel, on a
capacitor or at a port has a metal4 riser.

Every row sits inside its own guard ring of tap with a contact every 0.5 um: p+ tap on vss around the n rows and
n+ tap on vdd inside the n-well of the p rows. Rows 2 and 3 share one n-well. All n-wells are on vdd, as the
schematics put the pfet bodies on vdd and not on the gated vdda.

## Dead-zone resistors

The two res_high_po resistors (0.35 um wide, 3 um body, 2.08 um contact heads) lie in row 1 on either side of
the axis, 1.2 um apart, as a mirrored pair with the same surroundings. Magic extracts them as
res_high_po_0p35 with l = 3, and LVS accepts them for the schematic's res_high_po (resistor bodies are not
compared). Both models give 3,948 ohm at tt (an ngspice operating point of each model at 0.1 V).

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
| DRC, KLayout (sky130A_mr.drc) and Magic (drc(full)) | `signoff run signoff/integrator_out.toml --only drc` | pass, no marker |
| LVS | `signoff run signoff/integrator_out.toml --only lvs` | fails: the schematic holds ideal elements (the wire loads of spice/ringamp.sp and spice/cmfb.sp) |
| LVS, those wire-load lines deleted in copies under build/ | `signoff run` on a copy of the configuration that points ringamp and cmfb at the copies | match |
| Extraction and match | `signoff extract signoff/integrator_out.toml integrator_out` | build/extracted/integrator_out.spice, 326 devices, 908 coupling capacitors |
| Planted fault (tests/faults/array_plate_via.patch) | `signoff run signoff/integrator_out.toml --only faults` | caught by Magic's capm.8 - via2.4 at 207 places |

LVS of the drawn cell needs subcircuits without ideal elements. The estimated wire loads of the ring amplifier
and the CMFB stand inside their subcircuits, which the layout cannot draw; they have to leave ringamp.sp and
cmfb.sp before LVS of the committed configuration can pass.

## Extracted capacitance against the schematic

LVS holds every device to its schematic size within 1% (the MIM units by area after the parallel units are
merged). The wiring that the schematic estimated is now extracted (`signoff extract`, parasitics "c", summed over
all coupling capacitors of the net):

| Net | Schematic estimate | Extracted wiring | Largest parts |
|---|---|---|---|
| sump | 5 fF | 206 fF | 110 fF to vss (bus and channel shields), 35 fF to outp, 22 fF to sumn, 13 fF to outn |
| outp | 15 fF | 261 fF | 157 fF to vss, 35 fF to sump, 31 fF to outn |
| cmc | 5 fF | 51 fF | |
| xampp.a1 | 2 fF | 8.2 fF | 2.1 fF to vss, 1.5 fF to vdda, 1.2 fF to sump |
| xampp.upper | 2 fF | 7.6 fF | |
| xampp.lower | 2 fF | 7.1 fF | |
| xampp.pgate | none | 8.6 fF | |
| xampp.ngate | none | 6.5 fF | |

The n half has the same values within 0.05 fF. Between the plates of a capacitor the wiring adds 35 fF to CF
(16 fF of it from the metal of the units), 9.8 fF to the branch and 9.6 fF to CD. The branch loses 0.5% against CF
and CD less than 0.1%.

## Extracted settling

The extracted cell does not settle within its phase at any corner, while its schematic settles in 4.13 ns at tt
(see the failure note "Extracted integrator_out rings"). Each run is `signoff sim CONFIG settle_out --corner CORNER
--samples 0`, where CONFIG is a copy of signoff/integrator_out.toml whose ringamp and cmfb schematics are copies
without their wire-load lines, as LVS needs:

| Corner | settle_ns | residual_mv | step_mv | Netlist |
|---|---|---|---|---|
| tt | 20 (not settled) | -0.83 | 82.9 | extracted |
| slow | 20 (not settled) | 0.88 | 56.3 | extracted |
| fast | 20 (not settled, hold 10.4) | -0.077 | 115.0 | extracted |
| tt | 4.13 | 0.056 | 99.7 | schematic (`--schematic`) |

## Redrawing for a new schematic

- Change the sizes and devices in the tables RINGAMP, CMFB and INTEGRATOR_OUT to match spice/.
- Put every new or renamed device in ROWS, as a mirrored pair in the halves or in the middle list, and remove those
  that went. The script stops if a pair is not drawn alike or if a device of a table has no place.
- For the announced stage 1 (an input pfet_01v8 with an nfet_01v8_lvt trip device on cmc, no cmc pfet): remove
  ("xampp.xcp1", "xampn.xcp1") from row 2, give xip1 and xin1 (or the new trip device) their new sizes and keep the
  trip device in row 1 under the input pfet.
- If the script stops with "cross in both orders", change the gap at the start of row 2 (now 6.6 um) until the
  two rows line up without such a crossing.
- If CF, CD or the branch change, change UNIT or the units in INTEGRATOR_OUT and the patterns of ARRAY (the script
  counts the units against the table), and the m of the capacitors in spice/integrator_out.sp.
- New single capacitors go into SIDE_LEFT and SIDE_RIGHT, and into SIDE_PAIRS if they are mirrored.
- Remake tests/faults/array_plate_via.patch if the lines it changes move.
