# Design notes

## Design failures

Each entry gives what failed, why, and what was changed.

- **Retention bench timed out.** The first deck ran `tran` with a 2 ns step, which also capped the time step through 40 us of gating, and ngspice had not finished after 30 minutes at tt. The step is now 10 ns, so the gated intervals take a few thousand points, and the bench is allowed 60 minutes.
- **All bits lost at ff.** The first retention bench gated for a fixed 20 us. At ff, 1.98 V, 70 C the virtual ground settled at 1.71 V, `valid` fell at the trip as intended, but the bank stayed gated until 20 us and every one of the 512 bits read back wrong, since cells flip near 1.5 V there. The specification gates for 20 us or the trip time if shorter. The bench now runs a probe first, the macro asleep from the stored pattern, finds where `valid` falls, and wakes the bank one clk period after that edge.
- **DC sweep of the array too slow.** A DC sweep of VGND over the bistable array needed about 37 Newton iterations a point and took minutes for 20 points. The flip search now ramps VGND at 20 mV/us in a transient and reads each cell's differential from the linearised record.
- **Comparator kickback.** An input pair of 4/0.5 pulled the fixed ladder node down by 170 mV when the comparator fired. The pair is now 1.5/0.5 and the node carries a 5/5 NMOS gate capacitor of about 0.2 pF.
- **Detector mean current.** Top-tree switches of 6/0.25 brought the mean current to 1.9 uA at tt from their gate charge. They are now 2/0.25.
- **PMOS leakage at ff.** A 0.15 um PMOS leaks about 32 nA/um at ff and 70 C, more than the whole standby budget. Idle PMOS in the detector use 0.25 um or longer.
- **Port order after synthesis.** Yosys with `read_slang` does not keep the declared port order. The conversion to SPICE takes the order from the RTL and checks names, directions and widths against the mapped netlist.
- **Operating point of the bistable array.** An operating point of the bank at a forced VGND, started from the stored pattern by `.nodeset`, needed over 3,000 iterations of gmin and source stepping, and about half the cells came out in the wrong state. The flip search therefore stays a transient ramp, which holds every state by continuity.
- **Expression comparisons in ngspice.** In a `let` line, `>` and `<` are taken as output redirection and the deck stops with "ambiguous output redirect". The control blocks use `gt` and `lt`.
- **Trim widened the spread.** The search kept the highest tap below the forced pin, so it truncated by half a step on average, and the trim ramp read the trip at the tap-locked points of a 0.003 VDD per period ramp. At ss the trimmed spread came out wider than the untrimmed one. In test mode one more ladder unit now lowers every tap by 0.4 to 0.6 of a step, so the search lands on the nearest tap, and the trip is read from the decisions of a fine ramp of 0.0005 VDD per period, midway between the last low and the first high decision.
- **Shorting switch of the test-mode unit.** The first switch, a 12/0.15 PMOS, measured 350 Ohm at ss, 1.62 V, 0 C, which is 0.056 of a ladder unit there, against 0.05 allowed. It is now 16/0.15, at 0.040 of a unit at ss and 0.041 at sf, and the `test_unit_short` row reads the ratio in the detector at every run.
- **Kick against settling.** A 12 x 12 um MIM filter (0.3 pF) with the 1.5/0.5 input pair kicked the fixed node by 0.0051 VDD at tt, and at ss the node was still 0.0023 VDD short of its settled value at the decision for code 16 after 500 ns from a discharged ladder. The kick comes mostly from the pair's gate-source charge as the tail pulls the sources down, so the pair is now 1/0.35 and the filter 11 x 11 um (0.25 pF). The kick by the split is now 0.0018 to 0.0026 VDD and the worst settling error 0.0009 VDD (ss).
- **The bank on the detector benches.** With the whole bank on the sense node, 3 us of the detector took 15 minutes of CPU, against 25 s without it, which rules it out for 75 trim runs. The bank also cut the sense-node kick from 0.015 to 0.0009 VDD, so its capacitance matters. The detector benches therefore carry a 22 x 22 um MIM capacitor on the sense node, and the `vgnd_load` row holds the bank's own VGND capacitance above it at every corner. The bank's leakage is left out of those benches. It flows through the tester's 1 kOhm, so at ff it would move the pin by about 0.2 mV (0.0001 VDD).
- **Logic in the detector benches.** The whole synthesised logic made each Newton iteration of the detector transient four times slower. The build also writes the fan-in cone of `power`, `fire`, `arm`, `shift` and `select` (17 of the 44 cells), and the detector benches simulate that.
- **Sample-to-sample ringing in the power bench.** With the trapezoidal method and a 10 ns step bound, the supply currents alternated from one time point to the next (2.5 uA on the idle detector supply at ff), which spoiled averages over short windows. The power bench uses Gear integration. Long-window averages moved by under 1%.
- **Comparator noise at DC.** An operating point of the StrongARM with its clock high lands either decided, with no current, or at the balanced point with the pair starved into triode. Neither is the integration phase, so the noise bench holds both outputs at their mid-integration common mode through 100 Ohm loads.
- **Enable pulse at the end of an access.** `wl_en` and `we_en` are made from clk and the registered enables, so at the rising edge that ends an access they pulse high for one clock-to-Q delay on the old row (1.43 V for 140 ps at tt in the logic's own ngspice run). The row decoder and the write drivers now AND each enable with a copy delayed by four long-channel inverters, which opens the wordline about 1.3 ns after `wl_en` at tt and keeps the pulse off every wordline and bitline. The cost is that row, column and data must settle within about 0.6 ns of the clock edge at ff.
- **Periphery leakage at ff.** With 0.15 um PMOS in the periphery the gated bank drew 68% of its ungated current at ff, 70 C. The periphery PMOS are now 0.18 um long (0.67 against 32 nA/um), which brought the ratio to about 5%.
- **Retention margin at fs.** At fs (1.62 V, 70 C) VGND rose 0.256 V in one evaluation period from the trip, with about 1.2 pF on VGND, and the margin missed by up to 64.8 mV over 5 samples. VGND now carries a reservoir of ten 40/4 NMOS gates, about 12 pF above threshold, which cuts the rise to 28 to 30 mV there. The margin at fs, judged by wake, is 143.7 to 172.5 mV over the same 5 samples (`signoff sim signoff/bomret.toml margin --corner fs --samples 5` on the circuit of 5fe7449). Half that reservoir gave 120.6 to 149.4 mV. The wake at ss went from 0.50 to 1.36 ns.
- **Gated current from operating points.** At ff the gated operating point left every cell at its metastable point, with q and qb within a few nanovolts at 1.979 V, and the sign check still counted no errors. Both currents now come from transients started from the stored checkerboard. A cell whose nodes end within 10 mV counts as lost, and at ff all 256 are, because VGND settles near 1.716 V, above the flip level. The ratio is printed only when the current moved by less than 0.2% between the last two 8 us windows.
- **Retention bench over its time limit in CI.** The chip's wake clock was a 50 MHz pulse source whose breakpoints every 10 ns ran through the whole 40 us of gating, and a retention run took 46 to 51 minutes here and more than its 60 minutes on the CI machine. The wake clock is now a function of time (a steep tanh of a sine), which sets no breakpoints. A step bound of 50 ns through gating was tried as well. The detector's `power` and `fire` then alternated by 20 mV from one time point to the next, and at tt and fs `valid` fell in the second gated interval (3.98 and 2.60 us after sleep) with VGND at 11 and 165 mV. Those runs had the schematic detector without its wire estimates. The 50 ns bound was tried again on the extracted detector, to save CI time. At fs every figure of the checkerboard run stayed as at 10 ns (trip at 16.5024 us, 0 bit errors), but at tt `valid` fell 3.76 us into gating with VGND at 4.5 mV. So the extracted detector trips falsely under that bound too, and the bound stays 10 ns.
- **Trip offset from the comparator clock wire.** In the first drawn detector the comparator clock `fire_d` ran beside `outn` for about 55 um on met3, which coupled 5.7 fF into `outn` against 1.9 fF into `outp`. Each firing pushed both outputs about 0.3 V above the supply, the untrimmed trip at tt moved from 0.501 to 0.5215 VDD, and the search landed on code 13 instead of 16. The clock now runs at least 2 um from both outputs, the two output tracks swap order so that each sees the clock alike (1.86 and 1.85 fF), and the drivers are mirrored to face the comparator, which shortened both outputs to about 13 fF. A nominal die at tt then trimmed to code 16 with the trip at 0.49996 VDD (`signoff sim signoff/bomret.toml trim --corner tt --samples 0` on the circuit of 02cde74).
- **Ladder settling after extraction.** The first ladder was one row with the two halves alternating slot by slot, so every unit sat beside one at a very different voltage, and its 64 taps reached the trees through a channel of 64 met3 tracks. Extracted, the coupling between the halves was 189 fF and the fixed node at ss was still 0.0052 VDD short of its settled value at the decision (0.002 allowed). Dropping the couplings between ladder nodes from the netlist halved that error. The ladder is now four rows in ABBA order of halves with a guard ring between rows (1.1 fF between the halves), and its taps land over the tree inputs. The error was then 0.0026 VDD at ss in the CI run of 2d84f2e, still over the row. The fixed node settles as one pole of about 91 ns there (the ladder's source resistance on the 0.25 pF filter), and the filter cannot shrink, because the kick is at its limit. Every ladder unit and the test-mode unit are now 4.3 um long instead of 4.8, which cuts a unit from 6249 to 5708 Ohm at ss and 0 C, and the error at ss fell to 0.00159 VDD, at fs to 0.00054 and at sf to 0.00058 (`signoff sim signoff/bomret.toml tap_settling --samples 0` at each corner, in a copy of the tree with the change). The mean current at tt rose from 1.66 to 1.75 uA, and the shorting switch of the test-mode unit reads 0.0392 of a unit at sf and 0 C against 0.05.
- **Kick through the input-pair dummies.** The first drawn comparator made each half of its input pair one four-finger device whose end dummies had their gates tied to the pair's drains, so the dummy beside the fixed node's fingers carried `xp` next to the input gate, about 1 fF of coupling. Extracted, the kick at tt was 0.0060 VDD against 0.005 allowed (the schematic kicked at most 0.0035 VDD over every corner and sample in the CI run of 0e977b0). The dummies are now separate devices with every terminal on vss, which halved that coupling, and the kick over every corner and sample is 0.0026 to 0.0049 VDD in the CI run of 2d84f2e.
- **Device bypass froze the held cells.** ngspice's `bypass` option skips a device's evaluation while its terminal voltages move less than the tolerances, which cut a whole-circuit run by 15 to 20%. In the margin bench it also froze the slow leakage that discharges a held cell's high node. A nominal die at fs then restored every cell after 20 us at 1.21 and 1.31 V and read its flip level at 1.361 to 1.374 V, where without bypass it lost cells from 1.087 V and read 1.075 to 1.087 V. No bench uses bypass.
- **Mismatch draws follow the order of the deck.** The detector decks first placed the logic cone ahead of the detector. When the ramps moved to a smaller cone, the detector's draws moved with it, so a sample's ramps and its search simulated different dice (the same tt sample read 0.4852 VDD with the whole cone and 0.5032 VDD with the smaller one, at code 16). The detector is now the first instance of every detector deck, and with it first the two cones read 0.515218 and 0.515217 VDD on that sample.
- **Wake bench passed a footer that conducts while asleep.** With the footer switch gates tied to the first stage of the footer driver (the planted fault), VGND was already at 0 V before `footer_on` rose, and the wake bench read -1.05 ns, a pass. The bench now searches the VGND fall from the `footer_on` edge on, so such a footer gives no value and fails the row. The wake at ss is unchanged at 1.36 ns.
- **A solver step across a trip at fs (open in this tree).** In the CI runs of d52bdea and 567de02 the fs checkerboard run of the retention bench woke the bank 16.5 us after sleep with `valid` still at 1 afterwards, and the bench counted no fall of `valid`. The same deck with its waveforms saved showed the comparator resolving toward `above` at 17.880 us and the next accepted time point 1.3 ns later with `sleep_q` cleared and the footer on, while `valid` had never fallen, `above` had never passed 20 mV and clk had never risen: one step crossed the trip, the chip's wake and the footer turning on, and the flop landed in the wrong state. With a time point every 0.25 ns from 17.860 to 17.900 us, the same deck tripped as designed: `above` rose at 17.881 us, `valid` fell at 17.882 us, the chip's clock rose and the footer turned on at 17.8827 us. The retention deck of this tree still bounds its step at 10 ns alone. Time points every 0.25 ns from 2 to 12 ns after each falling edge of `eval_clk` while asleep are on the drowsy retention branch (425f16b), where the fs retention bench tripped at 16.5 us in both patterns with `valid` falling; they come with that work once its CI passes. The bit count of the runs here holds, since VGND was at 831 mV when the footer turned on, but their `valid_fell` at fs does not.
- **Footer fault voided the wake run instead of failing it.** Once the wake deck ran through `benches/deck.py` (d52bdea), the missing VGND fall under the planted footer fault made ngspice report a failed measure, the bench exited with an error, and sign-off counted the fault as not caught (the CI run of d52bdea). The row starts from VGND at 0.55 VDD, so the deck now holds VGND there through a 1-ohm switch until `foot_src` is halfway up, just before `footer_on` rises, and where VGND is still above 50 mV when the run ends it prints the run's length after the edge, 27.8 ns, a figure that misses the row. Under the fault at ss the row now reads 27.83 ns, missed; on the clean circuit it reads 1.35951 ns against 1.35918 ns before the switch (`signoff sim signoff/bomret.toml wake --corner ss` on both).
- **The model bench never saw the footer turn off.** On ac52a63, whose reference first gated the awake bank by `footer_on` falling, the model's VGND read 21.02, 51.33 and 182.33 mV against 16.16, 47.04 and 180.96 mV from the transistors at 2, 5 and 20 us (tt, 70 C), 30.08% at 2 us against at most 10%. As the eight 3.5/0.15 footer switches turn off, their channel and overlap charge pulls VGND 5.25 mV below ground within half a nanosecond, where the reservoir is still below threshold and VGND's capacitance small, and VGND climbs back through 0 V only after about 0.5 us. The reference had started with `footer_on` low and VGND set to 0 V, so the row read 0.77% and neither side saw the step. The model now takes the step at each corner from a short transient of the operating-point deck and adds it as `footer_on` leaves 1: 15.92, 46.46 and 178.56 mV, 1.49% (model bench on 392c4f5).
- **CI over its time on a slower machine.** The project's CI of 79d5a4c did not finish inside its 7200 s, and the clean-clone run of 6cf1825 here took 8198 s, on a machine that took about twice the CPU time of d52bdea's for the same decks. Three things besides the machine made the run long. The margin bench ran the trim bench's search and ramps of the same five dies at every corner again, every whole-circuit bench ran the nominal die's search again, and the power, eval_clk_stopped and sense_ramp benches started their whole-circuit runs about 80 minutes in, since sign-off starts benches in the order of the rows and theirs follow the specification's. Runs of the very same deck are now shared between benches, the retention bench starts the others' whole-circuit runs at its corner, and the two configurations run side by side (section CI budget). The clean-clone run of a1727ae passed in 5743 s.

## Trip delay on the extracted detector

The trip_delay row counts one evaluation period plus the decision at the trip, where the fine ramp leaves at most 0.0005 VDD of overdrive. The worst in the CI run of 2d84f2e was 1012.9 ns at ss, against 1010. On a nominal die at ss the comparator outputs start to fall 1.0 ns after `fire`, fall together to about 0.8 V by 4 to 5 ns while the input pair discharges them, and regenerate by about 8 ns. `above` crosses half the supply 2 ns after `outn` falls under 0.3 V. The decision time grows with the logarithm of the overdrive, so the worst of ten samples is the one whose ramp step landed closest to its trip.

We drew three changes, each passed DRC and LVS, and ran `signoff sim signoff/bomret.toml trim --corner ss --samples 0` in a copy of the tree at 94385b0 with its own logic. The nominal die trimmed to code 16 each time.

| Change | Trip (VDD) | Decision (ns) |
|---|---|---|
| none | 0.49797 | 10.53 |
| trip latch decode devices 0.84 um wide instead of 0.42 | 0.49747 | 11.85 |
| header drive devices 0.42 um wide instead of 0.84, since four of them load the outputs | 0.49797 | 10.17 |
| fire buffer second stage 1.6 times wider | 0.49797 | 10.47 |

None gains the 3 ns that the worst sample needs, and none was kept. With the 4.3 um ladder unit, which came after these runs, the nominal die at ss decides in 11.03 ns, and the worst in the CI run of 4a644bd was 1014.1 ns (ss sample 6). The delay is set by the input pair, which discharges the outputs from a common mode of 0.5 VDD at 1.62 V. A wider pair kicks the fixed node harder, and the kick is already 0.0049 of its 0.005 VDD. A larger filter capacitor would take the kick but slow the settling, which misses its own row. The row stays open as out of reach. The 3 ns beyond it add under 0.1 mV of VGND rise at fs, where VGND rises about 29 mV per period from the trip.

## Trim search on transistors

The trim bench runs the logic's own search: the synthesised cells of the detector's cone, the extracted detector, the sense pin forced to 0.90 V through the tester's 1 kOhm at 1.80 V and 27 C, and one transient of 6.4 us in which `done` must rise at the sixth rising edge of `eval_clk`. Outside test mode the search's registers sit in reset, so the ramps run on the same cone with `test` held low, where the build ties every net that is then constant to its rail (20 of the 51 cells remain). On a nominal die at tt both cones read the same trip to 0.000001 VDD. Before the search moved into the logic, the bench drove each trial's code on `trim` from its control loop, one transient a trial. On the nominal die at tt with the same extracted detector, both returned code 16 and the same trimmed trip, 0.50146 VDD (`signoff sim signoff/bomret.toml trim --corner tt --samples 0`, the control-loop search in a copy of the tree at 94385b0, the logic's search on the working tree that followed). No test-mode trial left `above` set into the next high phase.

In the CI run of 4a644bd, the first with the logic's search and the 4.3 um ladder unit, the trimmed spread at ss and sf was 0.0031 and 0.0029 VDD (one sigma) with a worst error of -0.0095 VDD, against 0.0016 and 0.0017 in the run of 2d84f2e. The mismatch draws differ between the two runs, since the netlists differ. On ss sample 2, rerun with the search's waveforms saved, the trial at code 14 read VGND below the tap with VGND 30.7 mV above the fixed node at the decision, and the trial at code 13 read it above with 41.6 mV, so the search kept code 13. In use at 1.62 V and 0 C the same die's trip at code 16 sat 0.0098 VDD (16 mV) above its tap, and code 14 would have trimmed it to 0.4998 VDD. Its comparator offset thus differs by at least 9 mV between the search at 1.80 V and 27 C and use at 1.62 V and 0 C. Whether the search's back-to-back trials (each starting from the last one's residue on the filter, where the control-loop search started each trial from a discharged ladder) add to this was not separated. The trimmed trip stays within 0.4905 to 0.5035 VDD over every corner and sample.

On every tt sample of the CI run of 567de02 the trimmed trip lies 0.0033 to 0.0068 VDD below 0.50 VDD, though the search runs at tt's own 1.80 V and 27 C. Sample 2 was run again with the whole logic cone for the ramps and a 5 ns bound on the search's step, and gave the same code and trip, so neither lever of the CI budget causes it. The search decides on a window of 156 units with the test unit in and the tester's source on the sense pin, and use on 155 units with the bank on the pin; we did not separate the two.

## Release check

`signoff run --release` on each configuration, on the tree of 5b90f4d, whose benches ran the same simulations as 567de02, gave SIGNOFF OPEN for the macro, with trip_delay (1014.3 ns at ss sample 1, against 1010 ns) open and carried by its three attempts' records as out of reach, and SIGNOFF PASS for the drawn detector. A first release run, on 68292cb, had stopped on three errors, each mended before the second: the margin bench checked the deck's held levels to a tolerance finer than the six digits that the deck prints, the power run at ff ended before the trip, and the records of the three attempts were named but did not exist as files.

## Model parameters

The model bench takes every parameter from the bank and the detector at the corner it is given. VGND's rise rate comes from VGND held at six levels (0, 1/16, 1/8, 1/4, 1/2 and 3/4 of the saturation voltage), each for 450 ns, as the current into the held node over the capacitance that a 10 mV lift charges. A free transient of a few hundred nanoseconds was tried first and gave negative rates at ss and 0 C, where VGND moves a few microvolts per microsecond. The saturation voltage comes from an operating point with the footer off, the read latches set by `.ic` and the cells by `.nodeset`. With nodesets alone the latches ended metastable at tt (0 and 27 C) and at ss (27 and 70 C). The cells are collapsed at the saturation voltage at every corner, so their split there is printed and not checked; at every held level and with the footer on, cells and latches are checked, and a fallback to a transient operating point fails the bench.

VGND's step as the footer turns off comes from a third short transient of the operating-point deck: the awake bank is gated by `footer_on` falling at 100 ns from the top level's own output cell (`sky130_fd_sc_hd__clkinv_1`), and the step is the lowest VGND within 20 ns of `footer_on` crossing VDD/2, less VGND over the 30 ns before the edge. The model adds it to VGND each time `footer_on` leaves 1, and below the lowest held level (0 V) it holds the rise rate there. The bench's transistor reference is gated the same way, and its samples at 2, 5 and 20 us count from that crossing.

The bank decks of the model bench run with `gmin=1e-15` and `abstol=1e-15`. With the kit's default gmin of 1e-12 S the bank's currents at cold corners are distorted: at ss and 0 C the gated current read 2.5 nA against 0.19 nA, and the saturation voltage 1.01 V against 1.33 V. At tt and 27 C the awake bank draws 3.93 nA with the smaller gmin, against the 6.6 nA of the power bench in the CI run of 4a644bd, which kept the kit's default. The power and gated benches now run at a gmin of 1e-15 S as well.

The footer fault (its switch gates tied to the first stage of the driver) was run through the model bench once, at tt and 70 C, in a copy of the tree at 68292cb with the patch applied. The bench stopped at its first check: with the footer on only while asleep, every cell of the awake bank collapsed (split 0.0000 V). With that check and the two after it turned into messages in the copy, the bench went on and every parameter moved: vsat from 1545.6 mV to 0.0017 mV, r_footer from 30.5 to 3027 Ohm, c_vgnd from 13.19 to 96 pF and the rise rate at VGND 0 from 10690 to 43.6 V/s (the clean values from `make model_records` on the same tree). The model_agreement row then read 0.026%, a pass, because the model and the transistors both kept VGND at 0 V. So the fault moves every parameter of the model, and the bench's own checks, not the agreement row, catch it.

The records (`make model_records`) run the model bench at every corner and at 0, 27 and 70 C without the search and the 20 us reference, keep the trim offset found at 1.80 V and 27 C at every temperature, and integrate the model with steps that lengthen while VGND moves less than 1 mV a step. The ff crossing at 70 C comes out at 35.4 us, against 36.5 us in the power bench of the CI run of 2d84f2e, and the fs crossing at 15.5 us, where the retention bench saw `valid` fall at 15.8 us with code 15 and at 16.5 us with code 16.

A slower `eval_clk` does not keep the margin. The records also run the logic's RTL around the model at ff and 70 C with sleep sampled 1 ns after a rising edge of `eval_clk` (`slow_eval.csv`). At the specified 1 us the first decision comes 2.50 us after sleep with VGND at 192.5 mV. At 33.1 us, the longest period that the datasheet of 4a644bd gave for ff at 70 C, the detector arms at the second rising edge (66.2 us) and first decides at 82.75 us, with VGND at 1458.3 mV against a flip level of 1462.4 mV, and `valid` is still 1 there. That table counted one period of rise from the trip and left out the 2.5 periods before the first decision. It is withdrawn, and gated retention keeps `eval_clk` at 1 MHz.

## Logic flow

The flow (`flow/run.sh`) runs the stock OpenROAD flow on `rtl/bomret_logic.sv` through its slang front end, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of sky130_fd_sc_hd, a derate of 0.95 early and 1.05 late, and timing repaired after the clock tree against the SDC sourced again. Port delays are 20% of their clock's period outside the macro, counted from the mean clock arrival at the registers. `sa_done` counts from the falling edge of clk (at most 3 ns), `above` from the falling edge of `eval_clk` (at most 20 ns, the extracted detector decides in up to 13 ns), and `select` against that falling edge, since the taps must settle before the decision. The trim search samples `above` at the rising edge of `eval_clk` at which `arm` falls and clears it. The SDC takes 0.3 ns for `arm` and the latch together at ff, which was not measured. The trim bench runs that search on transistors at 1.80 V and 27 C in every sample, where a lost decision would show as a wrong code and a trimmed trip off its row.

## Cell flip level

A cell has flipped when a wake does not restore it. The margin bench forces VGND through a relay to a level, holds it with the footer off (100 us at ff, 20 us at fs, 10 us elsewhere), opens the relay, turns the footer on, and reads every cell 50 ns later. A cell whose nodes are not at least VDD/2 apart the right way round is lost. Each level starts again from the stored pattern. The flip level is the lowest held level after which any cell is lost, in either the checkerboard or its inverse.

The checkerboard is tried first at VDD minus 10 mV. Where that wake loses a cell, six halvings of the bracket between the trimmed trip and that level follow, each level chosen by the last one's outcome, so the bracket ends 13 to 16 mV wide, or narrower where the inverse refines it. The inverse is then tried at the checkerboard's highest restored level. If it restores there, the bank's flip lies in the checkerboard's bracket; otherwise the inverse is bisected below that level. Where no wake at VDD minus 10 mV lost a cell, that level is reported as a lower bound with `flip_found = 0`. The deck runs each bisection in ngspice's control language, and the bench judges every level's record again and checks that the deck's levels follow from those outcomes.

The margin takes the safe end of both brackets: the flip level at the highest level that every wake restored (`flip_low_mv`, with `flip_high_mv` the lowest lost level), and the trip at the upper end of the fine ramp's bracket (`trip_high_mv`, 0.00025 VDD above `trip_mv`). The hold at fs is 20 us, longer than the 15.5 to 16.5 us from sleep to the trip there. On a nominal die at fs (`signoff sim signoff/bomret.toml margin --corner fs --samples 0` on the working tree after 68292cb) the margin is 232.9 mV (flip 1075.0 to 1087.4 mV, trip 813.6 mV, rise 28.0 mV). The bench of 4a644bd, with the coarse trip, the midpoint of its flip bracket and a 10 us hold, read 227.5 mV on the bank of 5fe7449 (section Long holds).

The sign of q - qb on a ramp is not a flip, and it can err either way:

- At tt a single cell (typical models, 27 C) with VGND ramped to VDD minus 10 mV over 70 us still had q - qb at 0.36 V, and 0.29 V after a further 1 ms there. The low node stops following VGND once the pull-down's gate-source voltage falls below its threshold, which more than 1.4 V of source-body bias raises. Every device on the node is then off, so the node floats about 0.3 V below VGND and drifts up over milliseconds. A copy of the cell with zero junction areas held the same way, so the drain junction plays no part. Such a cell keeps the right sign for as long as a ramp lasts and can still come back wrong after a long hold.
- At fs on a nominal die a ramp of 50 mV/us first turned a cell's sign at 1.271 V, while a wake lost cells from 1.134 V held for 10 us and restored every cell from 1.089 V.

The wake needs a bounded time step. With no limit, every cell of the nominal die at fs read wrong after a wake from 1.089 V. With breakpoints every 20, 100 or 200 ps over the first 5 to 10 ns of the wake, every cell came back from 1.089 V and cells were lost from 1.134 V, so the bench places one every 200 ps over the first 5 ns.

## Corner crossings

Each block's shortest bench was run once, outside CI, on a nominal die at six crossings of process, supply, temperature and passives: sf and fs at 1.62 V and 0 C, ff at 1.62 V and 70 C with low passives, ss at 1.62 V and 70 C with high passives, and the resistors opposite to the transistors (ss at 1.62 V and 0 C with low passives, ff at 1.98 V and 70 C with high passives). `make crossings` runs them from `crossings/crossings.toml` and prints every figure that has a row beside its limit. The run on 5fe7449 took 1050 s of wall time on three cores (48 CPU minutes). Every row was met there, except as follows.

- The test-mode shorting switch (16/0.15) measured 0.0523 of a unit at ss with low passives and 0 C, against 0.05 allowed. It was 0.044 or less wherever the resistors were high or the die hot. The switch is now 20/0.15, which reads 0.0422 there and 0.0351 at sf, 0 C (reruns of the tap-settling bench at those two crossings on d6d7faf's circuit). The `test_unit_short_cold` row holds sf at 0 C in CI.
- The tap-settling bench stopped at sf and at ss with low passives, both at 0 C. It held VGND 0.01 VDD below each code's nominal tap, and the code-31 tap settles at 0.5900 VDD there, exactly on VGND, so the first evaluation tripped. The bench now holds VGND 0.01 VDD below the settled tap, and settling, kick and header gate were met at both crossings.
- The gated ratio is a row at ff and 70 C only. At 0 C the bank draws about 2.5 nA whether gated or not (94% at ss with low passives), and where VGND does not settle from the ff starting level the bench prints no ratio.

The retention margin at 1.62 V was a lower bound (804 mV) at every crossing but the two ff ones (484.7 mV at 1.62 V, 725.7 mV with high passives), because no wake up to VDD minus 10 mV lost a cell.

## Long holds

`make long_hold` reruns the margin bench with every level held 1 ms. Each figure below is from a nominal die, on the bank of 5fe7449 (the bank has not changed since).

| Corner | Hold | Flip level | Margin |
|---|---|---|---|
| tt | 1 ms | above 1790 mV (no cell lost) | at least 895 mV |
| ff | 10 us | 1726.6 mV | 716.9 mV |
| ff | 100 us | 1564.3 mV | 554.7 mV |
| ff | 1 ms | 1559.4 mV | 561.4 mV |
| fs | 10 us | 1093.4 mV | 227.5 mV |
| fs | 100 us | 1093.4 mV | 250.2 mV |
| fs | 1 ms | 1066.9 mV | 223.7 mV |

Flip levels carry a resolution of 13 to 16 mV. At ff the 10 us hold read the flip 167 mV above the 1 ms hold, so the margin bench holds each level 100 us at ff, which came within 5 mV of 1 ms, and 10 us elsewhere. On the five mismatch samples at ff the flip levels at 100 us in CI (1461.3 to 1494.5 mV) matched those of a 10 us run, so the nominal die's cells, all alike, are the ones that drift. At fs the 10 us hold reads the flip 26.5 mV above the 1 ms hold, and 100 us did no better. The margin bench now holds each level 20 us at fs, longer than the time from sleep to the trip there, and takes the low end of the flip bracket. At tt no cell was lost after 1 ms either, the same lower bound as with 10 us. The margins also differ in trip and rise. The ff runs at 10 and 100 us came after the test-unit switch was widened, and the fs run at 10 us had half of today's reservoir (rise 50.6 against 27.9 mV).


## Stopped eval_clk

The `eval_clk_stopped` bench stops `eval_clk` at ff 2 us into sleep, high in one run and low in the other, and counts cells lost while `valid` still reads 1 (a cell holding under 100 mV toward its bit counts as lost). Over the 20 us of the CI run the reservoir keeps VGND at 0.37 VDD, below the trip, so nothing is lost and the stretch row shows nothing. `make eval_clk_long` gates for 120 us instead. Run on the circuit of d6d7faf, it showed what the README's rule that `eval_clk` must run while asleep protects against:

| | Stopped high | Stopped low |
|---|---|---|
| VGND crossed 0.5 VDD | 36.2 us | 36.2 us |
| `valid` | still 1 at the wake | fell at 59.2 us, VGND at 0.636 VDD |
| every cell collapsed | 101.9 us (VGND 1.57 V) | the same, after `valid` fell |
| bits read wrong after the wake | 159 | 111 |
| cells lost while `valid` read 1 | 256 | 0 |
| detector current while stopped (20 us runs) | 2.39 uA | 2.72 uA |

- Stopped high, `power` stays high, so the header holds the ladder on and the comparator never decides again.
- Stopped low after arming, `fire` is held. The header and comparator then oscillate with a period of about 0.91 us, with peaks of 20 to 25 uA, and the stray decisions trip late. On the bank before the reservoir, trapezoidal and Gear integration disagreed on whether `above` was set at all.
- Bits read back after a collapse depend on the time step and the integration method, so the bench counts collapsed cells, not only read errors.

A missing-clock check that clears `valid` would enforce the rule inside the macro. It is not built.

## Solver tolerance of the detector benches

The trim bench was run at ss over its 10 mismatch samples at three values of reltol (`make convergence` reruns the last two). Codes agreed in every run. Against 1e-5, a reltol of 1e-4 moved 17 of the 20 trips by one or two steps of the fine ramp, 4 of them by 0.0010 VDD, which is more than the 0.0005 VDD allowed. A reltol of 1e-6 moved none of the 20 trips read at 1e-5, so the detector benches run at 1e-5. A run at 1e-5 takes about 1.4 times the CPU of one at 1e-4.

| Sample | Code | Trimmed, 1e-4 | Trimmed, 1e-5 | Trimmed, 1e-6 | Code 16, 1e-4 | Code 16, 1e-5 | Code 16, 1e-6 |
|---|---|---|---|---|---|---|---|
| 1 | 17 | 0.49492 | 0.49492 | 0.49492 | 0.48797 | 0.48897 | 0.48897 |
| 2 | 17 | 0.49742 | 0.49692 | 0.49692 | 0.48997 | 0.49097 | 0.49097 |
| 3 | 19 | 0.49533 | 0.49583 | 0.49583 | 0.47647 | 0.47747 | 0.47747 |
| 4 | 18 | 0.49537 | 0.49487 | 0.49487 | 0.48147 | 0.48197 | 0.48197 |
| 5 | 15 | 0.49602 | 0.49652 | 0.49652 | 0.50197 | 0.50247 | 0.50247 |
| 6 | 16 | 0.49697 | 0.49697 | 0.49697 | 0.49697 | 0.49697 | 0.49697 |
| 7 | 14 | 0.49657 | 0.49707 | 0.49707 | 0.50997 | 0.51047 | 0.51047 |
| 8 | 18 | 0.49637 | 0.49687 | 0.49687 | 0.48397 | 0.48447 | 0.48447 |
| 9 | 17 | 0.49592 | 0.49692 | 0.49692 | 0.48997 | 0.49047 | 0.49047 |
| 10 | 16 | 0.49447 | 0.49497 | 0.49497 | 0.49447 | 0.49497 | 0.49497 |

Every figure is in VDD, from `signoff sim signoff/bomret.toml trim --corner ss` with `BOMRET_RELTOL` set, on the circuit of a99986e, before the shorting switch of the test-mode unit was widened from 12 to 16 um.

## CI budget

CI aims at 30 minutes on eight cores, inside the machine's 23 GB with no swap. Each ngspice run of a command bench books its CPU seconds and peak resident memory in `costs.txt` of its run folder, and `.ci/run` starts a sampler (`scripts/ci_costs.py`) that books every process under the project to its run folder and records the machine's peak memory in use. An earlier version of these notes put 3.5 minutes of every whole-circuit run into ngspice's subcircuit and parameter expansion. That figure came from a deck run by hand without the `.spiceinit` that sign-off writes (`set ngbehavior=hsa`, which keeps only the model bin that each kit transistor uses). Under it, the subcircuit and parameter expansion of the retention circuit takes 12 s, and the circuit reaches its first time point in about 16 s, so the time of a whole-circuit run is in its transient.

A whole-circuit simulation spends about three quarters of its time in the accesses at 50 MHz: the reset, 64 writes and 64 reads of a retention run take about 11 of its 16 CPU minutes, and the 20 us of gating the rest. Each access takes about 70 time points at about 5.5 Newton iterations each, three quarters of which go into evaluating the 3,100 to 3,400 kit transistors. Its memory (2.3 to 2.5 GB) is held from the netlist's expansion on, before the first time point.

The table sets a sign-off run of the tree of 4a644bd, made here before the levers below, beside the project's CI run of d52bdea on record, after them. CPU minutes are summed over a bench's runs, and minutes a run are the wall time of one run at one corner or sample, its simulations side by side where it has two.

| Bench | Runs | CPU minutes, 4a644bd | CPU minutes, d52bdea | Minutes a run, d52bdea | Peak MB a simulation, d52bdea |
|---|---|---|---|---|---|
| retention | 5 | 134 | 132 | 13.4 to 28.1 | 2324 |
| trim | 50 | 209 | 77 | 1.4 to 13.8 | 606 |
| margin | 25 | 64 (15 of 25 runs booked) | 79 | 1.8 to 7.0 | 1680 |
| sense_ramp | 5 | 49 | 41 | 8.7 to 17.4 | 2324 |
| eval_clk_stopped | 1 | 21 | 19 | 10.7 | 2357 |
| power | 2 | 10 | 12 | 4.2 to 8.4 | 2547 |
| evaluate | 1 | 7 | 2 | 1.6 | 879 |
| tap_settling | 4 | 5 | 2 | 0.5 | 327 |
| read_timing | 2 | 4 | 4 | 2.6 to 5.5 | 2327 |
| model | 1 | 3 | 2 | 2.5 | 1605 |
| the others | | about 10 | 8 | | |
| total | | 516 | 378 | | |
| wall time of the whole run | | 81.6 minutes | 58.5 minutes | | |
| peak memory in use on the machine | | 21.5 GB, with other runs beside | 16.6 GB | | |

The levers, each measured on one bench at one corner before it went in:

- Trim and margin: the ramps run on the logic cone with `test` held low, where the search's registers sit in reset; the build ties every net that is then constant to its rail (`scripts/logic_to_spice.py --hold test=0`), which leaves 20 of the cone's 51 cells. A ramp of 17 us took 24.6 s of CPU instead of 39.5 s, and the trip on a nominal die at tt read 0.503217 VDD with either cone. The coarse ramp spans 0.036 VDD around the trip that the search predicts at 0.004 VDD a period, and the fine ramp the coarse bracket with 0.001 VDD either side, so a code takes 10 and 13 decisions instead of 15 and 18. A ramp that misses is run again wider; none did in CI. Ramps and the search take steps of up to 50 ns instead of 10 and 5 ns, which cut the search from 36.4 to 27.6 s (a nominal die at fs returned code 16 either way, with a decision delay of 5.62 and 5.647 ns). On a nominal die at tt the trim bench read a trip of 0.50174 VDD, a decision of 4.27 ns and a kick of 0.00386 VDD, against 0.50146 VDD, 4.44 ns and 0.00384 VDD from the bench of 4a644bd: the ramps' decisions now fall on another grid, which moves the midpoint within the 0.0005 VDD step that resolves it, and the decision time with the overdrive that the grid leaves.
- Margin: the flip level comes from a bisection of held levels instead of ten levels a pattern, and the inverse starts at the checkerboard's highest restored level, so a corner where nothing flips holds two levels and fs and ff hold eight. The bench now takes the fine-ramp trip and holds 20 us at fs (section Cell flip level), which cost time.
- Whole-circuit benches: the checkerboard and the inverse of the retention bench, and the two stops of the stopped-clock bench, run as two simulations side by side, so no simulation of the retention bench runs much over 16 CPU minutes. The benches that hold `test` low all through (retention, sense_ramp, eval_clk_stopped, read_timing) carry the whole logic with `test` held low as well, 856 of its 1,174 transistors, which cut their memory from 2.5 to 2.3 GB and their CPU by about 8%. The read_timing bench at ss read 0.58934 ns and 1629.2 mV with it, against 0.589336 ns and 1629.16 mV with the whole netlist. The power and evaluate benches keep the whole netlist, since they report the logic's current. The sense ramp spans 0.46 to 0.54 VDD instead of 0.44 to 0.56, which still passes 0.47 and 0.53 VDD at 0.01 VDD per microsecond. Each whole-circuit bench adds the nominal die's search (about 0.5 CPU minutes), which finding 27 of the design review asks for.
- Evaluate: a step bound of 20 ns instead of 2 ns over the 50 us with `eval_clk` parked took the bench from 341 to 78 s, and the mean current at tt from 1.76262 to 1.76693 uA (code 16 in both; 1.7529 uA with code 15 and 2 ns in the CI run of 4a644bd).
- Memory: every simulation of a command bench takes one of eight CPU slots, and a whole-circuit one first one of five whole-circuit slots, flock'd files under `build/slots/` (`python/bomret/run.py`). The wake, gated and standby decks run through `benches/deck.py` for the same reason. Five whole-circuit simulations and three others hold at most about 5 x 2.5 + 3 x 1.7 = 17.6 GB. Without the CPU slots, sign-off's eight benches ran ten simulations at once in the `--release` run of 5b90f4d, which peaked at 19.5 GB on the machine.
- Order: sign-off starts benches in the order of their first row, so the whole-circuit rows of the project's own come first among its rows.

Levers tried and dropped, each on one whole-circuit deck:

| Lever | Time | Why it was dropped |
|---|---|---|
| ngspice device bypass | -15 to -20% | froze the slow leakage of held cells (section Design failures) |
| charge tolerance of 1e-13 C instead of 1e-14 | -29% (access cycles -35%) | the fs checkerboard read 24 bits wrong, against none at the default |
| truncation-error factor (trtol) of 14 instead of 7 | -13% | VGND at the wake read 568 instead of 659 mV at fs; not shown harmless |
| step bound of 50 ns through gating | -9% | a false trip at tt (section Design failures) |
| 300 ps pin edges instead of 100 ps | -5% | too small to matter |
| ngspice's own sparse solver instead of KLU | +63% | slower |

The project's CI ran d52bdea on a clean clone in 3508 s (58.5 minutes) with 381 minutes of user and 4.7 of system CPU time, and its sampler read 16.6 GB in use on the machine at the peak, 16.2 GB of it held by CI's own processes. That run failed at its very end, in the planted footer fault, which voided the wake run instead of failing it (section Design failures). The clean-clone run of 567de02 here, with that repaired, passed: SIGNOFF OPEN for the macro with trip_delay alone open, and SIGNOFF PASS for the drawn detector. It took 4149 s and 445 CPU minutes, because the first sizing runs of the drowsy clamp (about 40 bank simulations, up to six at once) ran beside it, and the machine peaked at 21.7 GB, against 15.4 GB held by CI. Its longest single simulation was the tt checkerboard of the retention bench, 19.0 minutes of wall time and 16.7 of CPU.

The clean-clone run of 6cf1825 took 8198 s with 851 minutes of user and 7.8 of system CPU time, and the sampler read 17.1 GB in use at the peak. Every bench that it shares with d52bdea ran the same decks, and took 2.1 to 2.8 times the CPU (retention 269 against 132 minutes, trim 218 against 77, margin 165 against 79, sense_ramp 111 against 41), so the machine was about 2.3 times slower per CPU second that day. The ss run of the retention bench passed its 60-minute time-out and the ss run of sense_ramp its 45 minutes, which left function_corners, the sense_ramp rows and first_access without a value at ss, and the verdict was SIGNOFF FAIL. Run alone afterwards on the same tree, the ss retention bench read 0 bit errors with `valid` held in both patterns (1743 and 1765 CPU seconds) and the ss sense_ramp bench met its three rows and first_access (1492 CPU seconds). The project's CI run of fd9aace, with the same benches, passed in 3772 s.

### Shared and early runs

A model of sign-off's scheduling (eight bench runs at once in the order of the rows, eight CPU and five whole-circuit slots), fed with the CPU seconds of every simulation of the clean-clone run of 6cf1825, put the macro's sign-off at 126 minutes, against the 131 that it took. It showed where the time went beyond the slower machine:

- The margin bench ran the same search and trimmed ramps as the trim bench for samples 1 to 5 of every corner, with identical records (73 CPU minutes).
- Each of the 16 whole-circuit bench runs ran the nominal die's search, which has 6 distinct decks.
- The power, eval_clk_stopped and sense_ramp benches started about 80 minutes in, behind the 75 trim and margin runs, and their 15- to 25-minute simulations ended the run.
- The retention bench's 60 minutes counted its waits for a whole-circuit slot, and the ss run was cut off.
- The detector's configuration ran after the macro's, for 5.6 minutes.

A shared run (`python/bomret/run.py`) is kept under `build/shared/` by a digest of the deck with the project's includes expanded, only the subcircuits that it reaches, the kit's files by their digest, the start-up file and the ngspice program. A bench that asks for a run in progress waits on its lock, which is taken before any slot. The trim bench now runs the ramps of the trimmed code and of code 16 as separate decks, so the margin bench's ramps are the trim bench's. The power, stopped-clock and ramp decks are built in one place (`python/bomret/early.py`), and the retention bench starts those due at its corner beside its own two, so that every whole-circuit simulation queues from the start. Time-outs count waits for slots, so the retention bench has 115 minutes and the other whole-circuit benches 90. The model put the sign-off at about 95 minutes on the machine of 6cf1825.

Before the run, `signoff sim` at tt on this tree gave the same figures as the run of 6cf1825 for the trim bench (10 samples), the margin bench (5 samples, whose searches and ramps were all read from the trim bench's runs), and the retention, power and sense_ramp benches, the last two read from the retention bench's runs. The clean-clone run of a1727ae then passed in 5743 s (95.7 minutes), with 738 minutes of user and 7.1 of system CPU time and 17.4 GB in use at the peak. Every row read the same value as in the run of 6cf1825, where that run gave one. Its sampler books a shared run by its deck:

| Runs | Simulations | CPU minutes | Minutes a simulation |
|---|---|---|---|
| retention, own patterns | 10 | 247 | 23.2 to 27.0 |
| sense ramp, started by the retention bench | 5 | 89 | 16.2 to 19.9 |
| trim search and ramps, shared with the margin bench | 250 | 207 | 0.3 to 1.9 |
| margin holds | 25 runs | 87 | 1.4 to 10.4 a run |
| power and stopped clock, started by the retention bench | 4 | 67 | 14.0 to 18.9 |
| nominal die's search | 6 | 8 | 1.3 to 1.6 |
| the others | | 40 | |
| total | | 745 | |

The run ended with the tt retention bench at 95 minutes. Its own simulations had found no whole-circuit slot until 46 minutes in, since a slot goes to whichever simulation asks first after it comes free, and its simulations were among the last to get one. The other runs had ended by 94 minutes, so the run's end was set by its CPU time over eight cores (93 minutes) as well.

CI misses its 30-minute aim by about a factor of three on this machine. Its whole-circuit simulations need about 410 CPU minutes, which five slots cannot get through in under about 82 minutes, and three quarters of a whole-circuit run are its accesses at 50 MHz, which the locked function rows ask for at every corner. Thirty minutes would need whole-circuit rows at fewer corners than the specification locks.
