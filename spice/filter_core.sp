.subckt filter_core vinp vinn voutp voutn valid vcm clk en release cmfb_on clk_on seqclk vdd vss

* CLOCKS
xclock clk en cmfb_on clk_on p1 p1b valid p1eb p2 p2b p2e p2eb c1 c1b c2 c2b seqclk vdd vss clockgen

* HOLD DRIVER
* hold and holdb reach every clamp of the three integrators, about 1 pF each
* pfets are 0.2 um long, because at 0.15 um an off pfet leaks about 40 nA/um at ff, 85 C
xhold1p nhold1 release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage, light load on release
xhold1n nhold1 release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first stage
xhold2p nhold2 nhold1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of four
xhold2n nhold2 nhold1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of four
xhold3p hold nhold2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 pF in about 1 ns
xhold3n hold nhold2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 pF in about 1 ns
xhold4p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holdb follows hold within an edge
xhold4n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holdb follows hold within an edge

* AMPLIFIER SUPPLY
xsupply vdd vdda release vss ampsupply

* INTEGRATORS
* minus terms are made by crossing the pair (-V2 into integrator_in, -V3 into integrator_mid)
* V3 is the macro output and p1e is valid
xin vinp vinn v2n v2p v1p v1n vcm p1 p1b valid p1eb p2 p2b p2e p2eb c1 c1b c2 c2b hold holdb vdda vdd vss integrator_in
xmid v1p v1n voutn voutp v2p v2n vcm p2 p2b p2e p2eb p1 p1b valid p1eb c2 c2b c1 c1b hold holdb vdda vdd vss integrator_mid
xout v2p v2n voutp voutn vcm p1 p1b valid p1eb p2 p2b p2e p2eb c1 c1b c2 c2b hold holdb vdda vdd vss integrator_out

* VCM DECOUPLING
* 4 pF with the 200 ohm source keeps the switch charge on vcm within a few mV
xdecap1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xdecap2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF

* WIRE LOADS
* estimated from a 300 um by 200 um core: 0.2 fF/um of routing
cwp1 p1 vss 60f
cwp1b p1b vss 60f
cwvalid valid vss 60f
cwp1eb p1eb vss 60f
cwp2 p2 vss 60f
cwp2b p2b vss 60f
cwp2e p2e vss 60f
cwp2eb p2eb vss 60f
cwc1 c1 vss 40f
cwc1b c1b vss 40f
cwc2 c2 vss 40f
cwc2b c2b vss 40f
cwhold hold vss 60f
cwholdb holdb vss 60f
cwv1p v1p vss 20f
cwv1n v1n vss 20f
cwv2p v2p vss 20f
cwv2n v2n vss 20f
cwvoutp voutp vss 20f
cwvoutn voutn vss 20f
.ends filter_core
