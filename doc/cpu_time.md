# CPU time of the benches

Every bench runs one ngspice process with one thread and the KLU solver. The table gives the user CPU time of
`/usr/bin/time -f %U signoff sim signoff/funnelfilter.toml BENCH --corner C --samples 0` at tt and slow, run on
2026-12-21 with one other simulation of ours and other developers' jobs on the machine. It includes the
measurement script, which takes about a second. The integrator cells were those sized for a VCM near mid-rail, so
some runs at slow do not settle. The step cap is the `.tran` step where no maximum step is given, because ngspice
then takes the smaller of the step and a fiftieth of the run as its maximum.

| Bench | Run | Step cap | CPU at tt | CPU at slow |
|---|---|---|---|---|
| wakeup | 2.15 us | 0.2 ns | 686 s | 674 s |
| response | 3.63 us | 0.2 ns | 625 s | 640 s |
| cmfb | 2 x 560 ns | 20 ps | 416 s | 327 s |
| powerdown | 0.6 us | 0.1 ns | 147 s | 148 s |
| settle_mid | 224 + 256 ns | 20 ps | 135 s | 103 s |
| settle_out | 214 + 246 ns | 20 ps | 116 s | 109 s |
| settle_in | 214 + 246 ns | 20 ps | 109 s | 107 s |
| startup | 430 ns | 20 ps | 107 s | 88 s |
| clockgen | 100 ns | 20 ps | 53 s | 61 s |

wakeup took 644 s at fast. Outside CI, `make sequencer-netlist` (sequencer_netlist at tt, slow and fast, 1.7 us
each) took 141 s in all, `make clock-retiming` (20 runs of 140 ns at each of the three corners) 940 s, and each
crossing run costs about as much as the bench at the nearest corner.

## Longest runs

wakeup and response are the longest runs, 10.4 to 11.4 minutes at tt and slow, under the 15 minutes that one run may
take. CI should start them first. wakeup uses the KLU solver and ends 2.05 us after en, just past the 2 us that the
wake-up row judges (failure note "Wake-up run over its CPU budget").

## Changes that pay for the new runs

- startup ends 300 ns after release (430 ns in all, from 560 ns), the length that measure.py needs to judge a
  200 ns start-up. Its 20 ps cap stays: copies of the deck with the cap at 50 ps and 0.2 ns, run at tt, moved the
  output samples that the 2 mV start-up band reads by up to 0.8 mV and 2.3 mV (the 0.2 ns copy took 34 s against
  107 s for the deck as committed).
- powerdown ends after 0.6 us and averages its last 15 clock cycles, in place of 25 cycles of a 1 us run, which took
  253 s at tt and 256 s at slow. idd_ua moved by 0.5% at tt (0.01322 to 0.01329 uA) and at slow (0.01209 to
  0.01215 uA). A copy of the 1 us deck with a 1 ns step cap in place of 0.1 ns took 52 s in place of 233 s at fast
  but moved idd_ua from 0.038 to 0.046 uA, so the cap stays.
- The settle benches end just after the amplify phase that follows the measured one (214 and 246 ns for
  settle_out and settle_in, 224 and 256 ns for settle_mid, from 240 and 272 ns).
- wakeup no longer saves cmfb_on, and clockgen no longer saves clk, which no figure reads.

clockgen grew from 21 s to 53 s at tt, because it now measures the clock generator inside filter_core, with the
three integrators as its phase-line loads.

## Whole run

A CI run holds each bench at its corners, 20 more runs of settle_out for the settle_mismatch row, and a rerun of a
row at every corner for each planted fault. The sum of the runs above is an estimate, not a CI measurement: with
fast taken as the mean of tt and slow, the benches at three corners come to about 116 minutes of CPU, and the
20 mismatch runs of settle_out to about 39 more. With wakeup and response started first, eight cores finish that in
about 20 minutes if nothing else runs on them. The extracted integrator_out, the kick bench at three corners and the fault reruns must fit in the
rest of the 30 minutes.

The last CI run (2026-12-20, commit "CPU time of every bench; settle_mid met at tt") took 24 minutes on eight cores,
with 163 minutes of user CPU in all.
