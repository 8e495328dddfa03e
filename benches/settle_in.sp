FunnelFilter integrator_in settling, loaded by the V1 branch of integrator_mid

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
vref ref 0 {vcm}
rref ref vcmpin 200

* CLOCK
* stretch = 1 holds the clock high 32 ns longer in the tenth cycle, which gives the reference amplify phase.
.param stretch=0
vclock clocksource 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0 25.2n {vdd} 35n {vdd} 35.2n 0 45n 0
+ 45.2n {vdd} 55n {vdd} 55.2n 0 65n 0 65.2n {vdd} 75n {vdd} 75.2n 0 85n 0 85.2n {vdd} 95n {vdd} 95.2n 0 105n 0
+ 105.2n {vdd} 115n {vdd} 115.2n 0 125n 0 125.2n {vdd} 135n {vdd} 135.2n 0 145n 0 145.2n {vdd} 155n {vdd}
+ 155.2n 0 165n 0 165.2n {vdd} 175n {vdd} 175.2n 0 185n 0 185.2n {vdd} {195n+stretch*32n} {vdd}
+ {195.2n+stretch*32n} 0 {205n+stretch*32n} 0 {205.2n+stretch*32n} {vdd} {215n+stretch*32n} {vdd}
+ {215.2n+stretch*32n} 0 {225n+stretch*32n} 0 {225.2n+stretch*32n} {vdd} {235n+stretch*32n} {vdd}
+ {235.2n+stretch*32n} 0)
rclock clocksource clk 50
xclock clk vddpin vddpin vddpin p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b seqclk vddpin 0 clockgen
cseqclk seqclk 0 5f

* POWER-DOWN CONTROLS
* The clamps hold every node at VCM for the operating point and open at 2 ns, before the first clock edge.
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vholdb holdb 0 pwl(0 0 2n 0 2.2n {vdd})

* INPUTS
* vin holds the output near -300 mV until it changes sign in the sample phase before the measured amplify phase,
* which then takes a step of about 130 mV. V2 stays at VCM.
vinputp srcp 0 pwl(0 {vcm - 0.075} 176n {vcm - 0.075} 176.2n {vcm + 0.075})
vinputn srcn 0 pwl(0 {vcm + 0.075} 176n {vcm + 0.075} 176.2n {vcm - 0.075})
rsourcep srcp vinp 50
rsourcen srcn vinn 50
rsource2p vcmpin v2p 50
rsource2n vcmpin v2n 50

* INTEGRATOR
xdut vinp vinn v2p v2n outp outn vcmpin p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b hold holdb vddpin vddpin 0 integrator_in

* NEXT STAGE
* V1 branch of integrator_mid: samples on p1, transfers on p2 into a summing node held at VCM
xb1p b1lp b1rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb1n b1ln b1rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample1p outp b1lp p1 p1b vddpin 0 tgate
xsample1n outn b1ln p1 p1b vddpin 0 tgate
xbottom1p b1rp vcmpin p1e 0 nswitch
xbottom1n b1rn vcmpin p1e 0 nswitch
xtransfer1p b1rp vcmpin p2e 0 nswitch w=4
xtransfer1n b1rn vcmpin p2e 0 nswitch w=4
xshort1 b1lp b1ln p2 p2b vddpin 0 tgate

.control
set num_threads=1
* Steps stay capped at 20 ps, because at 50 ps the residual of this integrator, unsettled at tt, moved by 7 uV,
* a tenth of its distance to the limit.
save outp outn xdut.sump xdut.sumn p1 p1e
tran 20p 214n
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let pa = v(p1)
let pae = v(p1e)
write settle_run.raw outp outn sump sumn pa pae
alterparam stretch=1
reset
save outp outn xdut.sump xdut.sumn p1 p1e
tran 20p 246n
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let pa = v(p1)
let pae = v(p1e)
write settle_ref.raw outp outn sump sumn pa pae
.endc
.end
