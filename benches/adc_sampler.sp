.subckt adc_sampler out load valid vcm vdd vss
xinvp validb valid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local complement of valid
xinvn validb valid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement of valid
xsample out load valid validb vdd vss tgate
xreset load vcm validb vss nswitch
xload load vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF sampling capacitor
.ends adc_sampler
