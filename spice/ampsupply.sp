.subckt ampsupply vdd vdda release vss

* GATE DRIVE
* The header gate falls through a poly resistor, so vdda ramps over 4 to 7 ns after the edge that opens the
* clamps and the turn-on current from vdd stays near 4 mA. Turn-off is fast.
xoff gate release vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header off in about 5 ns
xon slope release vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well below the resistor
xslope gate slope vss sky130_fd_pr__res_high_po w=0.35 l=16 $ about 17 kohm into the header gate
cwgate gate vss 10f

* HEADER
* 0.2 um long, because pfet_01v8 at 0.15 um leaks about 40 nA/um at ff, 85 C and at 0.2 um below 0.01 nA/um
xheader vdda gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 7 ohm at ss, -40 C

* DECOUPLING
xdecap1 vdda vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xdecap2 vdda vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xdecap3 vdda vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xdecap4 vdda vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
cwvdda vdda vss 50f
.ends ampsupply
