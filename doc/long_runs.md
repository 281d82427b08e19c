# Long runs of the whole IP

The whole IP (schematic core) ran 200 us at tt, ss and ff from x = VCM + 1 mV at the mid code; x_positive_fraction is the time above VCM from 5 us to the end. Written by scripts/record_runs.py from the run folders build/long (2026-12-24 02:59 UTC); each value is judged against the row of the project's configuration that bounds it, where one does.

| Figure | ff_tstop_200u | ss_tstop_200u | tt_tstop_200u | Bound |
|---|---|---|---|---|
| ip.bit_errors | 2 (missed) | 0 (met) | 0 (met) | at most 0 (function) |
| ip.crossings | 196 (met) | 143 (met) | 170 (met) | at least 6 (double_scroll_crossings) |
| ip.interval_cv | 0.6693 (met) | 0.5214 (met) | 0.5622 (met) | at least 0.3 (double_scroll_cv) |
| ip.power_mw | 1.082 (met) | 0.6957 (met) | 0.8647 (met) | at most 1.1 (power) |
| ip.startup_us | 0.9537 (met) | 0.1486 (met) | 0.2346 (met) | at most 5 (startup) |
| ip.x_positive_fraction | 0.6489 (missed) | 0.5036 (met) | 0.5607 (met) | 0.42 to 0.58 (R14) |
