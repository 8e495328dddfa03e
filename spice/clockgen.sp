.subckt clockgen clk en cmfb_on clk_on p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b seqclk vdd vss

* ENABLE GATE AND RECEIVER
* en is the first gate on clk, so nothing behind it toggles in power-down
xgate clk en gated_n vdd vss clockgen_nand wn=2 wp=5 $ rise and fall delays within 30 ps at typical
xclock gated_n clock vdd vss clockgen_inv wn=2 wp=5 $ drives clock_n and a NOR
xclockn clock clock_n vdd vss clockgen_inv wn=2 wp=5 $ two delay lines and a NOR
xclocki gated_n clock_i vdd vss clockgen_inv wn=2 wp=5 $ copy of the first stage of clock_n
xclockm clock_i clock_m vdd vss vdd vss clockgen_pass $ in place of the second inverter, so clock_m and clock_n switch together
xseq gated_n seqclk vdd vss clockgen_inv wn=2 wp=5 $ sequencer clock pins and wire, about 40 fF
cwclock clock vss 4f
cwclockn clock_n vss 4f
cwclockm clock_m vss 4f
cwseq seqclk vss 10f

* NON-OVERLAP
* Every delay is a poly resistor into a MIM capacitor, sensed on its rising edge. The early phase rises a long
* delay after its own clock edge and falls a short one after the other edge. Both are sensed by the same
* nfet_01v8_lvt inverter, so the extra sensing delay at ss, 1.62 V, -40 C partly cancels in the window.
xrise1 clock_n rise1 vdd vss clockgen_delay r=22.5 c=8 $ 1.7 ns to the sensed edge at typical
xrise2 clock_m rise2 vdd vss clockgen_delay r=22.5 c=8 $ 1.7 ns to the sensed edge at typical
xfall1 clock_m fall1 vdd vss clockgen_delay r=4 c=8 $ same capacitor as the long delay, 0.55 ns
xfall2 clock_n fall2 vdd vss clockgen_delay r=4 c=8 $ same capacitor as the long delay, 0.55 ns
xsense1 rise1 rise1_n vdd vss clockgen_sense
xsense2 rise2 rise2_n vdd vss clockgen_sense
xsense3 fall1 fall1_n vdd vss clockgen_sense
xsense4 fall2 fall2_n vdd vss clockgen_sense
xrise1p rise1_n rise1_p vdd vss clockgen_inv wn=0.5 wp=1.25 $ one NAND input
xrise2p rise2_n rise2_p vdd vss clockgen_inv wn=0.5 wp=1.25 $ one NAND input
xearly1n rise1_p fall1_n early1_n vdd vss clockgen_nand wn=1 wp=1.25 $ an inverter and two NANDs
xearly2n rise2_p fall2_n early2_n vdd vss clockgen_nand wn=1 wp=1.25 $ an inverter and two NANDs
xearly1 early1_n early1 vdd vss clockgen_inv wn=1 wp=2.5 $ drives the early-phase advance delay
xearly2 early2_n early2 vdd vss clockgen_inv wn=1 wp=2.5 $ drives the early-phase advance delay

* EARLY LEAD
* The p side waits for a short delay after the early phase falls. The early side passes an equal NAND.
xlead1 early1 lead1 vdd vss clockgen_delay r=1 c=4 $ 0.16 to 0.37 ns lead
xlead2 early2 lead2 vdd vss clockgen_delay r=1 c=4 $ 0.16 to 0.37 ns lead
xphase1 early1_n lead1 phase1 vdd vss clockgen_nand wn=1 wp=1.25 $ two NANDs and a NOR
xphase2 early2_n lead2 phase2 vdd vss clockgen_nand wn=1 wp=1.25 $ two NANDs and a NOR
xearly1m early1_n vdd early1_m vdd vss clockgen_nand wn=1 wp=1.25 $ same gate as the p side
xearly2m early2_n vdd early2_m vdd vss clockgen_nand wn=1 wp=1.25 $ same gate as the p side
cwphase1 phase1 vss 4f
cwphase2 phase2 vss 4f
cwearly1m early1_m vss 3f
cwearly2m early2_m vss 3f

* ENABLE RETIMING
* A latch is open only while its half of the clock and its widest phase are both low, so an enable that rises
* at any time starts with the next whole phase. A falling enable stops the phases at once.
xopen1 clock phase1 open1 vdd vss clockgen_nor wn=0.5 wp=2.5 $ two latches
xopen2 clock_n phase2 open2 vdd vss clockgen_nor wn=0.5 wp=2.5 $ two latches
xopen1n open1 open1_n vdd vss clockgen_inv wn=0.5 wp=1.25 $ two latches
xopen2n open2 open2_n vdd vss clockgen_inv wn=0.5 wp=1.25 $ two latches
xclkonn clk_on clk_on_n vdd vss clockgen_inv wn=0.5 wp=1.25 $ two latches
xcmfbonn cmfb_on cmfb_on_n vdd vss clockgen_inv wn=0.5 wp=1.25 $ two latches
xrun1 clk_on clk_on_n open1 open1_n run1 vdd vss clockgen_latch
xrun2 clk_on clk_on_n open2 open2_n run2 vdd vss clockgen_latch
xcmfb1 cmfb_on cmfb_on_n open1 open1_n cmfb1 vdd vss clockgen_latch
xcmfb2 cmfb_on cmfb_on_n open2 open2_n cmfb2 vdd vss clockgen_latch

* GATING
xgp1 phase1 run1 p1_n vdd vss clockgen_nand wn=1 wp=1.25 $ two driver inputs
xgp1e early1_m run1 p1e_n vdd vss clockgen_nand wn=1 wp=1.25 $ two driver inputs
xgc1 phase1 cmfb1 c1_n vdd vss clockgen_nand wn=1 wp=1.25 $ two driver inputs
xgp2 phase2 run2 p2_n vdd vss clockgen_nand wn=1 wp=1.25 $ two driver inputs
xgp2e early2_m run2 p2e_n vdd vss clockgen_nand wn=1 wp=1.25 $ two driver inputs
xgc2 phase2 cmfb2 c2_n vdd vss clockgen_nand wn=1 wp=1.25 $ two driver inputs

* DRIVERS
xdp1 p1_n p1 p1b vdd vss clockgen_driver
xdp1e p1e_n p1e p1eb vdd vss clockgen_driver
xdc1 c1_n c1 c1b vdd vss clockgen_driver
xdp2 p2_n p2 p2b vdd vss clockgen_driver
xdp2e p2e_n p2e p2eb vdd vss clockgen_driver
xdc2 c2_n c2 c2b vdd vss clockgen_driver
.ends clockgen

* GATES
* Every pfet is 0.2 um long, because at 0.15 um a pfet_01v8 leaks about 40 nA/um at ff, 85 C and at 0.2 um
* below 0.2 nA/um.
.subckt clockgen_inv in out vdd vss wn=1 wp=2.5
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_inv

* input a sits next to the output and is the fast one
.subckt clockgen_nand a b out vdd vss wn=1 wp=1.25
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nand

.subckt clockgen_nor a b out vdd vss wn=0.5 wp=2.5
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nor

.subckt clockgen_sense in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, keeps some overdrive at the trip point at ss, -40 C
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak, trip point about 0.4 vdd at every corner
.ends clockgen_sense

* always-on transmission gate, a delay matched to one inverter
.subckt clockgen_pass a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet it replaces
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the pfet it replaces
.ends clockgen_pass

* inverter enabled while on is high
.subckt clockgen_tinv in out on onb vdd vss
xna out on mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one gate load
xnb mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one gate load
xpa out onb top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet
xpb top in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet
.ends clockgen_tinv

* Latch reset by its own input: q falls as soon as d falls, and rises only while open.
.subckt clockgen_latch d db open openb q vdd vss
xin d x open openb vdd vss clockgen_tinv
xhold q x openb open vdd vss clockgen_tinv
xout x db q vdd vss clockgen_nor wn=0.5 wp=2 $ one gating NAND
.ends clockgen_latch

* RC DELAY
* r and c are the resistor length and the capacitor side in um. out is the capacitor node, the inverse of in.
.subckt clockgen_delay in out vdd vss r=10 c=7
xdrive in drive vdd vss clockgen_inv wn=2 wp=5 $ on-resistance a tenth of the resistor or less
xres drive out vss sky130_fd_pr__res_high_po w=0.35 l={r}
xcap out vss sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
.ends clockgen_delay

* OUTPUT DRIVER
* out takes three stages from the input and outb two, with a larger fan-out per stage, so that the two cross
* within 40 ps. Each stage of out leans toward the device that drives the rising edge of out, so that out
* rises as fast as it falls at ss, -40 C, where a slow rise would come straight off the window.
.subckt clockgen_driver in out outb vdd vss
xa1 in a1 vdd vss clockgen_inv wn=0.5 wp=2 $ light load on the gating NAND
xa2 a1 a2 vdd vss clockgen_inv wn=2 wp=3.5 $ strong nfet, fan-out of four
xa3 a2 out vdd vss clockgen_inv wn=5 wp=26 $ about 0.1 ns edges into 85 fF at typical
xb1 in b1 vdd vss clockgen_inv wn=0.6 wp=6 $ skewed, so outb meets out on both edges
xb2 b1 outb vdd vss clockgen_inv wn=5 wp=26 $ as the last stage of out
.ends clockgen_driver
