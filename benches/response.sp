FunnelFilter response, 100 mV DC and five tones
.include ../spice/filter_core.sp
.include adc_sampler.sp

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddm 0.5
vivdd vddm vddpin 0
vref ref 0 {vcm}
rref ref vcmm 200
vivcm vcmm vcmpin 0

* CLOCK AND WAKE-UP CONTROLS
vclock clocksource 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
rclock clocksource clk 50
ven ensource 0 {vdd}
ren ensource en 500
vrelease releasesource 0 pwl(0 0 20n 0 20.2n {vdd})
rrelease releasesource release 500
vcmfbon cmfbsource 0 pwl(0 0 20n 0 20.2n {vdd})
rcmfbon cmfbsource cmfb_on 500
vclkon clkonsource 0 pwl(0 0 100n 0 100.2n {vdd})
rclkon clkonsource clk_on 500

* INPUT
* 50 mV per side of DC and 30 mV per side of each tone, phases spread to keep the peak down
vdcp srcp0 0 {vcm + 0.05}
vt1p srcp1 srcp0 sin(0 30m 0.4meg 0 0 0)
vt2p srcp2 srcp1 sin(0 30m 0.8meg 0 0 72)
vt3p srcp3 srcp2 sin(0 30m 2meg 0 0 144)
vt4p srcp4 srcp3 sin(0 30m 4meg 0 0 216)
vt5p srcp srcp4 sin(0 30m 8meg 0 0 288)
vdcn srcn0 0 {vcm - 0.05}
vt1n srcn1 srcn0 sin(0 -30m 0.4meg 0 0 0)
vt2n srcn2 srcn1 sin(0 -30m 0.8meg 0 0 72)
vt3n srcn3 srcn2 sin(0 -30m 2meg 0 0 144)
vt4n srcn4 srcn3 sin(0 -30m 4meg 0 0 216)
vt5n srcn srcn4 sin(0 -30m 8meg 0 0 288)
rsourcep srcp vinp 50
rsourcen srcn vinn 50

* FILTER AND ADC SAMPLER
xdut vinp vinn voutp voutn valid vcmpin clk en release cmfb_on clk_on seqclk vddpin 0 filter_core
xsamplep voutp loadp valid vcmpin vddpin 0 adc_sampler
xsamplen voutn loadn valid vcmpin vddpin 0 adc_sampler
cseqclk seqclk 0 5f

.tran 0.2n 3.63u
.control
set num_threads=1
save loadp loadn valid srcp srcn vddpin vcmpin vivdd#branch vivcm#branch
run
let vddm = v(vddpin)
let vcmm = v(vcmpin)
let ivdd = i(vivdd)
let ivcm = i(vivcm)
write response.raw loadp loadn valid srcp srcn vddm ivdd vcmm ivcm
.endc
.end
