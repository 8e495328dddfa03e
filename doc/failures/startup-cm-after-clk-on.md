# Start-up slower than 200 ns at tt and fast

**What failed.** startup reads 236 ns at tt and 236 ns at fast against 200 ns, and 177 ns at slow
(`signoff sim signoff/funnelfilter.toml startup --corner C --samples 0`, schematic, with the bench's en, release,
cmfb_on and clk_on at 100, 160, 180 and 300 ns).

**Cause.** Read from the figures, not yet from a waveform: the CMFB settles to a static common-mode error of 7.5 mV
at tt with the clocks stopped and 18 mV with them running (cmfb bench), so at clk_on the output common mode has to
move about 10 mV, and the loop, removing 30 to 50% per refresh, needs about five refreshes (100 ns) to bring both
outputs within the 2 mV band. At slow the two static errors lie 7 mV apart and the row is met.

**Status.** Open. A larger CMFB inverter gain, or sense capacitors larger against CI with the trip-point slope
lowered to match, would shrink the difference.
