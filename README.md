# bomret

bomret is a hard macro for SKY130 microcontrollers. It holds a 256-bit SRAM bank of our own 6T cell (16 rows by 16 columns, read as 64 words of 4 bits) on a virtual ground (VGND) under an nfet_01v8 footer. While the footer is off, array leakage charges VGND and the cells keep their data until VDD minus VGND falls to their retention voltage. A clocked detector compares VGND with a trimmed tap of a res_high_po ladder once per microsecond and clears `valid` before any cell can flip, so the chip can wake the bank without refetching while `valid` reads 1. The detector trips at 0.50 VDD plus or minus 0.03 VDD after production trim, over 1.62 to 1.98 V and 0 to 70 C.

```
   clk en we addr wdata sleep validate rst_n        eval_clk test trim[4:0]
    |        |                |                      |       |
 +--v--------v----------------v-----------+   +------v-------v------+
 | logic (SystemVerilog, sky130_fd_sc_hd) |   |                     |
 | input registers, access timing, valid, |-->| evaluation gating   |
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

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of a1727ae with an empty HOME on 2026-12-27, which ran `signoff run` on `signoff/bomret.toml` over every corner and sample and on `signoff/detector.toml` (see CI below for its time). The bank and the logic are simulated from their schematics and the detector from its capacitance extraction in every bench but the noise estimate. Sign-off prints these rows as "on the schematic" because the kit's standard cells in the benches are simulated from their netlists. The verdict was SIGNOFF OPEN for the macro, where every row was met except trip_delay (out of reach, see below), and SIGNOFF PASS for the drawn detector alone. The datasheet (`doc/datasheet.md`) gives the same rows for a chip team.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| function_typical | 0 bit errors | 0 (VGND 10.9 mV at wake, `valid` held) | tt | schematic bank and logic, extracted detector | retention bench |
| function_corners | 0 bit errors | 0 at every corner. At fs the detector cleared `valid` 18.5 us into gating in the inverse run, and the chip woke the bank there. The checkerboard run at fs woke 16.5 us into gating through a solver step across its trip, with `valid` still at 1 (`doc/notes.md`, Design failures) | ss, ff, sf, fs | schematic bank and logic, extracted detector | retention bench, one run a pattern and corner |
| trip_trimmed | 0.47 to 0.53 VDD | 0.4903 to 0.5017 VDD | all five | extracted detector | trim bench, 10 samples a corner |
| trip_untrimmed (reported) | | 0.4798 to 0.5221 VDD at code 16 | all five | extracted detector | trim bench, 10 samples a corner |
| retention_margin | at least 100 mV | 150.2 mV worst (fs sample 2), 462.6 mV worst at ff, 802.4 mV or more at tt, ss and sf | all five | schematic bank, extracted detector | margin bench, 5 samples a corner |
| wake | at most 20 ns | 1.36 ns | ss | schematic | wake bench |
| standby | at most 50 nW | 0.66 nW | ff | extracted detector | standby bench (also in `signoff/detector.toml`) |
| mean_current | at most 2 uA | 1.77 uA | tt | extracted detector | evaluate bench |
| model_agreement | at most 10% | 1.49% (VGND 16.16, 47.04 and 180.96 mV from transistors at 2, 5 and 20 us after `footer_on` falls, 15.92, 46.46 and 178.56 mV from the model) | tt, 70 C | model against schematic bank | model bench |
| gated_current (stretch) | at most 20% | 4.5% (every column select held low) | ff | schematic | gated bench |
| logic_bench | 0 failures | 0 of 6719 checks | | RTL and model | logic bench |
| trim_search_bench | 0 failures | 0 of 2261 checks, 44 model offsets across and beyond the trim range, `done` within 7 periods | | RTL and model | logic bench |
| logic_reset | 0 unknown outputs | 0 | | mapped netlist, kit cell models | reset bench |
| flow_routing | 0 violations | 0 | slow and fast | stock OpenROAD flow | flow bench |
| flow_setup_slack | at least 0 ns | 1.091 ns (slow) | slow and fast, 5% derate | stock OpenROAD flow | flow bench |
| flow_hold_slack | at least 0 ns | 0.065 ns (fast) | slow and fast, 5% derate | stock OpenROAD flow | flow bench |

The drawn detector passed DRC in the kit's KLayout deck and in Magic's rules and matched its schematic in LVS (363 devices, 13 ports), as did the ladder, the tap trees, the comparator and the latch on their own. Every planted fault was caught: the missing wire from ladder tap n16 failed LVS, a fire-buffer pull-up drawn at minimum length passed LVS and failed the standby row, footer switch gates tied to the driver's first stage failed the wake row, and a search that keeps a bit when `above` is low failed the trim_search_bench row. `signoff run --release` gave the same verdicts on the tree of 5b90f4d, whose benches ran the same simulations: SIGNOFF OPEN for the macro with only trip_delay open, which carries the records of its three attempts, and SIGNOFF PASS for the detector.

The project's own rows, from the same run:

| Row | Limit | Value | Corner | Run |
|---|---|---|---|---|
| trip_resolution | at most 0.0005 VDD | 0.0005 VDD in every sample | all five, 10 samples | trim bench |
| kickback | at most 0.005 VDD | 0.0026 to 0.0049 VDD (worst ff sample 6) | all five, 10 samples | trim bench |
| trip_delay | at most 1010 ns | 1002.8 to 1014.3 ns, missed at ss (worst sample 1) and fs, out of reach after three attempts | all five, 10 samples | trim bench |
| test_clear | 0 | 0 | all five, 10 samples | trim bench |
| tap_settling | at most 0.002 VDD | 0.00159 VDD at ss, 0.00053 at fs, 0.00058 at sf | ss, fs, sf | tap_settling bench |
| tap_kick | at most 0.005 VDD | 0.0034 to 0.0044 VDD | ss, fs, sf | tap_settling bench |
| header_gate | at most 0.1 VDD | 0.062 VDD worst (ss) | ss, fs, sf | tap_settling bench |
| test_unit_short | at most 0.05 of a unit | 0.032 to 0.037 | ss, fs, sf | tap_settling bench |
| test_unit_short_cold | at most 0.05 of a unit | 0.039 | sf at 0 C | tap_settling bench |
| vgnd_load | at least 1 | 11.7 (ss) to 15.4 (ff) | all five | vgnd_load bench |
| comparator_noise (estimate from .noise, schematic detector) | at most 0.004 VDD, 3 sigma | 0.0013 to 0.0016 VDD | all five | noise bench |
| stop_at_trip | 0 | 0 evaluations after the trip | ff | power bench |
| gating_saving (stretch) | at least 0% | -44407% at tt (missed), 64.1% at ff | tt, ff | power bench |
| read_split | at least 0.2 ns | 0.365 ns (ff), 0.589 ns (ss) | ss, ff | read_timing bench |
| read_dataline | at least 100 mV | 1629 mV (ss), 1949 mV (ff) | ss, ff | read_timing bench |
| read_burst_errors, read_burst_cells | 0 | 0 | ss, ff | read_timing bench |
| sense_ramp_valid_held | 1 | 1 at every corner | all five | sense_ramp bench |
| sense_ramp_valid_cleared | 0 | 0 at every corner (`valid` fell at 0.4949 VDD at sf and 0.5048 to 0.5051 VDD elsewhere, code 16) | all five | sense_ramp bench |
| sense_ramp_read | 0 bit errors | 0 | all five | sense_ramp bench |
| first_access | 0 wordlines | 0 | all five | sense_ramp bench |
| eval_clk_stopped (stretch) | 0 cells | 0, because VGND stays below the trip for the 20 us run | ff | eval_clk_stopped bench |

Trim narrows the spread of the trip at every corner (10 samples each, errors from 0.50 VDD, made by `scripts/trim_spread.py` from the run's values table). The search runs at 1.80 V and 27 C. Most dies land within half a step of 0.50 VDD, but some trim one step low, tt included, where the search runs at the supply and temperature of use, so the comparator's decisions in test mode and in use differ on those dies (see `doc/notes.md`):

| Corner | Samples | Trimmed sigma | Trimmed worst error | Untrimmed sigma | Untrimmed worst error |
|---|---|---|---|---|---|
| ff | 10 | 0.0016 | -0.0058 | 0.0113 | +0.0195 |
| fs | 10 | 0.0022 | -0.0058 | 0.0135 | +0.0221 |
| sf | 10 | 0.0029 | -0.0078 | 0.0133 | -0.0197 |
| ss | 10 | 0.0026 | -0.0097 | 0.0132 | -0.0202 |
| tt | 10 | 0.0012 | -0.0068 | 0.0122 | +0.0190 |

A cell has flipped when a wake through the footer does not restore it. The margin bench holds VGND at a level (100 us at ff, 20 us at fs, longer than the time from sleep to the trip there, 10 us elsewhere), wakes the bank and reads every cell, and bisects the held level until the flip lies in a bracket of 13 to 16 mV. The margin takes the safe end of each bracket: the highest level that every wake restored, and the upper end of the fine ramp's trip bracket. At tt, ss and sf no wake from VDD minus 10 mV lost a cell, so the margin there is a lower bound. On a nominal die at fs, a 1 ms hold read the flip 26.5 mV below a 10 us hold (see `doc/notes.md`). VGND carries a reservoir of about 12 pF of NMOS gate, which holds the rise in one period from the trip to 28 to 30 mV at fs.

Each whole-circuit bench first runs the logic's own trim search on the nominal die at its corner and holds the code that it returns, 16 at every corner. The retention bench runs the checkerboard and its inverse as two simulations from reset, and wakes the bank from the chip's side as soon as `valid` falls. The sense_ramp bench ramps VGND through the sense pin from the tester's source across the trip at every corner, opens the tester's relay, wakes the bank with a read presented at the edge that samples `sleep` low (which must be dropped) and reads every word back. The read_timing bench times each amplifier's `sa_done` against the precharge start and the next column over ten reads at 50 MHz. The evaluate bench also ran the case of `eval_clk` parked for 50 us before sleep, entering sleep in each phase of `eval_clk` with VGND at 0.1 VDD: `arm` stayed low until the synchroniser released it and `above` never rose.

`eval_clk` must run at 1 MHz while the bank is asleep. Stopped high or low, the detector makes no useful decision, and over 120 us at ff (`make eval_clk_long`) a stop in the high phase left `valid` at 1 while every cell collapsed (see `doc/notes.md`). A slower clock does not keep the margin either: the first decision comes 2.5 periods after sleep, and at ff and 70 C with a 33.1 us period the model first decides 82.75 us after sleep with VGND at 1458.3 mV, 4.1 mV short of the flip level of the worst ff sample, where the margin row asks for 100 mV (`doc/records/slow_eval.csv`).

## Power

Gated retention is a guard for a window, not a way to save power while the data is kept. The detector draws about 1.8 uA while it evaluates once per microsecond, hundreds of times the awake bank's leakage at tt, and the break-even sleep time lies after the trip at every corner (datasheet, from `make model_records`). Gating pays only after `valid` has fallen, as a power-down that gives up the data. A drowsy retention mode that holds the data at a saving is planned and not built yet.

The power bench runs the bank, the detector and the logic on supplies of their own at a gmin of 1e-15 S, from a stored checkerboard, with sleep sampled just after a rising edge of `eval_clk` (same run as above).

| Figure | tt | ff |
|---|---|---|
| bank awake, footer on, clk parked | 3.95 nA | 534 nA |
| detector energy per evaluation | 3.16 pJ | 4.21 pJ |
| detector disarmed while the bank is awake | 0.004 nA | 0.058 nA |
| trip after the sleep edge | none in 11 us (VGND 2.9 mV) | 37.5 us |
| gated bank and detector, at the end of the run | 1756 nA, still evaluating | 192 nA, the evaluations stopped after the trip |
| gated bank alone, at the end of the run | 3.55 nA | 190 nA, VGND at 1.12 V and rising to saturation |
| saving against the bank awake | -44407% | 64.1% |
| break-even sleep time | never while evaluating | 233 us, after the trip |
| logic cells, reported beside | 195 nA | 170 nA |

At tt the bank leaks 3.95 nA and the evaluating detector draws about 440 times as much, so gating a typical die costs power until VGND reaches the trip, milliseconds later. The logic cells draw fifty times the bank's leakage there. At ff the VGND reservoir delays the trip to 37.5 us after gating, and the bank saves 64% of its leakage once the evaluations stop, so gating pays after 233 us, long after the data was given up. The break-even time at every corner comes from the model (datasheet).

## Detector operation

The detector evaluates once per period of `eval_clk` while the bank is asleep. `sleep` and `test` reach the `eval_clk` domain through two flops, so the detector arms at the second rising edge of `eval_clk` after the clk edge that samples `sleep`, and the first decision comes at most 2.5 us after that edge. The retention margin counts one period of VGND rise between the tap crossing and the decision that sees it, which holds as long as VGND crosses no earlier than one period before the first decision. A reservoir of about 12 pF of NMOS gate on VGND keeps every crossing well after the first decision (the power bench at ff saw the trip 37.5 us after sleep), and it holds the rise in one period from the trip to 29 mV at fs. `eval_clk` must therefore stay at 1 MHz: at a longer period the first decision comes later after sleep than the crossing. In each period the header feeds the ladder for the high phase and the comparator decides at the falling edge. Once `above` is set while asleep, `power` and `fire` stay low until wake, because `valid` is already clear.

In test mode the tester holds the sense pin at 0.90 V at 1.80 V and 27 C, and the logic runs a successive-approximation search over `select`, one trial per period of `eval_clk`, most significant bit first. Each trial's bit is kept when `above` reads 1 at the next rising edge, and `above` is cleared in every high phase, so that each trial starts clear. One more ladder unit is switched in, which lowers every tap by 0.4 to 0.6 of a step, so the search, which keeps the highest tap below the forced pin, lands on the tap nearest to 0.50 VDD. `done` rises at the sixth rising edge of `eval_clk` after the one that arms the detector, at most 7 periods after `test` rises, and `code` holds the result. Outside test mode `select` is `trim`.

The trim bench first runs the logic's search on transistors, the synthesised cells driving the extracted detector with the pin forced through the tester's 1 kOhm, and fails if `done` does not rise on time. It then reads the trip from two slow rising ramps on the sense pin in use, with the code held. A coarse ramp of 0.004 VDD per period over 0.036 VDD around the trip that the search predicts finds the trip, and a fine ramp of 0.0005 VDD per period over the coarse bracket and 0.001 VDD either side gives the figure, taken midway between the sense level at the last decision that read low and at the first that read high. A ramp that misses its trip is run again over a wider window, and `trim.ramps_again` counts those. The step between those two decisions is printed as `trim.resolution_vdd`. The detector benches are driven from the synthesised logic cells that make `power`, `fire`, `arm`, `shift` and `select` (outside test mode without the search's registers, which then sit in reset), and the sense node carries a MIM capacitor that stands for the bank's VGND capacitance (the `vgnd_load` row keeps the bank's own capacitance above it). They run at a reltol of 1e-5, chosen by the convergence run in `doc/notes.md`.

## Detector layout

The detector is drawn in Magic from the kit's device generators by the scripts in `layout/`, one block a file, and `layout/detector.tcl` places the blocks and wires them with plain boxes (no router). `make layout` writes the cells into `build/layout/`, with a GDS of the detector and of each block that has its own schematic. Sign-off extracts capacitance only.

![Detector layout](doc/detector_layout.png)

The plot is drawn from the built GDS by `scripts/plot_layout.py`.

- The ladder is four rows of vertical res_high_po units in ABBA order of halves: from the bottom, the upper half's last 46 units, the lower half's first 46, the rest of the lower half and the rest of the upper half. Neighbours in a row are one unit apart in voltage, a vss guard ring separates the rows, and the two halves share one centroid. Each row has a dummy unit at both ends. Each unit is 4.3 um long, which holds the fixed node's settling within its row at ss (see `doc/notes.md`).
- The ladder's 64 trim taps come out at exactly the x of the tap trees' inputs, so each tap reaches its tree on a straight met2 wire of 1 um.
- The comparator's input pair is two fingers a side in a common-centroid row (inp, inn, inn, inp around the tail), with separate dummies tied to vss at both ends of each side. The comparator sits under the fixed node's wire, with the latch and the drivers (mirrored so that their outputs face the comparator) beside it.
- The comparator clock runs at least 2 um from the comparator outputs. Routed beside one output it shifted the trip by 0.026 VDD (see `doc/notes.md`).
- The test-mode unit sits above the drivers and the 11 x 11 um filter capacitor above the latch.

`signoff/detector.toml` judges the drawn detector alone: zero DRC errors in the kit's KLayout deck and Magic's rules, LVS against `spice/detector.spice` (the ladder, tap trees, comparator and latch are also checked on their own), and the standby row at ff on its extraction. In `signoff/bomret.toml` the detector is the drawn leaf, and every bench that simulates it runs on that extraction, except the noise estimate, which needs the schematic's device names.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| vdd, vss | supply | | 1.62 to 1.98 V, ground |
| clk | input | 1 | access clock, 50 MHz; may be parked while asleep |
| rst_n | input | 1 | asynchronous reset, active low |
| en, we | input | 1 | access and write enable, sampled at the rising edge of clk |
| addr | input | 6 | word address, [5:2] row, [1:0] column |
| wdata, rdata | input, output | 4 | data; read data is valid before the rising edge that ends the read cycle |
| sleep | input | 1 | 1 turns the footer off, sampled at the rising edge of clk. An access presented at the edge that samples it high is dropped, so the last access comes one edge earlier. The footer turns on after the edge that samples it low, and an access presented at that edge is dropped too. The first access may come at the next rising edge |
| validate | input | 1 | sampled at clk; sets `valid` once the whole bank has been written |
| eval_clk | input | 1 | evaluation clock, 1 MHz, 50% duty; must run at 1 MHz while asleep and in test mode, parked low otherwise |
| valid | output | 1 | set by `validate`, cleared by reset or by a trip |
| trim | input | 5 | trim code from production test |
| test | input | 1 | test mode: footer off, the test-mode ladder unit switched in, evaluations armed with `above` cleared in every high phase of `eval_clk`, and the trim search run on `select` |
| code | output | 5 | result of the trim search |
| done | output | 1 | 1 once `code` holds the result, at most 7 periods of `eval_clk` after `test` rises; cleared when `test` falls |
| sense | analog | 1 | VGND; left open in use, forced by the tester in test mode |

The datasheet for a chip team that integrates the macro is `doc/datasheet.md`.

## Building and testing

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Yosys with `read_slang`, Icarus Verilog, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pytest, and the sign-off command `signoff`, which is installed on the build machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. The datasheet's plots also need matplotlib.

| Command | What it does |
|---|---|
| `make` | builds the generated netlists, the synthesised logic and the detector layout, then runs the retention bench at tt and prints its figures |
| `make layout` | the detector layout in Magic, into `build/layout/` |
| `make test` | unit tests of the measurement code, and the logic testbench on the RTL and on the mapped netlist |
| `make signoff` | `signoff run` on `signoff/bomret.toml` (every bench at every corner) and on `signoff/detector.toml` (the drawn detector alone) |
| `make convergence` | the trim bench at ss over its samples at the detector benches' reltol and at one ten times tighter |
| `make crossings` | each block's shortest bench at the six corner crossings outside CI, with a table of every figure against its row |
| `make long_hold` | the margin bench at tt and ff with every level held 1 ms |
| `make eval_clk_long` | the eval_clk_stopped bench at ff with 120 us asleep |
| `make model_records` | the model bench at every corner and at 0, 27 and 70 C, then the retention window and the break-even sleep time through the model, and the first decision with a slow `eval_clk` at ff and 70 C, into `doc/records/` |
| `make datasheet RUN=...` | the datasheet's table of rows from `build/signoff/bomret`, named by `RUN` (with `ROWS=...` only those rows); `scripts/plot_datasheet.py` draws its plots from the same run and the records |

CI runs `.ci/run`, which installs what it needs, runs `make test` and then `signoff run` on the configurations in `signoff/`, side by side. A sampler (`scripts/ci_costs.py`) runs beside it and prints, at the end, the CPU minutes, wall time and peak memory of every bench and the machine's peak memory. Every ngspice run also books its CPU seconds and peak memory in `costs.txt` of its run folder.

## CI

The macro's own key figures beside its rows are CI's wall time and peak memory, against an aim of 30 minutes and a ceiling of 19 GB on eight cores. A whole-circuit simulation holds about 2.3 GB (2.5 GB where it carries the whole logic), and sign-off runs eight benches at once, some of which start several simulations. Every simulation therefore takes one of eight CPU slots and a whole-circuit one also one of five whole-circuit slots, lock files under `build/slots/` (`python/bomret/run.py`). Benches that simulate the very same deck share one run under `build/shared/`, so the margin bench reads the trim bench's searches and ramps, and the whole-circuit benches at a corner share the nominal die's search. Sign-off starts benches in the order of the rows, the specification's first, so the retention bench also starts the whole-circuit runs of the power, eval_clk_stopped and sense_ramp benches that are due at its corner (`python/bomret/early.py`), and those benches read them when their turn comes.

| Figure | Value | Run |
|---|---|---|
| wall time | 95.7 minutes (5743 s), passed | clean-clone run of a1727ae |
| CPU time | 745 minutes (738 user, 7.1 system) | clean-clone run of a1727ae |
| peak memory in use on the machine | 17.4 GB, 17.1 GB of it held by CI | clean-clone run of a1727ae, sampler |
| longest single simulation | 27.0 minutes (26.8 CPU minutes), retention at tt, checkerboard | clean-clone run of a1727ae |
| wall time | 58.5 minutes (3508 s) | project's CI run of d52bdea |
| wall time | 62.9 minutes (3772 s), passed | project's CI run of fd9aace |
| wall time | over its 7200 s, stopped | project's CI run of 79d5a4c |

The machine has run slower since 6cf1825. The ten retention simulations took 247 CPU minutes in the run of a1727ae against 132 in the project's CI run of d52bdea, with the same decks. The project's CI of 79d5a4c did not finish inside its 7200 s, and the clean-clone run of 6cf1825 here took 8198 s. Shared and early runs cut the run of a1727ae to 745 CPU minutes, against 890 for 6cf1825, and its end is now set by its CPU time over eight cores rather than by whole-circuit runs started late (`doc/notes.md`, section CI budget).

CI misses its 30-minute aim. Whole-circuit simulations take about 410 of its 745 CPU minutes, and at most five of them can run at once.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the scripts that type out the array, the ladder and the tap trees |
| `layout/` | the detector's Magic scripts, one block a file, with the shared drawing procedures and the batch script that builds them |
| `rtl/` | the logic in SystemVerilog |
| `model/` | the real-number model of VGND and the detector, and its testbenches for the model bench and the records |
| `flow/` | the script, configuration and constraints that take the logic through the stock OpenROAD flow |
| `scripts/` | synthesis and conversion of the logic to SPICE netlists of kit cells (the whole logic, the cone that drives the detector, and both with `test` held low), the model records, the trip spread table, the datasheet's table and plots, and the CI sampler |
| `benches/` | ngspice decks and command benches for every row |
| `python/bomret/` | deck writers and measurement code used by the benches (trip extractor, kick, flip finder, noise and charge arithmetic), and the runner that gives each simulation its slot and shares a run between benches that simulate the same deck |
| `tests/` | unit tests, the logic testbench, the cases they read, and the planted faults (`tests/faults/`, patches that sign-off applies to a copy) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration and script of the crossing runs, and the configuration of the long holds |
| `doc/` | the datasheet, design notes, the design review, the model records, the records of the trip_delay attempts and the plots |
