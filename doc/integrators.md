# Integrators

Each of the three integrators is two single-ended ring-amplifier halves, one CMFB, CF, its branch capacitors,
damping where the filter needs it, the switches and the power-down clamps. The halves are identical and share the
CMFB's cmc. The cells are spice/ringamp.sp, cmfb.sp, tgate.sp, nswitch.sp and integrator_in, _mid and _out.sp. The
whole filter runs at VCM = 0.5 V, so every summing node sits at 0.5 V and every output within 0.5 +/- 0.16 V.

## Ring amplifier

Stage 1 is led by its pfet (1.92/0.15 um), whose gate is the summing node. At VCM = 0.5 V the pfet keeps 1.12 V
of gate drive at the slow corner and draws 22, 120 and 255 uA at slow, tt and fast. An nfet_01v8_lvt of 9.22/0.5 um
with its gate on cmc pulls the other way and sets the trip point. A res_high_po of about 560 ohm in its source
flattens the trip point's slope against cmc to 1.95, 1.97 and 2.21 V/V at slow, tt and fast (2.66 to 3.81 without
it), which lets one CMFB gain serve every corner, and lowers the device's noise. cmc settles at 0.66, 0.79 and
0.90 V. There is no input nfet: at a gate voltage of 0.5 V an nfet_01v8_lvt carries 0.04 uA/um at slow, so it
would add nothing there and only move the trip point at fast.

Stage 2 is an inverter (pfet 1.4/0.15 um, nfet_01v8_lvt 1.96/0.35 um) split by the dead-zone resistor. The 0.35 um
nfet keeps the inverter's trip current within 9 to 1 from tt to slow, where a 0.15 um device spreads 20 to 1.
A 250 kohm res_high_po runs from stage 1's output (a1) to the middle of the dead-zone resistor. It sets a1 at
stage 2's own trip point and lowers the stage-1 gain at low frequency, which moves the a1 pole up. Without it the
slow corner rang with a period of 5 to 10 ns, because stage 1 at 22 uA integrates rather than amplifies.

The output stage is an nfet_01v8_lvt of 3/0.25 um and a pfet_01v8 of 2.2/0.3 um. The lvt nfet and the 0.3 um pfet
give the output stage some quiescent current at slow, where a regular nfet and a longer pfet leave none (their
thresholds add up to the 1.62 V supply), and the 0.25 and 0.3 um lengths raise the output stage's own gain. The
dead-zone resistor is the ringamp parameter deadl. Its drop scales with the stage-2 current, which rises about
2.5 times from tt to fast, while the drop that the output devices need rises about twice, so the resistor is set
per integrator at tt and fast:

| Integrator | deadl | Why |
|---|---|---|
| integrator_out | 1.44 um | settles the settle_out step at tt and fast with the 2 pF ADC load, not a 30 mV step at tt |
| integrator_in | 5.5 um | 3 um rang at tt (not settled in the phase), 7 um settled in 8.2 ns at tt |
| integrator_mid | 6.5 um | 6 um rang at tt, 7 um settled in 8.4 ns at tt and not in the phase at fast |

The halves' n-wells sit on vdd, not on the gated vdda.

### Output stage switched off in hold

While the clocks run, the integrators switch the output stage off from the fall of pae to the next rise of pa.
tgates between stage 2 and the output gates open and small clamps pull the pfet gate to vdd and the nfet gate to
vss, so the output keeps the value of the sampling edge. The gate switches also serve power-down. A detector in each
integrator keeps this from happening when the integrator clocks stop: a node charged by every ps pulse decays in
about 100 ns, and once it has decayed the amplifiers stay on and hold their outputs. That is the state between
release and clk_on.

In integrator_out the freeze logic drives the extracted wiring of frozen and frozenb (29 and 42 fF, 6.4 fF of it
between the two) as well as the gate switches, so its NOR gates use 3 and 4 um pfets in series and the inverter that
makes frozen 3 and 1.5 um devices. With the 1 um pfets of the other integrators, the drawn cell released its output
stages about 2 ns after the amplify phase began. The timeout node ramps by about 10 mV/ns while pa is high, so its
300 fF capacitor is an nfet gate of 5 by 7 um beside the freeze logic rather than a MIM capacitor at the side of
the cell, whose wire reached the held outputs and the CMFB (failure note "Extracted integrator_out does not
settle"). integrator_in and integrator_mid keep the first sizes, as their frozen nets carry no wire-load estimate.

The clocks-stopped hold is stabilised by load: each output has a MIM capacitor to vss (2 pF in integrator_in and
_mid, 1.5 pF in integrator_out) and each summing node one of 0.6 pF (_in, _out) or 0.3 pF (_mid). The kick bench
shows that this hold is stable at every corner with the new amplifier (see Results), so these capacitors are kept
as they were.

## CMFB

The CMFB is a switched-capacitor integrator built on one auto-zeroed inverter, powered from vdda. Its nfet_01v8_lvt
of 3.2/1 um and pfet of 1.6/0.15 um trip at 0.64, 0.78 and 0.92 V at slow, tt and fast, close to the settled cmc,
and carry at least 5 uA at slow. While pa is high the inverter is shorted input to output and two 38 fF sense
capacitors sit between the outputs and its input. On ps the sense plates move to VCM and the inverter drives cmc
through the 400 fF feedback capacitor CI. 2 Cs/CI = 0.19, because the pfet-led first stage moves its trip point
about 2 V per V of cmc and the output common mode follows the trip point 1.2 to 2.4 times within one phase.
cmc is held on 200 fF between refreshes.

Any charge that reaches the inverter's input between the opening of the auto-zero switch and the end of the refresh
is integrated like the sensed one and moves the output common mode by that charge over 2 Cs. In the drawn
integrator_out about 1 fC of clock edges still reaches it, which is why Cs and CI are twice their first values.

While hold is high the inverter is shorted on itself, CI is shorted on itself, and cmc and the sense plates are
parked at VCM. CI therefore holds no charge at release, and the first refresh starts cmc at the inverter's trip
point. With the inverter's input parked at VCM instead, a refresh while hold was high drove cmc to 1.1 V at fast
and the outputs to the rail. Nothing but cmc and the sense plates reaches the vcm pin in power-down.

A rising cmc lowers the trip point, so a high output common mode raises cmc.

## Branches and common mode

Every branch samples its source against VCM on its right plate and transfers with the two left plates shorted.
Such a branch carries the differential charge and no common-mode charge, so the positive common-mode feedback
through the leapfrog is cut, and the input's common mode does not enter integrator_in. integrator_in and _out keep
their common-mode charge in check through the damping capacitors, which are emptied to VCM every cycle.
integrator_mid has no damping; its CF is split into 1.326 pF and a common-mode damper Cd = 1 pF per side, whose
plates are crossed between the halves while it samples.

## Switches

Every switch is an nfet_01v8_lvt (nswitch) or a tgate whose nfet carries the node at the slow corner. The node
voltages are the extremes seen in the slow-corner settle, cmfb and kick runs named under Results, and the rest point
of one ring-amplifier half at slow. In normal operation the outputs stay within 0.34 to 0.66 V; the slow settle
runs, which do not settle, reach 0.28 to 0.74 V on the outputs and 0.39 to 0.69 V on integrator_mid's summing
nodes. At ss, 1.62 V, -40 C an nfet_01v8_lvt of L = 0.15 um has 1.6 kohm um at 0.5 V, 3.9 kohm um at 0.66 V and
7.4 kohm um at 0.72 V.

| Switch | Cell and width | Node at slow | On-resistance at slow |
|---|---|---|---|
| Summing node to branch or damping capacitor | nswitch 4 um | 0.41 to 0.56 V (0.39 to 0.69 V in integrator_mid) | 0.4 to 1.5 kohm |
| Cd of integrator_mid, summing side | nswitch 16 um | 0.39 to 0.69 V | 0.1 to 0.4 kohm |
| Branch right plate to VCM, damping plates to VCM | nswitch 2 um | 0.5 V | 0.8 kohm |
| Source sampling, damping output side | tgate 2 / 4 um | 0.28 to 0.74 V | 2 kohm at 0.66 V, about 5 kohm at 0.74 V |
| Left-plate short | tgate 2 / 4 um | near 0.5 V | 0.8 kohm |
| Cd of integrator_mid, output side | tgate 8 / 16 um | 0.37 to 0.74 V | 0.5 kohm at 0.66 V, about 1.3 kohm at 0.74 V |
| Clamps of every node | nswitch 1 um | 0.5 V | 1.6 kohm |
| Ring-amplifier gate switches | tgate 1 / 2 um | 0.58 to 0.59 V at rest | 2.5 kohm |
| CMFB sense | tgate 1 / 2 um | 0.28 to 0.74 V | 4 kohm at 0.66 V, about 10 kohm at 0.74 V |
| CMFB sense plate to VCM | nswitch 1 um | 0.5 V | 1.6 kohm |
| CMFB auto-zero, CI to virtual | tgate 0.42 / 0.84 um | 0.64 V (inverter trip point) | 9 kohm |
| CMFB refresh | tgate 2 / 2 um | 0.66 V (cmc) | 2 kohm |
| CMFB park of cmc | nswitch 1 um | 0.5 V | 1.6 kohm |

The summing-node and VCM switches open on the early phases, before the signal switches. Every pfet that is off in
power-down with the supply across it is 0.2 um long: at 0.15 um pfet_01v8 leaks 44 nA/um at ff, 85 C.

## Noise

The ring amplifiers' noise is estimated with .noise in the amplify configuration (`make noise`, the noise bench at
slow, tt and fast). The bench holds the three integrators side by side with their amplify and CMFB sense phases
high and their next stages sampling, gives the floating nodes a DC level through 100 Mohm resistors and sets each
cmc so that the output common mode sits at VCM. KLU gives no .noise in ngspice, so the deck switches to the sparse
solver with `option sparse`. On a plain RC (10 kohm, 1 pF, 27 C) that solver gives 64.37 uVrms, equal to kT/C.

The differential output noise of each integrator is integrated from 1 MHz to 10 GHz. That variance is taken as
frozen on the output at the sampling edge and independent from one sample to the next, since the amplifier's
noise bandwidth (100 to 300 MHz) is well above the 50 MHz clock. It is carried to the filter output by the
leapfrog's own charge equations, as a sample added to that integrator's output every cycle, and integrated to
2 MHz. The measurement is benches/measure.py, function noise. This is an estimate and it leaves out kT/C, which
the model adds.

## Results

Figures of the signoff run of 2026-12-21 (`signoff run signoff/funnelfilter.toml` at commit "Phase timing of the
integrator_out bench measured again on the drawn cell with mirrored clock risers"). settle_out, kick and startup
simulate the drawn integrator_out extracted; settle_in, settle_mid and cmfb hold only schematics, with the wire-load
estimates taken from that extraction. tt is tt, 1.8 V, 27 C; slow is ss, 1.62 V, -40 C; fast is ff, 1.98 V, 85 C.
The cmfb rows with the clocks running are from `signoff sim signoff/funnelfilter.toml cmfb --corner C --samples 0`
on the same cells after that half of the bench was lengthened to 900 ns (commit "cmfb bench runs the
clocks-running half to 900 ns and measure.py refuses a common mode that still moves in the last refresh; the 560 ns
run read the running ratio low at tt and fast"), because the 560 ns run ended before the common mode settled.
The settle_steps row is from `signoff sim signoff/funnelfilter.toml settle_steps --corner C --samples 0` of
2026-12-22 on the same cells. It takes the settle_out step, its mirror image and a 30 mV step from an output of
+50 mV, which is the worst case at tt and fast. The settle_out step alone settles in 4.81 and 4.78 ns there.

| Bench | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| settle_steps, worst of three steps | amp_settle_ns | 8.21 | 20 (not settled) | 6.39 | at most 8 |
| settle_out | residual_abs_mv | 0.074 | 0.91 | 0.142 | at most 0.08 |
| settle_out | window_ns | 8.94 | 8.55 | 9.21 | |
| settle_out, 20 seeds | settle_ns | 5.16 to 20, 13 of 20 above 8 | | | at most 8 |
| settle_in | settle_ns | 20 (not settled) | 20 (not settled) | 8.23 | at most 8 |
| settle_in | residual_abs_mv | 0.011 | 3.12 | 0.139 | at most 0.08 |
| settle_mid | settle_ns | 20 (not settled) | 20 (not settled) | 20 (not settled) | at most 8 |
| settle_mid | residual_abs_mv | 0.32 | 2.03 | 0.18 | at most 0.08 |
| cmfb | cmc_v | | 0.662 | | at most 0.72 at slow |
| cmfb | cm_ratio_min / max, stopped | 0.52 / 0.53 | 0.46 / 0.54 | 0.49 / 0.50 | 0.3 / 0.7 |
| cmfb | cm_ratio_min / max, running | 0.52 / 0.74 | 0.51 / 1.12 | 0.49 / 0.73 | 0.3 / 0.7 |
| cmfb | sign_changes, stopped / running | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| cmfb | static error (mV), stopped / running | 6.1 / 13.9 | 5.5 / -3.1 | 3.1 / 4.0 | |
| kick | kick_ns | 7.8 | 11.5 | 5.5 | at most 100 |
| startup | startup_ns | 191 | 231 | 230 | at most 200 |
| startup | cf_mv | 4.36 | 0.28 | 7.27 | at most 5 |

The settle benches flip their input in the sample phase before the measured amplify phase, so that the phase
takes a real step; integrator_out's 2 pF ADC load is reset to VCM every cycle. A settle figure of 20 ns reads the
whole cycle, because the output is still outside the 0.1% band at the sampling edge or in the hold phase. The kick
bench shifts each differential output by Q/CF (7 to 12 mV), which it prints as kick_shift_mv.

The noise estimate (`make noise`, which runs `signoff sim signoff/funnelfilter.toml noise --corner C --samples 0`
at each corner) on the committed cells, integrator_out extracted, of 2026-12-21 gives noise_filter_uv 951 (in 398,
mid 618, out 604), 376 (167, 284, 180) and 1665 (670, 961, 1183) uVrms at tt, slow and fast, against the
amplifiers' share of 120 uVrms. The first pfet-led cut read 967, 383 and 1670 uVrms.

At the rest point of one half (a DC run of the amplifier in unity feedback at the cmc that puts its trip point on
VCM, same commit), a half draws 29, 164 and 335 uA at slow, tt and fast; the six halves draw 1.77 mW at tt. The
CMFB inverter draws 5.6, 37 and 80 uA at slow, tt and fast (a DC run of the inverter at its trip point). The whole
filter draws 2.45 mW at tt in the response bench.

## Open items

- No integrator settles at the slow corner (doc/failures/ringamp-slow-corner-settling.md). The rows settle,
  settle_in and settle_mid are missed there, and with them the residual rows, wakeup_final (3.95%) and, at slow,
  the largest CMFB ratio with the clocks running (1.12).
- With their wire loads, integrator_in and integrator_mid do not settle at tt, and integrator_mid not at fast
  either (doc/failures/integrator-in-hold-level.md, doc/failures/integrator-mid-dead-zone-corners.md).
- The held level after the sampling edge differs between a normal and a stretched cycle. The CMFB's sense switches
  open about 1 ns after pa with their wiring and overlap the rise of ps, and the freeze reaches the output stages
  0.3 ns after the sampling edge. It fails the hold part of settle_mismatch in 10 of 20 seeds and of settle_in at tt
  (doc/failures/settle-mismatch-hold-level.md).
- With the clocks running the CMFB's largest error ratio is about 0.74 at every corner and 1.12 at slow. The
  charge on CF is a second common-mode state that Cd empties by 43% per cycle, and at slow integrator_mid's dead
  zone adds stick-slip (doc/failures/cmfb-loop-gain-pfet-stage.md).
- At tt the extracted integrator_out takes 8.21 ns to settle a 30 mV step from an output of +50 mV. The output
  stage's rest current leaves the loop with a slow second pole. The attempts that settle it broke startup or the
  settle row's hold at tt, or raised residual_out (doc/failures/integrator-out-steps-ringing.md).
- The residual is above 0.08 mV at fast on every integrator and at tt on integrator_mid; at fast it is the
  amplifier's finite gain (doc/failures/ringamp-residual-finite-gain.md).
- The noise estimate is far above the ring amplifiers' 120 uVrms share (doc/failures/ringamp-noise.md).
- startup reads 231 and 230 ns at slow and fast against 200 ns, and CF holds 7.27 mV at clk_on at fast
  (doc/failures/startup-cm-after-clk-on.md).
