.include filter_core.sp

.subckt funnelfilter vinp vinn voutp voutn valid vcm clk en ready vdd vss
xcore vinp vinn voutp voutn valid vcm clk en release cmfb_on clk_on seqclk vdd vss filter_core
xsequencer seqclk en release cmfb_on clk_on ready vdd vss wake_sequencer
.ends funnelfilter
