# Long runs of the whole IP

The whole IP, on the drawn core's extracted netlist, ran 200 us at tt, ss and ff from x = VCM + 1 mV at the mid code; x_positive_fraction is the time above VCM from 5 us to the end. Written by scripts/record_runs.py from the run folders build/long (2026-12-24 08:10 UTC); each value is judged against the row of the project's configuration that bounds it, where one does.

| Figure | ff_tstop_200u | ss_tstop_200u | tt_tstop_200u | Bound |
|---|---|---|---|---|
| ip.bit_errors | 0 (met) | 0 (met) | 0 (met) | at most 0 (function) |
| ip.crossings | 124 (met) | 89 (met) | 122 (met) | at least 6 (double_scroll_crossings) |
| ip.interval_cv | 0.6091 (met) | 0.4967 (met) | 0.5429 (met) | at least 0.3 (double_scroll_cv) |
| ip.power_mw | 1.117 (missed) | 0.7121 (met) | 0.8895 (met) | at most 1.1 (power) |
| ip.startup_us | 0.4466 (met) | 0.5302 (met) | 0.4646 (met) | at most 5 (startup) |
| ip.x_positive_fraction | 0.6456 (missed) | 0.4209 (met) | 0.4341 (met) | 0.42 to 0.58 (R14) |
