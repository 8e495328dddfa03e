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

`READY_COUNT` = 60 was chosen from the wakeup runs. Settling to 1% takes 1.0 us at tt and fast (results below), and took 0.76 to 1.02 us with earlier cells and other step caps, so ready at 1.2255 us leaves at least 0.2 us of margin after settling and 0.77 us below the 2 us limit. At slow the filter does not work yet (see below), so the count is not confirmed there.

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

- **wakeup** (benches/wakeup.sp) applies 300 mV differential DC and raises en at 100 ns. The clock edges sit 5 ns past each multiple of 20 ns, so en lands in a low phase of the clock. It runs to 2.15 us, 2.05 us after en, with the time step capped at 0.2 ns and the KLU solver, and writes only the vectors that measure.py reads (10 minutes of CPU at tt, doc/cpu_time.md).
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

Schematic figures of the filter blocks with the synthesised sequencer, from the CI run of
`signoff run signoff/funnelfilter.toml` on 2026-12-20 (commit "CPU time of every bench; settle_mid met at tt").

| Figure | tt | slow | fast |
|---|---|---|---|
| wake_us | 1.2255 | 1.917 | 1.2254 |
| settle_us | 0.996 | 1.917 | 0.996 |
| ready_us | 1.2255 | 1.2258 | 1.2254 |
| ready_margin_ns | 229 | -691 | 229 |
| final_mv | 295.2 | 121.2 | 307.6 |
| cm_err_mv | 2.3 | 95.1 | 3.8 |
| cm_at_clk_on_mv (in, mid, out) | -0.8, 0.5, -0.8 | 67.4, 33.5, 92.6 | 3.9, 4.5, 3.9 |
| excursion_mv (in, mid, out) | 325, 307, 377 | 480, 441, 539 | 338, 285, 348 |
| cmfb_lead_ns | 140.0 | 140.0 | 140.0 |

At slow the integrators do not settle in a phase, and the output comes to rest at 121 mV against about 300 mV at
tt and fast, 691 ns after ready has risen. wake_us reads 1.92 us there only because the output is judged against its
own final value. The excursions of 290 to 540 mV between release and clk_on show that the integrator outputs leave
VCM before their clocks start (design review, R3). They hold their outputs there with the output stages on, and the
settle benches show that the first amplify phase brings them back.

| Figure | tt | slow | fast (ff, 1.98 V, 85 C) | ff, 1.62 V, 85 C (outside CI) |
|---|---|---|---|---|
| idd_ua | 0.013 | 0.012 | 0.037 | 0.028 |
| idd_vdd_ua | 0.013 | 0.012 | 0.037 | 0.027 |
| idd_vcm_ua | 0.0002 | 0.0002 | 0.0007 | 0.0007 |
| vdda_v | 0.98 | 1.13 | 0.92 | 0.87 |
| output nfet current, each of six | 0.00001 nA | 0.00000001 nA | 0.0012 nA | 0.0012 nA |

The crossing at 1.62 V is `signoff sim signoff/funnelfilter.toml powerdown --corner fast --at vdd=1.62`. The
output-stage gate clamps hold every output nfet off, and the CMFB inverter's output is left unparked, so no path
from the vcm pin remains (failure note "Power-down current through the CMFB park switches").
