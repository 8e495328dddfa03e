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
| cmfb | 2 x 560 ns (now 640 + 900 ns) | 20 ps | 416 s | 327 s |
| powerdown | 0.6 us | 0.1 ns | 147 s | 148 s |
| settle_mid | 224 + 256 ns | 20 ps | 135 s | 103 s |
| settle_out | 214 + 246 ns | 20 ps | 116 s | 109 s |
| settle_in | 214 + 246 ns | 20 ps | 109 s | 107 s |
| startup | 430 ns | 20 ps | 107 s | 88 s |
| clockgen | 100 ns | 20 ps | 53 s | 61 s |

The settle_out and settle_mid rows of the table were measured with a 20 ps cap, which is now 50 ps (section "Step
caps of 50 ps").

The cmfb run was lengthened to 640 ns with the clocks stopped and 900 ns with them running, because the running
half had not settled at 560 ns. Its CPU was not measured again; three runs of it at tt, slow and fast side by side
with five other simulations took 8.0 minutes of wall time each.

settle_steps, three cases of settle_out's two runs each with a 50 ps cap, took 89 s at tt and 86 s at slow
(`/usr/bin/time -f %U signoff sim signoff/funnelfilter.toml settle_steps --corner C --samples 0` of 2026-12-22,
the two corners side by side).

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

## Step caps of 50 ps

In every settle and CMFB run the 20 ps cap set the number of points (10,867 points for the 214 ns of settle_out),
so the runs took a point every 20 ps through the nine cycles before the measured phase as well. We raised the cap
to 50 ps where the judged figures moved by much less than their distance to the limits. measure.py now places the
band edge of a settle or kick figure between the time points by interpolation, so the figure no longer moves in
steps of the time step. On the schematic settle_out at tt this alone moved settle_ns from 5.249 to 5.231 ns, one
step of 20 ps.

Each pair below ran on the cells of commit 2e04084. The 20 ps run is `signoff sim signoff/funnelfilter.toml BENCH
--corner C --samples 0` (with `--schematic` where the netlist says so; settle_out_alone is in
signoff/integrator_out.toml). The other runs are a copy of its run folder in build/ with only the `tran` lines
changed, run with `ngspice -b run.sp` and measured with `python3 benches/measure.py BENCH --dir FOLDER`. Every
figure in the table is read by the interpolating measure.py, the 20 ps runs included. The CPU is
`/usr/bin/time -f %U` while up to two other simulations of ours and other developers' jobs ran, so runs made at
different times differ by up to about 30%. The two extracted settle_out runs marked "pair" ran side by side.

| Bench | Netlist | Corner | Cap | CPU | Judged figures | Taken |
|---|---|---|---|---|---|---|
| settle_out | extracted | tt | 20 ps | 167 s (pair), 140 s | settle_ns 20 (not settled), residual_abs_mv 0.2646 | |
| settle_out | extracted | tt | 50 ps | 90 s (pair), 62 s | settle_ns 20 (not settled), residual_abs_mv 0.2665 | yes |
| settle_out | extracted | slow | 20 ps | 143 s | settle_ns 20 (not settled), residual_abs_mv 1.600 | |
| settle_out | extracted | slow | 50 ps | 64 s | settle_ns 20 (not settled), residual_abs_mv 1.561 | yes |
| settle_out | extracted | fast | 20 ps | 134 s | settle_ns 20 (not settled), residual_abs_mv 0.1412 | |
| settle_out | extracted | fast | 50 ps | 89 s | settle_ns 20 (not settled), residual_abs_mv 0.1417 | yes |
| settle_out | schematic | tt | 20 ps | 120 s | settle_ns 5.2305, residual_abs_mv 0.08337 | |
| settle_out | schematic | tt | 50 ps | 62 s | settle_ns 5.2365, residual_abs_mv 0.08334 | yes |
| settle_out | schematic | tt | 0.1 ns | 49 s | settle_ns 5.2784, residual_abs_mv 0.08320 | no |
| settle_out | schematic | slow | 20 ps | 97 s | settle_ns 20 (not settled), residual_abs_mv 1.806 | |
| settle_out | schematic | slow | 50 ps | 50 s | settle_ns 20.007 (not settled), residual_abs_mv 1.764 | yes |
| settle_out_alone | extracted | tt | 20 ps | 49 s | settle_ns 20 (not settled), residual_abs_mv 0.2779 | |
| settle_out_alone | extracted | tt | 50 ps | 21 s | settle_ns 20 (not settled), residual_abs_mv 0.2776 | yes |
| settle_mid | schematic | tt | 20 ps | 94 s | settle_ns 20 (not settled), residual_abs_mv 0.3210 | |
| settle_mid | schematic | tt | 50 ps | 55 s | settle_ns 20 (not settled), residual_abs_mv 0.3222 | yes |
| settle_mid | schematic | slow | 20 ps | 127 s | settle_ns 20 (not settled), residual_abs_mv 2.218 | |
| settle_mid | schematic | slow | 50 ps | 61 s | settle_ns 20 (not settled), residual_abs_mv 2.180 | yes |
| settle_in | schematic | tt | 10 ps | 210 s | settle_ns 20 (not settled), residual_abs_mv 0.01075 | |
| settle_in | schematic | tt | 20 ps | 88 s | settle_ns 20 (not settled), residual_abs_mv 0.01090 | kept |
| settle_in | schematic | tt | 50 ps | 42 s | settle_ns 20 (not settled), residual_abs_mv 0.01794 | no |
| startup | extracted | tt | 20 ps | 136 s | cf_mv 8.164, startup_ns 250.66 | kept |
| startup | extracted | tt | 50 ps | 72 s | cf_mv 7.896, startup_ns 250.67 | no |
| startup | extracted | slow | 20 ps | 155 s | cf_mv 3.715, startup_ns 304.3 (not settled) | kept |
| startup | extracted | slow | 50 ps | 70 s | cf_mv 3.699, startup_ns 304.3 (not settled) | no |
| cmfb | schematic | tt | 20 ps | 290 s | cm_ratio_min/max_running 0.5064 / 0.6885, stopped 0.5139 / 0.5190, cmc_v 0.7927 | kept |
| cmfb | schematic | tt | 30 ps | 289 s | cm_ratio_min/max_running 0.5060 / 0.6871, stopped 0.5140 / 0.5190, cmc_v 0.7927 | no |
| cmfb | schematic | tt | 50 ps | 137 s | cm_ratio_min/max_running 0.5055 / 0.6889, stopped 0.5139 / 0.5190, cmc_v 0.7927 | no |
| cmfb | schematic | slow | 10 ps | 679 s | cm_ratio_min/max_running 0.3400 / 1.530, stopped 0.4465 / 0.5340, cmc_v 0.6616 | |
| cmfb | schematic | slow | 20 ps | 283 s | cm_ratio_min/max_running 0.3403 / 1.530, stopped 0.4463 / 0.5339, cmc_v 0.6616 | kept |
| cmfb | schematic | slow | 30 ps | 274 s | cm_ratio_min/max_running 0.3451 / 1.519, stopped 0.4465 / 0.5339, cmc_v 0.6616 | no |
| cmfb | schematic | slow | 50 ps | 168 s | cm_ratio_min/max_running 0.3472 / 1.502, stopped 0.4468 / 0.5343, cmc_v 0.6616 | no |

settle_in keeps its 20 ps cap: its integrator does not settle at tt with these cells, and at 50 ps its residual
moved by 7 uV, a tenth of its distance to the 0.08 mV limit, while 10 ps and 20 ps agree within 0.2 uV. An
unsettled settle_ns reads the time from the measured pa rise to the next one, so it moves only with those edges.

startup keeps its 20 ps cap as well. At 50 ps cf_mv moved by 0.27 mV at tt, where it stands 3.2 mV above its
limit of 5 mV, and by 0.016 mV at slow.

cmfb keeps its 20 ps cap for the same reason as settle_in. At slow the smallest ratio with the clocks running sits
0.04 above its limit of 0.3, and a 30 ps or 50 ps cap moved it by 0.005 and 0.007, while 10 ps and 20 ps agree
within 0.0003. Its errors are read against the last sample, and the last errors lie near the 1 mV floor, where a
small change of the static error moves a ratio. Every sign change count stayed at 0. The 30 ps runs took as much
CPU as the 20 ps ones although they hold two thirds of the points. They ran side by side, and we did not look
further.

The settle rows now cost, at tt on the extracted integrator_out, about 90 s in place of 167 s for each of the 23
runs of settle_out (settle at three corners and settle_mismatch), and about 24 s in place of 140 to 167 s for each
of the three runs of the settle row of integrator_out.toml, which now runs settle_out_alone (section "Extracted
settling" of the layout notes).

The settle runs keep their length. In the schematic settle_out run at tt the differential output at the sampling
edges of the nine cycles before the measured phase reads -65.6, -116.8, -157.0, -188.3, -212.9, -232.1, -247.1,
-258.8 and -268.0 mV, so it still closes about a fifth of its distance to the final level every cycle, and a
shorter run would start the measured phase from another output and take another step. The reference run must
repeat the same cycles, because its stretched phase has to start from the state of the measured one.

A copy of the wakeup deck with a 0.4 ns cap in place of 0.2 ns, run side by side with the deck at tt, took 601 s
against 664 s, because the clock edges and not the cap set most of its 18,984 points (15,480 with 0.4 ns). It moved
ready_margin_ns from 229.15 to 249.15 ns, one clock cycle, so the cap stays. response takes 32,219 points in
3.63 us, about one every 0.11 ns, against its cap of 0.2 ns, and was left as it is.

## Whole run

A CI run holds each bench at its corners, 20 more runs of settle_out for the settle_mismatch row, the settle row of
integrator_out.toml on its own bench, and a rerun of a row at every corner for each planted fault.

| Run | Configuration and cores | Time | Runs and their time |
|---|---|---|---|
| CI of 2026-12-20, commit "CPU time of every bench; settle_mid met at tt" | .ci/run, eight cores | 24 minutes | 163 minutes of user CPU in all |
| CI of 2026-12-21, commit "Power-down bench probes only the schematic integrators' output nfets; integrator_out runs extracted" | .ci/run, eight cores | 1819 s, spec of funnelfilter.toml 1604 s | settle_out extracted with a 20 ps cap, about 195 s a run |
| CI of 2026-12-21 on a clean clone, commit "Crossings: the CMFB table; README and pending give the own bench's figures of integrator_out" | `HOME=$(mktemp -d) bash .ci/run` under `/usr/bin/time`, eight cores, nothing else running | 1684 s (28.1 minutes), spec of funnelfilter.toml 1537 s, its faults 89 s, integrator_out.toml about 1 minute | 186 minutes of user CPU in all |
| CI of 2026-12-21 on a clean clone, commit "Crossings of the clock generator and the CMFB run again on the present cells" (cmfb at 640 + 900 ns) | `HOME=$(mktemp -d) bash .ci/run` under `/usr/bin/time`, eight cores, nothing else running | 1607 s (26.8 minutes), spec of funnelfilter.toml 1469 s, its faults 80 s, integrator_out.toml about 1 minute | 184 minutes of user CPU in all |
| CI of 2026-12-22 on a clean clone, commit "Failure note of the settle_steps ringing: a sixth attempt (smaller summing-node capacitor with attempt 1), the dead-zone runs of the project, the startup and hold margins at tt" (settle_steps added) | `HOME=$(mktemp -d) bash .ci/run`, eight cores, nothing else running | 626 s (10.4 minutes), spec of funnelfilter.toml 566 s, its faults 32 s | not measured |
| signoff run of 2026-12-21, commit "Phase timing of the integrator_out bench measured again on the drawn cell with mirrored clock risers" | `signoff run signoff/funnelfilter.toml -j 4`, beside `make -j 4` of the crossings | spec 2591 s, faults 94 s | 47 runs, 168 minutes from each deck's start to its measurement |

The last row's run times are wall times of single-thread runs on a machine with nine of them at once, so they
overstate the CPU a little. By bench: response 41 minutes and wakeup 39 minutes for three runs each, settle_out
31 minutes for 23 runs, cmfb 17.5, kick 8.8, powerdown 8.5, settle_in 7.2, startup 6.7, clockgen 4.1 and settle_mid
3.6 minutes for three runs each. signoff started the wakeup runs 21 minutes into that run, and each took about 13
minutes there.
