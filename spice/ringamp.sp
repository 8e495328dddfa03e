.subckt ringamp in out cmc hold holdb vdda vdd vss deadl=1.44

* STAGE 1
* The pfet carries the signal current: its gate sits at VCM, so it keeps 1.12 V of gate drive at the slow corner.
* cmc sets the trip point through the nfet, whose source resistor flattens dtrip/dcmc over the corners (1.9 to 2.2)
* and lowers its noise. The feedback resistor to the middle of the dead-zone resistor trades stage-1 gain for a
* faster a1 node; without it the slow corner rang at 5 to 10 ns.
xip1 a1 in vdda vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.557 as=0.557 pd=4.42 ps=4.42 $ 22, 120 and 255 uA at slow, tt and fast
xcn1 a1 cmc trip vss sky130_fd_pr__nfet_01v8_lvt w=9.22 l=0.5 ad=2.674 as=2.674 pd=19.02 ps=19.02 $ cmc settles at 0.66 V at slow
xtrip trip vss vss sky130_fd_pr__res_high_po w=1 l=0.51 $ about 560 ohm; 0.51 um is the shortest body that Magic's rules accept
xfeedback a1 mid vss sky130_fd_pr__res_high_po w=0.35 l=249 $ about 250 kohm

* STAGE 2
xin2 lower a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.35 ad=0.568 as=0.568 pd=4.5 ps=4.5 $ 0.35 um: a lower trip-current spread than 0.15 um (9 to 1 from tt to slow, not 20 to 1)
xip2 upper a1 vdda vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdeadu upper mid vss sky130_fd_pr__res_high_po w=0.35 l={deadl/2}
xdeadl mid lower vss sky130_fd_pr__res_high_po w=0.35 l={deadl/2}

* OUTPUT GATE SWITCHES
* Both gates are cut off from stage 2 before they are clamped, so the clamps never pull on stage 2 or its resistor.
xgatep upper pgate holdb hold vdd vss tgate wn=1 wp=2 $ both gates rest near 0.59 V at slow, where the 1 um nfet is about 2.5 kohm
xgaten lower ngate holdb hold vdd vss tgate wn=1 wp=2
xclampp pgate holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampn ngate hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT STAGE
xon out ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xop out pgate vdda vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.3 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends ringamp
