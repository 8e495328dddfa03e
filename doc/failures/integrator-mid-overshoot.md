# Overshoot and slow tail of integrator_mid

**What failed.** settle_mid at tt read 20 ns (not settled): on its largest step (about 64 mV) the output of
integrator_mid overshot to about 100 mV, came back within 10% by 3 ns and then crept into the 0.1% band only after
about 11 ns, so the sampling edge at 9.1 ns still saw 0.25 mV of error. At fast it settled in 5.44 ns.

**Cause.** The overshoot was not the ring amplifier. A copy of the settle_mid deck that also saved the Cd plates
showed the voltage on Cd trailing the voltage on CF with a time constant of about 1.4 ns. Cd reaches the summing
node and the output through a 4 um nswitch and a default tgate (about 1.4 kohm in series, judged from that time
constant), so the amplifier first puts the branch charge on CF alone, which would give 1.75 times the final output,
and the charge then moves into Cd at the RC of that path. Once that path was fast, the loop itself rang: the feedback
factor of integrator_mid is near 0.73 (about 0.45 and 0.56 in integrator_in and _out), and with the 3 um dead-zone
resistor the error shrank only about four times each half period of a 2.7 ns ring at tt.

**Fix.** The two switches that put Cd across CF are four times larger (nswitch 16 um, tgate wn = 8, wp = 16 um),
so Cd follows CF within about 0.45 ns. integrator_mid's ring amplifiers use a 4.5 um dead-zone resistor through
the new ringamp parameter deadl (default 3 um, so integrator_in and _out are unchanged). The capacitors, the
coefficient (CF + Cd = 2.326 pF, branches 0.25 pF) and the loads are as before.

## Attempts

Every figure is from `signoff sim signoff/funnelfilter.toml settle_mid --corner C --samples 0` (schematic), and
the cmfb column from `signoff sim signoff/funnelfilter.toml cmfb --corner tt --samples 0`.

| Attempt | Change to the cell before | settle_ns tt | settle_ns fast | cmfb tt |
|---|---|---|---|---|
| none | cell as it was | 20 (about 11) | 5.44 | passes |
| 1 | Cd switches four times larger | 8.05 | 4.30 | not run |
| 2a | attempt 1 and Cx 0.3 to 0.6 pF per side | 7.67 | not run | not run |
| 2b | attempt 2a and output capacitors 2 to 3 pF per side | 7.42 | 4.50 | fails: ratio min stopped 0.25, max running 0.72 |
| 2c | attempt 2b with Cx back at 0.3 pF | 8.29 | not run | not run |
| 3 | attempt 1 and dead-zone resistor 4.5 um | 7.58 | 4.46 | passes |

- Attempt 1 removed the 1.4 ns tail. What remained was a ring of the amplifier loop at about 2.7 ns period.
- Attempt 2 loaded the loop instead. The larger summing-node capacitor helped, but it also raises the common-mode
  gain from the trip point to the output (about (CF + Cx) / CF with the clocks stopped). The CMFB then removed too
  much per refresh with the clocks stopped, and the largest running ratio went above 0.7. The larger output capacitor alone (2c) only slowed the
  ring without damping it. Both loads were put back.
- Attempt 3 damps the ring in the amplifier, where the common-mode loop does not see it. The residual at the
  sampling edge is -0.018 mV at tt and -0.045 mV at fast.

With attempt 3 the cmfb bench at tt gives ratios of 0.40 to 0.44 with the clocks stopped and 0.45 to 0.67 with
them running, with no sign change (0.40 to 0.44 and 0.46 to 0.68 before the change). We also ran a copy of the cmfb
deck with the clocks stopped and a 50 fC kick into outp. The disturbance was gone within about 10 ns, as with the
previous cell, so the clocks-stopped hold stays stable. settle_mid was not run at slow, where the switches do not
conduct.
