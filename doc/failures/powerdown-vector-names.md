# Power-down currents written under i() names

## What failed

The first powerdown run ended with "the raw file has no vector ivdd". ngspice wrote `let ivdd = i(vivdd)` to the raw file as `i(ivdd)`, because a vector made from a current keeps the current type, and measure.py looks a vector up by its plain name or as `v(name)`.

## Fix

The deck gives the current vectors no type (`settype notype`) before `write`, so the raw file carries the plain names ivdd, ivcm and idn_*.
