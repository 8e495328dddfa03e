# Wake-up run over its CPU budget

## What failed

The wakeup deck, first written with the time step capped at 50 ps and run to 2.4 us, took 19.9 minutes of CPU at tt (51963 points), against the 15 minutes that one run may take. A first run with stand-in integrators had already taken 9 minutes, nearly all of it in the clockgen and the sequencer.

## Cause

The cap sets the number of points (2.4 us over 50 ps is 48000), and every point evaluates all 952 transistors of funnelfilter. The synthesised sequencer alone holds 449 of them, about as many as the whole filter core, and it cannot be made much smaller: variants with the ready flag taken from the counter's top bit or without the counter stop saved 10 to 30 transistors.

## Fix

The cap is 0.2 ns (about 45 points in each 9 ns phase) and the run ends at 2.3 us. The runs then took 13.2, 13.5 and 12.0 minutes at tt, slow and fast. On the same circuit the 1% settling time stayed within 60 ns of the 50 ps run for caps up to 0.5 ns, well inside the margin of the ready count. A cap of 0.5 ns saved little more CPU (11.5 minutes) and left the common-mode samples jumping by tens of mV from one cycle to the next, so it was not used.

## Second miss

Once the integrators switched their output stages off in hold and integrator_mid got its larger Cd switches, the same
deck took 19.5 minutes at tt. On the first 700 ns of the run the step was set by the truncation error, not by the
cap (5830 accepted points), and each Newton iteration cost about 8.6 ms. The KLU solver gave the same points and
iterations in 22% less time, and the run now ends 2.05 us after en instead of 2.2 us. The deck then took 10.0
minutes at tt (doc/cpu_time.md).
