.subckt integrator_in vinp vinn v2p v2n outp outn vcm pa pab pae paeb ps psb pse pseb ca cab cs csb hold holdb vdda vdd vss

* FREEZE
* While the integrator clocks run, the output stages are switched off from the fall of pae to its next rise,
* so the output keeps the value of the sampling edge and the hold phase has no loop to ring. recent stays high
* for about 100 ns after each ps pulse, longer than a stretched clock cycle. With the clocks stopped it decays
* and the amplifiers hold their outputs, which lets the CMFB work before the clocks start.
xrecentp recent psb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges recent on every ps pulse; 0.2 um pfets leak little in power-down
xrecentn1 recent vdd leak vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two 10 um devices in series: about 2.5 uA, 100 ns to half supply
xrecentn2 leak vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two 10 um devices in series: about 2.5 uA, 100 ns to half supply
xrecentc recent vss sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10 $ 300 fF
xstoppedp stopped recent vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xstoppedn stopped recent vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xidlep1 idlemid pae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor of pae and stopped
xidlep2 idle stopped idlemid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor of pae and stopped
xidlen1 idle pae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of pae and stopped
xidlen2 idle stopped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of pae and stopped
xfreezep1 freezemid idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor of idle and hold
xfreezep2 frozenb hold freezemid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor of idle and hold
xfreezen1 frozenb idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of idle and hold
xfreezen2 frozenb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of idle and hold
xfrozenp frozen frozenb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four gate switches and two clamps
xfrozenn frozen frozenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives four gate switches and two clamps

* AMPLIFIERS
xampp sump outp cmc frozen frozenb vdda vdd vss ringamp deadl=5.5
xampn sumn outn cmc frozen frozenb vdda vdd vss ringamp deadl=5.5

* COMMON-MODE FEEDBACK
xcmfb outp outn vcm cmc ca cab cs csb hold holdb vdda vdd vss cmfb

* INTEGRATING CAPACITORS
xcfp sump outp sky130_fd_pr__cap_mim_m3_1 w=20.95 l=20.95 $ CF = 0.890 pF
xcfn sumn outn sky130_fd_pr__cap_mim_m3_1 w=20.95 l=20.95 $ CF = 0.890 pF

* AMPLIFIER LOADS
xcxp sump vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ summing-node capacitor; lowers the loop gain of the hold with the clocks stopped
xcoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ output capacitor; keeps the hold with the clocks stopped stable
xcxn sumn vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ summing-node capacitor; lowers the loop gain of the hold with the clocks stopped
xcoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ output capacitor; keeps the hold with the clocks stopped stable

* DAMPING
* CD sits across CF while the integrator amplifies and is emptied to VCM while it samples.
xcdp damplp damprp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ CD = 0.250 pF
xdampsp damplp sump pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with CD
xdampop damprp outp pa pab vdd vss tgate $ the output spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xdamplp damplp vcm ps vss nswitch
xdamprp damprp vcm ps vss nswitch
xcdn dampln damprn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ CD = 0.250 pF
xdampsn dampln sumn pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with CD
xdampon damprn outn pa pab vdd vss tgate $ the output spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xdampln dampln vcm ps vss nswitch
xdamprn damprn vcm ps vss nswitch

* BRANCH FROM VIN
* Sampled against VCM on the right plate, then transferred with both left plates shorted, so the branch
* carries the differential charge and no common-mode charge from the source or the trip point.
xbinp binlp binrp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pF
xsamplebinp vinp binlp ps psb vdd vss tgate $ the source spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xbottombinp binrp vcm pse vss nswitch
xtransferbinp binrp sump pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with the branch
xbinn binln binrn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pF
xsamplebinn vinn binln ps psb vdd vss tgate $ the source spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xbottombinn binrn vcm pse vss nswitch
xtransferbinn binrn sumn pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with the branch
xshortbin binlp binln pa pab vdd vss tgate $ the shorted plates sit near 0.5 V

* BRANCH FROM V2
xb2p b2lp b2rp sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91 $ 0.291 pF
xsampleb2p v2p b2lp ps psb vdd vss tgate $ the source spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xbottomb2p b2rp vcm pse vss nswitch
xtransferb2p b2rp sump pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with the branch
xb2n b2ln b2rn sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91 $ 0.291 pF
xsampleb2n v2n b2ln ps psb vdd vss tgate $ the source spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xbottomb2n b2rn vcm pse vss nswitch
xtransferb2n b2rn sumn pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with the branch
xshortb2 b2lp b2ln pa pab vdd vss tgate $ the shorted plates sit near 0.5 V

* CLAMPS
xparksump sump vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparksumn sumn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkoutp outp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkoutn outn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkdamplp damplp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkdampln dampln vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkdamprp damprp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkdamprn damprn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkbinlp binlp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkbinln binln vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkbinrp binrp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkbinrn binrn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb2lp b2lp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb2ln b2ln vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb2rp b2rp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb2rn b2rn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes

* WIRE LOADS
* Taken from the extraction of the drawn integrator_out, which this cell would follow. The inner nodes of the ring
* amplifiers and the CMFB are reached by their flattened names, because their own cells carry no capacitors: LVS
* refuses them in the drawn cell.
cwsump sump vss 140f
cwsumn sumn vss 140f
cwoutp outp vss 200f
cwoutn outn vss 200f
cwcfp sump outp 33f
cwcfn sumn outn 33f
cwsum sump sumn 22f
cwout outp outn 30f
cwcmc cmc vss 52f
cwpa1 xampp.a1 vss 3.3f
cwptrip xampp.trip vss 2.9f
cwpmid xampp.mid vss 3.1f
cwpupper xampp.upper vss 3.0f
cwplower xampp.lower vss 3.1f
cwppgate xampp.pgate vss 2.2f
cwpngate xampp.ngate vss 1.9f
cwna1 xampn.a1 vss 3.3f
cwntrip xampn.trip vss 2.9f
cwnmid xampn.mid vss 3.1f
cwnupper xampn.upper vss 3.0f
cwnlower xampn.lower vss 3.1f
cwnpgate xampn.pgate vss 2.2f
cwnngate xampn.ngate vss 1.9f
cwcpaln xcmfb.paln vss 18.4f
cwcpalate xcmfb.palate vss 18.5f
cwcsensep xcmfb.sensep vss 8.0f
cwcsensen xcmfb.sensen vss 7.7f
cwcvirtual xcmfb.virtual vss 24.1f
cwcdrive xcmfb.drive vss 21.5f
cwcplate xcmfb.plate vss 46.5f
.ends integrator_in
