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

## Clocks-stopped hold with the pfet-led first stage

The design review (section "The slow corner", S2) found the clocks-stopped hold limit-cycling at slow with the first
cut of the pfet-led stage. The kick bench now checks it on all three integrators, each loaded by its real next
stage: 10 fC on one summing node through 10 fF, with the CMFB phases running and the integrator phases stopped.
With the committed cells and the output and summing-node capacitors unchanged, the slowest integrator is back within
1 mV of its final differential output 13.0 ns after the kick at tt, 8.6 ns at fast and 29.7 ns at slow, against
the 100 ns row (`signoff sim signoff/funnelfilter.toml kick --corner C --samples 0`, schematic). The 250 kohm
feedback resistor of stage 1 is what damps the slow corner; without it the amplify configuration itself rang there.
