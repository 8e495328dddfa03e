# Ring-amplifier noise far above its share

**What failed.** `make noise` estimates the ring amplifiers' noise at the filter output to 2 MHz at 967 uVrms at
tt (integrator_in 408, _mid 636, _out 604 uVrms), against a 120 uVrms share of the 250 uVrms limit (schematic, an
estimate; see doc/integrators.md, Noise).

**Cause.** Each integrator's differential output noise density is 45 to 55 nV/sqrt(Hz) and flat to 100 to 200 MHz,
so its whole-band variance is 450 to 770 uVrms. The 250 kohm feedback resistor that the slow corner needs lowers
stage 1's gain, so the noise of stage 2 and the output stage is hardly divided down, and the loop bandwidth of 100
to 300 MHz lets all of it through.

With the cells committed on 2026-12-21 (wire loads, the CMFB's capacitors doubled, integrator_out extracted) the
same estimate reads 951, 376 and 1665 uVrms at tt, slow and fast (doc/integrators.md, Results).

**Status.** Open, not yet worked on. The fix pulls the other way from the slow-corner settling: more stage-1 gain
and a narrower noise bandwidth. Both rows belong to the same architecture question (ringamp-slow-corner-settling.md).
