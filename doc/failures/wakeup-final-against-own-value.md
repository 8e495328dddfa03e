# Wake-up judged against its own final value

## What failed

The wakeup row met 2 us at slow in the CI run of 2026-12-20 (1.92 us, schematic), while the output came to rest
at 121 mV for a 300 mV differential input. The 1% band was taken around the run's last output sample, so a filter
that loses its gain, or an output that never leaves VCM, still settles.

## Fix

The wakeup bench writes the source of the differential input, and measure.py prints final_err_pct, the distance of
the last output sample from that input in percent. The filter's DC gain is 0 dB, so the project row wakeup_final
fails above 3%. The 121 mV output reads 59.7% and a dead output at 2 mV reads 99.3% (tests/test_measure.py).
