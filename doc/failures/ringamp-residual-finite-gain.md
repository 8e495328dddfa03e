# Summing-node residual above 0.08 mV at fast

**What failed.** residual_abs_mv at the sampling edge, against the 0.08 mV budget of the design review (section
"The slow corner", S3): settle_out 0.085 mV at tt and 0.148 mV at fast, settle_in 0.143 mV at fast, settle_mid
0.086 mV at fast (`signoff sim signoff/funnelfilter.toml BENCH --corner C --samples 0`, schematic). At slow no
integrator settles, so its residual (0.6 to 1.8 mV) is unsettled error.

**Cause.** The residual at tt and fast is the amplifier's finite gain, not a dead-zone error: it is present in the
stretched reference phase too, and equals the differential output (about 143 mV) over the amplifier's DC gain. An
AC run of one half at its rest point gives a loop gain of 818 at slow, 1037 at tt and 566 at fast (amplifier gain
about 1.8 times that). The 250 kohm feedback resistor that the slow corner needs caps the gain of stages 1 and 2,
and the short output devices give the output stage little gain of its own.

**Attempts.** From the AC run at the rest point and the settle_out deck:

| Attempt | Change | Loop gain slow / tt / fast | settle_out residual tt / fast |
|---|---|---|---|
| 1 | output nfet lvt 2.2/0.18 um, pfet 1.47/0.2 um | 543 / 580 / 292 | 0.146 / 0.281 mV |
| 2 | output devices 3/0.25 and 2.2/0.3 um | 818 / 1037 / 566 | 0.086 / 0.136 mV |
| 3 | output devices 4.5/0.35 and 2.4/0.25 um, dead-zone resistor 4 um | 965 / 1222 / 707 | 0.094 / 0.120 mV, but tt rang and read 20 ns |

**Status.** Open. The THD row, which this budget serves, is judged on the model; a gain error that is linear in the
output shifts the filter's coefficients rather than its distortion, so the model should take the residual apart
into its linear and signal-dependent parts before the budget is revised.
