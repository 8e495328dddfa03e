# Wake-up sequencer

The sequencer brings the filter out of power-down in three steps and then tells the ADC that samples are good. It is a small synchronous block in rtl/wake_sequencer.sv, clocked by seqclk (the 50 MHz pin clock after the enable gate of the clockgen, so it stops while en is low). It is synthesised to sky130_fd_sc_hd and acts as transistors in the wakeup and powerdown benches, where funnelfilter places it beside filter_core.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | seqclk from the clockgen |
| en | in | macro enable, asynchronous to clk |
| release | out | opens the clamps and turns the amplifier supply on (hold is its inverse) |
| cmfb_on | out | starts the CMFB phases c1 and c2 |
| clk_on | out | starts the integrator phases p1 and p2 |
| ready | out | output samples are settled to 1% |
| vdd, vss | supply | netlist only, on VPWR and VPB, and on VGND and VNB of every cell |

## Sequence

en low clears both flip-flops of the reset synchroniser at once, and the second of them is release, which in turn clears everything else. Every output is therefore low as long as en is low, with no clock. en must be held low while vdd comes up. The sequencer has no power-on reset, so with en high from power-up it can raise ready with the integrator clocks stopped. When en rises, release follows on the second seqclk edge and acts as the synchronously released reset of a cycle counter and three set-only flags.

| Output | Rises on seqclk edge | Cycles after release | Time after en |
|---|---|---|---|
| release | 2 | 0 | 20 to 30 ns |
| cmfb_on | 3 | 1 (`CMFB_COUNT`) | 40 to 50 ns |
| clk_on | 10 | 8 (`CLOCK_COUNT`) | 180 to 190 ns |
| ready | 62 | 60 (`READY_COUNT`) | 1.22 to 1.23 us |

The first seqclk edge comes 0 to 10 ns after en, because the enable gate passes a clock that is already high at once and otherwise waits for its next rising edge. The counter is six bits wide (`$clog2(READY_COUNT)`) and stops once ready is set. The design has 11 flip-flops against a budget of 12. The clockgen starts c1 and c2 on the next whole phase after cmfb_on and p1 and p2 on the next whole phase after clk_on, so the CMFB runs for 140 ns before the integrators start (cmfb_lead_ns at every corner).

### Ready count

`READY_COUNT` = 60 was chosen from the wakeup runs. Settling to 1% takes 0.96 us at tt and 0.98 us at fast (results below), so ready at 1.2255 us leaves about 0.25 us of margin after settling and 0.77 us below the 2 us limit. At slow the filter does not work yet (see below), so the count is not confirmed there.

## Synthesis

`TMPDIR=/tmp yosys -q -s flow/synth.ys`, run from the project root, writes build/wake_sequencer.sp. The script reads the RTL with read_slang, runs the generic `synth`, and hands the kit-dependent steps to flow/map_cells.tcl, which can read PDK_ROOT:

- dfflibmap and abc against sky130_fd_sc_hd__tt_025C_1v80.lib, with the lpflow and probe cells excluded
- hilomap to a conb_1 tie cell for the constant input of the first synchroniser stage
- a blackbox for every cell of the kit's SPICE library with its ports in `.subckt` order, because `write_spice` connects pins by position
- VPWR and VPB on vdd, VGND and VNB on vss for every instance, and a `hierarchy -check` that stops the run if a mapped cell has no subcircuit in the kit

The result of `make sequencer` is `.subckt wake_sequencer clk en release cmfb_on clk_on ready vdd vss` with 31 cells (11 dfrtp_1, one conb_1 and 19 gates), about 450 transistors. It does not include the kit's cell SPICE, which signoff loads. The port is called release in the netlist, and `\release` in the RTL because release is a Verilog keyword.

The netlist alone has a testbench of its own, benches/sequencer_netlist.sp, run outside CI by `make sequencer-netlist` (`signoff sim benches/records.toml sequencer_netlist --corner tt,slow,fast -j 1`, 2026-12-21). The clock reaches the sequencer through a kit and2 gate with en, as it reaches it through the clockgen's enable gate in the macro, so seqclk stops while en is low. en rises at 100.1 ns in a low phase of the clock and falls again at 1400.1 ns. measure.py takes every edge at half the supply, requires the four outputs to rise in order while en is high, and prints the highest level of any output before en rises and from 20 ns after it falls, and the sequencer's own supply current over the last 280 ns, with en low and seqclk stopped.

| Corner | release (ns) | cmfb_on (ns) | clk_on (ns) | ready (ns) | idle before en (uV) | idle after en (uV) | supply, en low (nA) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 25.8 | 45.6 | 185.6 | 1225.7 | 133 | 1.9 | 2.2 |
| ss, 1.62 V, -40 C | 26.4 | 46.0 | 186.0 | 1226.2 | 160 | 0.8 | 0.8 |
| ff, 1.98 V, 85 C | 25.6 | 45.5 | 185.5 | 1225.5 | 113 | 2.6 | 7.2 |

Times are from the rise of en. Each output follows a rising clock edge by 0.6 ns at fast to 1.4 ns at slow. The startup bench spaces release, cmfb_on and clk_on 25.7, 45.6 and 185.6 ns after en, the figures of an earlier run of the same netlist at tt, within 0.1 ns of the table. The 0.25 uA share of the power-down budget is not at risk.

## Benches

Both benches drive funnelfilter from a 50 MHz clock through 50 ohm with 200 ps edges, each input side through 50 ohm, VCM from {vcm} through 200 ohm and the supply through 0.5 ohm. Each output drives the ADC sampler of benches/adc_sampler.sp (a tgate closed on valid into 2 pF, reset to VCM while valid is low), and ready drives 10 fF.

- **wakeup** (benches/wakeup.sp) applies 300 mV differential DC and raises en at 100 ns. The clock edges sit 5 ns past each multiple of 20 ns, so en lands in a low phase of the clock. It runs to 2.15 us, 2.05 us after en, with the time step capped at 0.2 ns and the KLU solver, and writes only the vectors that measure.py reads (11.4 minutes of CPU at tt, doc/cpu_time.md). measure.py also compares the final differential output with the differential input at the source (final_err_pct), because the filter's DC gain is 0 dB.
- **powerdown** (benches/powerdown.sp) holds en low with the clock running and the same input, and takes the vdd and vcm pin currents from 0 V sources at the pins. The ADC sampler is fed from the bench side of those sources. The transient starts from the power-down operating point, and measure.py averages the last 15 clock cycles of the 0.6 us run.

### Step cap

The wakeup deck caps the step at 0.2 ns, about 45 points in each 9 ns phase, which keeps the run near 11 minutes of CPU. A comparison of caps that an earlier version of this note quoted came from copies of the deck that were never committed, so it was dropped. The cap has no committed comparison.

## Results

Schematic figures of the filter blocks with the synthesised sequencer, from `signoff sim signoff/funnelfilter.toml
wakeup --corner C` on 2026-12-21. The VCM is 0.5 V and the integrator cells are still the ones sized for a VCM near
mid-rail, which are being redesigned.

| Figure | tt | slow | fast |
|---|---|---|---|
| wake_us | 1.2255 | 2.050 (not settled in the run) | 1.2254 |
| settle_us | 0.956 | 2.050 | 0.976 |
| ready_us | 1.2255 | 1.2258 | 1.2254 |
| ready_margin_ns | 269 | -824 | 249 |
| final_mv | 303.7 | 245.7 | 305.4 |
| final_err_pct | 1.23 | 18.1 | 1.79 |
| cm_err_mv | 91.0 | 106.4 | 258.6 |
| cm_at_clk_on_mv (in, mid, out) | 158.0, 120.0, 157.6 | 214.0, 88.5, 222.4 | 422.1, 312.6, 421.3 |
| excursion_mv (in, mid, out) | 912, 672, 908 | 507, 370, 503 | 1364, 1009, 1362 |
| cmfb_lead_ns | 140.0 | 140.0 | 140.0 |

At tt and fast the output settles within the 2 us and lands within 1.8% of the input, but the common mode of every
integrator is still 90 mV (tt) and 260 mV (fast) from VCM over the last 200 ns. At slow the output is still moving at the end of the run and
rests 18% below the input, so wakeup_final fails there as it should. The excursions between release and clk_on show
the integrator outputs leaving VCM before their clocks start (design review, R3).

| Figure | tt | slow | fast (ff, 1.98 V, 85 C) |
|---|---|---|---|
| idd_ua | 0.0133 | 0.0121 | 0.0382 |
| idd_vdd_ua | 0.0133 | 0.0121 | 0.0378 |
| idd_vcm_ua | 0.00004 | 0.00005 | 0.0004 |
| vdda_v | 0.67 | 0.90 | 0.56 |

Those are `signoff sim signoff/funnelfilter.toml powerdown --corner C` on 2026-12-21. The output-stage gate clamps hold every output nfet off, and the CMFB inverter's
output is left unparked, so no path from the vcm pin remains (failure note "Power-down current through the CMFB park
switches"). The crossings, ff at 1.62 V among them, are in doc/crossings.md.
