FunnelFilter integrator_mid settling, loaded by the V2 branches of integrator_in and integrator_out

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
vref ref 0 {vcm}
rref ref vcmpin 200

* CLOCK
* stretch = 1 holds the clock low 32 ns longer in the tenth cycle, which gives integrator_mid's reference amplify phase.
.param stretch=0
vclock clocksource 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0 25.2n {vdd} 35n {vdd} 35.2n 0 45n 0
+ 45.2n {vdd} 55n {vdd} 55.2n 0 65n 0 65.2n {vdd} 75n {vdd} 75.2n 0 85n 0 85.2n {vdd} 95n {vdd} 95.2n 0 105n 0
+ 105.2n {vdd} 115n {vdd} 115.2n 0 125n 0 125.2n {vdd} 135n {vdd} 135.2n 0 145n 0 145.2n {vdd} 155n {vdd}
+ 155.2n 0 165n 0 165.2n {vdd} 175n {vdd} 175.2n 0 185n 0 185.2n {vdd} 195n {vdd} 195.2n 0 {205n+stretch*32n} 0
+ {205.2n+stretch*32n} {vdd} {215n+stretch*32n} {vdd} {215.2n+stretch*32n} 0 {225n+stretch*32n} 0
+ {225.2n+stretch*32n} {vdd} {235n+stretch*32n} {vdd} {235.2n+stretch*32n} 0)
rclock clocksource clk 50
xclock clk vddpin vddpin vddpin p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b seqclk vddpin 0 clockgen
cseqclk seqclk 0 5f

* POWER-DOWN CONTROLS
* The clamps hold every node at VCM for the operating point and open at 2 ns, before the first clock edge.
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vholdb holdb 0 pwl(0 0 2n 0 2.2n {vdd})

* INPUTS
* integrator_mid has no damping, so V1 and V3 stay at VCM except around the sample phase before the measured
* amplify phase (p1 from about 188 to 198 ns at slow), when they carry their largest levels (400 and 300 mV
* differential); the output then steps by about 75 mV. Both edges fall while p1 is low.
vinput1p src1p 0 pwl(0 {vcm} 180n {vcm} 180.2n {vcm + 0.2} 202n {vcm + 0.2} 202.2n {vcm})
vinput1n src1n 0 pwl(0 {vcm} 180n {vcm} 180.2n {vcm - 0.2} 202n {vcm - 0.2} 202.2n {vcm})
rsource1p src1p v1p 50
rsource1n src1n v1n 50
vinput3p src3p 0 pwl(0 {vcm} 180n {vcm} 180.2n {vcm + 0.15} 202n {vcm + 0.15} 202.2n {vcm})
vinput3n src3n 0 pwl(0 {vcm} 180n {vcm} 180.2n {vcm - 0.15} 202n {vcm - 0.15} 202.2n {vcm})
rsource3p src3p v3p 50
rsource3n src3n v3n 50

* INTEGRATOR
xdut v1p v1n v3p v3n outp outn vcmpin p2 p2b p2e p2eb p1 p1b p1e p1eb c2 c2b c1 c1b hold holdb vddpin vddpin 0 integrator_mid

* NEXT STAGES
* V2 branches of integrator_in and integrator_out: both sample on p2 and transfer on p1
xb2ip b2ilp b2irp sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xb2in b2iln b2irn sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xsample2ip outp b2ilp p2 p2b vddpin 0 tgate
xsample2in outn b2iln p2 p2b vddpin 0 tgate
xbottom2ip b2irp vcmpin p2e 0 nswitch
xbottom2in b2irn vcmpin p2e 0 nswitch
xtransfer2ip b2irp vcmpin p1e 0 nswitch w=4
xtransfer2in b2irn vcmpin p1e 0 nswitch w=4
xshort2i b2ilp b2iln p1 p1b vddpin 0 tgate
xb2op b2olp b2orp sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xb2on b2oln b2orn sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xsample2op outp b2olp p2 p2b vddpin 0 tgate
xsample2on outn b2oln p2 p2b vddpin 0 tgate
xbottom2op b2orp vcmpin p2e 0 nswitch
xbottom2on b2orn vcmpin p2e 0 nswitch
xtransfer2op b2orp vcmpin p1e 0 nswitch w=4
xtransfer2on b2orn vcmpin p1e 0 nswitch w=4
xshort2o b2olp b2oln p1 p1b vddpin 0 tgate

.control
set num_threads=1
* Steps are capped at 50 ps. measure.py places the band edge between time points, and a 20 ps cap took 1.7
* to 2.1 times the CPU and moved the residual by 1.7% or less at tt and slow.
save outp outn xdut.sump xdut.sumn p2 p2e
tran 50p 224n
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let pa = v(p2)
let pae = v(p2e)
write settle_run.raw outp outn sump sumn pa pae
alterparam stretch=1
reset
save outp outn xdut.sump xdut.sumn p2 p2e
tran 50p 256n
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let pa = v(p2)
let pae = v(p2e)
write settle_ref.raw outp outn sump sumn pa pae
.endc
.end
