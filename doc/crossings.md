# Crossings

CI judges every row at tt, slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low).
The specification's ranges also allow the crossings of those corners: the fast process at low supply, the slow
process at high supply, the fast process cold, the passives of one extreme against the transistors of the other,
and VCM at the ends of its range. Each block's shortest bench runs once at each crossing, outside CI, and the
results are recorded here.

## Setting a crossing

`signoff sim` sets vdd, temp or a parameter of the deck with `--at`. VCM is a parameter ({vcm}, 0.5 V in every
corner), so `--at vcm=0.45` moves it, and a post script receives the crossing's supply as SIGNOFF_VDD, so control
edges are taken at half of it. `--at` cannot set res or cap: any other name only becomes a .param of the deck and
leaves the kit's passive corner as the corner has it. The two crossings with swapped passives are therefore corners
of their own, in benches/records.toml. That configuration includes signoff/funnelfilter.toml, adds those two
corners and the benches that support the design notes, and is never run by CI.

| Crossing | Corner | Setting |
|---|---|---|
| ff, 1.62 V, 85 C, res and cap low | fast | `--at vdd=1.62` |
| ss, 1.98 V, -40 C, res and cap high | slow | `--at vdd=1.98` |
| ff, 1.98 V, -40 C, res and cap low | fast | `--at temp=-40` |
| ss, 1.62 V, -40 C, res and cap low | slow_passives_low | corner of benches/records.toml |
| ff, 1.98 V, 85 C, res and cap high | fast_passives_high | corner of benches/records.toml |
| VCM 0.45 V and 0.55 V at slow | slow | `--at vcm=0.45`, `--at vcm=0.55` |
| VCM 0.45 V and 0.55 V at fast | fast | `--at vcm=0.45`, `--at vcm=0.55` |

`make crossings` runs every block, and `make crossings-BENCH` one of them. Each run is
`signoff sim benches/records.toml BENCH --corner CORNER [--at SETTING] --samples 0 -j 1` and leaves its log in
build/records/crossings/BENCH/. A target fails if any of its runs gives no figures. A missed row is printed and
recorded below but does not fail the target, because rows held at tt only (clock_high, for one) are printed at every
crossing too. The sequencer netlist has no vcm pin and skips the four VCM crossings.

| Block | Bench | Target |
|---|---|---|
| clock generator | clockgen | crossings-clockgen |
| wake-up sequencer | sequencer_netlist | crossings-sequencer_netlist |
| power-down of the macro | powerdown | crossings-powerdown |
| ring-amplifier start-up with the amplifier supply | startup | crossings-startup |
| integrator_out, integrator_in, integrator_mid | settle_out, settle_in, settle_mid | crossings-settle_out, -settle_in, -settle_mid |
| CMFB | cmfb | crossings-cmfb |
| clocks-stopped hold | kick | crossings-kick |

## Results

The sequencer was run on 2026-12-21 with the integrator cells that were designed for a VCM near mid-rail; its
netlist holds no analog cell. Every other table below is a run of `make crossings-BENCH` of 2026-12-21 on the cells
of commit "Phase timing of the integrator_out bench measured again on the drawn cell with mirrored clock risers",
with integrator_out extracted and every other cell as a schematic. The clock generator and the CMFB were run again
at commit "make, make noise and the crossing targets draw the output integrator first, because their benches
simulate it extracted" on the same cells, the CMFB with the bench that runs its clocks-running half to 900 ns. The figures are copied
from the logs in build/records/crossings/. "Rows missed" lists the rows that the run judges at every corner and
misses at that crossing.

### Clock generator

| Command | high_ns | gap_ns | lead_ns | window_ns | cmfb_gap_ns |
|---|---|---|---|---|---|
| `signoff sim benches/records.toml clockgen --corner fast --at vdd=1.62 --samples 0` | 9.3306 | 0.63334 | 0.18645 | 9.1319 | 0.66386 |
| `signoff sim benches/records.toml clockgen --corner slow --at vdd=1.98 --samples 0` | 9.0274 | 0.9561 | 0.21105 | 8.7794 | 0.98053 |
| `signoff sim benches/records.toml clockgen --corner fast --at temp=-40 --samples 0` | 9.3958 | 0.59574 | 0.13223 | 9.2224 | 0.61461 |
| `signoff sim benches/records.toml clockgen --corner slow_passives_low --samples 0` | 9.3613 | 0.62193 | 0.25503 | 9.0525 | 0.64572 |
| `signoff sim benches/records.toml clockgen --corner fast_passives_high --samples 0` | 9.1307 | 0.83868 | 0.18245 | 8.9353 | 0.86633 |
| `signoff sim benches/records.toml clockgen --corner slow --at vcm=0.45 --samples 0` | 8.8754 | 1.1073 | 0.32485 | 8.499 | 1.1317 |
| `signoff sim benches/records.toml clockgen --corner slow --at vcm=0.55 --samples 0` | 8.8745 | 1.1093 | 0.32719 | 8.4964 | 1.1321 |
| `signoff sim benches/records.toml clockgen --corner fast --at vcm=0.45 --samples 0` | 9.3634 | 0.60714 | 0.13357 | 9.2142 | 0.63518 |
| `signoff sim benches/records.toml clockgen --corner fast --at vcm=0.55 --samples 0` | 9.3634 | 0.60743 | 0.13436 | 9.2139 | 0.63529 |

Every window is at least 8.3 ns and every gap at least 0.25 ns. The lowest window is 8.496 ns with VCM at 0.55 V at
slow, against 8.498 ns at the slow corner in the signoff run. The smallest gap is 0.596 ns at ff, -40 C. The high
time is limited at tt only, and runs from 8.87 to 9.40 ns over the crossings.

### Wake-up sequencer

The sequencer netlist has no vcm pin, so it runs at the five crossings of process, supply, temperature and passives.
Times are from the rise of en.

| Command | release (ns) | cmfb_on (ns) | clk_on (ns) | ready (ns) | idle before en (uV) | idle after en (uV) | supply, en low (nA) |
|---|---|---|---|---|---|---|---|
| `signoff sim benches/records.toml sequencer_netlist --corner fast --at vdd=1.62 --samples 0` | 25.8 | 45.6 | 185.6 | 1225.7 | 125 | 3.3 | 5.6 |
| `signoff sim benches/records.toml sequencer_netlist --corner slow --at vdd=1.98 --samples 0` | 25.9 | 45.6 | 185.6 | 1225.7 | 134 | 1.1 | 1.4 |
| `signoff sim benches/records.toml sequencer_netlist --corner fast --at temp=-40 --samples 0` | 25.6 | 45.4 | 185.4 | 1225.5 | 88 | 0.9 | 1.3 |
| `signoff sim benches/records.toml sequencer_netlist --corner slow_passives_low --samples 0` | 26.4 | 46.0 | 186.0 | 1226.2 | 160 | 0.8 | 0.8 |
| `signoff sim benches/records.toml sequencer_netlist --corner fast_passives_high --samples 0` | 25.6 | 45.5 | 185.5 | 1225.5 | 113 | 2.7 | 7.5 |

The outputs rise in order at every crossing, within 1 ns of their tt times, and the sequencer draws at most 7.5 nA
with en low.

### Power-down

| Command | idd_ua | idd_vdd_ua | idd_vcm_ua | vdda_v | Rows missed |
|---|---|---|---|---|---|
| `signoff sim benches/records.toml powerdown --corner fast --at vdd=1.62 --samples 0` | 0.03082 | 0.03012 | 0.0006992 | 0.1831 | none |
| `signoff sim benches/records.toml powerdown --corner slow --at vdd=1.98 --samples 0` | 0.01213 | 0.01212 | 1.493e-05 | 0.5621 | none |
| `signoff sim benches/records.toml powerdown --corner fast --at temp=-40 --samples 0` | 0.01306 | 0.01304 | 1.371e-05 | 0.4259 | none |
| `signoff sim benches/records.toml powerdown --corner slow_passives_low --samples 0` | 0.01216 | 0.01212 | 4.301e-05 | 0.5278 | none |
| `signoff sim benches/records.toml powerdown --corner fast_passives_high --samples 0` | 0.04213 | 0.04148 | 0.0006488 | 0.2138 | none |
| `signoff sim benches/records.toml powerdown --corner slow --at vcm=0.45 --samples 0` | 0.01215 | 0.01212 | 2.579e-05 | 0.5278 | none |
| `signoff sim benches/records.toml powerdown --corner slow --at vcm=0.55 --samples 0` | 0.01217 | 0.01211 | 6.001e-05 | 0.5278 | none |
| `signoff sim benches/records.toml powerdown --corner fast --at vcm=0.45 --samples 0` | 0.0421 | 0.0415 | 0.0006068 | 0.2137 | none |
| `signoff sim benches/records.toml powerdown --corner fast --at vcm=0.55 --samples 0` | 0.04218 | 0.04149 | 0.0006917 | 0.2138 | none |

The largest current, 0.042 uA with the fast transistors at 85 C, is the same with the high passives and at either
end of the VCM range, far below the 1 uA limit. The vcm pin carries at most 0.0007 uA.

### Start-up of integrator_out

| Command | cf_release_mv | cf_clk_on_mv | startup_ns | Rows missed |
|---|---|---|---|---|
| `signoff sim benches/records.toml startup --corner fast --at vdd=1.62 --samples 0` | 0.4595 | 6.56 | 190.6 | cf_at_release |
| `signoff sim benches/records.toml startup --corner slow --at vdd=1.98 --samples 0` | 0.4318 | 2.438 | 210.7 | startup |
| `signoff sim benches/records.toml startup --corner fast --at temp=-40 --samples 0` | 0.6526 | 4.937 | 210.2 | startup |
| `signoff sim benches/records.toml startup --corner slow_passives_low --samples 0` | 0.3761 | 0.8454 | 231.1 | startup |
| `signoff sim benches/records.toml startup --corner fast_passives_high --samples 0` | 0.5044 | 3.161 | 190.5 | none |
| `signoff sim benches/records.toml startup --corner slow --at vcm=0.45 --samples 0` | 0.2958 | 1.718 | 231.4 | startup |
| `signoff sim benches/records.toml startup --corner slow --at vcm=0.55 --samples 0` | 0.2683 | 2.603 | 211.4 | startup |
| `signoff sim benches/records.toml startup --corner fast --at vcm=0.45 --samples 0` | 0.6932 | 5.477 | 230.3 | startup, cf_at_release |
| `signoff sim benches/records.toml startup --corner fast --at vcm=0.55 --samples 0` | 0.6459 | 9.062 | 230.3 | startup, cf_at_release |

Start-up misses 200 ns at every crossing but two, as it does at slow and fast (failure note "Start-up slower than
200 ns, and common-mode charge on CF at clk_on"). The charge on CF once the clamps are off stays under 0.7 mV
everywhere. At clk_on it reaches 9.1 mV with the fast transistors and VCM at 0.55 V.

### Output integrator

| Command | settle_ns | amp_settle_ns | hold_settle_ns | residual_abs_mv | Rows missed |
|---|---|---|---|---|---|
| `signoff sim benches/records.toml settle_out --corner fast --at vdd=1.62 --samples 0` | 20 | 5.81 | 20 | 0.1178 | settle, residual_out |
| `signoff sim benches/records.toml settle_out --corner slow --at vdd=1.98 --samples 0` | 20 | 8.25 | 20 | 0.04393 | settle |
| `signoff sim benches/records.toml settle_out --corner fast --at temp=-40 --samples 0` | 4.81 | 4.81 | 1.127 | 0.1 | residual_out |
| `signoff sim benches/records.toml settle_out --corner slow_passives_low --samples 0` | 20 | 20 | 20 | 1.943 | settle, residual_out |
| `signoff sim benches/records.toml settle_out --corner fast_passives_high --samples 0` | 5.748 | 5.748 | 1.714 | 0.127 | residual_out |
| `signoff sim benches/records.toml settle_out --corner slow --at vcm=0.45 --samples 0` | 20 | 20 | 20 | 0.8378 | settle, residual_out |
| `signoff sim benches/records.toml settle_out --corner slow --at vcm=0.55 --samples 0` | 20 | 20 | 20 | 1.855 | settle, residual_out |
| `signoff sim benches/records.toml settle_out --corner fast --at vcm=0.45 --samples 0` | 4.888 | 4.888 | 1.68 | 0.1431 | residual_out |
| `signoff sim benches/records.toml settle_out --corner fast --at vcm=0.55 --samples 0` | 4.543 | 4.543 | 1.572 | 0.1357 | residual_out |

With the fast transistors the extracted integrator_out settles in 4.5 to 5.8 ns, except at 1.62 V, where the
amplify phase settles in 5.8 ns and the held level then differs from the stretched reference's (failure note
"integrator_in misses 8 ns at tt with its wire loads"). With the slow transistors it does not settle, as at the
slow corner. The residual exceeds 0.08 mV at every crossing but the slow transistors at 1.98 V (0.10 to 0.14 mV
with the fast transistors, 0.84 to 1.94 mV with the slow ones at 1.62 V).

### Input integrator

| Command | settle_ns | amp_settle_ns | hold_settle_ns | residual_abs_mv | Rows missed |
|---|---|---|---|---|---|
| `signoff sim benches/records.toml settle_in --corner fast --at vdd=1.62 --samples 0` | 20 | 20 | 0.9904 | 0.129 | settle_in, residual_in |
| `signoff sim benches/records.toml settle_in --corner slow --at vdd=1.98 --samples 0` | 20 | 20 | 20 | 0.008945 | settle_in |
| `signoff sim benches/records.toml settle_in --corner fast --at temp=-40 --samples 0` | 6.51 | 6.51 | 0.1596 | 0.08644 | residual_in |
| `signoff sim benches/records.toml settle_in --corner slow_passives_low --samples 0` | 20 | 20 | 20 | 0.4938 | settle_in, residual_in |
| `signoff sim benches/records.toml settle_in --corner fast_passives_high --samples 0` | 20 | 20 | 20 | 5.45 | settle_in, residual_in |
| `signoff sim benches/records.toml settle_in --corner slow --at vcm=0.45 --samples 0` | 20 | 20 | 20 | 3.474 | settle_in, residual_in |
| `signoff sim benches/records.toml settle_in --corner slow --at vcm=0.55 --samples 0` | 20 | 20 | 20 | 2.343 | settle_in, residual_in |
| `signoff sim benches/records.toml settle_in --corner fast --at vcm=0.45 --samples 0` | 8.534 | 8.534 | 0.1747 | 0.1299 | settle_in, residual_in |
| `signoff sim benches/records.toml settle_in --corner fast --at vcm=0.55 --samples 0` | 7.993 | 7.993 | 0.1847 | 0.142 | residual_in |

### Middle integrator

| Command | settle_ns | amp_settle_ns | hold_settle_ns | residual_abs_mv | Rows missed |
|---|---|---|---|---|---|
| `signoff sim benches/records.toml settle_mid --corner fast --at vdd=1.62 --samples 0` | 20 | 7.669 | 20 | 0.05057 | settle_mid |
| `signoff sim benches/records.toml settle_mid --corner slow --at vdd=1.98 --samples 0` | 20 | 20 | 20 | 2.328 | settle_mid, residual_mid |
| `signoff sim benches/records.toml settle_mid --corner fast --at temp=-40 --samples 0` | 20 | 20 | 20 | 0.03506 | settle_mid |
| `signoff sim benches/records.toml settle_mid --corner slow_passives_low --samples 0` | 20 | 20 | 20 | 2.621 | settle_mid, residual_mid |
| `signoff sim benches/records.toml settle_mid --corner fast_passives_high --samples 0` | 20 | 20 | 20 | 7.952 | settle_mid, residual_mid |
| `signoff sim benches/records.toml settle_mid --corner slow --at vcm=0.45 --samples 0` | 20 | 20 | 20 | 0.9591 | settle_mid, residual_mid |
| `signoff sim benches/records.toml settle_mid --corner slow --at vcm=0.55 --samples 0` | 20 | 20 | 20 | 4.843 | settle_mid, residual_mid |
| `signoff sim benches/records.toml settle_mid --corner fast --at vcm=0.45 --samples 0` | 20 | 20 | 20 | 0.2621 | settle_mid, residual_mid |
| `signoff sim benches/records.toml settle_mid --corner fast --at vcm=0.55 --samples 0` | 20 | 20 | 0.4111 | 0.1459 | settle_mid, residual_mid |

integrator_in and integrator_mid miss at nearly every crossing, as they do at tt and slow (failure notes
"integrator_in misses 8 ns at tt with its wire loads" and "integrator_mid misses 8 ns at tt or at fast").

### CMFB of integrator_mid

| Command | cmc_v | cm_ratio_min_stopped | cm_ratio_max_stopped | cm_ratio_min_running | cm_ratio_max_running | sign_changes_stopped | sign_changes_running | Rows missed |
|---|---|---|---|---|---|---|---|---|
| `signoff sim benches/records.toml cmfb --corner fast --at vdd=1.62 --samples 0` | 0.72216 | 0.48548 | 0.48909 | 0.48597 | 0.73364 | 0 | 0 | cmfb_ratio_max_running |
| `signoff sim benches/records.toml cmfb --corner slow --at vdd=1.98 --samples 0` | 0.85783 | 0.51796 | 0.54167 | 0.54989 | 0.74115 | 0 | 0 | cmfb_ratio_max_running |
| `signoff sim benches/records.toml cmfb --corner fast --at temp=-40 --samples 0` | 0.85997 | 0.47176 | 0.47641 | 0.47777 | 0.73011 | 0 | 0 | cmfb_ratio_max_running |
| `signoff sim benches/records.toml cmfb --corner slow_passives_low --samples 0` | 0.65744 | 0.4857 | 0.52107 | 0.55377 | 0.73655 | 0 | 0 | cmfb_ratio_max_running |
| `signoff sim benches/records.toml cmfb --corner fast_passives_high --samples 0` | 0.94406 | 0.52797 | 0.53787 | 0.60733 | 0.73218 | 0 | 0 | cmfb_ratio_max_running |
| `signoff sim benches/records.toml cmfb --corner slow --at vcm=0.45 --samples 0` | 0.68693 | 0.41566 | 0.53307 | 0.51688 | 1.0814 | 0 | 0 | cmfb_ratio_max_running |
| `signoff sim benches/records.toml cmfb --corner slow --at vcm=0.55 --samples 0` | 0.636 | 0.49288 | 0.54938 | 0.52965 | 1.0577 | 0 | 0 | cmfb_ratio_max_running |
| `signoff sim benches/records.toml cmfb --corner fast --at vcm=0.45 --samples 0` | 0.92741 | 0.4866 | 0.49167 | 0.49075 | 0.73039 | 0 | 0 | cmfb_ratio_max_running |
| `signoff sim benches/records.toml cmfb --corner fast --at vcm=0.55 --samples 0` | 0.88343 | 0.49539 | 0.49822 | 0.49323 | 0.73337 | 0 | 0 | cmfb_ratio_max_running |
With the slow transistors at 1.62 V cmc settles at 0.64 to 0.69 V, below the 0.72 V at which its switches are
sized. At 1.98 V it rises to 0.86 V, where the larger gate drive still passes it. Every CMFB row is met with the
clocks stopped, and no run changes sign. With the clocks running the largest ratio misses 0.7 at every crossing,
as at the three corners: 0.730 to 0.741 where the running loop's slow mode sets it, and 1.06 and 1.08 with VCM at
0.45 and 0.55 V at slow, where integrator_mid's dead zone adds stick-slip as at the slow corner (1.115). cmc_at_slow
is judged at slow only and is left out of the missed rows.

### Clocks-stopped hold

| Command | kick_ns | kick_ns_in | kick_ns_mid | kick_ns_out | Rows missed |
|---|---|---|---|---|---|
| `signoff sim benches/records.toml kick --corner fast --at vdd=1.62 --samples 0` | 4.846 | 4.529 | 2.919 | 4.846 | none |
| `signoff sim benches/records.toml kick --corner slow --at vdd=1.98 --samples 0` | 23.79 | 10.14 | 6.022 | 23.79 | none |
| `signoff sim benches/records.toml kick --corner fast --at temp=-40 --samples 0` | 4.419 | 3.441 | 1.777 | 4.419 | none |
| `signoff sim benches/records.toml kick --corner slow_passives_low --samples 0` | 15.06 | 15.06 | 8.131 | 9.288 | none |
| `signoff sim benches/records.toml kick --corner fast_passives_high --samples 0` | 5.784 | 5.09 | 5.784 | 5.427 | none |
| `signoff sim benches/records.toml kick --corner slow --at vcm=0.45 --samples 0` | 12.01 | 6.263 | 12.01 | 8.811 | none |
| `signoff sim benches/records.toml kick --corner slow --at vcm=0.55 --samples 0` | 17.42 | 17.42 | 11.59 | 4.592 | none |
| `signoff sim benches/records.toml kick --corner fast --at vcm=0.45 --samples 0` | 4.607 | 3.487 | 3.316 | 4.607 | none |
| `signoff sim benches/records.toml kick --corner fast --at vcm=0.55 --samples 0` | 5.646 | 3.426 | 2.085 | 5.646 | none |

Every integrator brings its output back within 1 mV of its final value within 24 ns of a 10 fC kick at every
crossing, against 100 ns.
