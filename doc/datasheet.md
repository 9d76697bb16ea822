# bomret datasheet

bomret is a 256-bit SRAM bank for SKY130 microcontrollers, read and written as 64 words of 4 bits at up to 50 MHz. Its array sits on a virtual ground (VGND) under an nfet_01v8 footer. While the bank sleeps the footer is off, array leakage charges VGND, and the cells hold their data until VDD minus VGND falls to their retention voltage. A clocked detector compares VGND with a trimmed tap of a resistor ladder once per period of `eval_clk` and clears `valid` before any cell can flip. A chip that finds `valid` at 1 after a sleep wakes the bank and uses its contents without refetching them. A chip that finds it at 0 refills the bank and sets `valid` again.

The detector trips at 0.50 VDD plus or minus 0.03 VDD after production trim, over 1.62 to 1.98 V and 0 to 70 C. The trim code is found by a successive-approximation search in the macro's own logic, once, at 1.80 V and 27 C, and held by the chip.

Every figure below names its source: the schematic bank and logic, the extracted detector, or the real-number model. Figures come from the clean-clone run of a1727ae (`.ci/run` with an empty HOME, 2026-12-27) unless a row says otherwise.

## Block diagram

```
   clk en we addr wdata sleep validate rst_n        eval_clk test trim[4:0]
    |        |                |                      |       |
 +--v--------v----------------v-----------+   +------v-------v------+
 | logic (sky130_fd_sc_hd)                |   | evaluation gating,  |
 | input registers, access timing, valid, |-->| trim search         |-----> code[4:0], done
 | sleep and wake                         |   | power fire arm      |
 +--+-----------------------------+-------+   +---------+-----------+
    | row col din pre_n wl_en     | footer_on           | select[4:0]
    v we_en sa_en                 v                     v
 +---------------------------------------+   +---------------------------------+
 | bank: decoder, precharge, write       |   | detector: header, ladder with   |
 | drivers, 4:1 column mux, 4 sense      |   | trim trees, StrongARM, latch    |
 | amplifiers, 16 x 16 array, footer     |   |        ^ VGND        above ---->| to valid
 |        VGND --------------------------+---+--------+                        |
 +---------------------------------------+   +---------------------------------+
                 VGND leaves the macro as the sense pin
```

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| vdd, vss | supply | | 1.62 to 1.98 V, ground |
| clk | input | 1 | access clock, up to 50 MHz; may be parked while asleep |
| rst_n | input | 1 | asynchronous reset, active low; clears `valid`, the trim search and the evaluation gating |
| en, we | input | 1 | access and write enable, sampled at the rising edge of clk |
| addr | input | 6 | word address, [5:2] row, [1:0] column |
| wdata | input | 4 | write data, sampled with `addr` |
| rdata | output | 4 | read data, valid before the rising edge that ends the read cycle, held until the next read |
| sleep | input | 1 | 1 turns the footer off, sampled at the rising edge of clk; an access presented at the edge that samples it high or low is dropped |
| validate | input | 1 | sampled at clk; sets `valid` |
| eval_clk | input | 1 | evaluation clock, 1 MHz, 50% duty; must run at 1 MHz while asleep and in test mode, parked low otherwise |
| valid | output | 1 | set by `validate`, cleared by reset or by a trip |
| trim | input | 5 | trim code from production test, held by the chip |
| test | input | 1 | test mode: footer off, trim search on the forced sense pin |
| code | output | 5 | result of the trim search |
| done | output | 1 | 1 once `code` holds the result; cleared when `test` falls |
| sense | analog | 1 | VGND; left open in use, forced by the tester in test mode |

Inputs are driven by standard cells and outputs load one standard-cell input each in every bench. The sense pin carries the bank's VGND capacitance (about 12 pF with the reservoir) and must be left open in use.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply | 1.62 | 1.80 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| clk frequency | | | 50 | MHz |
| eval_clk frequency | | 1 | | MHz |
| eval_clk duty | | 50 | | % |
| tester source on sense, test mode | | | 1 | kOhm |

The corners used throughout are tt (1.80 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high), ff (1.98 V, 70 C, resistors and capacitors low), sf (1.62 V, 70 C) and fs (1.62 V, 70 C).

## Normal use

1. Release `rst_n`. `valid` reads 0.
2. Write all 64 words at up to 50 MHz, with `en` and `we` set at each rising edge of clk.
3. Assert `validate` for one clk cycle. `valid` rises at the next rising edge.
4. To sleep, set `sleep` at a rising edge of clk. An access presented at that edge is dropped, so the last access must come at the edge before it. The footer turns off, the wordlines are held low and the precharge stays on. clk may then be parked. `eval_clk` must keep running at 1 MHz.
5. The detector arms at the second rising edge of `eval_clk` after the clk edge that sampled `sleep`, and makes its first decision at the falling edge half a period later, so within 2.5 us. From then on it decides once per period.
6. To wake, clear `sleep` at a rising edge of clk. The footer turns on after that edge, and an access presented at the same edge is dropped. The first access may come at the next rising edge. Read `valid`: at 1 the contents are intact, at 0 the bank must be refilled and validated again.

Once `valid` falls while the bank is asleep, the detector stops evaluating until the bank wakes, because nothing is left to guard. A trip is seen at most one period of `eval_clk` plus the decision (up to 14.3 ns at ss on the extracted detector) after VGND crosses the tap.

## Timing

| Parameter | Value | Corner | Source |
|---|---|---|---|
| access cycle | 20 ns (one clk period) | all | schematic, retention and read_timing benches |
| read data valid | before the rising edge that ends the read | ss, ff | schematic, read_timing bench |
| wake, VGND from 0.55 VDD to below 50 mV after the footer turns on | 1.36 ns (limit 20) | ss | schematic, wake bench |
| first access after wake | next rising edge of clk after the one that samples `sleep` low | all | schematic, sense_ramp bench (first_access row) |
| detector armed after sleep | second rising edge of `eval_clk` | all | logic bench |
| trip to `valid` low | one `eval_clk` period plus 14.3 ns at worst | all | extracted detector, trim bench |
| trim search, `test` rising to `done` | at most 7 periods of `eval_clk` | | logic bench |

## Specification

<!-- rows: generated by scripts/datasheet.py; do not edit by hand -->
| Row | Limit | Value, worst first | Where | Source | Run |
|---|---|---|---|---|---|
| function_typical | at most 0 | 0 | tt | schematic bank and logic, extracted detector | clean-clone run of a1727ae |
| function_corners | at most 0 | 0 | tt, ss, ff, sf, fs | schematic bank and logic, extracted detector | clean-clone run of a1727ae |
| trip_trimmed | 0.47 to 0.53 VDD | 0.49025 VDD (0.49025 to 0.50174 VDD) | ss sample 7 | extracted detector | clean-clone run of a1727ae |
| trip_untrimmed (stretch) | reported | 0.47984 to 0.52205 VDD | all | extracted detector | clean-clone run of a1727ae |
| retention_margin | at least 100 mV | 150.2 mV (150.2 to 901.7 mV) | fs sample 2 | schematic bank, extracted detector | clean-clone run of a1727ae |
| wake | at most 20 ns | 1.3595 ns | ss | schematic | clean-clone run of a1727ae |
| standby | at most 50 nW | 0.66405 nW | ff | extracted detector | clean-clone run of a1727ae |
| mean_current | at most 2 uA | 1.7669 uA | tt | extracted detector | clean-clone run of a1727ae |
| model_agreement | at most 10 % | 1.492 % | tt temp=70 | model against schematic bank | clean-clone run of a1727ae |
| gated_current (stretch) | at most 20 % | 4.5345 % (every column select held low) | ff | schematic | clean-clone run of a1727ae |
| logic_bench | at most 0 | 0 | tt | RTL and model | clean-clone run of a1727ae |
| trim_search_bench | at most 0 | 0 | tt | RTL and model | clean-clone run of a1727ae |
| logic_reset | at most 0 | 0 | tt | mapped netlist, kit cell models | clean-clone run of a1727ae |
| flow_routing | at most 0 | 0 | tt | stock OpenROAD flow | clean-clone run of a1727ae |
| flow_setup_slack | at least 0 ns | 1.091 ns | tt | stock OpenROAD flow | clean-clone run of a1727ae |
| flow_hold_slack | at least 0 ns | 0.065 ns | tt | stock OpenROAD flow | clean-clone run of a1727ae |
<!-- end rows -->

## Retention window

The retention window is the time from sleep until `valid` falls, with VGND starting at 0 V and stepped by the footer's turn-off charge as `footer_on` falls (about -4.3 to -5.9 mV). It comes from the real-number model, whose parameters are taken from block simulations at each corner and temperature (`make model_records` on the tree of 392c4f5, written to `doc/records/`).

| Corner | Supply | 0 C | 27 C | 70 C |
|---|---|---|---|---|
| tt | 1.80 V | 40.7 ms | 4.17 ms | 243 us |
| ss | 1.62 V | 636 ms | 52.2 ms | 2.03 ms |
| ff | 1.98 V | 2.56 ms | 371 us | 35.4 us |
| sf | 1.62 V | never (VGND settles at 555 mV) | never (777 mV) | 8.50 ms |
| fs | 1.62 V | 698 us | 125.5 us | 15.5 us |

This window is what gated retention guards: within it the data is kept and `valid` reads 1, and after it the data is given up. The trip is taken as the trimmed tap plus the offset that the search found at 1.80 V and 27 C, at every temperature. At ff and 70 C the model's 35.4 us compares with 37.5 us from the transistors in the power bench, and at fs and 70 C its 15.5 us with 16.5 to 18.5 us in the retention bench, both in the clean-clone run of a1727ae, where the nominal die holds code 16. Where VGND settles below the trip, `valid` stays at 1 for the whole sleep and the cells keep their data, since VGND then stays far from the flip level.

![Retention window against temperature](retention.png)

The plot is drawn from `doc/records/retention_window.csv`.

## Power

Gated retention is a guard for a window, not a way to save power while the data is kept. Until the trip the detector evaluates once per microsecond and draws far more than the leakage that the footer removes, at every corner, and the evaluations stop only once `valid` has fallen. Gating therefore pays only as a power-down that gives up the data. A drowsy retention mode, which is to hold the data at a saving, is not built yet.

| Figure | tt | ff | Source |
|---|---|---|---|
| bank awake, footer on, clk parked | 3.95 nA | 534 nA | schematic, power bench |
| bank gated, at the end of the run | 3.55 nA (11 us asleep, evaluating, VGND 2.9 mV) | 190 nA (46 us asleep, after the trip at 37.5 us, VGND 1.12 V) | schematic, power bench |
| detector mean current, one evaluation per microsecond | 1.77 uA | | extracted detector, evaluate bench |
| detector energy per evaluation | 3.16 pJ | 4.21 pJ | extracted detector, power bench |
| detector standby, `eval_clk` parked | | 0.66 nW | extracted detector, standby bench |

The power bench runs the bank at a gmin of 1e-15 S. The break-even sleep time is the time after which the gated bank and the detector have drawn less charge than the bank would have drawn awake. It lies after the trip at every corner:

| Corner | Bank awake | Bank gated, at saturation after the trip | Energy per evaluation | Trip after sleep | Break-even |
|---|---|---|---|---|---|
| tt, 27 C | 3.93 nA | 0.16 nA | 3.16 pJ | 4.17 ms | 1.9 s |
| ss, 0 C | 0.19 nA | 0.016 nA | 2.56 pJ | 636 ms | 1.6 h |
| ff, 70 C | 529 nA | 23 nA | 4.21 pJ | 35.4 us | 183 us |
| sf, 70 C | 7.8 nA | 1.3 nA | 2.56 pJ | 8.50 ms | 2.1 s |
| fs, 70 C | 672 nA | 13 nA | 2.56 pJ | 15.5 us | 55 us |

The bank currents and trips come from the model bench, which also runs the bank at a gmin of 1e-15 S, through `make model_records` on the tree of 392c4f5 (`doc/records/breakeven.csv`), with every column select held low, while the logic holds one high asleep. The gated current is the one at VGND's saturation, reached long after the trip. The energy per evaluation comes from the power bench of the CI run of 567de02 at tt and ff, and at ss, sf and fs is tt's scaled by the square of the supply.

## Evaluation clock

`eval_clk` must run at 1 MHz while the bank sleeps. The detector arms at the second rising edge of `eval_clk` after the edge that samples `sleep` and first decides half a period later, so a slower clock delays the first decision to 2.5 periods after sleep as well as spacing the decisions out. A slower clock costs more as well, because `power` follows the whole high phase. The logic's RTL around the model at ff and 70 C, with sleep sampled 1 ns after a rising edge of `eval_clk` (`doc/records/slow_eval.csv`), shows the hazard:

| Period | First decision after sleep | VGND there | `valid` falls |
|---|---|---|---|
| 1 us | 2.50 us | 192.5 mV | 35.5 us after sleep |
| 33.1 us | 82.75 us | 1458.3 mV | 82.75 us, at the first decision |

At 33.1 us VGND is 4.1 mV short of the flip level of the worst ff sample (1462.4 mV) when the detector first looks, where the retention margin asks for 100 mV.

## Trim procedure

The tester runs the search once per die at 1.80 V and 27 C:

1. Hold `sleep` low and `rst_n` high with the bank idle, and set `trim` to any value.
2. Force the sense pin to 0.90 V (0.50 VDD) through a source of at most 1 kOhm and let it settle.
3. Raise `test`. The footer turns off, the test-mode ladder unit is switched in and the evaluations arm at the second rising edge of `eval_clk`.
4. Run `eval_clk` at 1 MHz. The logic tries one bit of `code` per period, most significant first, and keeps each bit while the comparator still finds the sense pin above the tap. `above` is cleared in every high phase, so each trial starts clear.
5. Wait for `done`, at most 7 periods of `eval_clk` (7 us) after `test` rises, and read `code`.
6. Lower `test` and release the sense pin. The chip fuses `code` and applies it on `trim` at every supply and temperature.

The test-mode unit lowers every tap by 0.4 to 0.6 of a step, so the search, which keeps the highest tap below the forced level, lands on the tap nearest to 0.50 VDD at the search's own supply and temperature. One step is 0.0065 VDD. The tester time is the search's 7 us plus the settling of the forced pin on the bank's VGND capacitance (about 12 pF through 1 kOhm, well under 1 us).

## Stopped eval_clk

`eval_clk` must run while the bank sleeps. If it stops, no decision is made and `valid` is no longer guarded. Stopped in the low phase, the comparator holds its last decision and the header is off. Stopped in the high phase, the header keeps the ladder powered and the comparator stays in reset. In either case `valid` keeps the value it had, while VGND goes on rising. Over 20 us at ff the eval_clk_stopped bench saw no cell lost, because VGND stayed below the trip, but over 120 us (`make eval_clk_long`) a stop in the high phase left `valid` at 1 while every cell collapsed.

## Known limits

- The decision at the trip takes up to 14.3 ns at ss on the extracted detector, so a trip is seen up to 1014.3 ns after VGND crosses the tap, against the 1010 ns that the retention margin's budget allows. The extra few nanoseconds add under 0.1 mV of VGND rise at the fastest corner. Three redesigns of the comparator's loads and clock driver did not close it (`doc/attempts/`).
- The search lands on the tap nearest to 0.50 VDD at 1.80 V and 27 C, but the comparator's decisions in test mode and in use differ on some dies, so they trim one step low, at tt as well as at the other corners. In the clean-clone run of a1727ae the trimmed trip lay within 0.4903 to 0.5017 VDD over every corner and sample, well inside 0.47 to 0.53 VDD.
- At tt, ss and sf no cell flipped with VGND held at VDD minus 10 mV and woken, so the retention margin there is a lower bound.
- Gated retention costs power while it guards the data, at every corner (see Power).
- The trip's temperature drift after trim is not modelled: the records keep the offset found at 1.80 V and 27 C at every temperature, while the trim bench shows the trimmed trip within 0.0097 VDD of 0.50 VDD over every corner and sample.
- The comparator noise is an estimate from `.noise` (ngspice has no periodic noise analysis): 0.0013 to 0.0016 VDD at 3 sigma on the schematic detector.
- `valid` is not guarded while `eval_clk` is stopped or slowed.
- The sense pin carries the bank's VGND and its 12 pF reservoir, and must be left open in use. A load on it moves the retention window.

## Plots

![VGND against time after gating, model and transistors](vgnd_model.png)

VGND after `footer_on` falls at tt and 70 C, from the model bench of the clean-clone run of 6cf1825. The footer's turn-off charge steps VGND 5.25 mV below ground, and the model takes that step from a short transient at each corner. The trip over every sample below comes from the trim bench of the same run, whose figures equal those of the CI run of 567de02.

![Trip against corner, trimmed and untrimmed](trip_corners.png)

![Detector layout](detector_layout.png)
