# integrator_in misses 8 ns at tt with its wire loads

**What failed.** Since integrator_in carries the wire-load estimates taken from the extraction of the drawn
integrator_out (commit "CMFB sense and integrating capacitors doubled in the same ratio; wire-load estimates from
the new extraction"), settle_in reads 20 ns at tt (`signoff sim signoff/funnelfilter.toml settle_in --corner tt
--samples 0`). The amplify phase does not settle within its window with the committed dead-zone resistor of
5.5 um, and with shorter resistors the amplify phase settles but the hold phase does not.

**Cause.** Read from the waveforms of the run with a 3.5 um resistor. The amplify phase is within 0.014 mV of its
final value when pae falls, 8.45 ns after the phase start. The output stages are then frozen, and the freezing
edge moves the output by an amount that depends on where the output devices' gates stand at that instant: +0.012
mV in the normal cycle, where the amplifier is still in its last small correction, and -0.26 mV in the stretched
reference cycle, where it has come to rest. The held levels of the two runs therefore differ by about 0.25 mV
against a band of 0.14 mV, and the hold phase reads the whole cycle. The sampled charge of the next stage is set
when its bottom plate opens on the same pae edge, so the difference arises after the sample, but the settle row
judges the held level too. The same difference shows in two of the first three mismatch samples of integrator_out
(layout notes, section "Extracted settling").

**Attempts.** Each run is `signoff sim signoff/funnelfilter.toml settle_in --corner C --samples 0` on a copy of
the project at commit "Phase timing of the integrator_out bench measured again on the drawn cell with mirrored clock
risers", with the change named. Figures are settle_ns (amplify, hold) and residual_abs_mv.

| Change | tt | fast |
|---|---|---|
| none (deadl 5.5 um) | 20 (20, 0), 0.011 mV | not run |
| deadl 4.5 um | 20 (20, 0), 0.055 mV | not run |
| deadl 3.5 um | 20 (8.45, 20), 0.084 mV | not run |
| deadl 2.5 um | 20 (20, 20), 0.31 mV | 7.70 (7.70, 0.17), 0.13 mV |
| deadl 1.44 um, as integrator_out | 20 (20, 20), 0.42 mV | not run |
| deadl 1.44 um and output capacitors of 1.5 pF, as integrator_out | 20 (20, 20), 0.044 mV | not run |

**Status.** Open. The held-level difference is traced in the failure note "Held level of the normal cycle differs
from the stretched reference". It comes from the CMFB's sense switches, which still touch the outputs when ps
rises, and from the freeze reaching the output stages 0.3 ns after the sampling edge, not from the charge of the
clamped gates. With both addressed the hold part passes at 3.5 um, and the amplify phase (8.55 ns) is what is left.
