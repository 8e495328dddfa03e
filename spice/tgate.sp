.subckt tgate a b g gb vdd vss wn=2 wp=4
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ lvt carries the lower half of the range, where a regular nfet has little overdrive at 1.62 V
xp a gb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice the nfet width for the upper half; 0.2 um because at 0.15 um it leaks 44 nA/um when off at ff, 85 C
.ends tgate
