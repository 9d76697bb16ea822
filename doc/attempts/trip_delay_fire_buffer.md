# trip_delay, attempt 3: wider fire buffer

The second stage of the buffer that makes the comparator's clock `fire_d` from `fire` was drawn 1.6 times wider, so that the tail switches on faster. The change was drawn and passed DRC and LVS.

Run: `signoff sim signoff/bomret.toml trim --corner ss --samples 0` in a copy of the tree at 94385b0 with the change, on the extracted detector. The nominal die trimmed to code 16.

| Detector | Trip (VDD) | Decision at the trip (ns) |
|---|---|---|
| as drawn | 0.49797 | 10.53 |
| fire buffer 1.6 times wider | 0.49797 | 10.47 |

The clock edge is not what sets the delay. The outputs fall together from 1.0 to 5 ns while the input pair discharges them from a common mode of 0.5 VDD at 1.62 V, and regenerate by about 8 ns. A wider pair would decide sooner but kicks the fixed node harder, and the kick already stands at 0.0049 of its 0.005 VDD row. The change was not kept, and the row stays open as out of reach.
