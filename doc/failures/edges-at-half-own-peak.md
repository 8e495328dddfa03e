# Control edges found at half of each waveform's own peak

## What failed

measure.py found every edge at half of the waveform's own maximum. A control that never switches still has a
maximum, so its feedthrough gave edges. A ready that never rose, with 3 mV of feedthrough, still gave an edge at
1.5 mV, which can lie before en, and the wake-up figure took it as ready.

## Cause

The threshold followed the waveform instead of the logic levels. A phase line that stops short of the supply also
moved its own threshold, and with it every timing figure read from it.

## Fix

Every control edge is found at half of the corner's supply, which signoff gives each post script as SIGNOFF_VDD.
A missing or unreadable SIGNOFF_VDD is an error, and so is a control that never crosses half the supply. The
wake-up figures also require ready to rise after en. tests/test_measure.py holds a ready with 3 mV of feedthrough,
a ready before en, a release that stops at 0.8 V and a missing supply, and each must fail.
