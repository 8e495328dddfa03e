FunnelFilter wake-up from enable, 300 mV differential DC input
.include ../spice/funnelfilter.sp
.include adc_sampler.sp

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
vref ref 0 {vcm}
rref ref vcmpin 200

* CLOCK AND ENABLE
* The clock runs from the start with its rising edges 5 ns past each multiple of 20 ns, so en, rising at
* 100 ns, arrives in the middle of a low phase and meets no clock edge at the enable gate.
vclock clocksource 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clocksource clk 50
ven ensource 0 pwl(0 0 100n 0 100.2n {vdd})
ren ensource en 50

* INPUT
vinputp srcp 0 {vcm + 0.15}
vinputn srcn 0 {vcm - 0.15}
rsourcep srcp vinp 50
rsourcen srcn vinn 50

* FILTER, SEQUENCER AND ADC SAMPLER
xdut vinp vinn voutp voutn valid vcmpin clk en ready vddpin 0 funnelfilter
xsamplep voutp loadp valid vcmpin vddpin 0 adc_sampler
xsamplen voutn loadn valid vcmpin vddpin 0 adc_sampler
cready ready 0 10f $ controller input and wire

* The step is capped at 0.2 ns, about 45 points in every clock phase. The run ends 2.05 us after en, just long
* enough to show settling within the specification's 2 us.
.tran 0.1n 2.15u 0 0.2n
.control
set num_threads=1
save en ready valid loadp loadn srcp srcn voutp voutn vcmpin xdut.release xdut.clk_on
+ xdut.xcore.v1p xdut.xcore.v1n xdut.xcore.v2p xdut.xcore.v2n xdut.xcore.p2e xdut.xcore.p1 xdut.xcore.c1
run
let v1p = v(xdut.xcore.v1p)
let v1n = v(xdut.xcore.v1n)
let v2p = v(xdut.xcore.v2p)
let v2n = v(xdut.xcore.v2n)
let v3p = v(voutp)
let v3n = v(voutn)
let p1e = v(valid)
let p2e = v(xdut.xcore.p2e)
let p1 = v(xdut.xcore.p1)
let c1 = v(xdut.xcore.c1)
let release = v(xdut.release)
let clk_on = v(xdut.clk_on)
let vcm = v(vcmpin)
write wakeup.raw en ready valid loadp loadn srcp srcn v1p v1n v2p v2n v3p v3n p1e p2e p1 c1 release clk_on vcm
.endc
.end
