.include adc_sampler.sp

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

* INPUT V2
* The differential V2 is v2from until the sample phase before the measured amplify phase and v2to from there on,
* each split evenly about VCM. The nine cycles before it bring the output near its level for v2from.
vinputp srcp 0 pwl(0 {vcm + v2from/2} 176n {vcm + v2from/2} 176.2n {vcm + v2to/2})
vinputn srcn 0 pwl(0 {vcm - v2from/2} 176n {vcm - v2from/2} 176.2n {vcm - v2to/2})
rsourcep srcp v2p 50
rsourcen srcn v2n 50

* INTEGRATOR
xdut v2p v2n outp outn vcmpin p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b hold holdb vddpin vddpin 0 integrator_out

* NEXT STAGES
* V3 branch of integrator_mid: samples on p1, transfers on p2 into a summing node held at VCM
xb3p b3lp b3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb3n b3ln b3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample3p outp b3lp p1 p1b vddpin 0 tgate
xsample3n outn b3ln p1 p1b vddpin 0 tgate
xbottom3p b3rp vcmpin p1e 0 nswitch
xbottom3n b3rn vcmpin p1e 0 nswitch
xtransfer3p b3rp vcmpin p2e 0 nswitch
xtransfer3n b3rn vcmpin p2e 0 nswitch
xshort3 b3lp b3ln p2 p2b vddpin 0 tgate
* ADC SAMPLER
xadcp outp loadp p1e vcmpin vddpin 0 adc_sampler
xadcn outn loadn p1e vcmpin vddpin 0 adc_sampler
