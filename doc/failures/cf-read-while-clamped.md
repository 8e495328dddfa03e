# Charge on CF read while the clamps still conduct

## What failed

The project row cf_at_release read the voltage across CF of integrator_out at the 50% point of release. hold falls
with release, so at that instant the clamps still hold both plates of CF at VCM and the figure could not fail.
The V2 input of the startup bench sat at VCM, so no differential charge could reach CF either, and the bench spaced
release 60 ns after en and clk_on 140 ns after release, where the sequencer spaces them 25.7 ns and 160 ns.

## Fix

The startup bench now spaces en, release, cmfb_on and clk_on as the sequencer does at tt (release 25.7 ns,
cmfb_on 45.6 ns and clk_on 185.6 ns after en) and carries 300 mV differential on V2 until just before the first
sample phase. cf_mv is the worse of two readings, once hold has fallen below 10% of the supply and at clk_on.

## Result

With the integrator cells of this commit, which were sized for a VCM near mid-rail, the row fails at tt
(`signoff sim signoff/funnelfilter.toml startup --corner tt`, schematic): cf_release_mv reads 0.31 and
cf_clk_on_mv 65.6. Between release and clk_on the output common mode settles near 0.66 V instead of VCM, and the
floating summing nodes follow it only through the divider of CF and the summing-node capacitors (to 0.60 V), so CF
ends with about 65 mV of common-mode voltage. The output common mode is still
moving 304 ns after release, so startup_ns reads the end of the run. This is a failure of the integrator cells at
VCM = 0.5 V and stays open until the new cells land.
