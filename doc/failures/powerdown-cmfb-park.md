# Power-down current through the CMFB park switches

## What failed

The first powerdown run at fast (ff, 1.98 V, 85 C) read idd_ua = 93.2 against the 1 uA limit. Of that, 92.75 uA came from the vcm pin and 0.48 uA from vdd. The output-stage gate clamps did their job, since every ring-amplifier output nfet carried about 1 pA. At ff, 85 C and 1.62 V the figure was 48.3 uA, again almost all from vcm.

## Cause

An operating point of the same deck puts 31.1 uA through the inverter nfet (xan) of each of the three CMFBs and the same current through the switch that parks its output (xparkd). While hold is high the inverter input (virtual) is parked at VCM, which turns the lvt nfet on, and its output (drive) is parked at VCM too. The park switch then feeds the nfet from the vcm pin. The pfet of the inverter sits on the gated vdda and carries nothing.

## Fix

The CMFB's inverter output (drive) is left unparked, so no switch feeds the inverter nfet from the vcm pin. The
inverter input (virtual) is still parked at VCM, and its pfet sits on the gated vdda, which the header cuts. The
powerdown bench prints idd_vcm_ua beside idd_vdd_ua so that the split shows at once. At fast the bench now reads
idd_ua = 0.038, of which 0.0004 uA comes from the vcm pin (`signoff sim signoff/funnelfilter.toml powerdown
--corner fast`, schematic, 2026-12-21, CMFB of spice/cmfb.sp as committed with this note). At ff, 85 C, 1.62 V it
reads 0.028 uA (doc/crossings.md).
