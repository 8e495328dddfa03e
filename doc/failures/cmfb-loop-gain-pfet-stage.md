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
