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

## Commands

```
make          # builds the sequencer netlist and runs the response bench at tt through signoff sim
make test     # pytest, then signoff run on each configuration in signoff/
```

CI runs .ci/run, which installs the Python packages of requirements.txt, checks the generated coefficients, runs
`make test` and prints signoff/pending. On a clean clone it took 10.4 minutes on eight cores on 2026-12-22, against
26 to 28 minutes in the clean-clone runs of 2026-12-21, for a reason not looked into (doc/cpu_time.md). `make layout`
draws the output integrator into build/ and `make layout-png` redraws its picture. Runs outside CI have their own
targets: `make crossings` (every block's shortest bench at the crossings), `make noise`, `make sequencer-netlist` and
`make clock-retiming`.

## Results

Figures of the signoff run of 2026-12-21 (`signoff run signoff/funnelfilter.toml` and `signoff run
signoff/integrator_out.toml` at commit "Phase timing of the integrator_out bench measured again on the drawn cell
with mirrored clock risers"). tt is tt, 1.8 V, 27 C; slow is ss, 1.62 V, -40 C, res and cap high; fast is ff,
1.98 V, 85 C, res and cap low. "Extracted" rows simulate the drawn integrator_out extracted with capacitance and
every other cell as a schematic; "schematic" rows hold no drawn cell. The model is not built yet.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| gain_2m (dB) | -3.5 to -2.5 | -3.23 | -2.92 | -3.36 | extracted | met |
| function, 8 MHz (dB) | at most -30 | -35.7 | -38.5 | -36.1 | extracted | met |
| function_tt, response error (dB) | at most 1.0 | 0.53 | | | extracted | met |
| active_power (mW) | at most 3.0 | 2.45 | | | extracted | met |
| settle, integrator_out, worst of three steps (ns) | at most 8 | 8.21 | not settled | 6.39 | extracted | pending at tt and slow |
| settle_mismatch, 20 seeds (ns) | at most 8 | 5.16 to not settled, 13 of 20 over | | | extracted | pending |
| settle_in (ns) | at most 8 | not settled | not settled | 8.23 | schematic | pending |
| settle_mid (ns) | at most 8 | not settled | not settled | not settled | schematic | pending |
| startup (ns) | at most 200 | 191 | 231 | 230 | extracted | pending at slow and fast |
| wakeup (us) | at most 2.0 | 1.23 | 1.23 | 1.23 | extracted | met |
| wakeup_final (%) | at most 3 | 1.10 | 3.95 | 1.37 | extracted | pending at slow |
| cm_settled (mV) | at most 25 | 4.5 | 5.3 | 4.6 | extracted | met |
| pd_current (uA) | at most 1.0 | 0.013 | 0.012 | 0.042 | extracted | met (judged at fast) |
| kick_recovery (ns) | at most 100 | 7.8 | 11.5 | 5.5 | extracted | met |
| residual_out (mV) | at most 0.08 | 0.074 | 0.91 | 0.142 | extracted | pending at slow and fast |
| residual_in (mV) | at most 0.08 | 0.011 | 3.12 | 0.139 | schematic | pending at slow and fast |
| residual_mid (mV) | at most 0.08 | 0.32 | 2.03 | 0.18 | schematic | pending |
| cf_at_release (mV) | at most 5 | 4.36 | 0.28 | 7.27 | extracted | pending at fast |
| cmfb_ratio_max_running | at most 0.7 | 0.740 | 1.115 | 0.732 | schematic | pending (cmfb runs, below) |
| cmc_at_slow (V) | at most 0.72 | | 0.662 | | schematic | met |
| clock_window (ns) | at least 8.3 | 8.93 | 8.50 | 9.21 | extracted | met |
| integrator_out settle, own bench (ns) | at most 8 | 6.13 | not settled | 4.81 | extracted | pending at slow |

The settle row gives the worst of the three steps of the settle_steps bench (`signoff sim
signoff/funnelfilter.toml settle_steps --corner C --samples 0` of 2026-12-22, same cells). At tt a step of 30 mV
from an output of +50 mV takes 8.21 ns, so the settle row is not met at tt for that step. The step of settle_out,
which the specification's row in signoff judges, settles in 4.81 and 4.78 ns at tt and fast (failure note "Output
integrator rings past 8 ns after most steps at tt").

The cmfb_ratio_max_running figures are from `signoff sim signoff/funnelfilter.toml cmfb --corner C --samples 0` at
commit "cmfb bench runs the clocks-running half to 900 ns and measure.py refuses a common mode that still moves in
the last refresh; the 560 ns run read the running ratio low at tt and fast", on the same cells. The signoff run
above read 0.69 and 0.68 at tt and fast because its bench ended before the common mode settled.

"Not settled" means the output is still outside the 0.1% band at the sampling edge or during the hold phase, and
the bench reads the whole cycle (20 ns). The other project rows (clock high time and gaps, the CMFB's other ratios
and sign changes, ready after settling, CMFB phases first) are met at every corner. The thd row is not
built; on transistors the filter already fails it at the slow corner, where no integrator settles (residual rows).
For the noise row, the amplifiers' own estimate (951, 376 and 1665 uVrms at tt, slow and fast, make noise) already
exceeds the 250 uVrms row; kT/C waits for the model. The model_agreement row waits for the model, and the
sequencer's bench, reset test and flow rows for the logic flow.
Every open row, with its figure and reason, is in signoff/pending, and the design notes and failure notes in doc/
give the runs behind them. The drawn output integrator is clean in KLayout and Magic DRC and matches its schematic
in LVS (25,890 um2, doc/layout.md). The crossings of the specification's ranges are in doc/crossings.md.

The slow corner is still the open part of the design. The pfet-led ring amplifier brings the filter's gain and
wake-up back at slow, but its stage currents fall 5 to 10 times from tt to slow, so no integrator settles to 0.1%
in its phase there. integrator_in and integrator_mid, which carry wire loads estimated from the drawn
integrator_out, do not settle at tt either.

![integrator_out layout](doc/integrator_out_layout.png)

## Interface

| Pin | Function |
|---|---|
| vinp, vinn | differential input, common mode at VCM |
| voutp, voutn | differential output into the ADC's 2 pF sampler, valid on p1 |
| valid | p1e, high while the output may be sampled |
| vcm | common-mode reference from the ADC side, 0.5 V at every corner; the crossings cover 0.45 to 0.55 V |
| clk | 50 MHz clock |
| en | enable; low gates the macro off. en must be held low while vdd comes up: the sequencer has no power-on reset, so with en high from power-up it can raise ready with the integrator clocks stopped |
| ready | raised by the sequencer 1.23 us after en, after the output has settled within 1% (row ready_after_settling) |
| vdd, vss | 1.62 to 1.98 V supply, ground |

The whole filter runs at a common mode of 0.5 V, because at ss, 1.62 V, -40 C no plain switch conducts near
mid-rail. Every switch is sized for the node voltage that it sees at the slow corner, which is written beside its
size in spice/ (at most about 0.74 V, on the output and source tgates at the largest signal).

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
