# Settle benches: short clock high time and integrator_mid's inputs back before its sample

## What failed

The clock of settle_out, settle_in and settle_mid was a PWL source high for 9.8 ns between its 50% points, where
every other bench has 10 ns. The amplify phase of integrator_out and integrator_in is p1, which follows the clock's
high time, so those benches read a window about 0.2 ns shorter than the clockgen bench (8.30 ns at slow in the CI
run of 2026-12-20 against 8.48 ns). settle_mid changed its V1 and V3 inputs at 184 and 196 ns, on clock edges. p1,
integrator_mid's sample phase, falls 1.7 ns after the clock at tt and 2.55 ns at slow, so the inputs were already
back at VCM when the sample was taken, and the output stepped by about 64 mV instead of 75 mV.

## Cause

The phases are RC delays after the clock edges (doc/clocking.md), and the PWL clocks were written with the edges
ending, not centred, on the round times.

## Fix

The three decks use a clock with 10 ns between its 50% points, and settle_mid holds its inputs from 180 to 202 ns,
edges that fall while p1 is low. With the fix, `signoff sim signoff/funnelfilter.toml settle_mid --corner tt
--samples 0` (schematic, integrator cells of this commit) reads step_mv = 75.2 and settle_ns = 8.69, above the
8 ns limit. The CI run of 2026-12-20 had read 7.58 ns with the smaller step and the earlier VCM near mid-rail.
settle_out and settle_in read window_ns = 8.93 and 8.90 at tt and 8.53 and 8.50 at slow.
