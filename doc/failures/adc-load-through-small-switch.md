# Output cannot settle through a small ADC sampling switch

**What failed.** With the 2 pF ADC load behind a tgate of the default size (about 2.5 kohm at tt), integrator_out
never held its output within 0.1% in the phase: the load time constant is 5 ns, and the output must supply the
load current, so its error follows the current as it decays.

**Cause.** The sampling switch, not the ring amplifier, sets the output's last 0.1%. At 1 GHz the same resistor
also hides the 2 pF from the amplifier, which then rings into its 0.5 pF.

**Fix.** The integrator benches build the sampler with a tgate of wn = 16, wp = 32 (about 300 ohm at tt, 0.6 ns
with 2 pF) and a 4 um reset switch. The macro's own sampler must be sized the same way for the settle rows to
mean the amplifier.
