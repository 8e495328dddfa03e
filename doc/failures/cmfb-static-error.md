# Static common-mode error of the CMFB

**What failed.** In the cmfb bench the output CM settles 1 to 3 mV (clocks stopped) and 4 to 10 mV (clocks
running) away from VCM, so the successive ratios approach 1 as the error nears that offset
(cm_ratio_max 0.96 to 1.0 at tt). A replica of the ring amplifier's first stage as the CMFB amplifier tracked the
needed cmc within 20 mV but had a gain of 5 and left 8 mV.

**Cause.** The auto-zeroed inverter returns to its own trip point while pa is high and must sit at cmc while it
refreshes; the difference over its gain (about 120), times 1 + C/2Cs, is the static error. The VCM step of the
bench moves cmc 60 to 150 mV from the inverter's trip point. With the clocks running a further part is not yet
explained: the loop gain per refresh is half that with the clocks stopped and the error creeps.

**Status.** Open. The loop removes 40 to 60% of the error per refresh while the error is large, with no sign
change.

## With the pfet-led first stage

The CMFB inverter is now an nfet_01v8_lvt of 3.2/1 um and a pfet of 1.6/0.15 um, with a gain of 21, 16 and 12 at
slow, tt and fast, and its trip point within 20 mV of the settled cmc. The cmfb bench reads a static error of
6.5, 7.5 and 4.7 mV with the clocks stopped and -0.6, 18 and 8.5 mV with them running at slow, tt and fast
(`signoff sim signoff/funnelfilter.toml cmfb --corner C --samples 0`, schematic). The running part is still not
explained, and at tt it is larger than before.
