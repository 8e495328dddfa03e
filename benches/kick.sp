FunnelFilter clocks-stopped hold of the three integrators, each summing node kicked with 10 fC
.include adc_sampler.sp

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
vref ref 0 {vcm}
rref ref vcmpin 200

* CLOCK
* cmfb_on is high and clk_on low, the state between release and clk_on: the CMFB phases run and every
* integrator phase stays low, so the amplifiers hold their outputs on their own capacitors.
vclock clocksource 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clocksource clk 50
vcmfbon cmfbsource 0 {vdd}
rcmfbon cmfbsource cmfb_on 500
rclkon clk_on 0 500
xclock clk vddpin cmfb_on clk_on p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b seqclk vddpin 0 clockgen
cseqclk seqclk 0 5f

* POWER-DOWN CONTROLS
* The clamps hold every node at VCM for the operating point and open at 2 ns.
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vholdb holdb 0 pwl(0 0 2n 0 2.2n {vdd})

* KICK
* One edge at 150 ns puts 10 fC through 10 fF onto the positive summing node of each integrator. The charge stays
* on CF, so each differential output settles Q/CF away from where it was.
vkick kicksource 0 pwl(0 0 150n 0 150.2n 1)
rkick kicksource kick 50
xkickin kick xin.sump sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xkickmid kick xmid.sump sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xkickout kick xout.sump sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* INTEGRATOR_IN AND ITS NEXT STAGE
rinp vcmpin vinp 50
rinn vcmpin vinn 50
rin2p vcmpin in2p 50
rin2n vcmpin in2n 50
xin vinp vinn in2p in2n outp_in outn_in vcmpin p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b hold holdb vddpin vddpin 0 integrator_in
xb1p b1lp b1rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb1n b1ln b1rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample1p outp_in b1lp p1 p1b vddpin 0 tgate
xsample1n outn_in b1ln p1 p1b vddpin 0 tgate
xbottom1p b1rp vcmpin p1e 0 nswitch
xbottom1n b1rn vcmpin p1e 0 nswitch
xtransfer1p b1rp vcmpin p2e 0 nswitch w=4
xtransfer1n b1rn vcmpin p2e 0 nswitch w=4
xshort1 b1lp b1ln p2 p2b vddpin 0 tgate

* INTEGRATOR_MID AND ITS NEXT STAGES
rmid1p vcmpin mid1p 50
rmid1n vcmpin mid1n 50
rmid3p vcmpin mid3p 50
rmid3n vcmpin mid3n 50
xmid mid1p mid1n mid3p mid3n outp_mid outn_mid vcmpin p2 p2b p2e p2eb p1 p1b p1e p1eb c2 c2b c1 c1b hold holdb vddpin vddpin 0 integrator_mid
xb2ip b2ilp b2irp sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xb2in b2iln b2irn sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xsample2ip outp_mid b2ilp p2 p2b vddpin 0 tgate
xsample2in outn_mid b2iln p2 p2b vddpin 0 tgate
xbottom2ip b2irp vcmpin p2e 0 nswitch
xbottom2in b2irn vcmpin p2e 0 nswitch
xtransfer2ip b2irp vcmpin p1e 0 nswitch w=4
xtransfer2in b2irn vcmpin p1e 0 nswitch w=4
xshort2i b2ilp b2iln p1 p1b vddpin 0 tgate
xb2op b2olp b2orp sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xb2on b2oln b2orn sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xsample2op outp_mid b2olp p2 p2b vddpin 0 tgate
xsample2on outn_mid b2oln p2 p2b vddpin 0 tgate
xbottom2op b2orp vcmpin p2e 0 nswitch
xbottom2on b2orn vcmpin p2e 0 nswitch
xtransfer2op b2orp vcmpin p1e 0 nswitch w=4
xtransfer2on b2orn vcmpin p1e 0 nswitch w=4
xshort2o b2olp b2oln p1 p1b vddpin 0 tgate

* INTEGRATOR_OUT AND ITS NEXT STAGES
rout2p vcmpin out2p 50
rout2n vcmpin out2n 50
xout out2p out2n outp_out outn_out vcmpin p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b hold holdb vddpin vddpin 0 integrator_out
xb3p b3lp b3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb3n b3ln b3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsample3p outp_out b3lp p1 p1b vddpin 0 tgate
xsample3n outn_out b3ln p1 p1b vddpin 0 tgate
xbottom3p b3rp vcmpin p1e 0 nswitch
xbottom3n b3rn vcmpin p1e 0 nswitch
xtransfer3p b3rp vcmpin p2e 0 nswitch w=4
xtransfer3n b3rn vcmpin p2e 0 nswitch w=4
xshort3 b3lp b3ln p2 p2b vddpin 0 tgate
xadcp outp_out loadp p1e vcmpin vddpin 0 adc_sampler
xadcn outn_out loadn p1e vcmpin vddpin 0 adc_sampler

.control
set num_threads=1
save kick outp_in outn_in outp_mid outn_mid outp_out outn_out
tran 50p 460n
write kick.raw kick outp_in outn_in outp_mid outn_mid outp_out outn_out
.endc
.end
