FunnelFilter wake-up sequencer netlist alone, en rising and falling with the clock running at the pin

* SUPPLY
* The sequencer has its own 0 V source, so that its current with en low is read apart from the clock gate.
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5
vivseq vddpin vddseq 0

* CLOCK AND ENABLE
* The clock rises 5 ns past each multiple of 20 ns and en rises at 100.1 ns, in a low phase, as in the wakeup
* bench. en falls again at 1400.1 ns, after ready.
vclock clocksource 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clocksource clk 50
ven ensource 0 pwl(0 0 100n 0 100.2n {vdd} 1400n {vdd} 1400.2n 0)
ren ensource en 50

* ENABLE GATE
* stands in for the enable gate of the clockgen, so that seqclk stops while en is low
xgate clk en 0 0 vddpin vddpin seqclk sky130_fd_sc_hd__and2_1
cseqclk seqclk 0 10f

* SEQUENCER
xdut seqclk en release cmfb_on clk_on ready vddseq 0 wake_sequencer
crelease release 0 20f $ hold driver input and the header gate drive
ccmfbon cmfb_on 0 5f
cclkon clk_on 0 5f
cready ready 0 10f

.tran 1n 1.7u
.control
set num_threads=1
save en release cmfb_on clk_on ready vivseq#branch
run
let iseq = i(vivseq)
settype notype iseq
write sequencer_netlist.raw en release cmfb_on clk_on ready iseq
.endc
.end
