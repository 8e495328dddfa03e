.subckt nswitch a b g vss w=2
xswitch a g b vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} $ lvt: 2 um is about 2 kohm at VCM at tt, 0.6 ns into a 0.29 pF branch
.ends nswitch
