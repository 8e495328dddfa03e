# No step in the steady-state settle bench

**What failed.** With integrator_out held at its largest output and the ADC load reset every cycle, the settle
figure reads the whole cycle: the step is taken as the final value less the output at the pa rise, which in a
steady state is the previous final value, so the 0.1% band is a few microvolts.

**Cause.** The ADC load's dip comes after the pa rise, and the frozen hold phase keeps the output at the previous
sampling edge's value.

**Fix.** settle_out, settle_in and settle_mid change their inputs in the sample phase before the measured amplify
phase, so that phase takes a real step (about 110, 120 and 65 mV) from the largest output, with the load reset.
