# Slow creep from small summing-node switches

**What failed.** After the summing-node switches were cut to 1 um to reduce their charge, settle_out at tt grew from
5 ns to over 12 ns; the output crept with a time constant of about 1.5 ns.

**Cause.** A 1 um lvt switch is about 4 kohm at VCM at tt, 1.2 ns with a 0.29 pF branch, so the branch charge
reached the summing node over the whole phase.

**Fix.** The summing-node switches of the branches and the damping capacitors are 4 um (about 1 kohm, 0.3 ns).
