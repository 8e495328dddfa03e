FunnelFilter integrator_out start-up from power-down with its amplifier supply
.include adc_sampler.sp

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
vref ref 0 {vcm}
rref ref vcmpin 200

* CLOCK AND WAKE-UP CONTROLS
* en rises at 100 ns and the controls follow a rising clock edge by 0.5 to 0.6 ns, spaced as the sequencer spaces them
* at tt: release 25.7 ns after en, cmfb_on 45.6 ns and clk_on 185.6 ns. hold is the inverse of release.
vclock clocksource 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clocksource clk 50
ven ensource 0 pwl(0 0 100n 0 100.2n {vdd})
ren ensource en 50
vrelease releasesource 0 pwl(0 0 125.6n 0 125.8n {vdd})
rrelease releasesource release 50
vhold holdsource 0 pwl(0 {vdd} 125.6n {vdd} 125.8n 0)
rhold holdsource hold 50
vholdb holdbsource 0 pwl(0 0 125.6n 0 125.8n {vdd})
rholdb holdbsource holdb 50
vcmfbon cmfbsource 0 pwl(0 0 145.5n 0 145.7n {vdd})
rcmfbon cmfbsource cmfb_on 50
vclkon clkonsource 0 pwl(0 0 285.5n 0 285.7n {vdd})
rclkon clkonsource clk_on 50
xclock clk en cmfb_on clk_on p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b seqclk vddpin 0 clockgen
cseqclk seqclk 0 5f
xsupply vddpin vdda release 0 ampsupply

* INPUT V2
* V2 carries 300 mV differential through power-down and release, so that any differential charge that reaches CF
* before the clocks start shows in cf_mv. It returns to VCM between clk_on and the first sample phase (about 295 ns),
* so that the start-up figure is taken with zero input.
vinputp srcp 0 pwl(0 {vcm + 0.15} 290n {vcm + 0.15} 290.2n {vcm})
vinputn srcn 0 pwl(0 {vcm - 0.15} 290n {vcm - 0.15} 290.2n {vcm})
rsourcep srcp v2p 50
rsourcen srcn v2n 50

* INTEGRATOR
xdut v2p v2n outp outn vcmpin p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b hold holdb vdda vddpin 0 integrator_out

* NEXT STAGES
* V3 branch of integrator_mid: samples on p1, transfers on p2 into a summing node held at VCM
xb3p b3lp b3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb3n b3ln b3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample3p outp b3lp p1 p1b vddpin 0 tgate
xsample3n outn b3ln p1 p1b vddpin 0 tgate
xbottom3p b3rp vcmpin p1e 0 nswitch
xbottom3n b3rn vcmpin p1e 0 nswitch
xtransfer3p b3rp vcmpin p2e 0 nswitch w=4
xtransfer3n b3rn vcmpin p2e 0 nswitch w=4
xshort3 b3lp b3ln p2 p2b vddpin 0 tgate
* ADC SAMPLER
xadcp outp loadp p1e vcmpin vddpin 0 adc_sampler
xadcn outn loadn p1e vcmpin vddpin 0 adc_sampler

.control
set num_threads=1
save outp outn xdut.sump xdut.sumn release hold clk_on p1e
tran 20p 430n
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let pae = v(p1e)
write startup.raw outp outn sump sumn release hold clk_on pae
.endc
.end
