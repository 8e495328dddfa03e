# Clock generator and amplifier supply

## Clock generator

The clock generator (spice/clockgen.sp) makes the two 9 ns integrator phases, their early versions and the CMFB phases from the 50 MHz clock at the pin. p1 and c1 are high while clk is high and p2 and c2 while it is low, each after a non-overlap gap. p1e and p2e rise with p1 and p2 and fall an early lead before them. `valid` is p1e.

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz clock from the pin |
| en | in | macro enable, gates clk at the first gate |
| cmfb_on | in | starts c1 and c2 (and complements) |
| clk_on | in | starts p1, p1e, p2, p2e (and complements) |
| p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb | out | integrator phases, early phases, complements |
| c1, c1b, c2, c2b | out | CMFB phases, same timing as p1 and p2 |
| seqclk | out | clk gated by en only, for the wake-up sequencer |

The circuit has five parts:

- The enable gate is a NAND of clk and en, so with en low nothing behind it toggles. Its output feeds seqclk and a splitter that gives two half-clocks of opposite sense at the same depth, one through two inverters and one through an inverter and an always-on transmission gate.
- Each early phase is timed by two poly-MIM delays. A long one (res_high_po 22.5 um by 0.35 um into an 8 um MIM square) starts on its own clock edge and sets the rise. A short one (4 um into an equal capacitor) starts on the other edge and sets the fall. Every capacitor node is sensed on its rising edge by an inverter with an nfet_01v8_lvt and a weak pfet.
- The phase itself is the early phase held up by a third delay (1 um into a 4 um square), the early lead. The early phase passes an equal NAND, so the gate delays match on both sides.
- cmfb_on and clk_on each pass a latch for each half of the clock. A latch is open only while its half-clock and its phase are both low, so an enable that rises at any time starts with the next whole phase. The latch is reset by its own input, so a falling enable stops its phases at once. This only happens at power-down, when the clamps hold every node.
- Each line has a driver of three stages for the phase and two for its complement.

The gap, the early-phase advance and the window are all differences between poly-MIM delays. The window is the 10 ns half period less the long delay plus the short one. The high time is the window plus that advance, and the gap is the rest of the half period. At ss, 1.62 V, -40 C the sensing inverters add about 0.3 ns to the long delay, and part of that is cancelled by the same inverter on the short delay. The lvt nfet keeps some overdrive at the trip point there. An ordinary inverter on a falling node added 0.9 ns (failure note "Clock generator: window 7.9 ns at the slow corner").

### Sizes that matter

- Long delay: sets the high time at tt (9.14 ns) and, with the short delay, the window. 0.5 um more resistor lowers both by about 20 ps.
- Short delay: an 8 um capacitor like the long one, so the capacitor corners act on the difference only.
- Sensing inverter: nfet_01v8_lvt 1 um with a 0.84 um pfet, trip point about 0.4 vdd at every corner.
- Receiver NAND: 5 um pfet against 2 um nfets, so that rise and fall delays differ by less than 30 ps. A 90 ps difference took 0.14 ns off the p2 window.
- Drivers: 5 um nfet and 26 um pfet at the output, 0.08 ns rise and 0.10 ns fall (10 to 90%) on p1 at tt. Every stage of the phase leans toward the device that drives its rising edge, because a slow rise at ss, -40 C comes straight off the window. A plain output stage of 3 um and 12 um saved 0.04 mA at tt but lost 0.07 ns of window at slow for the same high time at tt. The complement crosses its phase within 40 ps on both edges at tt.
- Every pfet is 0.2 um long, because pfet_01v8 at 0.15 um leaks about 40 nA/um at ff, 85 C (failure note "Header and gate leakage: pfet_01v8 at 0.15 um").

### Loads

The testbench loads each line with the switches that it reaches in the three integrators and their CMFBs, connected as filter_core connects them, counted from the integrator and cmfb schematics, as tgate and nswitch instances with their channels at VCM. p1e also drives the two ADC samplers of the testbenches, and every line carries the wire load that filter_core gives it (60 fF, 40 fF on the CMFB phases).

| Line | Switches |
|---|---|
| p1, p1b | 11 tgates (2/4 um), 2 nswitches of 0.42 um, a freeze NOR input |
| p1e | 14 nswitches (2 um), 2 ADC samplers |
| p2, p2b | 8 tgates, 8 nswitches, 2 freeze NOR inputs |
| p2e | 10 nswitches of 2 um, 2 of 0.42 um |
| c1, c1b | 5 tgates (1/2 um), 3 tgates (0.42/0.84 um), 2 nswitches (1 um) |
| c2, c2b | 4 tgates (1/2 um), 3 tgates (0.42/0.84 um), 4 nswitches (1 um) |
| p1eb, p2eb | none, wire only |

The switch gates come to between nothing and about 35 fF a line, so wire is most of every load. Scratch runs with 0.5 pF a line moved high time, gap, lead and window by 0.1 ns or less at tt, slow and fast (the window at slow by 5 ps), so the timing does not hang on these counts. The generator draws 0.485 mA at tt (0.87 mW), of which about 0.1 mA charges the lines and about as much the delay capacitors.

### Results

Figures of the clockgen testbench (benches/clockgen.sp), on the schematic, at half supply. The corners run with `signoff sim signoff/funnelfilter.toml clockgen --corner NAME`. The first three crossings use `--at` on the fast or slow corner. The last two are the testbench's deck with the passive corners swapped in by hand.

| Corner | high_ns | gap_ns | lead_ns | window_ns |
|---|---|---|---|---|
| tt | 9.141 | 0.846 | 0.243 | 8.898 |
| slow (ss, 1.62 V, -40 C, res and cap high) | 8.861 | 1.137 | 0.370 | 8.477 |
| fast (ff, 1.98 V, 85 C, res and cap low) | 9.353 | 0.630 | 0.178 | 9.176 |
| ff, 1.62 V, 85 C, res and cap low | 9.317 | 0.663 | 0.236 | 9.081 |
| ss, 1.98 V, -40 C, res and cap high | 9.017 | 0.978 | 0.248 | 8.759 |
| ff, 1.98 V, -40 C, res and cap low | 9.388 | 0.613 | 0.164 | 9.206 |
| ss, 1.62 V, -40 C, res and cap low | 9.352 | 0.648 | 0.301 | 9.034 |
| ff, 1.98 V, 85 C, res and cap high | 9.110 | 0.872 | 0.225 | 8.881 |

The limits are a high time of 9.0 +/- 0.25 ns at tt, a window of at least 8.3 ns and a gap of at least 0.25 ns at every corner. All are met. The smallest window is at the slow corner, 0.177 ns above its limit, and the smallest gap 0.613 ns at ff, -40 C. The testbench takes 16.3 s of CPU at tt (ngspice "Total analysis time") for 100 ns, about 1000 time points a clock cycle.

### Enable retiming

Copies of the testbench deck raised cmfb_on and then clk_on (200 ps edges through 500 ohm) at 12 offsets spread over the clock period at tt and at 4 of them at slow and fast, and both enables together at 8 offsets within 0.3 ns of either clock edge at tt. In every run each phase and complement had only whole pulses, all within 3 ps of one width, and no pulse crossed 10% of the supply without reaching 90%.

### Power-down

With en, cmfb_on, clk_on and release low and the clock running at the pin through 50 ohm, a 400 ns transient at ff, 1.98 V, 85 C was averaged over its last 300 ns (scratch deck, clockgen and ampsupply alone, vdda held low by 1.6 kohm in place of the amplifiers). Every phase line stays low, every complement high and seqclk low.

| Block | Average supply current |
|---|---|
| clockgen | 17 nA |
| ampsupply | 5 nA |

## Amplifier supply

The amplifier supply (spice/ampsupply.sp) is a pfet header from vdd to vdda, on while release is high, with 8 pF of MIM decoupling on vdda. It feeds the six ring-amplifier halves (about 170 uA average each, a few mA while slewing) and the CMFBs.

| Port | Function |
|---|---|
| vdd | supply |
| vdda | gated amplifier supply |
| release | header on while high, the same edge that opens the clamps |
| vss | ground |

- Header: 80 fingers of 10 um by 0.2 um, 5.3 ohm at tt and 6.8 ohm at ss, -40 C. One finger at 0.15 um leaked 44 nA/um at ff, 85 C, 1.98 V, so the header is 0.2 um long (0.0067 nA/um, 5 nA for the header).
- Gate drive: a 4 um pfet turns the header off in about 5 ns. A 2 um nfet turns it on through 17 kohm of res_high_po, so vdda ramps in 4 to 7 ns and the current drawn from vdd at turn-on peaks near 4 mA.
- Decoupling: four 2 pF MIM squares. With the header at 5 to 7 ohm the time constant is below 0.1 ns, so the header carries the slewing current and its resistance sets the droop.

A scratch deck drove release through 500 ohm and loaded vdda with 1.6 kohm (1.1 mA) and a 12 mA, 0.8 ns current pulse every 10 ns, standing in for four halves slewing together.

| Corner | release to vdda at 10% | vdda 10 to 90% | peak supply current | droop below the average during a pulse |
|---|---|---|---|---|
| tt | 8.6 ns | 4.7 ns | 4.1 mA | 63 mV |
| slow | 13.5 ns | 6.7 ns | 3.0 mA | 81 mV |
| fast | 5.7 ns | 3.6 ns | 5.1 mA | 56 mV |

With release low again, vdda falls to half supply in 10 ns into the 1.6 kohm load.

## Open items

- Phase-line loads follow the integrator schematics as they are now. The counts need updating if the integrators change.
- The early lead is 0.16 ns at ff, -40 C and 0.37 ns at slow. Its gate delays are matched, but the short poly-MIM delay is only a small part of it, so it spreads like a gate delay. It does not enter the window.
- The droop figures use a current stand-in for the ring amplifiers and should be taken again with them.
