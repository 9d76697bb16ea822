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
     - Read bench at ff and ss timing amplifier split against precharge start and column change.
     - no
   * - Model at tt, 70 C. A single exponential fitted to the saturation voltage and the initial slope misses by 10 to 45% mid-rise, and VGND may saturate below the trip.
     - serious
     - The model integrates dV/dt = r(V) from an operating point and short transients at three or more levels. The margin's rise is measured from VGND started at the trip.
     - ``model_agreement`` row and a unit test of the rate fit.
     - no
   * - Detection latency was stated as 0.5 to 1.5 us. With a rise of 0.3 V/us at fs the cells could flip while the margin still read above 100 mV.
     - serious
     - ``above`` clears ``valid`` directly, so the latency is at most one period plus the comparator and latch delay.
     - ``margin`` bench (rise over one period from the trip). Trim bench delay from tap crossing to ``above``.
     - margin yes, delay no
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
     - sf yes, crossings no
   * - ``eval_clk`` stops while the bank is asleep. No decision is made and ``valid`` stays 1 while cells can flip at hot corners. Stopped high, the header also stays on.
     - serious
     - The datasheet requires ``eval_clk`` while asleep and states that a stop leaves ``valid`` unguarded.
     - Retention case at ff with ``eval_clk`` stopped high and low 2 us into sleep.
     - no
