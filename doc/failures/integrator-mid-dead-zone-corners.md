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

**With wire loads.** Since integrator_mid carries the wire-load estimates taken from the extraction of the drawn
integrator_out (commit "CMFB sense and integrating capacitors doubled in the same ratio; wire-load estimates from
the new extraction"), no resistor length settles it at tt. Each run is `signoff sim signoff/funnelfilter.toml
settle_mid --corner C --samples 0` on a copy of the project at commit "Phase timing of the integrator_out bench
measured again on the drawn cell with mirrored clock risers", with the change named:

| Change | tt | fast |
|---|---|---|
| none (deadl 6.5 um) | 20 (slow tail, 0.32 mV residual) | not run |
| deadl 4.5 um | 20 (slow tail, 0.50 mV) | 6.40 |
| deadl 4 um | 20 (0.73 mV) | 8.00 |
| deadl 3.5 um | 20 (0.81 mV) | 20 (0.12 mV) |
| deadl 3 um | 20 (rang, period about 5 ns, 0.65 mV) | 8.97 |
| deadl 2.5 um | 20 (0.15 mV) | 20 (0.004 mV) |
| deadl 2 um | 20 (0.70 mV) | not run |
| deadl 1.44 um, as integrator_out | 20 (1.93 mV) | not run |
| deadl 1.44 um and output capacitors of 1.5 pF, as integrator_out | 20 (3.52 mV) | not run |
| deadl 4 um and output capacitors of 1.5 pF | 20 (0.54 mV) | not run |

At 6.5 um the output still closes on its final value at about 1 mV/ns when pae falls, and at 3 to 4 um it rings.
The loads on the amplifier's inner nodes (2 to 3.3 fF each) cost the phase margin that the tt setting had, so the
window between ringing and the slow tail has closed at tt.

**Status.** Open, with the slow-corner item (ringamp-slow-corner-settling.md), which needs the stage currents to
track each other over the corners.
