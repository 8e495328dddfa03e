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

Schematic runs of 2026-12-21, with the integrator cells that were designed for a VCM near mid-rail.

### Clock generator

| Command | high_ns | gap_ns | lead_ns | window_ns | cmfb_gap_ns |
|---|---|---|---|---|---|
| `signoff sim benches/records.toml clockgen --corner fast --at vdd=1.62 --samples 0` | 9.324 | 0.646 | 0.193 | 9.131 | 0.669 |
| `signoff sim benches/records.toml clockgen --corner slow --at vdd=1.98 --samples 0` | 9.022 | 0.966 | 0.214 | 8.782 | 0.988 |
| `signoff sim benches/records.toml clockgen --corner fast --at temp=-40 --samples 0` | 9.392 | 0.603 | 0.135 | 9.224 | 0.620 |
| `signoff sim benches/records.toml clockgen --corner slow_passives_low --samples 0` | 9.358 | 0.632 | 0.262 | 9.060 | 0.649 |
| `signoff sim benches/records.toml clockgen --corner fast_passives_high --samples 0` | 9.124 | 0.850 | 0.187 | 8.933 | 0.872 |
| `signoff sim benches/records.toml clockgen --corner slow --at vcm=0.45 --samples 0` | 8.870 | 1.118 | 0.330 | 8.507 | 1.136 |
| `signoff sim benches/records.toml clockgen --corner slow --at vcm=0.55 --samples 0` | 8.869 | 1.120 | 0.332 | 8.505 | 1.137 |
| `signoff sim benches/records.toml clockgen --corner fast --at vcm=0.45 --samples 0` | 9.358 | 0.618 | 0.139 | 9.214 | 0.641 |
| `signoff sim benches/records.toml clockgen --corner fast --at vcm=0.55 --samples 0` | 9.358 | 0.618 | 0.140 | 9.213 | 0.641 |

Every window is at least 8.3 ns and every gap at least 0.25 ns. The lowest window, 8.505 ns with VCM at 0.55 V at
slow, is 1 ps below the slow corner's own. The smallest gap is 0.603 ns at ff, -40 C. The high time is limited at
tt only, and runs from 8.87 to 9.39 ns over the crossings.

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

| Command | idd_ua | idd_vdd_ua | idd_vcm_ua | vdda_v |
|---|---|---|---|---|
| `signoff sim benches/records.toml powerdown --corner fast --at vdd=1.62 --samples 0` | 0.0281 | 0.0276 | 0.00044 | 0.52 |
| `signoff sim benches/records.toml powerdown --corner slow --at vdd=1.98 --samples 0` | 0.0121 | 0.0121 | 0.00002 | 0.94 |
| `signoff sim benches/records.toml powerdown --corner fast --at temp=-40 --samples 0` | 0.0130 | 0.0130 | 0.00002 | 0.79 |
| `signoff sim benches/records.toml powerdown --corner slow_passives_low --samples 0` | 0.0121 | 0.0121 | 0.00005 | 0.90 |
| `signoff sim benches/records.toml powerdown --corner fast_passives_high --samples 0` | 0.0382 | 0.0378 | 0.00041 | 0.56 |
| `signoff sim benches/records.toml powerdown --corner slow --at vcm=0.45 --samples 0` | 0.0121 | 0.0121 | 0.00003 | 0.86 |
| `signoff sim benches/records.toml powerdown --corner slow --at vcm=0.55 --samples 0` | 0.0122 | 0.0121 | 0.00007 | 0.94 |
| `signoff sim benches/records.toml powerdown --corner fast --at vcm=0.45 --samples 0` | 0.0383 | 0.0379 | 0.00038 | 0.52 |
| `signoff sim benches/records.toml powerdown --corner fast --at vcm=0.55 --samples 0` | 0.0381 | 0.0377 | 0.00044 | 0.60 |

The largest current, 0.038 uA with the fast transistors at 85 C, is the same with the high passives and at either
end of the VCM range, and stays far below the 1 uA limit. The vcm pin carries at most 0.0004 uA.

### Start-up of integrator_out

| Command | cf_release_mv | cf_clk_on_mv | startup_ns |
|---|---|---|---|
| `signoff sim benches/records.toml startup --corner fast --at vdd=1.62 --samples 0` | 0.30 | 61.3 | 304.3 (end of run) |
| `signoff sim benches/records.toml startup --corner slow --at vdd=1.98 --samples 0` | 0.30 | 58.8 | 304.3 (end of run) |
| `signoff sim benches/records.toml startup --corner fast --at temp=-40 --samples 0` | 0.46 | 68.2 | 304.3 (end of run) |
| `signoff sim benches/records.toml startup --corner slow_passives_low --samples 0` | 0.23 | 76.5 | 304.3 (end of run) |
| `signoff sim benches/records.toml startup --corner fast_passives_high --samples 0` | 0.37 | 173.9 | 304.3 (end of run) |
| `signoff sim benches/records.toml startup --corner slow --at vcm=0.45 --samples 0` | 0.19 | 73.3 | 304.3 (end of run) |
| `signoff sim benches/records.toml startup --corner slow --at vcm=0.55 --samples 0` | 0.17 | 37.6 | 304.3 (end of run) |
| `signoff sim benches/records.toml startup --corner fast --at vcm=0.45 --samples 0` | 0.49 | 208.3 | 304.3 (end of run) |
| `signoff sim benches/records.toml startup --corner fast --at vcm=0.55 --samples 0` | 0.45 | 140.3 | 304.3 (end of run) |

With the cells as they are, start-up fails at every crossing as it does at tt and slow (failure note "Charge on CF
read while the clamps still conduct"). CF holds well under 1 mV once the clamps are off, but by clk_on it holds 38
to 208 mV, most at fast with VCM at 0.45 V, and the output is still moving 304 ns after release, the end of the
run. These figures show the bench and its measurement at the crossings. The start-up of the redesigned cells has
yet to be run there.

### Not run yet

The integrator benches (settle_out, settle_in, settle_mid), the cmfb bench and the kick bench have their targets,
but the integrators and the CMFB are being redesigned for VCM = 0.5 V, and the kick bench is not in the project
yet (its target fails with "there is no bench kick" until it is). These crossings run once the new cells work at
slow.
