# Common-mode loop gain with the pfet-led first stage

**What failed.** With the sense capacitors at 25 fF against CI of 200 fF, the output common mode of integrator_out
alternated between about 0.35 and 0.63 V from one cycle to the next at tt with the clocks running (settle_out deck
at tt, schematic).

**Cause.** The trip point moved 3.3 V per V of cmc at tt (2.7 at slow, 3.8 at fast) with the undegenerated trip
nfet, and within one amplify phase the output common mode follows the trip point about 2.3 times in integrator_out
(1 + (CX + CD + branch) / CF), so the loop removed about twice the error per refresh.

**Fix.** A res_high_po of about 560 ohm in the trip nfet's source brings the slope to 1.95 to 2.21 V/V over the
corners, and the sense capacitors are 18 fF (2 Cs/CI = 0.18). The cmfb bench (integrator_mid) then reads ratios
of 0.53 to 0.68 at tt and 0.49 to 0.69 at fast with no sign change. At slow the largest ratio with the clocks
running is 0.716 against 0.7 (15 fF gave 0.816 there, and 0.707 at tt).

**Status before the wire loads.** cmfb_ratio_max_running was missed at slow by 0.016, where integrator_mid's amplifier does not settle
within its phase (see ringamp-slow-corner-settling.md).

**With wire loads.** Since integrator_mid carries the wire-load estimates of the drawn integrator_out, the largest
ratio with the clocks running reads 1.29 at slow with 18 fF against 200 fF, and 1.13 with 38 fF against 400 fF, the
same gain with capacitors large enough for the layout's couplings (`signoff sim signoff/funnelfilter.toml cmfb
--corner slow --samples 0`, layout notes, section "Extracted settling"; the second figure is also the signoff run of
2026-12-21). The sampled output common-mode errors of that run are 93.0, 60.3, 34.1, 16.5, 7.0, 8.2, 3.6, 3.0, 0.8,
0.2, -0.9, -1.3 and -1.8 mV. The loop removes about half the error per refresh until the sixth refresh, which adds
1.2 mV, and the common mode is still drifting by about 0.5 mV per refresh when the run ends. The bump alone
gives the 1.13.

## Tracing the running ratio

We traced the slow-corner run from the deck of `signoff sim signoff/funnelfilter.toml cmfb --corner slow
--samples 0`, copied out of its run folder with the stopped half removed, run to 900 ns and with the inner nodes
of integrator_mid and its CMFB saved. The same cells read 1.07 in that run and 1.13 in the bench. The step at the
fifth refresh sits close to a threshold, so that the integration steps alone move it.

These were ruled out:

- The differential output stays within 1 uV of zero at every sampling instant (inputs at VCM, no mismatch), so its
  unsettled tail does not reach the common mode in this bench.
- The bench samples 0.2 ns before c2 falls, which at slow is 0.1 ns after p2e falls (the early lead is 0.33 ns).
  The output common mode moves about 10 mV there, from the charge of the transfer and damping switches. The step
  is the same on every cycle, so sampling 0.2 ns before p2e falls or 0.5 ns after c2 falls (the held output)
  shifts every error alike and gives a largest ratio of 1.10 and 1.04 (1.07 where the bench samples).
- cmc sags 0.5 to 0.7 mV in every amplify phase (the kick of the trip nfets), the same on every cycle within
  0.2 mV, and each refresh has settled to within 0.3 mV in the last ns of c1.
- With the wire-load estimates on paln and palate, the sense switches open 1.86 ns after c2 falls at slow, 0.71 ns
  after c1 rises (0.97 and 0.62 ns after c2 at tt and fast), not 0.4 ns after the auto-zero switch as the cell's
  comment says. The charge that reaches CI is still fixed when the auto-zero switch opens, because virtual
  floats from then on and the sense plates end at vcm. The overlap connects the frozen output to vcm through two
  switches for 0.7 ns, about 0.2 mV per cycle, and the sense switches move the held output by 0.4 mV when they
  open. Both are the same on every cycle.

Two effects remain.

**Two modes with the clocks running.** The output common mode carries a second state besides cmc: the
common-mode charge on CF. Each trip-point step moves the charge of the summing node's capacitance to ground (CX and
0.14 pF of wiring, c = 0.19 of CF + Cd) onto CF and Cd, and the cross-connection of Cd empties only Cd's share
(43%) per cycle, leaving r = 0.57. Take a = 0.38 as the trip-point move per refresh as a share of the error, which
gives the stopped ratio of 0.5 through 1 - a (1 + CX/CF). The error e and CF's common-mode voltage u then follow

    e' = (1 - a (1 + c)) e + (1 - r) u
    u' = a c e + r u

whose modes are 0.74 and 0.38 per refresh. The slow one tends to r + (1 - r) c / (1 + c) = 0.64 however large the
CMFB's gain is. The running half of the same deck run to 900 ns at tt and fast shows exactly this tail: 0.74 and
0.73 per refresh. Moving CX between the two summing nodes lowers c to 0.06 and the slow mode to 0.69 by the same
equations, and attempt 8 below reads 0.693 at tt in a 900 ns run.

**Stick-slip of the dead zone at slow.** Each rise of p2e puts 16 to 20 mV on the summing nodes' common mode and
12 mV on the outputs, before the output stages are released. Once the trip point moves by less than a few mV per
refresh, the summing node lands inside the dead zone on every second cycle and the amplifier leaves it there with
its output stage at rest. The error then falls in steps, and successive ratios alternate between about 1 and 0.5.
With CF and Cd traded (attempt 4 below) the errors come in pairs (7.55 and 7.64, 2.14 and 2.18, -0.97 and
-0.92 mV), and in every second cycle the summing node ends within 0.6 mV of where the rise of p2e left it, against
corrections of 0.8 to 6 mV in the others. The 1.13 is the first of these steps, and the ratios of 0.55, 0.89, 0.55
and 0.76 that follow it in the bench are the same effect decaying.

## Bench length

With the clocks running the 560 ns run ends before the common mode settles at any corner, and measure.py takes
the last sample as the settled value. In the 900 ns runs the last sample of the bench is still 1.36, 1.24 and
1.00 mV from the final value at tt, slow and fast. The later ratios are then read low, and with the final value
as reference the largest ratio above the 1 mV floor is 0.740 at tt and 0.730 at fast, not the bench's 0.693 and
0.684. The row passed at tt and fast only because the run was short. The running half now runs to 900 ns and the
stopped half to 640 ns, and measure.py refuses a run whose last refresh still moves the common mode by more than
10 uV (1% of the floor). The bench then reads 0.740, 1.115 and 0.732 at tt, slow and fast, with the stopped ratios
unchanged (`signoff sim signoff/funnelfilter.toml cmfb --corner C --samples 0`, commit "cmfb bench runs the
clocks-running half to 900 ns and measure.py refuses a common mode that still moves in the last refresh; the 560 ns
run read the running ratio low at tt and fast"). The row is missed at every corner.

## Attempts

Each figure is cm_ratio_max_running as measure.py computes it over the bench's own 13 samples (to 560 ns), from
the running half of the cmfb deck, run to 700 ns (900 ns where marked) from a copy of the run folder of
`signoff sim signoff/funnelfilter.toml cmfb --corner C --samples 0` with integrator_mid or cmfb changed in its
cells. The unchanged cells read 1.07 at slow, 0.693 at tt and 0.682 at fast in that deck. "CX between" puts the two
0.29 pF summing-node capacitors to ground as one 146 fF capacitor from sump to sumn, which keeps the differential
load and removes the common-mode one. "Cout between" does the same with the 2 pF output capacitors (1 pF from outp
to outn).

| # | Change | slow | tt | fast |
|---|---|---|---|---|
| 1 | Cs 48 fF (CMFB gain 1.26 times) | 0.883 | not run | not run |
| 2 | deadl 5 um | 1.190 | not run | not run |
| 3 | deadl 3 um | 1.275 | not run | not run |
| 4 | CF 1.0 pF and Cd 1.326 pF, Cd switches 1.33 times wider | 1.022 | not run | not run |
| 5 | CX between | 0.798 | not run | not run |
| 6 | 4 and 5 | 1.113 | not run | not run |
| 7 | deadl 4 um and CX between | 0.774 | not run | not run |
| 8 | deadl 3 um and CX between | 0.724 | 0.665 (0.693 to 900 ns) | not run |
| 9 | 8 and 4 | 1.155 | not run | not run |
| 10 | 8 and Cs 48 fF | 1.341, smallest ratio 0.199 | not run | not run |
| 11 | deadl 2 um and CX between | 0.731 | 0.689 | not run |
| 12 | deadl 2.5 um and CX between | 0.707 | 0.670 | 0.645 |
| 13 | 12 with CF 1.2 pF and Cd 1.126 pF, Cd switches 1.125 times wider | 0.818 | not run | not run |
| 14 | 12 and Cout between | 0.655 with a static error of -36 mV. With the clocks stopped (stopped half of the same deck) the hold is unstable, -450 to +370 mV | 44.5, the common mode alternates between +16 and -56 mV | not run |
| 15 | 8 and Cout between | 0.646 with a static error of -36 mV | not run | not run |
| 16 | 12 with 1 pF of Cout to ground and 0.5 pF between | 11.8, the common mode alternates between +18 and -43 mV | not run | not run |

Attempt 12 was also run in the whole bench, both halves, with integrator_mid changed in a working copy
(`signoff sim signoff/funnelfilter.toml cmfb --corner C --samples 0`):

| Corner | ratio min / max, stopped | ratio min / max, running | sign changes | static error (mV), stopped / running |
|---|---|---|---|---|
| tt | 0.567 / 0.600 | 0.545 / 0.670 | 0 / 0 | 7.0 / 13.6 |
| slow | 0.475 / 0.873 | 0.478 / 0.729 | 0 / 0 | 6.2 / -3.8 |
| fast | 0.553 / 0.571 | 0.544 / 0.649 | 0 / 0 | 3.9 / 5.0 |

With the clocks stopped the common mode stalls at the second refresh at slow (51.7 then 45.9 mV), so the change
breaks the stopped row there, and the running ratio reads 0.729 in the bench against 0.707 in the running half
alone.

**Status.** Open, and the cells are unchanged. Without the stick-slip, the running loop's own slow mode sits near
0.70 at every corner (attempts 8, 11 and 12). The two levers that lower it further, a higher CMFB gain and a larger
share of Cd, bring the stick-slip back at slow (attempts 9, 10 and 13), and output capacitors between the outputs
leave the common mode without a stable hold (14 and 16). Meeting the row needs the summing nodes' common mode to
settle within the phase at slow, which is the stage-current tracking that the slow corner's settling needs (note
"Ring amplifiers do not settle at the slow corner"), or a common-mode path that does not run through the charge
on CF.
