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

**Status.** cmfb_ratio_max_running is missed at slow by 0.016, where integrator_mid's amplifier does not settle
within its phase (see ringamp-slow-corner-settling.md).

**With wire loads.** Since integrator_mid carries the wire-load estimates of the drawn integrator_out, the largest
ratio with the clocks running reads 1.29 at slow with 18 fF against 200 fF, and 1.13 with 38 fF against 400 fF, the
same gain with capacitors large enough for the layout's couplings (`signoff sim signoff/funnelfilter.toml cmfb
--corner slow --samples 0`, layout notes, section "Extracted settling"; the second figure is also the signoff run of
2026-12-21). The sampled output common-mode errors of that run are 93.0, 60.3, 34.1, 16.5, 7.0, 8.2, 3.6, 3.0, 0.8,
0.2, -0.9, -1.3 and -1.8 mV. The loop removes about half the error per refresh until the sixth refresh, which adds
1.2 mV, and the common mode is still drifting by about 0.5 mV per refresh when the run ends. The bump alone
gives the 1.13. Its source is not traced; integrator_mid's differential output, which does not settle at slow, is
the first suspect. The row stays pending with the slow corner's settling.
