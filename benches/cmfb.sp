FunnelFilter common-mode feedback of integrator_mid after a 100 mV step of VCM

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
* VCM steps down by 100 mV at 300 ns, after the CMFB and the integrator have settled; the loop must then move
* the output common mode by the same amount, which starts it 100 mV from its target.
vref ref 0 pwl(0 {vcm} 300n {vcm} 300.2n {vcm - 0.1})
rref ref vcmpin 200

* CLOCK
vclock clocksource 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clocksource clk 50
.param running=0
vcmfbon cmfbsource 0 {vdd}
rcmfbon cmfbsource cmfb_on 500
vclkon clkonsource 0 {running*vdd}
rclkon clkonsource clk_on 500
xclock clk vddpin cmfb_on clk_on p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b seqclk vddpin 0 clockgen
cseqclk seqclk 0 5f

* POWER-DOWN CONTROLS
* The clamps hold every node at VCM for the operating point and open at 2 ns.
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vholdb holdb 0 pwl(0 0 2n 0 2.2n {vdd})

* INPUTS V1 AND V3 AT VCM
rsource1p vcmpin v1p 50
rsource1n vcmpin v1n 50
rsource3p vcmpin v3p 50
rsource3n vcmpin v3n 50

* INTEGRATOR
* integrator_mid amplifies on p2; its CMFB senses on c2 and refreshes on c1
xdut v1p v1n v3p v3n outp outn vcmpin p2 p2b p2e p2eb p1 p1b p1e p1eb c2 c2b c1 c1b hold holdb vddpin vddpin 0 integrator_mid

* NEXT STAGES
* V2 branches of integrator_in and integrator_out: both sample on p2 and transfer on p1
xb2ip b2ilp b2irp sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xb2in b2iln b2irn sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xsample2ip outp b2ilp p2 p2b vddpin 0 tgate
xsample2in outn b2iln p2 p2b vddpin 0 tgate
xbottom2ip b2irp vcmpin p2e 0 nswitch
xbottom2in b2irn vcmpin p2e 0 nswitch
xtransfer2ip b2irp vcmpin p1e 0 nswitch
xtransfer2in b2irn vcmpin p1e 0 nswitch
xshort2i b2ilp b2iln p1 p1b vddpin 0 tgate
xb2op b2olp b2orp sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xb2on b2oln b2orn sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xsample2op outp b2olp p2 p2b vddpin 0 tgate
xsample2on outn b2oln p2 p2b vddpin 0 tgate
xbottom2op b2orp vcmpin p2e 0 nswitch
xbottom2on b2orn vcmpin p2e 0 nswitch
xtransfer2op b2orp vcmpin p1e 0 nswitch
xtransfer2on b2orn vcmpin p1e 0 nswitch
xshort2o b2olp b2oln p1 p1b vddpin 0 tgate

.control
set num_threads=1
save outp outn vcmpin c2 xdut.cmc
tran 20p 640n 299n
* cmc just before the VCM step, settled with VCM at its nominal level
meas tran cmc_v find v(xdut.cmc) at=299.8n
let vcm = v(vcmpin)
let ca = v(c2)
write cmfb_stopped.raw outp outn vcm ca
* With the clocks running the common mode carries the charge on CF as a second, slower state (about 0.74 per
* refresh), so this half runs 30 refreshes to settle.
alterparam running=1
reset
save outp outn vcmpin c2
tran 20p 900n 299n
let vcm = v(vcmpin)
let ca = v(c2)
write cmfb_running.raw outp outn vcm ca
.endc
.end
