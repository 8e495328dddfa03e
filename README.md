# FunnelFilter

FunnelFilter is a third-order, fully differential switched-capacitor Butterworth lowpass for the ADC input of a
microcontroller on SKY130. Its corner is 2 MHz at 50 MS/s. Three ring-amplifier integrators form an LDI leapfrog,
each with two self-biased three-inverter amplifiers and a switched-capacitor CMFB. The macro is gated off between
conversions and a small sequencer wakes it and raises ready within 2 us of enable.

```
              +------------------------------ filter_core -------------------------------+
 vinp, vinn ->| integrator_in --V1--> integrator_mid --V2--> integrator_out --V3-----------|-> voutp, voutn
              |  amplifies on p1  <--V2--  on p2        <--V3--  on p1                     |   (2 pF ADC sampler)
              |                                                                            |
 clk -------->| clockgen: enable gate, p1/p2 with early phases, CMFB phases c1/c2, drivers |-> valid (p1e)
 vcm -------->| clamps to VCM at every node, ampsupply header on vdda, VCM decoupling       |
              +------^-------------^---------------^------------------^-------------------+
                  release       cmfb_on          clk_on             seqclk
 en --------> wake_sequencer (sky130_fd_sc_hd) ------------------------------------------> ready
```

## Results

Schematic figures of the whole circuit and its blocks, from the CI run of `signoff run signoff/funnelfilter.toml`
on 2026-12-20 (commit "CPU time of every bench; settle_mid met at tt"). tt is tt, 1.8 V, 27 C; slow is ss, 1.62 V,
-40 C; fast is ff, 1.98 V, 85 C. No block is drawn yet, so no figure is extracted, and the model is not built.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| gain_2m (dB) | -3.5 to -2.5 | -3.17 | -19.5 | -3.16 | pending at slow |
| function, 8 MHz (dB) | at most -30 | -35.6 | -44.8 | -35.6 | met |
| function_tt, response error (dB) | at most 1.0 | 0.34 | | | met |
| active_power (mW) | at most 3.0 | 1.84 | | | met |
| settle, integrator_out (ns) | at most 8 | 4.87 | not settled | 3.16 | pending at slow |
| settle_mismatch, 20 seeds (ns) | at most 8 | 6.75 (worst) | | | met |
| settle_in (ns) | at most 8 | 5.75 | not settled | 3.93 | pending at slow |
| settle_mid (ns) | at most 8 | 7.58 | not settled | 4.46 | pending at slow |
| startup (ns) | at most 200 | 176 | not settled | 196 | pending at slow |
| wakeup (us) | at most 2.0 | 1.23 | 1.92 | 1.23 | met (see below) |
| cm_settled (mV) | at most 25 | 2.3 | 95.1 | 3.8 | pending at slow |
| pd_current (uA) | at most 1.0 | 0.013 | 0.012 | 0.037 | met (judged at fast) |

The slow corner is open. At ss, 1.62 V, -40 C the plain switches do not conduct near VCM and the ring amplifiers'
first stages run at a few uA, so no integrator settles and the filter loses its gain. The wakeup row reads 1.92 us
at slow only because that output comes to rest at its own, wrong, final value (121 mV against 295 mV at tt), and
ready rises 691 ns before it does. The project's own rows (clock timing, CMFB decay, ready after settling, CMFB phases
first, charge on CF at release) and every open item with its figure are in signoff/pending and
doc/design_review.rst. The whole run took 24 minutes on eight cores.

## Commands

```
make          # builds the sequencer netlist and runs the response bench at tt through signoff sim
make test     # pytest, then signoff run on each configuration in signoff/
```

CI runs .ci/run, which installs the Python packages of requirements.txt, checks the generated coefficients, runs
`make test` and prints signoff/pending.

## Tools

The project needs ngspice, yosys (with read_slang built in), Python 3 with the packages of requirements.txt, and
`signoff`, the sign-off command installed on this machine, which judges every row of signoff/funnelfilter.toml.
The kit is sky130A under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN
or FAIL is not.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| rtl/ | the wake-up sequencer in SystemVerilog |
| flow/ | its synthesis to sky130_fd_sc_hd and SPICE |
| benches/ | ngspice decks and the measurement module |
| model/ | the coefficient fit and what it prints |
| tests/ | pytest for the measurement module and the fit |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design notes, the review table, CPU times and failure notes |
