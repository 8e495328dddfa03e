# Common-mode charge of integrator_mid without a path

**What failed.** With branches that transfer with shorted left plates, integrator_mid has no way to lose common-mode
charge: each cycle the summing-node switches leave about 1 fC per side on CF, and the CMFB must keep moving the
trip point to follow it, without bound. A small capacitor from VCM, put on the summing node every cycle, gave the
charge a path but added a second integrator to the CM loop; in the cmfb bench the error then crept for ten cycles
at a ratio near 0.9.

**Cause.** The anchor removes Ca (trip - VCM) each cycle, so the trip point integrates into CF's charge at the rate
Ca/CF, a slow mode of the coupled loop.

**Fix.** integrator_mid has a common-mode damper instead: Cd (1 pF per side) sits across CF while it amplifies and
is cross-shorted to the other side while it samples, which empties its common-mode charge and keeps its
differential charge. CF is 1.326 pF so that CF + Cd = 2.326 pF.
