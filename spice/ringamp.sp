.subckt ringamp in out cmc hold holdb vdda vdd vss deadl=3

* STAGE 1
xin1 a1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the stage-1 current at VCM; 0.5 um has the lower lvt threshold at ss
xip1 a1 in vdda vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel for its lower threshold; adds gain where it conducts
xcn1 a1 cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trip-point pair, pull-down half
xcp1 a1 cmc vdda vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip-point pair; carries most of the pull-up, so cmc sets the trip point over the corners

* STAGE 2
xin2 lower a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, 0.12 to 0.2 V below the output nfet, which adds to the dead zone
xip2 upper a1 vdda vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel, lower threshold than the output pfet
xdead upper lower vss sky130_fd_pr__res_high_po w=0.35 l={deadl} $ about 3.7 kohm at the default 3 um; its IR drop and the output devices' higher thresholds form the dead zone

* OUTPUT GATE SWITCHES
* Both gates are cut off from stage 2 before they are clamped, so the clamps never pull on stage 2 or its resistor.
xgatep upper pgate holdb hold vdd vss tgate wn=1 wp=2 $ about 3 kohm into 4 fF of gate, 12 ps
xgaten lower ngate holdb hold vdd vss tgate wn=1 wp=2 $ the same for the nfet gate
xclampp pgate holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output pfet off while hold; minimum size, it only holds a gate
xclampn ngate hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output nfet off while hold; minimum size, it only holds a gate

* OUTPUT STAGE
xon out ngate vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.18 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ regular, 0.18 um: 0.1 to 0.2 V above stage 2's lvt nfet, which widens the dead zone at every corner
xop out pgate vdda vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.3 um sits 0.12 to 0.4 V above stage 2's 0.15 um pfet; width matches the nfet's pull

* WIRE LOADS
cwa1 a1 vss 2f
cwupper upper vss 2f
cwlower lower vss 2f
cwout out vss 5f
.ends ringamp
