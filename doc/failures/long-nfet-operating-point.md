# Operating point fails at ss with a 20 um nfet

**What failed.** Every bench with an integrator stopped at the slow corner with "Transient op failed, timestep too
small"; tt and fast ran. Removing parts of integrator_out one by one isolated the freeze detector's leak device,
a single nfet_01v8 of W = 0.42, L = 20 um.

**Cause.** The kit's model at that length does not converge at ss, -40 C in this circuit (ngspice 45). A 40 um
length is outside the binned range altogether.

**Fix.** Two 10 um devices in series give the same leak (about 2.5 uA) and converge at every corner.
