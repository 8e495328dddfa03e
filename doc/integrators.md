# Integrators

Each of the three integrators is two single-ended ring-amplifier halves, one CMFB, CF, its branch capacitors,
damping where the filter needs it, the switches and the power-down clamps. The halves are identical and share the
CMFB's cmc. The cells are spice/ringamp.sp, cmfb.sp, tgate.sp, nswitch.sp and integrator_in, _mid and _out.sp.

## Ring amplifier

Stage 1 is an inverter whose input is the summing node: an nfet_01v8_lvt of 2/0.5 um and a pfet_01v8 of 2/0.15 um.
A pair of the same kinds (0.42/0.5 and 2/0.15 um) in parallel has its gates on cmc. Stage 2 is an inverter split by
a res_high_po of about 3.7 kohm; its upper node drives the output pfet's gate and its lower node the output nfet's.
The output stage is a regular nfet of 0.8/0.18 um and a pfet of 3/0.3 um. There is no reset switch and no current
source; every stage biases itself.

The pfet_01v8 threshold is above VCM at the slow corner (1.05 V at 0.5 um against 0.81 V), so a pfet gated by the
summing node is off there, and the stage-1 trip point of a plain inverter lies 200 mV below VCM at slow and on VCM
at fast. We therefore let the pair's pfet carry most of the stage-1 pull-up. The CMFB drives cmc to about 0.46,
0.74 and 1.08 V at slow, tt and fast, which puts the trip point on VCM at each corner. All pfets in the signal path
are 0.15 um long, where their threshold is 0.63 V at tt and 0.87 V at slow.

The dead zone comes from two sources. The stage-2 resistor's drop separates the two output gates. The output devices
also have higher thresholds than stage 2's: the output nfet is regular and 0.18 um against stage 2's lvt at 0.15 um
(0.1 to 0.2 V), and the output pfet is 0.3 um against 0.15 um (0.12 to 0.4 V). Threshold offsets suppress the output
current more at -40 C than at 85 C for the same voltage, which is the direction the slow corner needs, while the
resistor's drop grows with the stage-2 current at fast. The resistor length (3 um) is the compromise between the
settling time at fast and the damping at tt. It is the ringamp parameter deadl. integrator_mid uses 4.5 um, because
its feedback factor is near 0.73 (about 0.45 in integrator_in and 0.56 in _out) and 3 um rang there at tt.

### Output stage switched off in hold

While the integrator samples, its summing node floats on CF alone and the amplifier sees about 0.1 pF, a loop 15 to
45 times faster than while it amplifies. No sizing settled both. The integrators therefore switch the output stage
off from the fall of pae to the next rise of pa whenever the clocks run. The ring amplifier's hold port does this:
tgates between stage 2 and the output gates open and small clamps pull the pfet gate to vdd and the nfet gate to vss.
The output then keeps the value of the sampling edge, and the hold phase has no loop that could ring. The tgates also
serve power-down, where they keep the clamps from pulling on stage 2 and its resistor (which would put the resistor
between vdd and vss) and keep stage 2's pfet from feeding the gated vdda from a clamped drain.

A detector in each integrator keeps this from happening when the integrator clocks stop: a node charged by every ps
pulse decays in about 100 ns, and once it has decayed the amplifiers stay on and hold their outputs. That is the
state between release and clk_on, and the state of the CMFB bench with the clocks stopped. The timeout is longer than
the settle benches' stretched cycle.

The clocks-stopped hold is stabilised by load: each output has a MIM capacitor to vss (2 pF in integrator_in and
_mid, 1.5 pF in integrator_out, which also drives the 2 pF ADC load) and each summing node one of 0.6 pF (_in,
_out) or 0.3 pF (_mid).

## CMFB

The CMFB is a switched-capacitor integrator built on one auto-zeroed inverter (nfet_01v8_lvt 2/2 um, pfet 6/0.5 um,
gain near 120, 8 uA at tt) and powered from vdda, so it is off in power-down. While pa is high the inverter is
shorted input to output and two 100 fF sense capacitors sit between the outputs and its input. On ps the sense plates
move to VCM, which puts 2 Cs (outcm - VCM) onto the virtual ground, and the inverter drives cmc through a 200 fF
feedback capacitor, CI. 2 Cs/CI = 1 with the trip-point gain seen at the output (0.4 to 0.6) removes about half of the
error per refresh. cmc is held on 200 fF between refreshes and parked at VCM while hold is high; the inverter's
output is left unparked so that its nfet cannot draw from the vcm pin.

A rising cmc lowers the trip point, so a high output common mode raises cmc.

## Branches and common mode

Every branch samples its source against VCM on its right plate and transfers with the two left plates shorted.
Such a branch carries the differential charge and no common-mode charge, so the positive common-mode feedback
through the leapfrog is cut, and the input's common mode does not enter integrator_in. The differential
coefficient of a branch with shorted left plates is C/CF, the same as for a branch referenced to VCM on both
sides: each side receives C (xp - xn)/2 instead of C (xp - VCM), so the branch values of the coefficient fit are
used as they are.

integrator_in and _out keep their common-mode charge in check through the damping capacitors, which are emptied to
VCM every cycle. integrator_mid has no damping. Its CF is split into CF = 1.326 pF and a common-mode damper
Cd = 1 pF per side: Cd sits across CF while the integrator amplifies, and while it samples each plate of one side is
shorted to the opposite plate of the other side. That leaves the two capacitors with equal and opposite voltages,
which keeps their differential charge and empties their common-mode charge, 43% of the total each cycle. Without
it the switch charge on the summing nodes (about 1 fC per side per cycle) would walk the trip point away.

While the integrator amplifies, Cd reaches CF only through its two switches. They are four times the branch sizes,
so Cd follows CF within about 0.45 ns. With the branch sizes Cd lagged by 1.4 ns, and the output overshot by more than
half its step and settled only after about 11 ns at tt.

## Switches

| Use | Cell | Size | Why |
|---|---|---|---|
| Summing node, branch and damping side | nswitch (lvt, 0.15 um) | 4 um | about 1 kohm at VCM at tt, 0.3 ns with a branch |
| VCM plates of the branches | nswitch | 2 um | about 2 kohm; bottom plate, opens on pse |
| Source sampling, left-plate short, damping output side | tgate (lvt 0.15 um, pfet 0.2 um) | 2 / 4 um | covers VCM +/- 0.2 V at tt and fast |
| Cd of integrator_mid, summing side / output side | nswitch / tgate | 16 um / 8 / 16 um | Cd follows CF within 0.45 ns |
| Clamps | nswitch | 1 um | only holds nodes at VCM |

The summing-node and VCM switches open on the early phases, before the signal switches. Every pfet that is off in
power-down with the supply across it is 0.2 um long: at 0.15 um pfet_01v8 leaks 44 nA/um at ff, 85 C.

## Results

Schematic figures from the CI run of `signoff run signoff/funnelfilter.toml` on 2026-12-20 (commit "CPU time of every bench;
settle_mid met at tt"). The settle benches flip their input in the sample phase before the measured amplify phase so that
the phase takes a real step. integrator_out's ADC load is 2 pF per side through a tgate of wn = 16, wp = 32 um
(about 300 ohm) and is reset to VCM every cycle.

| Bench | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| settle_out | settle_ns | 4.87 | 20 (not settled) | 3.16 | 8 |
| settle_out | residual_mv | 0.053 | 5.5 | 0.087 | |
| settle_out | window_ns | 8.71 | 8.30 | 8.99 | |
| settle_out, 20 seeds | settle_ns | 3.43 to 6.75 | | | 8 |
| settle_in | settle_ns | 5.75 | 20 (not settled) | 3.93 | 8 |
| settle_in | residual_mv | 0.031 | -15.0 | 0.085 | |
| settle_mid | settle_ns | 7.58 | 20 (not settled) | 4.46 | 8 |
| settle_mid | residual_mv | -0.018 | 31.3 | -0.045 | |
| startup | startup_ns | 176 | 400 (not settled in the run) | 196 | 200 |
| startup | cf_mv | 0.12 | 0.075 | 0.20 | 5 |
| cmfb | cm_ratio_min / max, stopped | 0.40 / 0.44 | -1.48 / 6.09 | 0.43 / 0.50 | 0.3 / 0.7 |
| cmfb | cm_ratio_min / max, running | 0.45 / 0.67 | 0.55 / 0.88 | 0.46 / 0.67 | 0.3 / 0.7 |
| cmfb | sign_changes, stopped / running | 0 / 0 | 3 / 0 | 0 / 0 | 0 |
| cmfb | static error (mV), stopped / running | 2.6 / 5.6 | 42 / -11 | 7.4 / 11.5 | |

The residual at integrator_out's sampling edge includes the charge of the summing-node switches opening on that edge;
the settle benches read it at the pae fall.

At tt the two halves of integrator_out draw 258 uA from vdda with the CMFB (average over five cycles of settle_out,
an earlier run of the same cell), about 125 uA per half. doc/cpu_time.md gives the CPU time of every bench.

## Open items

- The slow corner (ss, 1.62 V, -40 C) fails every settle bench. No plain switch conducts near VCM + 0.1 V there
  (nfet_01v8_lvt 680 kohm um at 0.91 V, pfet_01v8 1.05 Mohm um), so the branches cannot be sampled in a phase, and
  the amplifiers' first stages run at 1 to 5 uA, five times slower than at tt. This needs boosted gate drive for the
  signal switches or another supply or VCM choice.
- integrator_mid settles in 7.58 ns at tt, 0.42 ns inside the limit. The last part is a damped ring of the
  amplifier loop with a period of about 3 ns. A larger summing-node capacitor to vss damped it further but broke
  the CMFB ratios. A capacitor between the two summing nodes would lower only the differential
  feedback factor and has not been tried.
- The CMFB removes 40 to 60% of a large error per refresh without a sign change, but settles to a static error of
  2.6 mV with the clocks stopped and 5.6 mV with them running at tt. The stopped part is
  the auto-zeroed inverter's finite gain; the running part is not yet explained.
- startup meets 200 ns at tt and fast with little margin at fast (196 ns): the output common mode still drifts a few
  mV after clk_on while the common-mode charge settles with the clocks running.
