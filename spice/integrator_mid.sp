.subckt integrator_mid v1p v1n v3p v3n outp outn vcm pa pab pae paeb ps psb pse pseb ca cab cs csb hold holdb vdda vdd vss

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
xampp sump outp cmc frozen frozenb vdda vdd vss ringamp deadl=6.5
xampn sumn outn cmc frozen frozenb vdda vdd vss ringamp deadl=6.5

* COMMON-MODE FEEDBACK
xcmfb outp outn vcm cmc ca cab cs csb hold holdb vdda vdd vss cmfb

* INTEGRATING CAPACITORS
xcfp sump outp sky130_fd_pr__cap_mim_m3_1 w=25.60 l=25.60 $ CF = 1.326 pF
xcfn sumn outn sky130_fd_pr__cap_mim_m3_1 w=25.60 l=25.60 $ CF = 1.326 pF

* AMPLIFIER LOADS
xcxp sump vss sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10 $ summing-node capacitor; lowers the loop gain of the hold with the clocks stopped
xcoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ output capacitor; keeps the hold with the clocks stopped stable
xcxn sumn vss sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10 $ summing-node capacitor; lowers the loop gain of the hold with the clocks stopped
xcoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ output capacitor; keeps the hold with the clocks stopped stable

* BRANCH FROM V1
* Sampled against VCM on the right plate, then transferred with both left plates shorted, so the branch
* carries the differential charge and no common-mode charge from the source or the trip point.
xb1p b1lp b1rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.250 pF
xsampleb1p v1p b1lp ps psb vdd vss tgate $ the source spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xbottomb1p b1rp vcm pse vss nswitch
xtransferb1p b1rp sump pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with the branch
xb1n b1ln b1rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.250 pF
xsampleb1n v1n b1ln ps psb vdd vss tgate $ the source spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xbottomb1n b1rn vcm pse vss nswitch
xtransferb1n b1rn sumn pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with the branch
xshortb1 b1lp b1ln pa pab vdd vss tgate $ the shorted plates sit near 0.5 V

* BRANCH FROM V3
xb3p b3lp b3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.250 pF
xsampleb3p v3p b3lp ps psb vdd vss tgate $ the source spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xbottomb3p b3rp vcm pse vss nswitch
xtransferb3p b3rp sump pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with the branch
xb3n b3ln b3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.250 pF
xsampleb3n v3n b3ln ps psb vdd vss tgate $ the source spans 0.28 to 0.74 V in the slow settle runs: 2 kohm at 0.66 V, about 5 kohm at 0.74 V
xbottomb3n b3rn vcm pse vss nswitch
xtransferb3n b3rn sumn pae vss nswitch w=4 $ 0.4 kohm at the 0.5 V summing node at slow, 0.1 ns with the branch
xshortb3 b3lp b3ln pa pab vdd vss tgate $ the shorted plates sit near 0.5 V

* CM DAMPING
* Cd sits across CF while the integrator amplifies. While it samples, each plate of one side is shorted to the
* opposite plate of the other side, which leaves the two capacitors with equal and opposite voltages: their
* differential charge is kept and their common-mode charge is emptied. integrator_mid has no damping of its
* own, and without this the switch charge would walk the common-mode charge on CF away every cycle.
* Cd reaches CF only through its two switches while it amplifies, so they are sized for Cd, not for a branch.
* With the branch sizes Cd followed CF with a 1.4 ns lag and the output overshot by half its step.
xcmdp cmdlp cmdrp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cd = 1 pF empties 43% of the CM charge per cycle; CF + Cd = 2.326 pF integrates the signal
xcmdsp cmdlp sump pae vss nswitch w=16 $ 0.1 kohm at the summing node at slow; with the tgate, Cd follows CF within 0.45 ns at tt
xcmdop cmdrp outp pa pab vdd vss tgate wn=8 wp=16 $ four times the default tgate for the same reason; 0.5 kohm at 0.66 V at slow
xcmdn cmdln cmdrn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cd = 1 pF empties 43% of the CM charge per cycle; CF + Cd = 2.326 pF integrates the signal
xcmdsn cmdln sumn pae vss nswitch w=16 $ 0.1 kohm at the summing node at slow; with the tgate, Cd follows CF within 0.45 ns at tt
xcmdon cmdrn outn pa pab vdd vss tgate wn=8 wp=16 $ four times the default tgate for the same reason; 0.5 kohm at 0.66 V at slow
xcmdx1 cmdlp cmdrn ps psb vdd vss tgate
xcmdx2 cmdln cmdrp ps psb vdd vss tgate

* CLAMPS
xparksump sump vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparksumn sumn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkoutp outp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkoutn outn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb1lp b1lp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb1ln b1ln vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb1rp b1rp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb1rn b1rn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb3lp b3lp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb3ln b3ln vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb3rp b3rp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkb3rn b3rn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkcmdlp cmdlp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkcmdln cmdln vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkcmdrp cmdrp vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes
xparkcmdrn cmdrn vcm hold vss nswitch w=1 $ holds a node at VCM; no signal passes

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
.ends integrator_mid
