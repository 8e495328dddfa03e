FunnelFilter power-down current, en low with the clock running at the pin
.include ../spice/funnelfilter.sp
.include adc_sampler.sp

* SUPPLY AND VCM
* 0 V sources at the macro's pins measure what the macro alone draws. The ADC sampler is fed from the bench
* side of them.
vsupply supply 0 {vdd}
rsupply supply vddm 0.5
vivdd vddm vddpin 0
vref ref 0 {vcm}
rref ref vcmm 200
vivcm vcmm vcmpin 0

* CLOCK AND ENABLE
vclock clocksource 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clocksource clk 50
ven ensource 0 0
ren ensource en 50

* INPUT
vinputp srcp 0 {vcm + 0.15}
vinputn srcn 0 {vcm - 0.15}
rsourcep srcp vinp 50
rsourcen srcn vinn 50

* FILTER, SEQUENCER AND ADC SAMPLER
xdut vinp vinn voutp voutn valid vcmpin clk en ready vddpin 0 funnelfilter
xsamplep voutp loadp valid vcmm vddm 0 adc_sampler
xsamplen voutn loadn valid vcmm vddm 0 adc_sampler
cready ready 0 10f $ controller input and wire

* The transient starts from the power-down operating point, and the measurement averages the last 15 clock cycles.
.tran 0.1n 0.6u
.control
set num_threads=1
* integrator_out is simulated extracted, where devices are renumbered, so only the output nfets of the two
* schematic integrators are probed. Its share is in the pin currents.
save vivdd#branch vivcm#branch xdut.xcore.vdda
+ @m.xdut.xcore.xin.xampp.xon.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xin.xampn.xon.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xcore.xmid.xampp.xon.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xmid.xampn.xon.msky130_fd_pr__nfet_01v8_lvt[id]
run
let ivdd = i(vivdd)
let ivcm = i(vivcm)
let vdda = v(xdut.xcore.vdda)
let idn_in_p = @m.xdut.xcore.xin.xampp.xon.msky130_fd_pr__nfet_01v8_lvt[id]
let idn_in_n = @m.xdut.xcore.xin.xampn.xon.msky130_fd_pr__nfet_01v8_lvt[id]
let idn_mid_p = @m.xdut.xcore.xmid.xampp.xon.msky130_fd_pr__nfet_01v8_lvt[id]
let idn_mid_n = @m.xdut.xcore.xmid.xampn.xon.msky130_fd_pr__nfet_01v8_lvt[id]
* A current vector is written as i(name), so these are left untyped to keep their plain names.
settype notype ivdd ivcm idn_in_p idn_in_n idn_mid_p idn_mid_n
write powerdown.raw ivdd ivcm vdda idn_in_p idn_in_n idn_mid_p idn_mid_n
.endc
.end
