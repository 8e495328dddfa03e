# Header and gate leakage: pfet_01v8 at 0.15 um

## What failed

One header finger of the amplifier supply (pfet_01v8, W = 10 um, L = 0.15 um, gate at vdd, 1.98 V across it) was simulated at ff, 85 C before sizing. It leaked 44 nA/um, and 57 nA/um for a 1 um device. By that figure the 800 um header would draw 35 uA in power-down against its 0.35 uA share, and the pfets of the clock drivers that are off in power-down (about 250 um) another 10 uA.

## Cause

At the ff corner the kit's pfet_01v8 model loses threshold steeply below about 0.18 um. The leakage per um falls by more than three decades from 0.15 um to 0.2 um, while the drive current falls by a third.

| L (um) | leakage at ff, 85 C, 1.98 V (nA/um, W = 10 um) | on-current at tt (uA/um, W = 5 um) |
|---|---|---|
| 0.15 | 44 | 190 |
| 0.18 | 0.14 | 146 |
| 0.20 | 0.0067 | 127 |
| 0.25 | 0.0008 | 96 |

## Fix

Every pfet in clockgen and ampsupply is 0.2 um long. The header is 80 fingers of 10 um by 0.2 um (7 ohm at ss, -40 C). In the power-down run at ff, 1.98 V, 85 C with the clock running at the pin, clockgen draws 17 nA and ampsupply 5 nA. Any other pfet that is off in power-down needs the same length.
