# Clock generator: window 7.9 ns at the slow corner

## What failed

The first clock generator delayed the rise of each early phase with one poly-MIM delay on its own half of the clock, sensed by an ordinary inverter on the falling capacitor node, and let the early phase fall a few gates after the other clock edge. With 0.5 pF on every phase line it gave a 9.26 ns high time and an 8.73 ns window at tt, but only a 7.90 ns window at slow (ss, 1.62 V, -40 C, res and cap high). The gap grew from 0.74 ns to 1.27 ns, 1.7 times, where the resistor and capacitor corners alone move it 1.25 times.

## Cause

At ss, 1.62 V, -40 C both devices of the sensing inverter are near threshold at its trip point, so on a slow RC edge the output follows about 0.9 ns after the capacitor node crosses half supply, against 0.4 ns at tt. That delay stands in the rise path of the phase and not in its fall path, so it came straight off the window. The pfet pulling up on a falling node was the weaker case. Two smaller asymmetries added to it: the receiver NAND rose 90 ps slower than it fell, and the p2 side ran one inverter behind the p1 side, so the two windows and the two gaps differed.

## Fix

Every capacitor node is now sensed on its rising edge by an nfet_01v8_lvt inverter with a weak pfet. Both edges of each early phase are poly-MIM delays with the same capacitor and the same sensing inverter (a long delay for the rise, a short one for the fall), so part of the extra sensing delay at the slow corner cancels in the window. The complementary half-clocks come from one NAND with a transmission gate standing in for one inverter, the NAND pfet was doubled, and every stage of the output drivers leans toward the device that drives the rising edge of the phase, so that the phase does not rise late at the slow corner. The window at slow is now 8.506 ns with the three integrators as the phase-line loads (`signoff sim signoff/funnelfilter.toml clockgen --corner slow`, schematic, 2026-12-21). Only the crossing with VCM at 0.55 V at slow reads lower, by 1 ps (doc/crossings.md).
