# Ring amplifier trip point far below VCM at the slow corner

**What failed.** The first stage-1 inverter (nfet_01v8_lvt and pfet_01v8, with a small trip-point pair) tripped
200 to 220 mV below VCM at ss, 1.62 V, -40 C and within a few mV of it at ff, whatever the width ratio. At the
slow corner the pfet_01v8 threshold (1.05 V at L = 0.5 um) is above VCM (0.81 V), so a pfet with its gate at the
summing node is off there. The CMFB could not move the trip point 200 mV with a small pair.

**Cause.** Regular pfet threshold against a 1.62 V supply. A trip point that does not sit at VCM leaves the output
common mode off by the same amount, because the damping capacitors pull CF's common-mode charge to zero.

**Fix.** The trip-point pair's pfet (2/0.15 um, gate on cmc) carries most of the stage-1 pull-up, so the CMFB sets
the trip point at every corner (cmc settles near 0.46, 0.74 and 1.08 V at slow, tt and fast). Short-channel pfets
(0.15 um) are used throughout because their threshold is 0.63 V at tt and 0.87 V at slow against 0.92 and 1.05 V
at 0.5 um. The input nfet is 0.5 um long, whose lvt threshold is 0.1 V lower than at 0.15 um at ss.

**Superseded.** With VCM at 0.5 V the first stage is led by its pfet, whose gate on the summing node keeps 1.12 V of
gate drive at slow, and an nfet_01v8_lvt on cmc sets the trip point (doc/integrators.md, Ring amplifier).
