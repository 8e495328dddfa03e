FunnelFilter ring-amplifier noise of the three integrators in their amplify configuration
.include adc_sampler.sp

* SUPPLY AND VCM
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
vref ref 0 {vcm}
rref ref vcmpin 200

* STATIC PHASES
* Each integrator sits in its amplify phase: its amplify and CMFB sense phases high, its sample and CMFB refresh
* phases low, clamps open. The next stages sample, so they load each output as they do in that phase.
.param pdd={vdd}
vhigh high 0 {pdd}
vlow low 0 0

* DC BIAS
* The summing nodes, cmc and the shorted branch plates float in this phase. Resistors of 100 Mohm give them a
* DC level against the leakage of the open switches; their noise corners lie below 10 kHz, and the analysis starts
* at 1 MHz, where they add about 2 uV. cmc comes from a source that the sweeps below move until each output common
* mode sits at VCM; being common to both halves, its noise leaves the differential output.
.param cmcin=0.8 cmcmid=0.8 cmcout=0.8
vcmcin cmcsetin 0 {cmcin}
vcmcmid cmcsetmid 0 {cmcmid}
vcmcout cmcsetout 0 {cmcout}

* INTEGRATOR_IN AND THE V1 BRANCH OF INTEGRATOR_MID
rinp vcmpin vinp 50
rinn vcmpin vinn 50
rin2p vcmpin in2p 50
rin2n vcmpin in2n 50
xin vinp vinn in2p in2n outp_in outn_in vcmpin high low high low low high low high high low low high low high vddpin vddpin 0 integrator_in
rdcinp outp_in xin.sump 100meg
rdcinn outn_in xin.sumn 100meg
rcmcin cmcsetin xin.cmc 100meg
rplatein xin.cmc xin.xcmfb.plate 100meg
rshortin1 vcmpin xin.binlp 100meg
rshortin2 vcmpin xin.b2lp 100meg
xb1p outp_in b1rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb1n outn_in b1rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
rb1p b1rp vcmpin 800
rb1n b1rn vcmpin 800

* INTEGRATOR_MID AND THE V2 BRANCHES OF INTEGRATOR_IN AND INTEGRATOR_OUT
rmid1p vcmpin mid1p 50
rmid1n vcmpin mid1n 50
rmid3p vcmpin mid3p 50
rmid3n vcmpin mid3n 50
xmid mid1p mid1n mid3p mid3n outp_mid outn_mid vcmpin high low high low low high low high high low low high low high vddpin vddpin 0 integrator_mid
rdcmidp outp_mid xmid.sump 100meg
rdcmidn outn_mid xmid.sumn 100meg
rcmcmid cmcsetmid xmid.cmc 100meg
rplatemid xmid.cmc xmid.xcmfb.plate 100meg
rshortmid1 vcmpin xmid.b1lp 100meg
rshortmid3 vcmpin xmid.b3lp 100meg
xb2ip outp_mid b2irp sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xb2in outn_mid b2irn sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
rb2ip b2irp vcmpin 800
rb2in b2irn vcmpin 800
xb2op outp_mid b2orp sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xb2on outn_mid b2orn sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
rb2op b2orp vcmpin 800
rb2on b2orn vcmpin 800

* INTEGRATOR_OUT, THE V3 BRANCH OF INTEGRATOR_MID AND THE ADC SAMPLER
rout2p vcmpin out2p 50
rout2n vcmpin out2n 50
xout out2p out2n outp_out outn_out vcmpin high low high low low high low high high low low high low high vddpin vddpin 0 integrator_out
rdcoutp outp_out xout.sump 100meg
rdcoutn outn_out xout.sumn 100meg
rcmcout cmcsetout xout.cmc 100meg
rplateout xout.cmc xout.xcmfb.plate 100meg
rshortout2 vcmpin xout.b2lp 100meg
xb3p outp_out b3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xb3n outn_out b3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
rb3p b3rp vcmpin 800
rb3n b3rn vcmpin 800
xadcp outp_out loadp high vcmpin vddpin 0 adc_sampler
xadcn outn_out loadn high vcmpin vddpin 0 adc_sampler

* NOISE INPUT
* .noise needs an input source; this one drives nothing that reaches an output.
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
set num_threads=1
* KLU gives no .noise, so this deck switches to the sparse solver of ngspice for every analysis.
option sparse

* CMC FOR EACH INTEGRATOR
dc vcmcin 0.4 1.3 0.005
let common_in = (v(outp_in) + v(outn_in)) / 2
let reference = v(vcmpin)
meas dc cmc_in when common_in=reference cross=1
set cmcin = $&cmc_in
dc vcmcmid 0.4 1.3 0.005
let common_mid = (v(outp_mid) + v(outn_mid)) / 2
let reference = v(vcmpin)
meas dc cmc_mid when common_mid=reference cross=1
set cmcmid = $&cmc_mid
dc vcmcout 0.4 1.3 0.005
let common_out = (v(outp_out) + v(outn_out)) / 2
let reference = v(vcmpin)
meas dc cmc_out when common_out=reference cross=1
set cmcout = $&cmc_out
alter vcmcin dc = $cmcin
alter vcmcmid dc = $cmcmid
alter vcmcout dc = $cmcout

* DIFFERENTIAL OUTPUT NOISE
noise v(outp_in, outn_in) vdummy dec 40 1meg 10G
setplot previous
write noise_in.raw onoise_spectrum
noise v(outp_mid, outn_mid) vdummy dec 40 1meg 10G
setplot previous
write noise_mid.raw onoise_spectrum
noise v(outp_out, outn_out) vdummy dec 40 1meg 10G
setplot previous
write noise_out.raw onoise_spectrum
.endc
.end
