# Signal switches do not conduct at the slow corner

**What failed.** settle_out, settle_in and settle_mid at slow read 20 ns with residuals of tens of mV.

**Cause.** At ss, 1.62 V, -40 C no plain switch conducts near VCM + 0.1 V. Measured on-resistance per um of width:
nfet_01v8_lvt at L = 0.15 um 35 kohm at 0.81 V and 680 kohm at 0.91 V; at L = 0.5 um 19 and 107 kohm; pfet_01v8
at L = 0.15 um 9.1 Mohm at 0.81 V and 1.05 Mohm at 0.91 V. A 0.29 pF branch cannot be sampled in a 9 ns phase
over the output range, and the ring amplifier's first stages run at 1 to 5 uA there, five times slower than at tt.

**Fix.** The filter runs at VCM = 0.5 V at every corner (the architecture, section "Common mode and switches"), so a
signal of up to 0.16 V per side stays below 0.66 V and a 2 um nfet_01v8_lvt passes it with about 2 kohm at slow.
Every switch is sized at the node voltage that it sees at slow (doc/integrators.md, Switches).
