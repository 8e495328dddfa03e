.subckt cmfb outp outn vcm cmc pa pab ps psb hold holdb vdda vdd vss

* SENSE
* The sense plates follow the outputs while pa is high and move to vcm on ps, which puts
* 2 Cs (outcm - vcm) onto the virtual ground of the integrator below. Their switches open after the auto-zero
* switch, so the charge that they inject lands on a floating plate and is not sampled. The delay was meant as
* 0.4 ns, but with the wiring of paln and palate they open about 1 ns after pa falls and overlap the rise of ps,
* which drains the held outputs a little (failure note "Held level of the normal cycle differs from the stretched
* reference").
xlate1p paln pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay of pa for the sense switches; 0.2 um pfets leak little in power-down
xlate1n paln pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay of pa for the sense switches
xlatec paln vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sets most of the delay
xlate2p palate paln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two sense switches
xlate2n palate paln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two sense switches
xsensep outp sensep palate paln vdd vss tgate wn=1 wp=2
xsensen outn sensen palate paln vdd vss tgate wn=1 wp=2
xrefp sensep vcm ps vss nswitch w=1
xrefn sensen vcm ps vss nswitch w=1
xcsp sensep virtual sky130_fd_pr__cap_mim_m3_1 w=4.17 l=4.17 $ 38 fF: the pfet-led first stage moves its trip point about 2 V per V of cmc; 1 fC of clock coupling onto virtual moves the output CM by 13 mV
xcsn sensen virtual sky130_fd_pr__cap_mim_m3_1 w=4.17 l=4.17 $ 38 fF

* AMPLIFIER
* One inverter, auto-zeroed on its own trip point while pa is high, so that its offset does not reach the output CM.
xan drive virtual vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 1 um: trip point 0.64, 0.78, 0.92 V at slow, tt, fast, close to the settled cmc
xap drive virtual vdda vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 0.15 um: 5.6 uA at slow, 37 uA at tt; gain 21, 16 and 12
xzero virtual drive pa pab vdd vss tgate wn=0.42 wp=0.84 $ at the trip point, 0.64 V at slow: about 9 kohm

* INTEGRATOR
* CI closes the loop from cmc to the virtual ground on ps; between refreshes its lower plate floats and keeps the charge.
xci cmc plate sky130_fd_pr__cap_mim_m3_1 w=13.96 l=13.96 $ 400 fF: 2 Cs/CI = 0.19; with the trip-point gain of about 2 and the output's CM gain of 1.2 to 2.4 this removes about half the CM error per refresh
xclose plate virtual ps psb vdd vss tgate wn=0.42 wp=0.84 $ at the trip point
xrefresh drive cmc ps psb vdd vss tgate wn=2 wp=2 $ cmc is 0.66 V at slow: 2 kohm into the 0.45 pF on cmc
xch cmc vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF: holds cmc against the kick of the ring amplifiers' first stages

* PARK
* While hold is high the inverter is shorted on itself and CI on itself, so CI holds no charge at release and the
* first refresh starts cmc at the inverter's trip point, close to where it settles. With virtual parked at VCM instead,
* a refresh while hold was high drove cmc to 1.1 V at fast. Nothing here reaches the vcm pin but cmc and the sense
* plates, so the unpowered inverter draws nothing in power-down.
xparkc cmc vcm hold vss nswitch w=1
xparkg virtual drive hold holdb vdd vss tgate wn=0.42 wp=0.84
xparkl plate cmc hold holdb vdd vss tgate wn=0.42 wp=0.84
xparkp sensep vcm hold vss nswitch w=0.42
xparkn sensen vcm hold vss nswitch w=0.42
.ends cmfb
