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

The gap, the early-phase advance and the window are all differences between poly-MIM delays. The window is the 10 ns half period less the long delay plus the short one. The high time is the window plus that advance, and the gap is the rest of the half period. At ss, 1.62 V, -40 C the sensing inverters add to the long delay, and part of that is cancelled by the same inverter on the short delay. The lvt nfet keeps some overdrive at the trip point there, where an ordinary inverter on a falling node cost most of a nanosecond of window (failure note "Clock generator: window 7.9 ns at the slow corner").

Because the phases are RC delays after the clock edges, each phase rises and falls a few ns after its clock edge. In the clockgen run at slow p1 rises 3.7 ns after clk and falls 2.55 ns after it, and 2.5 and 1.7 ns at tt (`signoff sim signoff/funnelfilter.toml clockgen --corner slow` and `--corner tt`, read from clockgen.raw). A testbench that changes an input in a sample phase must therefore change it while that phase is low, not at a clock edge.

### Sizes that matter

- Long delay: sets the high time at tt and, with the short delay, the window. A longer resistor lowers both.
- Short delay: an 8 um capacitor like the long one, so the capacitor corners act on the difference only.
- Sensing inverter: nfet_01v8_lvt 1 um with a 0.84 um pfet, trip point about 0.4 vdd at every corner.
- Receiver NAND: 5 um pfet against 2 um nfets, so that its rise and fall delays match. Any difference comes off one of the two windows.
- Drivers: 5 um nfet and 26 um pfet at the output. Every stage of the phase leans toward the device that drives its rising edge, because a slow rise at ss, -40 C comes straight off the window. The complement has one stage less and a larger fan-out per stage, so that it crosses its phase near the middle of both edges.
- Every pfet is 0.2 um long, because pfet_01v8 at 0.15 um leaks about 40 nA/um at ff, 85 C (failure note "Header and gate leakage: pfet_01v8 at 0.15 um").

### Loads

The testbench (benches/clockgen.sp) measures the clock generator inside filter_core, with en, cmfb_on and clk_on high and release held low. The three integrators and their CMFBs are then in power-down (hold is high, every node sits at VCM and the ampsupply header is off), and every switch gate and every gate of the freeze logic in the cells loads its line with the channel at VCM, as in operation. The lines also carry the wire loads that filter_core gives them (60 fF, 40 fF on the CMFB phases), and p1e drives the two ADC samplers of the testbenches. The loads therefore follow the cells and filter_core as they change.

An earlier version of the testbench stood in for the cells with tgate and nswitch instances counted by hand. It missed most of the p2e load and part of the p1e load: counted from the netlists of the three integrators as they are now, p2e drives 61 um of switch gate where the earlier testbench had 21 um, and p1e 51 um where it had 28 um.

### Results

Figures of the clockgen testbench on the schematic, with every edge taken at half the corner's supply. Each corner is `signoff sim signoff/funnelfilter.toml clockgen --corner NAME` (2026-12-21). The crossings of the specification's ranges are in doc/crossings.md.

| Corner | high_ns | gap_ns | lead_ns | window_ns | cmfb_gap_ns |
|---|---|---|---|---|---|
| tt | 9.147 | 0.832 | 0.205 | 8.932 | 0.853 |
| slow (ss, 1.62 V, -40 C, res and cap high) | 8.870 | 1.119 | 0.331 | 8.506 | 1.137 |
| fast (ff, 1.98 V, 85 C, res and cap low) | 9.358 | 0.618 | 0.140 | 9.214 | 0.641 |

The limits are a high time of 9.0 +/- 0.25 ns at tt, a window of at least 8.3 ns and gaps of at least 0.25 ns at every corner. All are met. The smallest window is at the slow corner, 0.206 ns above its limit (0.185 ns from the same command on the earlier testbench with hand-counted loads). Of the crossings only VCM at 0.55 V at slow reads lower, by 1 ps.

We kept the delays as they are. The window at slow moves with the high time at tt, because both come from the same difference of the long and short delays. That high time is 0.103 ns below its upper limit, so a shorter long delay would only move margin from the tt row to the slow one. A wider window at slow needs a smaller spread over the corners. At slow the passive corners stretch the difference of the two delays, and the early lead grows from 0.205 ns at tt to 0.331 ns because its driver and NAND are gate delays.

### Enable retiming

benches/clock_retiming.sp raises cmfb_on and then clk_on, 40 ns apart, at 12 offsets spread over the clock period, and both together at 8 offsets within 0.3 ns of a rising or a falling clock edge (200 ps edges through 500 ohm). The lines carry their wire loads only, because the latches see the clock and the phases ahead of the drivers. measure.py counts every pulse on the twelve lines that leaves its idle level by 10% of the supply without coming within 10% of the other rail, and takes the spread of the pulse widths of each line at half the supply, the first pulse included. `make clock-retiming` runs it at tt, slow and fast (`signoff sim benches/records.toml clock_retiming --corner tt,slow,fast -j 1`, 2026-12-21, 940 s of CPU in all).

| Corner | runs | runt_pulses | width_spread_ps |
|---|---|---|---|
| tt | 20 | 0 | 0.9 |
| slow | 20 | 0 | 2.1 |
| fast | 20 | 0 | 1.7 |

Every phase and complement starts with a whole pulse, wherever the enables rise. The startup bench raises them 0.5 ns after a rising clock edge, and in the wakeup bench the sequencer raises them 0.6 to 1.4 ns after one, depending on the corner (doc/sequencer.md).

### Power-down

With en, cmfb_on, clk_on and release low and the clock running at the pin, the clock generator's lines stay low and the header off. Its current is part of the powerdown figure of the whole macro, 0.038 uA at fast (`signoff sim signoff/funnelfilter.toml powerdown --corner fast`, schematic, 2026-12-21). The split between clockgen and ampsupply has no committed run.

## Amplifier supply

The amplifier supply (spice/ampsupply.sp) is a pfet header from vdd to vdda, on while release is high, with 8 pF of MIM decoupling on vdda. It feeds the six ring-amplifier halves and the CMFBs.

| Port | Function |
|---|---|
| vdd | supply |
| vdda | gated amplifier supply |
| release | header on while high, the same edge that opens the clamps |
| vss | ground |

- Header: 80 fingers of 10 um by 0.2 um. At 0.15 um a pfet_01v8 leaks about 40 nA/um at ff, 85 C, 1.98 V (failure note "Header and gate leakage: pfet_01v8 at 0.15 um"), so the header is 0.2 um long.
- Gate drive: a 4 um pfet turns the header off. A 2 um nfet turns it on through 17 kohm of res_high_po, so that vdda ramps over a few ns and the turn-on current drawn from vdd stays bounded.
- Decoupling: four 2 pF MIM squares. With the header at a few ohm the time constant is below 0.1 ns, so the header carries the slewing current and its resistance sets the droop.

The header works in the startup, wakeup and response runs, with the real amplifiers as its load. Its ramp and droop have no figures of their own. An earlier note quoted them from a deck that loaded vdda with ideal current pulses in place of the amplifiers, which the project's rules do not allow between blocks, so those figures were dropped.

## Open items

- The power-down split between clockgen and ampsupply needs a committed run before its figures can be quoted again.
- The early lead spreads like a gate delay (0.135 ns at ff, -40 C to 0.331 ns at slow). Its gate delays are matched on both sides, and it does not enter the window.
- The header's ramp and droop need a run with the real amplifiers.
