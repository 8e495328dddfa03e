# CPU time of the benches

Every bench runs one ngspice process with one thread and the KLU solver. The table gives the user CPU time of
`signoff sim signoff/funnelfilter.toml BENCH --corner tt` at tt, from `/usr/bin/time`, with one or two other
runs on the machine (2026-12-20). It includes the measurement script, which takes about a second.

| Bench | Stop time | CPU at tt |
|---|---|---|
| wakeup | 2.15 us | 603 s |
| response | 3.63 us | 457 s |
| cmfb | 560 ns | 227 s |
| powerdown | | 203 s |
| settle_in | 240 ns | 162 s |
| startup | 560 ns | 135 s |
| settle_mid | 240 ns | 116 s |
| settle_out | 240 ns | 116 s (with `--samples 0`) |
| clockgen | | 21 s |

The longest single run is wakeup at 10 minutes. The same run took 19.5 minutes before two changes, which were made
because one run must stay under 15 minutes on one core:

- KLU in place of the default sparse solver. On the first 700 ns of wakeup it gave the same 5830 accepted time
  points and 30758 iterations, and took 206 s instead of 265 s. Each Newton iteration costs about 8.6 ms with the
  default solver, and the step is mostly set by the local truncation error, not by the 0.2 ns cap.
- The run ends 2.05 us after en instead of 2.2 us.

A relative tolerance of 2e-3 would have cut another 20%, but it controls each step to about 2 mV against a 3 mV
settling band, so the default (1e-3) is kept. Gear integration was 36% slower than the default.

## Points per clock cycle

settle_out computes 13800 time points over 240 ns, or about 1150 points per 20 ns clock cycle, with its step
capped at 20 ps. The settle benches keep that cap because they read 0.1% of a step within a few ns. The response
and wakeup benches, which read the sampled output at each valid edge, cap the step at 0.2 ns (about 45 points in
a phase).

## Whole run

The settle row under mismatch runs settle_out 20 more times at tt. A whole `signoff run` is therefore about 40
runs, and took 40 minutes on eight cores before the changes above, with another design job on the machine.
signoff starts the runs in the order of the rows in the locked limits file, not of the benches in the
configuration, so wakeup starts after the settle benches.

The CI run of 2026-12-20 (commit "CPU time of every bench; settle_mid met at tt") took 24 minutes on eight cores,
with 163 minutes of user CPU in all.
