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

## Cell flip level

At tt, ss and sf no cell of the mismatched array flipped before VGND reached VDD minus 10 mV, on a ramp of 20 mV/us. The low node of a cell is not held at VGND there. It sits a few hundred millivolts below it, because the pull-down turns off as its source rises while the drain junction to the substrate (vss) still leaks, so the cell keeps a differential of about 0.3 V. A forced operating point shows the same split. In that case the margin bench reports the top of the ramp as the flip level, which is a lower bound, and prints `flip_found = 0`. At ff the cells do flip, near 1.5 V with VDD at 1.98 V.
- **Enable pulse at the end of an access.** `wl_en` and `we_en` are made from clk and the registered enables, so at the rising edge that ends an access they pulse high for one clock-to-Q delay on the old row (1.43 V for 140 ps at tt in the logic's own ngspice run). The row decoder and the write drivers now AND each enable with a copy delayed by four long-channel inverters, which opens the wordline about 1.3 ns after `wl_en` at tt and keeps the pulse off every wordline and bitline. The cost is that row, column and data must settle within about 0.6 ns of the clock edge at ff.
- **Periphery leakage at ff.** With 0.15 um PMOS in the periphery the gated bank drew 68% of its ungated current at ff, 70 C. The periphery PMOS are now 0.18 um long (0.67 against 32 nA/um), which brought the ratio to about 5%.

## Run times

The whole of `.ci/run` on a clean clone of 0dbc01d took 1895 s of wall time on eight cores, with the five retention runs as the critical path.


Each bench was timed once with `signoff sim signoff/bomret.toml BENCH --corner CORNER` on this revision, on one thread per ngspice run, while other runs shared the eight cores, so the figures are upper bounds. CI runs every corner and sample, which gives the CPU time below.

| Bench | Corner of the timed run | CPU minutes per run | Runs in CI | CPU minutes in CI |
|---|---|---|---|---|
| retention | tt (ff with its probe: 34) | 25 | 5 | 150 |
| trim | tt, nominal die | 0.5 | 50 | 25 |
| margin | tt, nominal die | 1.4 | 25 | 35 |
| evaluate | tt | 3.6 | 1 | 4 |
| standby | ff | 0.8 | 1 | 1 |
| wake | ss | 0.5 | 1 | 0.5 |
| gated | ff | 0.8 | 1 | 1 |
| build and unit tests | | 0.5 | 1 | 0.5 |

The total is about 215 CPU minutes against the 150 of the plan. The retention runs dominate, because 256 clock cycles of the whole circuit take about 4 s each, and one retention run (25 to 34 minutes) is the shortest possible CI on any number of cores. On two cores the whole CI would take about 110 minutes, close to the 120-minute limit, so the retention run is the first to shorten.
