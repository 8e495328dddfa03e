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

en low clears both flip-flops of the reset synchroniser at once, and the second of them is release, which in turn clears everything else. Every output is therefore low as long as en is low, with no clock. When en rises, release follows on the second seqclk edge and acts as the synchronously released reset of a cycle counter and three set-only flags.

| Output | Rises on seqclk edge | Cycles after release | Time after en |
|---|---|---|---|
| release | 2 | 0 | 20 to 30 ns |
| cmfb_on | 3 | 1 (`CMFB_COUNT`) | 40 to 50 ns |
| clk_on | 10 | 8 (`CLOCK_COUNT`) | 180 to 190 ns |
| ready | 62 | 60 (`READY_COUNT`) | 1.22 to 1.23 us |

The first seqclk edge comes 0 to 10 ns after en, because the enable gate passes a clock that is already high at once and otherwise waits for its next rising edge. The counter is six bits wide (`$clog2(READY_COUNT)`) and stops once ready is set. The design has 11 flip-flops against a budget of 12. The clockgen starts c1 and c2 on the next whole phase after cmfb_on and p1 and p2 on the next whole phase after clk_on, so the CMFB runs for 140 ns before the integrators start (cmfb_lead_ns at every corner).

### Ready count

`READY_COUNT` = 60 was chosen from the wakeup runs below. Settling to 1% took 0.76 us at tt and 0.98 us at fast, and 0.92 to 1.02 us in four earlier tt runs with other step caps, so ready at 1.2255 us leaves at least 0.25 us of margin after settling and 0.77 us below the 2 us limit. At slow the filter did not settle within the run (see below), so the count is not yet confirmed there.

## Synthesis

`TMPDIR=/tmp yosys -q -s flow/synth.ys`, run from the project root, writes build/wake_sequencer.sp. The script reads the RTL with read_slang, runs the generic `synth`, and hands the kit-dependent steps to flow/map_cells.tcl, which can read PDK_ROOT:

- dfflibmap and abc against sky130_fd_sc_hd__tt_025C_1v80.lib, with the lpflow and probe cells excluded
- hilomap to a conb_1 tie cell for the constant input of the first synchroniser stage
- a blackbox for every cell of the kit's SPICE library with its ports in `.subckt` order, because `write_spice` connects pins by position
- VPWR and VPB on vdd, VGND and VNB on vss for every instance, and a `hierarchy -check` that stops the run if a mapped cell has no subcircuit in the kit

The result is `.subckt wake_sequencer clk en release cmfb_on clk_on ready vdd vss` with 31 cells (11 dfrtp_1, one conb_1 and 19 gates) and 449 transistors. It does not include the kit's cell SPICE, which signoff loads. The port is called release in the netlist, and `\release` in the RTL because release is a Verilog keyword.

The netlist was run alone in ngspice with the kit's cells, the clock through an and2 gate and en rising at 100.1 ns and falling again later. At tt all four outputs stayed below 1 uV before en rose and after it fell. At ss and ff the same check on release and ready read below 6 uV. The outputs rose in order:

| Corner | release | cmfb_on | clk_on | ready |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 25.7 ns | 45.6 ns | 185.6 ns | 1225.6 ns |
| ss, 1.62 V, -40 C | 26.3 ns | 46.1 ns | 186.0 ns | 1226.1 ns |
| ff, 1.98 V, 85 C | 25.6 ns | 45.5 ns | 185.5 ns | 1225.5 ns |

With en low and the clock stopped, the netlist draws 4.8 nA at ff, 1.98 V, 85 C. The Liberty tables would suggest about 0.2 uA, so the 0.25 uA share of the power-down budget is not at risk.

## Benches

Both benches drive funnelfilter from a 50 MHz clock through 50 ohm with 200 ps edges, each input side through 50 ohm, VCM from {vcm} through 200 ohm and the supply through 0.5 ohm. Each output drives the ADC sampler of benches/adc_sampler.sp (a tgate closed on valid into 2 pF, reset to VCM while valid is low), and ready drives 10 fF.

- **wakeup** (benches/wakeup.sp) applies 300 mV differential DC and raises en at 100 ns. The clock edges sit 5 ns past each multiple of 20 ns, so en lands in a low phase of the clock. It runs to 2.3 us with the time step capped at 0.2 ns and writes only the vectors that measure.py reads.
- **powerdown** (benches/powerdown.sp) holds en low with the clock running and the same input, and takes the vdd and vcm pin currents from 0 V sources at the pins. The ADC sampler is fed from the bench side of those sources. The transient starts from the power-down operating point (which converged at both runs below), and measure.py averages the second half of the 1 us run (25 clock cycles).

### Step cap

A cap of 50 ps took 20 minutes of CPU at tt, more than one run may take. We compared caps on the same circuit at tt:

| Cap | CPU | Points | settle_us | cm_err_mv |
|---|---|---|---|---|
| 50 ps, to 2.4 us | 19.9 min | 51963 | 0.956 | 21.2 |
| 0.1 ns, to 2.4 us | 17.1 min | 30484 | 0.916 | 32.7 |
| 0.2 ns, to 2.3 us | 10.5 min | 20606 | 0.976 | 47.6 |
| 0.5 ns, to 2.4 us | 11.5 min | 18516 | 1.016 | 33.3 |

The settling time stayed within 60 ns of the 50 ps run, well inside the margin of the ready count. In that circuit the CMFB left common-mode errors of 15 to 45 mV in place, and their values depended on the cap. The later integrators of the runs below settle the common mode to 4 mV or better at tt and fast. The deck uses 0.2 ns.

## Results

All runs are on the schematics of the filter blocks of this first cut, with `signoff sim signoff/funnelfilter.toml BENCH --corner CORNER`, except the powerdown run at 1.62 V, which is the fast run's deck with vdd and vcm changed, outside CI.

| Figure | tt | slow | fast |
|---|---|---|---|
| wake_us | 1.2255 | 2.077 | 1.2254 |
| settle_us | 0.756 | 2.077 (not settled) | 0.976 |
| ready_us | 1.2255 | 1.2258 | 1.2254 |
| ready_margin_ns | 469 | -851 | 249 |
| final_mv | 256.6 | 46.6 | 298.8 |
| cm_err_mv | 0.81 | 67.2 | 4.1 |
| cm_at_clk_on_mv (in, mid, out) | -0.8, 0.2, -0.7 | -19.0, 9.1, -33.9 | 7.7, 4.6, 7.7 |
| excursion_mv (in, mid, out) | 360, 399, 424 | 498, 492, 563 | 397, 374, 465 |
| cmfb_lead_ns | 140.0 | 140.0 | 140.0 |
| CPU of the run | 13.2 min | 13.5 min | 12.0 min |

At slow the integrators do not settle. V1 reaches only about 150 mV and the output creeps to 47 mV by the end of the run against about 300 mV at fast, so wake_us, ready_margin_ns and cm_err_mv miss there. The excursions of 360 to 560 mV between release and clk_on show that the integrator outputs leave VCM before their clocks start (design review, R3).

| Figure | tt (CPU record only) | fast (ff, 1.98 V, 85 C) | ff, 1.62 V, 85 C (outside CI) |
|---|---|---|---|
| idd_ua | 65.67 | 93.24 | 48.30 |
| idd_vdd_ua | 0.016 | 0.484 | 0.278 |
| idd_vcm_ua | 65.65 | 92.75 | 48.02 |
| vdda_v | 1.003 | 1.076 | 0.886 |
| output nfet current, each of six | 0.00001 nA | 0.0012 nA | 0.0020 nA |
| CPU of the run | 3.7 min | 3.6 min | 2.8 min |

The pd_current row is held at fast only. There the power-down current misses the 1 uA limit by two orders of magnitude, nearly all of it from the vcm pin. The output-stage gate clamps work (every output nfet carries about 1 pA). The current flows through the CMFB of each integrator, about 31 uA each at fast: its inverter input (virtual) is parked at VCM, which turns its lvt nfet on, while its output (drive) is also parked at VCM, so the nfet pulls current from the vcm pin through the park switch, as the failure note on the CMFB park switches explains.

![Wake-up at tt](wakeup_tt.png)

The plot is the tt wakeup run above: the four sequencer outputs, and the differential output sampled at each falling edge of valid with its 1% band.
