.subckt adc_sampler out load valid vcm vdd vss
xinvp validb valid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ complement for the 32 um pfet within 0.1 ns
xinvn validb valid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement for the 32 um pfet within 0.1 ns
xsample out load valid validb vdd vss tgate wn=16 wp=32 $ about 300 ohm, 0.6 ns into 2 pF
xreset load vcm validb vss nswitch w=4 $ resets 2 pF to VCM within the 11 ns that valid is low
xload load vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF sampling capacitor
.ends adc_sampler
