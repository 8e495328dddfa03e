FunnelFilter clock generator inside filter_core, with the integrators in power-down
.include ../spice/filter_core.sp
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

* FILTER CORE IN POWER-DOWN
* The clock generator is measured inside filter_core, so that every phase line carries the three integrators, their
* CMFBs and the wire loads exactly as the macro connects them, and the loads follow the cells as they change.
* release is held low: hold is high, every node sits at VCM and the header of the amplifier supply is off, so the
* switch gates see the same channel voltage as in operation.
vrelease releasesource 0 0
rrelease releasesource release 500
rinputp vcmpin vinp 50
rinputn vcmpin vinn 50
xdut vinp vinn voutp voutn valid vcmpin clk en release cmfb_on clk_on seqclk vddpin 0 filter_core
cseqclk seqclk 0 30f

* ADC SAMPLERS
xadcp voutp adcloadp valid vcmpin vddpin 0 adc_sampler
xadcn voutn adcloadn valid vcmpin vddpin 0 adc_sampler

.tran 20p 100n
.control
set num_threads=1
save clk xdut.p1 xdut.p1b valid xdut.p1eb xdut.p2 xdut.p2b xdut.p2e xdut.p2eb xdut.c1 xdut.c2
run
let p1 = v(xdut.p1)
let p1b = v(xdut.p1b)
let p1e = v(valid)
let p1eb = v(xdut.p1eb)
let p2 = v(xdut.p2)
let p2b = v(xdut.p2b)
let p2e = v(xdut.p2e)
let p2eb = v(xdut.p2eb)
let c1 = v(xdut.c1)
let c2 = v(xdut.c2)
write clockgen.raw clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2
.endc
.end
