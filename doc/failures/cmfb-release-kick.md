# CMFB drove cmc to the rail at release

**What failed.** settle_out at fast read 20 ns: both outputs fell to 0 V after the clamps opened, and the common
mode moved 300 mV within each amplify phase for the first 200 ns (`signoff sim signoff/funnelfilter.toml
settle_out --corner fast --samples 0`, schematic, with cmc and the CMFB nodes saved in a copy of the deck).

**Cause.** The settle benches run the CMFB phases while hold is high. The CMFB parked its inverter's input at VCM
and the lower plate of CI at VCM. At fast the inverter trips at 0.92 V, so a refresh during hold drove cmc up from
its park, and when hold fell the inverter, starting 0.4 V below its trip point, drove cmc to 1.1 V. The trip point
fell far below VCM and the outputs hit the rail; the CMFB then needed several refreshes to bring cmc back.

**Fix.** While hold is high the inverter is shorted on itself and CI on itself (spice/cmfb.sp, PARK). CI holds no
charge at release and the first refresh starts cmc at the inverter's trip point, 0.64, 0.78 and 0.92 V at slow, tt
and fast, near where cmc settles (0.66, 0.79, 0.90 V). The inverter was resized so that its trip point tracks cmc.
