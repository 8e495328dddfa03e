# Start-up slower than 200 ns, and common-mode charge on CF at clk_on

**What failed.** With the bench spacing en, release, cmfb_on and clk_on as the sequencer does (release 25.7 ns,
cmfb_on 45.6 ns and clk_on 185.6 ns after en), startup reads 190.7, 231.4 and 230.3 ns at tt, slow and fast
against 200 ns, and cf_at_release 4.36, 0.28 and 7.27 mV against 5 mV (signoff run of 2026-12-21, integrator_out
extracted). Before the drawn cell's couplings were mended (commit "Power-down bench probes only the schematic
integrators' output nfets") the same bench read 250.7 ns and 8.2 mV at tt and 250.3 ns and 14.6 mV at fast. CF
holds under 0.7 mV once the clamps are off. The charge is common mode: both sides of CF hold the same voltage and
the differential output stays within 2 mV of zero.

**Cause.** The outputs' part is read from the waveforms of outp, outn, sump and sumn at fast; the inverter's part is inferred from them and from attempt 1 below, as its nodes were not saved. In power-down the CMFB inverter is shorted
on itself while vdda is off, so when release opens the park switches its input sits near 0 V and its output near
the new vdda. Until the first refresh, cmc stays at its park level of VCM, well below the 0.90 V where it settles,
so the ring amplifiers' trip point lies high and both outputs rise to 1.7 V within 25 ns of release. The first
refresh then passes the unzeroed inverter's output to cmc, and both outputs fall to 0 V and stay there for about
40 ns. The CMFB brings the output common mode back to about 475 mV by clk_on, and CF is left with the difference
between the output and summing-node common modes. After clk_on the common mode moves again by the difference
between the CMFB's static errors with the clocks stopped and running, which takes about five refreshes.

**Attempts.** Runs of `signoff sim signoff/funnelfilter.toml startup --corner C --samples 0 --schematic` on a copy
of the project (integrator_out's schematic as of commit "integrator_out: faster freeze logic, recent on a gate
capacitor beside it, CMFB nets kept off clock tracks"), figures as cf_mv and startup_ns:

| Attempt | tt | slow | fast |
|---|---|---|---|
| 1. The ring amplifiers' output stages stay frozen after release until a node set by the first CMFB refresh (ps) rises; cleared by hold | 7.2 mV, 250.6 ns | not run | 9.8 mV, 250.3 ns |
| 2. As 1, but the node is set by the first sense phase, and while it is low the CMFB inverter stays shorted and drives cmc through the park switch (cmc at the inverter's trip point in place of VCM) | 6.4 mV, 250.6 ns | 0.19 mV, 211.4 ns | 8.6 mV, 250.3 ns |
| 3. Attempt 2 on the cells of commit "Phase timing of the integrator_out bench measured again on the drawn cell with mirrored clock risers" (CMFB capacitors doubled); the same cells without it read 9.4 mV and 250.3 ns at fast | 6.8 mV, 250.6 ns | not run | 8.6 mV, 250.3 ns |

Attempt 1 holds both outputs at VCM until the first refresh, but that refresh still passes the unzeroed inverter's
output to cmc and both outputs fall to 0 V. Attempt 2 removes the rail-to-rail swing: at fast the output common
mode dips by 64 mV after the first refresh and is within 11 mV of VCM three refreshes later. What remains is the
common-mode ripple of about 11 mV at the CMFB clock while the integrator clocks are stopped, so CF reads 0 to 5 mV
depending on the phase at which clk_on arrives, and the slow settling of the common mode after clk_on. In the same
copy, kick at tt reads 8.8 ns and settle_out at tt 5.17 ns with a residual of 0.079 mV, so attempt 2 costs neither.
Attempt 2 changes the CMFB's ports and adds six transistors to each integrator. On the schematic it lowers the
charge on CF at fast by less than 1 mV and leaves startup_ns where it was (attempt 3), so it is not drawn and the
project's cells do not carry it. The drawn cell itself does better than its schematic here (230.3 ns and 7.27 mV at
fast against 250.3 ns and 9.4 mV), for a reason not yet looked into.

**Status.** Open. startup and cf_at_release stay in signoff/pending. Attempt 2 is the next step, together with a
common-mode ripple of the clocks-stopped hold well under 5 mV.
