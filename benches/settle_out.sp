FunnelFilter integrator_out settling at its largest output, ADC load reset every cycle
* The output settles near -300 mV until V2 changes sign in the sample phase before the measured amplify phase, which
* then starts from the largest output and takes a step of about 130 mV with the ADC load reset to VCM.
.param v2from=-0.258 v2to=0.258
.include settle_out_circuit.sp

.control
set num_threads=1
* Steps are capped at 50 ps. measure.py places the band edge between time points, and a 20 ps cap took 1.5
* to 2.2 times the CPU and moved settle_ns by 6 ps and the residual by 2.4% or less at tt, slow and fast.
save outp outn xdut.sump xdut.sumn p1 p1e
tran 50p 214n
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let pa = v(p1)
let pae = v(p1e)
write settle_run.raw outp outn sump sumn pa pae
alterparam stretch=1
reset
save outp outn xdut.sump xdut.sumn p1 p1e
tran 50p 246n
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let pa = v(p1)
let pae = v(p1e)
write settle_ref.raw outp outn sump sumn pa pae
.endc
.end
