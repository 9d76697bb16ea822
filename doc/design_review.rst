Design review
=============

The architecture was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand and reported only faults they could show with a failing case. The plan was fixed for each finding below and no requirement was eased. The last column says whether the covering test exists in the repository yet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 24 8

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - Bank awake with ``eval_clk`` parked low. The comparator sits in its firing phase with the tap at 0 V and VGND a few mV up, so ``above`` sets as soon as sleep enables the latch and ``valid`` clears with VGND at 0 V.
     - serious
     - ``arm`` rises only at a rising edge of ``eval_clk`` while asleep or in test and clears at once on wake. While ``arm`` is low the comparator is in reset, the header is off and the latch is clear.
     - ``evaluate`` bench (``eval_clk`` parked 50 us, sleep entered in each phase with VGND at 0.1 VDD, prints ``arm_early`` and ``above_rose``). Logic testbench case.
     - yes
   * - A trip clears ``valid``, the chip wakes, refills 10 of 64 words and sleeps again. ``valid`` reads 1 over 54 stale words because any write set it.
     - serious
     - New input ``validate`` sets ``valid`` once the whole bank is written. Writes leave ``valid`` alone.
     - Logic testbench: trip, wake, partial refill, sleep, wake.
     - yes
   * - Tap mux of transmission gates at ss, 1.62 V, 0 C. A 1 um gate measures about 120 kOhm at a mid-rail tap and five in series behind the ladder cannot settle to 0.002 VDD in 500 ns.
     - serious
     - The comparator reads one fixed ladder node. Trim moves the powered window with switch trees that stay within 0.2 VDD of their rail.
     - Trim bench at ss and fs with codes 0, 16 and 31 forced, node within 0.002 VDD of its DC value at the falling edge.
     - no (checked once on the first cut, see notes)
   * - One rising edge of clk fired the sense amplifiers, started precharge, dropped the wordline and changed the column. At ff the equaliser collapses the bitlines faster than a StrongARM resolves at ss.
     - serious
     - The rising edge starts the access, the falling edge drops the wordline and fires the amplifiers, and precharge starts from the amplifiers' own done signals.
     - ``read_timing`` bench at ff and ss, timing each amplifier's ``sa_done`` against precharge start and column change (``read_split``, ``read_dataline``, ``read_burst_errors`` and ``read_burst_cells`` rows).
     - yes
   * - Model at tt, 70 C. A single exponential fitted to the saturation voltage and the initial slope misses by 10 to 45% mid-rise, and VGND may saturate below the trip.
     - serious
     - The model integrates dV/dt = r(V) from an operating point and short transients at three or more levels. The margin's rise is measured from VGND started at the trip.
     - ``model_agreement`` row and a unit test of the rate fit.
     - no
   * - Detection latency was stated as 0.5 to 1.5 us. With a rise of 0.3 V/us at fs the cells could flip while the margin still read above 100 mV.
     - serious
     - ``above`` clears ``valid`` directly, so the latency is at most one period plus the comparator and latch delay.
     - ``margin`` bench (rise over one period from the trip). Trim bench delay from tap crossing to ``above``.
     - yes
   * - The trip budget took half a step for the search, counted noise once and left out node settling. Added up it exceeded 0.03 VDD.
     - serious
     - Budget rewritten with signs, -0.0275 and +0.022 VDD, with offset drift held to 0.008 VDD.
     - ``trip_trimmed`` at every corner and mismatch sample, ``trip_untrimmed`` reported.
     - yes
   * - Detector standby at ff left out the cells that drive it (select complements, header and clock drivers), 6.6 to 9.9 nA against 5 nA allowed.
     - serious
     - The detector owns its local drivers as its own long-channel or stacked transistors, all inside the standby budget.
     - ``standby`` bench at codes 00000 and 11111 with VGND at 0 and at the trip.
     - yes
   * - CI time. With clk running through the gated interval a retention run took about 25 minutes a corner.
     - serious
     - clk parked while gated, KLU for transients, only measured nodes saved, and a CPU table from timed runs.
     - Timed runs in the notes. CI wall time recorded.
     - yes
   * - No corner combined strong PMOS leakage with a weak, body-biased pull-down at 1.62 V and 70 C.
     - serious
     - sf is run at 1.62 V and 70 C, fs at 1.62 V and 0 C. sf cold and ff at 1.62 V, 70 C are run outside CI.
     - ``function_corners`` and ``retention_margin`` at sf. Crossing runs.
     - yes
   * - ``eval_clk`` stops while the bank is asleep. No decision is made and ``valid`` stays 1 while cells can flip at hot corners. Stopped high, the header also stays on.
     - serious
     - The datasheet requires ``eval_clk`` while asleep and states that a stop leaves ``valid`` unguarded.
     - ``eval_clk_stopped`` bench at ff, stopped high and low 2 us into 20 us of sleep (stretch row), and ``make eval_clk_long`` over 120 us, where stopped high lost every cell with ``valid`` still set.
     - yes

Review of the first circuit
---------------------------

The first circuit was reviewed once it worked at every corner on its schematic, by reading its netlists, benches and logic and by simulating the cases below. A proposed change to the evaluation window was reviewed in turn and set aside. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 24 8

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - The margin bench calls a cell held while q - qb keeps its sign on a 20 mV/us ramp. At ff one cell kept the right sign for 35 us at VGND = 1.50 V and read wrong after waking, and at tt cells held 1 ms were lost from 1.40 V where the ramp found nothing.
     - serious
     - A flip is data not restored after a hold and a wake through the footer. A bisection of held levels from VDD minus 10 mV down to the trip brackets the flip to 13 to 16 mV. The hold is 100 us at ff, 20 us at fs and 10 us elsewhere. A ramp was dropped as the bracket, because its sign change at fs came 180 mV above the level a wake lost.
     - ``margin`` bench by hold and wake, unit tests of the flip rule (a right sign but a wrong value after the wake is a flip), and ``make long_hold`` with 1 ms holds at tt and ff outside CI.
     - yes
   * - Trim widened the spread at ss (trimmed sigma 0.0052 VDD, untrimmed 0.0045), because the search truncated by half a step on average and the ramp read the trip on a 0.003 VDD grid locked to the tap.
     - serious
     - A test-mode unit lowers every tap by 0.4 to 0.6 of a step, so the search lands on the nearest tap. Its shorting switch is under 0.05 of a unit. The trip is read from the decisions of a 0.0005 VDD per period ramp.
     - ``trim`` bench (``trip_vdd``, ``trip_untrimmed_vdd``, ``resolution_vdd``), the ``trip_resolution`` row and the ``test_unit_short`` row. Unit test recovering a threshold between decisions.
     - yes
   * - The gated bank and the detector drew more than the ungated bank at every corner, because the detector spent 2.55 pJ per evaluation and kept evaluating after the trip.
     - serious
     - Evaluations stop once ``above`` is set while asleep. The datasheet gives the break-even sleep time from the model. The table of longer ``eval_clk`` periods that it once gave was withdrawn (finding 25 below).
     - ``power`` bench at tt and ff (``energy_pj``, ``saving_pct``, ``breakeven_us``) and the ``stop_at_trip`` row. Logic testbench case. ``breakeven.csv`` from ``make model_records``.
     - yes
   * - The header gate was ratioed. With ``power`` low, ``fire`` high and the outputs not yet split, one PMOS fought a three-high NMOS stack and the gate sat between 0.30 and 0.72 V at sf.
     - serious
     - The pull-up is the dual of the pull-down.
     - ``trim`` and ``tap_settling`` benches at sf.
     - yes
   * - The 5/5 NMOS gate filter sat near threshold at low codes, so the kick (0.0071 VDD at sf) changed with code and supply and was not trimmed out.
     - serious
     - A MIM filter, linear over the tap range, and a smaller input pair (1/0.35) so that the kick by the split stays inside 0.005 VDD.
     - ``tap_settling`` bench at ss, fs and sf, codes 0, 16 and 31, and the ``kickback`` row on every trim run.
     - yes
   * - Proposed change: a self-timed 100 ns window with a floating ladder. The ladder shared charge onto the filter and left the node 0.13 to 0.17 VDD high, with an error that depended on history.
     - serious
     - Not adopted. Every evaluation starts from a discharged ladder and powers it for the whole high phase, in test and in use.
     - ``trim`` bench driven from the logic cells, in test and in use.
     - yes
   * - The trim bench drove ``power`` and ``fire`` from coincident pulses, the retention bench always entered sleep 20 ns before a rising edge of ``eval_clk``, and ``sleep_q`` and ``test`` reached the ``arm`` flop unsynchronised.
     - moderate
     - Both cross into the ``eval_clk`` domain through two flops. The detector benches drive the detector from the synthesised logic cells, and the retention bench samples sleep 5 ns after a rising edge of ``eval_clk``.
     - ``trim``, ``tap_settling`` and ``retention`` benches. Logic testbench cases.
     - yes
   * - A flip-by-wake search of 7 levels with 100 us holds over every pattern, sample and corner adds about 110 CPU-minutes.
     - moderate
     - Coarse and fine held levels in one ngspice run a sample, the hold fixed per corner (100 us at ff, 10 us elsewhere). The 1 ms hold runs outside CI.
     - CPU table in the notes and the CI wall time.
     - yes
   * - At the default reltol of 1e-3 a tighter tolerance moved one ss sample's trip by 0.0085 VDD and changed its code.
     - serious
     - Detector benches run at a reltol where a tenfold tighter one moves no trip by more than 0.0005 VDD.
     - Convergence run in the notes.
     - yes
   * - The sense node of the trim bench was the pin behind 1 kOhm with no bank, so the comparator's kick dipped it by up to 0.027 VDD.
     - moderate
     - The sense node carries a capacitor no larger than the bank's VGND capacitance, which a row checks at every corner.
     - ``vgnd_load`` row. ``sense_kick_vdd`` printed by the trim bench.
     - yes
   * - The function rows never exercise the path from ``above`` to ``valid``. VGND stays below the tap for 20 us at tt, ss and sf, and at ff the bench wakes wherever ``valid`` falls.
     - serious
     - A whole-circuit run at every corner ramps VGND through the sense pin across the trip and reads every word back after the wake.
     - ``sense_ramp`` bench at every corner (``sense_ramp_valid_held``, ``sense_ramp_valid_cleared`` and ``sense_ramp_read`` rows). The retention bench also wakes the bank from the chip's side as soon as ``valid`` falls.
     - yes
   * - The first access after wake. A chip that counts one cycle from the ``sleep`` pin falling reads at the edge that samples it, with VGND near 0.5 VDD.
     - serious
     - ``en`` is ignored at the edge that samples ``sleep`` low and the first access comes at the next edge. The README's port table says so.
     - Logic testbench access at that edge, and the ``first_access`` row of the ``sense_ramp`` bench, which presents a read at that edge at every corner.
     - yes
   * - fs at 1.62 V and 70 C was in no corner. The margin bench missed there by 42 to 63 mV over 5 samples.
     - serious
     - fs moves to 1.62 V and 70 C. The bank is mended until the margin holds there.
     - ``retention_margin`` and ``function_corners`` at fs. A reservoir of about 12 pF of NMOS gate on VGND cuts the rise in one period from 0.256 to 0.029 V there.
     - yes

Review of the landed macro
--------------------------

Once every row of the specification was met, the landed macro was reviewed by reading its netlists, benches, logic, model, records and datasheet, by rerunning CI on a clean clone and by repeating the trim and the retention with other seeds and patterns. The plan for the drowsy and per-row modes was reviewed in the same way before any of it was designed. No requirement was eased. Findings 34 to 38 belong to those modes, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 24 8

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - The datasheet's longest ``eval_clk`` period counted one period of rise from the trip and left out that the first decision comes up to 2.5 periods after sleep. At ff and 70 C, at its 33.1 us, VGND reaches the flip level before the first decision with ``valid`` at 1, and a longer high phase also costs more.
     - serious
     - The table and the advice to slow ``eval_clk`` are withdrawn. Gated retention keeps ``eval_clk`` at 1 MHz.
     - ``slow_eval.csv`` from ``make model_records``: the logic's RTL around the model at ff and 70 C first decides 82.75 us after sleep at a 33.1 us period, with VGND at 1458.7 mV against a flip level of 1459.4 mV. The datasheet.
     - yes
   * - The margin was read in the flattering direction: the midpoint of the flip bracket, the coarse-ramp trip, and a 10 us hold at fs that reads the flip 26.5 mV above a 1 ms hold.
     - moderate
     - The margin takes the highest level that every wake restored and the upper end of the fine ramp's trip bracket, prints both ends of both, and holds each level 20 us at fs, longer than the time to the trip there.
     - ``margin`` bench and the ``retention_margin`` row; unit tests of the bisection and of the bank's bracket over both patterns.
     - yes
   * - The whole-circuit benches held trim code 15, while the nominal die trims to 16 at every corner.
     - moderate
     - Each whole-circuit bench first runs the logic's search on the nominal die at its corner and holds the code it returns.
     - ``retention``, ``sense_ramp``, ``evaluate``, ``power``, ``read_timing`` and ``eval_clk_stopped`` benches, which print ``trim_code``.
     - yes
   * - An access presented at the edge that samples ``sleep`` high is dropped, but the documents named only the drop at the wake edge.
     - moderate
     - The port table and the datasheet's sequence state both drops.
     - Logic testbench case, README and datasheet.
     - yes
   * - No planted fault had been shown to move a figure of the model.
     - moderate
     - The model bench was run once on the copy with the footer fault.
     - Design notes, section Model parameters: the bench stops at its awake operating point, and with its checks turned off every parameter moves (vsat from 1546 mV to 0 V).
     - yes
   * - Gated retention never pays while the data is valid: the break-even sleep time lies after the trip at every corner.
     - serious
     - The README and the datasheet say that gated retention is a guard for a window, and label where each current is taken. A drowsy mode with a VGND clamp is to hold data without evaluations.
     - The documents; the drowsy saving row.
     - documents yes, drowsy row not built yet
   * - A whole-circuit ngspice run holds 2.5 GB, eight at once need about 21 GB of the 23, and the kernel killed a CI run when more simulations ran beside it.
     - serious
     - Whole-circuit simulations share five slots under ``build/``, and a sampler beside CI records the peak.
     - The CI table with its peak memory (design notes, section Run times).
     - yes
   * - CI took 80 to 84 minutes against its 30-minute aim, and the notes put 3.5 minutes of each run into subcircuit expansion, which holds only outside the sign-off run folder.
     - serious
     - Each run's CPU and memory are measured in its run folder, the benches are cut where no figure moves, and the notes are corrected.
     - The CI table (design notes, section Run times).
     - yes, the aim is missed
   * - The break-even table labelled the bank's current at saturation as at the trip, and the power and gated benches kept the kit's default gmin, which adds 2.7 nA to the awake bank at tt.
     - moderate
     - The labels say where each current is taken, and both benches run at a gmin of 1e-15 S.
     - ``power`` and ``gated`` benches.
     - yes
   * - Per-row gating: after a trip, a row gated later joins a bus near 1.3 V with its bit still 1, and the bus stays charged through the wake.
     - serious
     - The bus gets its own footer, a join closes only while ``above`` is clear, and a row gated while ``above`` is set has its bit cleared.
     - Logic testbench case and a whole-circuit case with the bus under 50 mV before any join closes.
     - not built yet
   * - The drowsy saving row could not be met as written: it counted the logic on the drowsy side only, asked for 50%, and needed a transient longer than CI allows.
     - serious
     - The whole macro on both sides with both clocks parked, goals of 35% at fs and 40% at ff, the level from an operating point, the saving from the model checked by one transistor run.
     - The drowsy level and saving rows.
     - not built yet
   * - Per-row gating with the detector running costs power at every corner.
     - serious
     - Per-row gating runs on the clamp with ``eval_clk`` allowed to park.
     - The per-row saving from the model against the number of gated rows.
     - not built yet
   * - The new modes' whole-circuit rows at five corners would take about 985 CPU-minutes.
     - serious
     - New whole-circuit rows run in CI at their worst corner and the rest as recorded make targets.
     - The CI table.
     - not built yet
   * - Accesses to awake rows disturb a gated cell's high node through its pass gate, lowering the flip level at fs by an estimated 45 to 75 mV.
     - moderate
     - The flip level is also searched with that disturbance at fs and ff and held to the margin rows.
     - The margin bench's disturbed variant.
     - not built yet
   * - Model VGND 2 us after gating read 30% high: the footer's turn-off steps VGND 5 mV below ground, unseen by a reference that never turned it off.
     - serious
     - Reference gated by ``footer_on``; model steps VGND per corner.
     - ``model_agreement``
     - yes
