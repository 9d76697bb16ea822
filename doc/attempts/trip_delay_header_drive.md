# trip_delay, attempt 2: narrower header drive

The four devices of the header drive that hang on the comparator outputs were drawn 0.42 um wide instead of 0.84, to take load off the outputs while they regenerate. The change was drawn and passed DRC and LVS.

Run: `signoff sim signoff/bomret.toml trim --corner ss --samples 0` in a copy of the tree at 94385b0 with the change, on the extracted detector. The nominal die trimmed to code 16.

| Detector | Trip (VDD) | Decision at the trip (ns) |
|---|---|---|
| as drawn | 0.49797 | 10.53 |
| header drive 0.42 um | 0.49797 | 10.17 |

The decision got 0.36 ns faster, against the 3 to 4 ns that the worst sample at ss needs. The change was not kept.
