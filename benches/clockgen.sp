FunnelFilter clock generator with its phase-line loads
.include adc_sampler.sp

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
vref ref 0 {vcm}
rref ref vcmpin 200

* CLOCK AND ENABLES
vclock clocksource 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
rclock clocksource clk 50
ven ensource 0 {vdd}
ren ensource en 500
vcmfbon cmfbsource 0 {vdd}
rcmfbon cmfbsource cmfb_on 500
vclkon clkonsource 0 {vdd}
rclkon clkonsource clk_on 500

* CLOCK GENERATOR
xdut clk en cmfb_on clk_on p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b seqclk vddpin 0 clockgen
cseqclk seqclk 0 30f

* INTEGRATORS IN POWER-DOWN
* The three integrators hang on the phase lines as filter_core connects them, so the lines carry every switch and
* gate of the cells as they are drawn now. hold keeps every node at VCM and the header of the amplifier supply is
* off, as in power-down. The switch gates see the same channel voltage as in operation.
xin vinp vinn v2n v2p v1p v1n vcmpin p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b hold holdb vdda vddpin 0 integrator_in
xmid v1p v1n voutn voutp v2p v2n vcmpin p2 p2b p2e p2eb p1 p1b p1e p1eb c2 c2b c1 c1b hold holdb vdda vddpin 0 integrator_mid
xout v2p v2n voutp voutn vcmpin p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b hold holdb vdda vddpin 0 integrator_out
xsupply vddpin vdda release 0 ampsupply
vhold holdsource 0 {vdd}
rhold holdsource hold 50
rholdb holdb 0 50
rrelease release 0 500
rinputp vcmpin vinp 50
rinputn vcmpin vinn 50

* ADC SAMPLERS
xadcp voutp adcloadp p1e vcmpin vddpin 0 adc_sampler
xadcn voutn adcloadn p1e vcmpin vddpin 0 adc_sampler

* WIRE LOADS
* as filter_core puts them on the phase lines
cwp1 p1 0 60f
cwp1b p1b 0 60f
cwp1e p1e 0 60f
cwp1eb p1eb 0 60f
cwp2 p2 0 60f
cwp2b p2b 0 60f
cwp2e p2e 0 60f
cwp2eb p2eb 0 60f
cwc1 c1 0 40f
cwc1b c1b 0 40f
cwc2 c2 0 40f
cwc2b c2b 0 40f

.tran 20p 100n
.control
set num_threads=1
save p1 p1e p2 p2e c1 c2
run
write clockgen.raw p1 p1e p2 p2e c1 c2
.endc
.end
