.subckt detector vgnd power fire arm shift sel0 sel1 sel2 sel3 sel4 above vdd vss

* FIRE BUFFER
* long pfet, idles off through standby
xf1p fire_b fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small first stage
xf1n fire_b fire vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long pfet, idles off through standby, wide for the comparator clock load
xf2p fire_d fire_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the comparator tail and reset gates
xf2n fire_d fire_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HEADER DRIVE
* The header stays on after power falls until the comparator outputs split,
* because power falls at the same edge at which fire rises. The pull-up is the
* dual of the pull-down, so the gate never sits between the rails.
* long channel for standby leakage
xhpw hm power vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* three in parallel, each as wide as xhpw
xhpf hdr_g fire_d hm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhpp hdr_g outp hm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhpn hdr_g outn hm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for standby leakage
xhnw hdr_g power vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series stack, same size as xhnw
xhnf hdr_g fire_d hn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhnp hn1 outp hn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhnn hn2 outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HEADER
* near 4 kOhm on, long enough to leak little with the full supply across it
xhdr head hdr_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TEST-MODE UNIT
* In test mode one more ladder unit lowers every tap by 0.4 to 0.6 of a step,
* so the search, which keeps the highest tap below the forced pin, lands on the
* nearest tap. Outside test mode the switch shorts it.
xrtest head top vss sky130_fd_pr__res_high_po w=0.35 l=4.3
* at most about 0.04 of a unit, with the resistors low at ss and 0 C, against the 0.05 allowed
xshort head shift top vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LADDER AND TAP SELECT
xladder n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n93 n155 n156 n157 n158 n159 n160 n161 n162 n163 n164 n165 n166 n167 n168 n169 n170 n171 n172 n173 n174 n175 n176 n177 n178 n179 n180 n181 n182 n183 n184 n185 n186 vss ladder
xtaps top n155 n156 n157 n158 n159 n160 n161 n162 n163 n164 n165 n166 n167 n168 n169 n170 n171 n172 n173 n174 n175 n176 n177 n178 n179 n180 n181 n182 n183 n184 n185 n186 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 sel0 sel1 sel2 sel3 sel4 vdd vss tap_select

* TAP FILTER
* The ladder drives n93 through about 0.2 MOhm. A MIM capacitor holds it
* against the comparator kickback with the same value at every code, where a
* MOS gate near threshold at the low codes did not.
* 11 x 11 um, near 0.25 pF, settles within the 500 ns power phase at ss
xcf n93 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* COMPARATOR AND LATCH
xcomp vgnd n93 fire_d outp outn vdd vss comparator
xlatch outp outn arm above vdd vss trip_latch

.ends detector
