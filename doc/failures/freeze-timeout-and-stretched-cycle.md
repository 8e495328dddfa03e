# Freeze released in the stretched reference cycle

**What failed.** settle_out at tt read hold_settle_ns = 20: in settle_ref.raw the output moved 22 mV after the
stretched amplify phase while settle_run.raw stayed put.

**Cause.** The detector that keeps the output stage frozen only while the clocks run timed out after 30 ns. The
reference run's 40 ns amplify phase has no ps pulse for longer than that, so its amplifiers came back on in the
hold phase that followed and corrected the summing-node kick, which the normal run never does.

**Fix.** The timeout is now about 100 ns (300 fF discharged by about 2.5 uA), longer than the stretched cycle.
