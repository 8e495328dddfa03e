FunnelFilter integrator_out start-up from power-down with its amplifier supply, zero differential input
.include adc_sampler.sp

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
vref ref 0 {vcm}
rref ref vcmpin 200

* CLOCK AND WAKE-UP CONTROLS
* en rises at 100 ns, release at 160 ns with cmfb_on one clock later, and clk_on at 300 ns, as the sequencer
* spaces them. hold is the inverse of release.
vclock clocksource 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clocksource clk 50
ven ensource 0 pwl(0 0 100n 0 100.2n {vdd})
ren ensource en 50
vrelease releasesource 0 pwl(0 0 160n 0 160.2n {vdd})
rrelease releasesource release 50
vhold holdsource 0 pwl(0 {vdd} 160n {vdd} 160.2n 0)
rhold holdsource hold 50
vholdb holdbsource 0 pwl(0 0 160n 0 160.2n {vdd})
rholdb holdbsource holdb 50
vcmfbon cmfbsource 0 pwl(0 0 180n 0 180.2n {vdd})
rcmfbon cmfbsource cmfb_on 50
vclkon clkonsource 0 pwl(0 0 300n 0 300.2n {vdd})
rclkon clkonsource clk_on 50
xclock clk en cmfb_on clk_on p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b seqclk vddpin 0 clockgen
cseqclk seqclk 0 5f
xsupply vddpin vdda release 0 ampsupply

* INPUT V2 AT VCM
rsourcep vcmpin v2p 50
rsourcen vcmpin v2n 50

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
save outp outn xdut.sump xdut.sumn release p1e
tran 20p 560n
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let pae = v(p1e)
write startup.raw outp outn sump sumn release pae
.endc
.end
