# trip_delay, attempt 1: wider trip latch decode

The set-decode devices of the trip latch, which read the comparator outputs, were drawn 0.84 um wide instead of 0.42, so that `above` would follow the split sooner. The change was drawn and passed DRC and LVS.

Run: `signoff sim signoff/bomret.toml trim --corner ss --samples 0` in a copy of the tree at 94385b0 with the change, on the extracted detector. The nominal die trimmed to code 16.

| Detector | Trip (VDD) | Decision at the trip (ns) |
|---|---|---|
| as drawn | 0.49797 | 10.53 |
| decode 0.84 um | 0.49747 | 11.85 |

The wider decode loads the comparator outputs more than it speeds the latch, so the decision got 1.3 ns slower. The change was not kept.
