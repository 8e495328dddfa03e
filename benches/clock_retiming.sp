FunnelFilter clock generator: cmfb_on and clk_on raised at offsets across the clock period

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5

* CLOCK AND ENABLES
* The clock rises at 5.1 ns and falls at 15.1 ns in every 20 ns. cmfb_on rises at 20.1 ns plus offset, and clk_on
* 40 ns after it, or with it when together is 1.
.param offset=0 together=0
vclock clocksource 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clocksource clk 50
ven ensource 0 {vdd}
ren ensource en 500
vcmfbon cmfbsource 0 pwl(0 0 {20n + offset} 0 {20.2n + offset} {vdd})
rcmfbon cmfbsource cmfb_on 500
vclkon clkonsource 0 pwl(0 0 {20n + offset + 40n * (1 - together)} 0 {20.2n + offset + 40n * (1 - together)} {vdd})
rclkon clkonsource clk_on 500

* CLOCK GENERATOR
* Each line carries the wire load that filter_core gives it. The latches that start the phases see the clock and
* the phases before the drivers, so the switch loads only set the edges of each pulse.
xdut clk en cmfb_on clk_on p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b seqclk vddpin 0 clockgen
cseqclk seqclk 0 30f
cwp1 p1 0 60f
cwp1b p1b 0 60f
cwp1e p1e 0 60f
cwp1eb p1eb 0 60f
cwp2 p2 0 60f
cwp2b p2b 0 60f
cwp2e p2e 0 60f
cwp2eb p2eb 0 60f
cwc1 c1 0 40f
cwc1b c1b 0 40f
cwc2 c2 0 40f
cwc2b c2b 0 40f

* RUNS
* Twelve offsets spread over the period with clk_on 40 ns after cmfb_on, then both enables together at eight
* offsets within 0.3 ns of a rising (25.1 ns) or falling (35.1 ns) clock edge.
.control
set num_threads=1
let run = 0
foreach off 0 1.67e-9 3.33e-9 5e-9 6.67e-9 8.33e-9 10e-9 11.67e-9 13.33e-9 15e-9 16.67e-9 18.33e-9
  alterparam offset=$off
  alterparam together=0
  reset
  save p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b
  tran 20p 140n
  let run = run + 1
  set name = "retiming{$&run}.raw"
  write $name p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b
end
foreach off 4.7e-9 4.9e-9 5.1e-9 5.3e-9 14.7e-9 14.9e-9 15.1e-9 15.3e-9
  alterparam offset=$off
  alterparam together=1
  reset
  save p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b
  tran 20p 140n
  let run = run + 1
  set name = "retiming{$&run}.raw"
  write $name p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c1b c2 c2b
end
.endc
.end
