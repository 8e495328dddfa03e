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

* SWITCH LOADS
* The switches that the phase lines reach in the three integrators and their CMFBs, connected as in
* filter_core, with every channel at VCM.
* p1 and p1b: integrator_in and integrator_out amplify, integrator_mid samples
xtp1a vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_in, damping to the output
xtp1b vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_in, damping to the output
xtp1c vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_in, input branch short
xtp1d vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_in, V2 branch short
xtp1e vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_mid, V1 sample
xtp1f vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_mid, V1 sample
xtp1g vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_mid, V3 sample
xtp1h vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_mid, V3 sample
xtp1i vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_out, damping to the output
xtp1j vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_out, damping to the output
xtp1k vcmpin vcmpin p1 p1b vddpin 0 tgate $ integrator_out, V2 branch short
xnp1a vcmpin vcmpin p1 0 nswitch w=0.42 $ integrator_mid, anchor reset
xnp1b vcmpin vcmpin p1 0 nswitch w=0.42 $ integrator_mid, anchor reset
xfp1p vcmpin p1 vddpin vddpin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ integrator_mid, freeze NOR
xfp1n vcmpin p1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ integrator_mid, freeze NOR

* p1e: integrator_in and integrator_out summing-node switches, integrator_mid bottom plates, the ADC sampler
xnp1ea vcmpin vcmpin p1e 0 nswitch $ integrator_in
xnp1eb vcmpin vcmpin p1e 0 nswitch $ integrator_in
xnp1ec vcmpin vcmpin p1e 0 nswitch $ integrator_in
xnp1ed vcmpin vcmpin p1e 0 nswitch $ integrator_in
xnp1ee vcmpin vcmpin p1e 0 nswitch $ integrator_in
xnp1ef vcmpin vcmpin p1e 0 nswitch $ integrator_in
xnp1eg vcmpin vcmpin p1e 0 nswitch $ integrator_mid
xnp1eh vcmpin vcmpin p1e 0 nswitch $ integrator_mid
xnp1ei vcmpin vcmpin p1e 0 nswitch $ integrator_mid
xnp1ej vcmpin vcmpin p1e 0 nswitch $ integrator_mid
xnp1ek vcmpin vcmpin p1e 0 nswitch $ integrator_out
xnp1el vcmpin vcmpin p1e 0 nswitch $ integrator_out
xnp1em vcmpin vcmpin p1e 0 nswitch $ integrator_out
xnp1en vcmpin vcmpin p1e 0 nswitch $ integrator_out
xadcp vcmpin adcloadp p1e vcmpin vddpin 0 adc_sampler
xadcn vcmpin adcloadn p1e vcmpin vddpin 0 adc_sampler

* p2 and p2b: integrator_mid amplifies, integrator_in and integrator_out sample
xtp2a vcmpin vcmpin p2 p2b vddpin 0 tgate $ integrator_in, input sample
xtp2b vcmpin vcmpin p2 p2b vddpin 0 tgate $ integrator_in, input sample
xtp2c vcmpin vcmpin p2 p2b vddpin 0 tgate $ integrator_in, V2 sample
xtp2d vcmpin vcmpin p2 p2b vddpin 0 tgate $ integrator_in, V2 sample
xtp2e vcmpin vcmpin p2 p2b vddpin 0 tgate $ integrator_mid, V1 branch short
xtp2f vcmpin vcmpin p2 p2b vddpin 0 tgate $ integrator_mid, V3 branch short
xtp2g vcmpin vcmpin p2 p2b vddpin 0 tgate $ integrator_out, V2 sample
xtp2h vcmpin vcmpin p2 p2b vddpin 0 tgate $ integrator_out, V2 sample
xnp2a vcmpin vcmpin p2 0 nswitch $ integrator_in, damping reset
xnp2b vcmpin vcmpin p2 0 nswitch $ integrator_in, damping reset
xnp2c vcmpin vcmpin p2 0 nswitch $ integrator_in, damping reset
xnp2d vcmpin vcmpin p2 0 nswitch $ integrator_in, damping reset
xnp2e vcmpin vcmpin p2 0 nswitch $ integrator_out, damping reset
xnp2f vcmpin vcmpin p2 0 nswitch $ integrator_out, damping reset
xnp2g vcmpin vcmpin p2 0 nswitch $ integrator_out, damping reset
xnp2h vcmpin vcmpin p2 0 nswitch $ integrator_out, damping reset
xfp2ap vcmpin p2 vddpin vddpin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ integrator_in, freeze NOR
xfp2an vcmpin p2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ integrator_in, freeze NOR
xfp2bp vcmpin p2 vddpin vddpin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ integrator_out, freeze NOR
xfp2bn vcmpin p2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ integrator_out, freeze NOR

* p2e: integrator_mid summing-node switches, integrator_in and integrator_out bottom plates
xnp2ea vcmpin vcmpin p2e 0 nswitch $ integrator_in
xnp2eb vcmpin vcmpin p2e 0 nswitch $ integrator_in
xnp2ec vcmpin vcmpin p2e 0 nswitch $ integrator_in
xnp2ed vcmpin vcmpin p2e 0 nswitch $ integrator_in
xnp2ee vcmpin vcmpin p2e 0 nswitch $ integrator_mid
xnp2ef vcmpin vcmpin p2e 0 nswitch $ integrator_mid
xnp2eg vcmpin vcmpin p2e 0 nswitch $ integrator_mid
xnp2eh vcmpin vcmpin p2e 0 nswitch $ integrator_mid
xnp2ei vcmpin vcmpin p2e 0 nswitch w=0.42 $ integrator_mid, anchor
xnp2ej vcmpin vcmpin p2e 0 nswitch w=0.42 $ integrator_mid, anchor
xnp2ek vcmpin vcmpin p2e 0 nswitch $ integrator_out
xnp2el vcmpin vcmpin p2e 0 nswitch $ integrator_out

* c1 and c1b: CMFB sense of integrator_in and integrator_out, CMFB refresh of integrator_mid
xtc1a vcmpin vcmpin c1 c1b vddpin 0 tgate wn=1 wp=2 $ integrator_in, sense
xtc1b vcmpin vcmpin c1 c1b vddpin 0 tgate wn=1 wp=2 $ integrator_in, sense
xtc1c vcmpin vcmpin c1 c1b vddpin 0 tgate wn=0.42 wp=0.84 $ integrator_in, auto-zero
xtc1d vcmpin vcmpin c1 c1b vddpin 0 tgate wn=0.42 wp=0.84 $ integrator_mid, loop close
xtc1e vcmpin vcmpin c1 c1b vddpin 0 tgate wn=1 wp=2 $ integrator_mid, refresh
xnc1a vcmpin vcmpin c1 0 nswitch w=1 $ integrator_mid, sense plate to vcm
xnc1b vcmpin vcmpin c1 0 nswitch w=1 $ integrator_mid, sense plate to vcm
xtc1f vcmpin vcmpin c1 c1b vddpin 0 tgate wn=1 wp=2 $ integrator_out, sense
xtc1g vcmpin vcmpin c1 c1b vddpin 0 tgate wn=1 wp=2 $ integrator_out, sense
xtc1h vcmpin vcmpin c1 c1b vddpin 0 tgate wn=0.42 wp=0.84 $ integrator_out, auto-zero

* c2 and c2b: CMFB refresh of integrator_in and integrator_out, CMFB sense of integrator_mid
xtc2a vcmpin vcmpin c2 c2b vddpin 0 tgate wn=0.42 wp=0.84 $ integrator_in, loop close
xtc2b vcmpin vcmpin c2 c2b vddpin 0 tgate wn=1 wp=2 $ integrator_in, refresh
xnc2a vcmpin vcmpin c2 0 nswitch w=1 $ integrator_in, sense plate to vcm
xnc2b vcmpin vcmpin c2 0 nswitch w=1 $ integrator_in, sense plate to vcm
xtc2c vcmpin vcmpin c2 c2b vddpin 0 tgate wn=1 wp=2 $ integrator_mid, sense
xtc2d vcmpin vcmpin c2 c2b vddpin 0 tgate wn=1 wp=2 $ integrator_mid, sense
xtc2e vcmpin vcmpin c2 c2b vddpin 0 tgate wn=0.42 wp=0.84 $ integrator_mid, auto-zero
xtc2f vcmpin vcmpin c2 c2b vddpin 0 tgate wn=0.42 wp=0.84 $ integrator_out, loop close
xtc2g vcmpin vcmpin c2 c2b vddpin 0 tgate wn=1 wp=2 $ integrator_out, refresh
xnc2c vcmpin vcmpin c2 0 nswitch w=1 $ integrator_out, sense plate to vcm
xnc2d vcmpin vcmpin c2 0 nswitch w=1 $ integrator_out, sense plate to vcm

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
save clk p1 p1e p2 p2e c1 c2
run
write clockgen.raw clk p1 p1e p2 p2e c1 c2
.endc
.end
