# integrator_mid misses 8 ns at tt or at fast

**What failed.** With the pfet-led ring amplifier, settle_mid reads 8.00 ns at tt and 8.50 ns at fast with the
dead-zone resistor at 6.5 um. Every figure is settle_ns from the settle_mid deck (schematic), run from a copy of its
run folder with the resistor length changed; 6.5 um is also the committed cell
(`signoff sim signoff/funnelfilter.toml settle_mid --corner C --samples 0`):

| deadl | tt | fast |
|---|---|---|
| 2 um | 20 (rang) | not run |
| 4 um | 20 (rang) | not run |
| 6 um | 20 (rang) | 6.99 |
| 6.5 um | 8.00 | 8.50 |
| 7 um | 8.44 | 20 (slow tail) |
| 8 um | 8.80 | not run |
| 10 um | not run | 20 (slow tail, 7.7 mV residual) |
| 12 um | 20 | not run |

**Cause.** The resistor's drop follows the stage-2 current, which rises about 2.5 times from tt to fast, while the
drop that the output devices need for the same rest current rises about twice. integrator_mid has the highest
feedback factor (near 0.73), so its loop is the fastest and its window between ringing at tt and a slow tail at
fast is the narrowest.

**Status.** Open, with the slow-corner item (ringamp-slow-corner-settling.md), which needs the stage currents to
track each other over the corners.
