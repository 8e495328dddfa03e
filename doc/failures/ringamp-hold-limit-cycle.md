# Hold-phase limit cycle of the ring amplifier

**What failed.** With the summing node floating on CF alone, the ring amplifier drives about 0.1 pF with a
feedback factor near 0.97, a loop 15 to 45 times faster than while it amplifies into the ADC load. Every sizing
that settled the amplify phase within 8 ns rang or limit-cycled in hold, kicked by the summing-node switches
(settle_out at tt: hold outside the band to the end of the phase, about 10 mV of differential ringing).

**Cause.** No sizing gives the output stage a rest current that is low enough for the hold loop and high enough
for the amplify loop at the same time; the ratio of the two loops' crossover frequencies is the ratio of their
load over feedback factor.

**Fix.** The integrators switch the output stages off from the fall of pae to the next rise of pa while the
clocks run, through the same gate switches and clamps that power-down uses (the ring amplifier's hold port). The
output keeps the value of the sampling edge and the hold phase has no loop to ring. With the clocks stopped the
amplifiers stay on; output and summing-node capacitors (1.5 to 2 pF and 0.3 to 0.6 pF per side) keep that static
hold configuration stable.
