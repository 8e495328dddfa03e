.subckt integrator_out v2p v2n outp outn vcm pa pab pae paeb ps psb pse pseb ca cab cs csb hold holdb vdda vdd vss

* FREEZE
* While the integrator clocks run, the output stages are switched off from the fall of pae to its next rise,
* so the output keeps the value of the sampling edge and the hold phase has no loop to ring. recent stays high
* for about 100 ns after each ps pulse, longer than a stretched clock cycle. With the clocks stopped it decays
* and the amplifiers hold their outputs, which lets the CMFB work before the clocks start.
xrecentp recent psb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges recent on every ps pulse; 0.2 um pfets leak little in power-down
xrecentn1 recent vdd leak vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two 10 um devices in series: about 2.5 uA, 100 ns to half supply
xrecentn2 leak vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two 10 um devices in series: about 2.5 uA, 100 ns to half supply
xrecentc vss recent vss vss sky130_fd_pr__nfet_01v8 w=5 l=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 300 fF of gate beside the freeze logic; recent ramps 10 mV/ns, so its wire is kept short
xstoppedp stopped recent vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xstoppedn stopped recent vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xidlep1 idlemid pae vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor of pae and stopped; 3 um in series drive the 4 um gate of xfreezep1
xidlep2 idle stopped idlemid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor of pae and stopped; 3 um in series drive the 4 um gate of xfreezep1
xidlen1 idle pae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of pae and stopped
xidlen2 idle stopped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of pae and stopped
xfreezep1 freezemid idle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor of idle and hold; 4 um in series lift the 42 fF of frozenb in about 0.3 ns
xfreezep2 frozenb hold freezemid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor of idle and hold; 4 um in series lift the 42 fF of frozenb in about 0.3 ns
xfreezen1 frozenb idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor of idle and hold
xfreezen2 frozenb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of idle and hold
xfrozenp frozen frozenb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives four gate switches, two clamps and 29 fF of wiring
xfrozenn frozen frozenb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four gate switches, two clamps and 29 fF of wiring

* AMPLIFIERS
xampp sump outp cmc frozen frozenb vdda vdd vss ringamp
xampn sumn outn cmc frozen frozenb vdda vdd vss ringamp

* COMMON-MODE FEEDBACK
xcmfb outp outn vcm cmc ca cab cs csb hold holdb vdda vdd vss cmfb

* INTEGRATING CAPACITORS
* CF, CD and the branch are built from one array of 3.06 um units in the layout (20.7 fF each at typical), so
* their ratios hold at every corner. mf gives the m copies the mismatch of the whole array, not of one unit.
xcfp sump outp sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 m=43 mf=43 $ CF = 0.891 pF
xcfn sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 m=43 mf=43 $ CF = 0.891 pF

* AMPLIFIER LOADS
xcxp sump vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ summing-node capacitor; lowers the loop gain of the hold with the clocks stopped
xcoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ output capacitor; keeps the hold with the clocks stopped stable
xcxn sumn vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ summing-node capacitor; lowers the loop gain of the hold with the clocks stopped
xcoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ output capacitor; keeps the hold with the clocks stopped stable

* DAMPING
* CD sits across CF while the integrator amplifies and is emptied to VCM while it samples.
xcdp damplp damprp sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 m=12 mf=12 $ CD = 0.249 pF
xdampsp damplp sump pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with CD
xdampop damprp outp pa pab vdd vss tgate $ the output spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xdamplp damplp vcm ps vss nswitch
xdamprp damprp vcm ps vss nswitch
xcdn dampln damprn sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 m=12 mf=12 $ CD = 0.249 pF
xdampsn dampln sumn pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with CD
xdampon damprn outn pa pab vdd vss tgate $ the output spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xdampln dampln vcm ps vss nswitch
xdamprn damprn vcm ps vss nswitch

* BRANCH FROM V2
* Sampled against VCM on the right plate, then transferred with both left plates shorted, so the branch
* carries the differential charge and no common-mode charge from the source or the trip point.
xb2p b2lp b2rp sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 m=14 mf=14 $ 0.290 pF
xsampleb2p v2p b2lp ps psb vdd vss tgate $ the source spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xbottomb2p b2rp vcm pse vss nswitch
xtransferb2p b2rp sump pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with the branch
xb2n b2ln b2rn sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 m=14 mf=14 $ 0.290 pF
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
xparkb2lp b2lp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb2ln b2ln vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb2rp b2rp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb2rn b2rn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes

.ends integrator_out
