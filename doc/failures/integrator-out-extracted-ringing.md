# Extracted integrator_out rings

**What failed.** The drawn output integrator does not settle within its phase at any corner. Extracted,
settle_out prints settle_ns = 20 (not settled) at tt, fast and slow, where the same schematic with the unit
capacitors settles in 4.13 ns at tt. At tt the extracted amplifiers ring in the amplify phase with a period of
about 7 ns, mostly in common mode (15 mV on each output, against 4 mV in the difference), and decay over some
20 ns instead of coming to rest in the dead zone.

**Cause.** The ring amplifier's inner nodes carry far more wiring than the schematic's estimates of 2 fF (and none
on the output gates). Extracted, each holds 6.5 to 8.6 fF. The amplifier tolerates about 5 fF: with the estimates of
spice/ringamp.sp raised on a1, upper and lower and added on pgate and ngate, the schematic gives

| Load on each inner node | settle_ns at tt | Run |
|---|---|---|
| 2 fF (the estimates, no load on the gates) | 4.13 | schematic |
| 5 fF | 7.24 | schematic |
| 8 fF | 20 (amplify 7.46, hold not settled) | schematic |
| 12 to 14 fF (10 fF on ngate) | 20 | schematic |

Each run is `signoff sim CONFIG settle_out --corner tt --samples 0 --schematic`, where CONFIG is a copy of
signoff/integrator_out.toml whose ringamp and cmfb schematics are copies with the wire-load lines changed as in
the table (the cmfb copy without its wire loads, as LVS needs).

**Attempts.** Each layout was extracted with `signoff extract` and simulated with `signoff sim CONFIG settle_out
--corner tt --samples 0` on the same kind of copy, with the wire loads removed from ringamp and cmfb.

| Layout | a1, upper, lower (fF) | settle_ns at tt | residual_mv |
|---|---|---|---|
| every terminal up into a channel above its row | 16.3, 13.8, 13.3 | 20 | -3.83 |
| gate stub beside the source, the p and n rows of the amplifier sharing one channel, tracks over the rows | 9.1, 8.3, 7.6 | 20 | -1.66 |
| as above, with grounded shields in the array channels and the branch columns side by side | 9.1, 8.3, 7.6 | 20 | -1.10 |
| as above, devices meeting the channel side of their row, vdda sources on a rail (committed) | 8.2, 7.6, 7.1 | 20 | -0.83 |

The committed layout also gives 20 ns at fast (residual -0.077 mV, hold settled at 10.4 ns) and at slow
(residual 0.88 mV), from the same command with `--corner fast` and `--corner slow`, and 20 ns at tt from `signoff sim signoff/funnelfilter.toml settle_out
--corner tt --samples 0` once funnelfilter.toml simulates the extracted cell.

**Fix.** Open. The ring amplifier that is being redesigned for a common mode of 0.5 V has to settle with about
10 fF on each inner node, the load that this style of layout gives. Bringing the layout down to about 5 fF needs
the stage-1 and stage-2 devices drawn as lined-up p and n columns joined by straight metal1 instead of tracks.
