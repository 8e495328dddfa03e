FunnelFilter integrator_out alone settling at its largest output, ADC load reset every cycle

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
vref ref 0 {vcm}
rref ref vcmpin 200

* CLOCK PHASES
* Ideal sources stand in for the clock generator. The clk_* corner parameters (ns) are those that the clockgen bench
* measures inside the filter: high time, gap, early lead, the early phases' rise ahead of their phases, the
* delay from the clock edge, and 10-90% edge times, which a linear ramp meets at 1.25 times the edge time. The first
* amplify phase starts clk_delay after the clock edge at 5.1 ns of settle_out, and the sample phase is high from the
* start as there. stretch = 1 holds the tenth amplify phase 32 ns longer and moves every later edge by as much,
* which gives the reference amplify phase. The CMFB phases, which follow the integrator phases within 30 ps in
* the clockgen run, are taken from the same sources.
.param stretch=0
.param longer={stretch*32n}
.param phase_high={clk_high*1n}
.param amplify_start={5.1n + clk_delay*1n}
.param sample_start={amplify_start - clk_gap*1n - phase_high}
.param early_high={phase_high - clk_lead*1n + clk_early*1n}
.param ramp_rise={clk_rise*1.25n}
.param ramp_fall={clk_fall*1.25n}
.param ramp_rise_b={clk_rise_b*1.25n}
.param ramp_fall_b={clk_fall_b*1.25n}
xpa pa phaseline swing={vdd} first={amplify_start} width={phase_high} count=9 widen={longer}
+ leading={ramp_rise} trailing={ramp_fall}
xpab pab phaseline base={vdd} swing={-vdd} first={amplify_start} width={phase_high} count=9 widen={longer}
+ leading={ramp_fall_b} trailing={ramp_rise_b}
xpae pae phaseline swing={vdd} first={amplify_start - clk_early*1n} width={early_high} count=9 widen={longer}
+ leading={ramp_rise} trailing={ramp_fall}
xpaeb paeb phaseline base={vdd} swing={-vdd} first={amplify_start - clk_early*1n} width={early_high} count=9
+ widen={longer} leading={ramp_fall_b} trailing={ramp_rise_b}
xps ps phaseline swing={vdd} first={sample_start} width={phase_high} count=10 delay={longer}
+ leading={ramp_rise} trailing={ramp_fall}
xpsb psb phaseline base={vdd} swing={-vdd} first={sample_start} width={phase_high} count=10 delay={longer}
+ leading={ramp_fall_b} trailing={ramp_rise_b}
xpse pse phaseline swing={vdd} first={sample_start - clk_early*1n} width={early_high} count=10 delay={longer}
+ leading={ramp_rise} trailing={ramp_fall}
xpseb pseb phaseline base={vdd} swing={-vdd} first={sample_start - clk_early*1n} width={early_high} count=10
+ delay={longer} leading={ramp_fall_b} trailing={ramp_rise_b}

* POWER-DOWN CONTROLS
* The clamps hold every node at VCM for the operating point and open at 2 ns, before the first clock edge.
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vholdb holdb 0 pwl(0 0 2n 0 2.2n {vdd})

* INPUT V2
* The output settles near -300 mV until V2 changes sign in the sample phase before the measured amplify phase, which
* then starts from the largest output and takes a step of about 130 mV with the ADC load reset to VCM.
vinputp srcp 0 pwl(0 {vcm - 0.129} 176n {vcm - 0.129} 176.2n {vcm + 0.129})
vinputn srcn 0 pwl(0 {vcm + 0.129} 176n {vcm + 0.129} 176.2n {vcm - 0.129})
rsourcep srcp v2p 50
rsourcen srcn v2n 50

* INTEGRATOR
xdut v2p v2n outp outn vcmpin pa pab pae paeb ps psb pse pseb pa pab ps psb hold holdb vddpin vddpin 0 integrator_out

* NEXT STAGE
* V3 branch of integrator_mid, its switches written out at the sizes of the tgate and nswitch cells: samples on pa,
* transfers on ps into a summing node held at VCM
xb3p b3lp b3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb3n b3ln b3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample3pn outp pa b3lp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample3pp outp pab b3lp vddpin sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsample3nn outn pa b3ln 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample3np outn pab b3ln vddpin sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbottom3p b3rp pae vcmpin 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbottom3n b3rn pae vcmpin 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtransfer3p b3rp pse vcmpin 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtransfer3n b3rn pse vcmpin 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort3n b3lp ps b3ln 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort3p b3lp psb b3ln vddpin sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ADC SAMPLER
* The adc_sampler deck written out device by device: its valid inverter, sampling tgate, reset switch and 2 pF
xvalidbp validb pae vddpin vddpin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvalidbn validb pae 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcpn outp pae loadp 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xadcpp outp validb loadp vddpin sky130_fd_pr__pfet_01v8 w=32 l=0.2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xadcnn outn pae loadn 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xadcnp outn validb loadn vddpin sky130_fd_pr__pfet_01v8 w=32 l=0.2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xresetp loadp validb vcmpin 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresetn loadn validb vcmpin 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp loadp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xloadn loadn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
* Steps are capped at 50 ps. measure.py places the band edge between time points, and a 20 ps cap took 2.3
* times the CPU and moved the residual of the extracted cell by 0.1% at tt.
save outp outn xdut.sump xdut.sumn pa pae
tran 50p 214n
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
write settle_run.raw outp outn sump sumn pa pae
alterparam stretch=1
reset
save outp outn xdut.sump xdut.sumn pa pae
tran 50p 246n
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
write settle_ref.raw outp outn sump sumn pa pae
.endc

* PHASE LINE
* Three pulse trains in series: count whole cycles from first (the 50% point of the first leading edge, which may
* lie before the run), then one pulse delayed by delay and widened by widen, then the rest, moved by both.
.subckt phaseline line base=0 swing=1.8 first=0 width=9n count=9 widen=0 delay=0 leading=0.1n trailing=0.1n
vbase line whole {base}
vwhole whole tenth pulse(0 {swing} {first - leading/2} {leading} {trailing} {width - leading/2 - trailing/2} 20n
+ {count})
vtenth tenth rest pulse(0 {swing} {first + count*20n + delay - leading/2} {leading} {trailing}
+ {width + widen - leading/2 - trailing/2} 1u 1)
vrest rest 0 pulse(0 {swing} {first + (count + 1)*20n + delay + widen - leading/2} {leading} {trailing}
+ {width - leading/2 - trailing/2} 20n)
.ends phaseline
.end
