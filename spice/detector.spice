.subckt detector vgnd power fire arm sel0 sel1 sel2 sel3 sel4 above vdd vss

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
* because power falls at the same edge at which fire rises.
* long channel for standby leakage
xhpw hdr_g power vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for standby leakage
xhpf hdr_g fire_d hm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for standby leakage
xhpp hm outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for standby leakage
xhpn hm outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for standby leakage
xhnw hdr_g power vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for standby leakage
xhnf hdr_g fire_d hn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for standby leakage
xhnp hn1 outp hn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for standby leakage
xhnn hn2 outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HEADER
* near 4 kOhm on, long enough to leak little with the full supply across it
xhdr top hdr_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LADDER AND TAP SELECT
xladder n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n93 n155 n156 n157 n158 n159 n160 n161 n162 n163 n164 n165 n166 n167 n168 n169 n170 n171 n172 n173 n174 n175 n176 n177 n178 n179 n180 n181 n182 n183 n184 n185 n186 vss ladder
xtaps top n155 n156 n157 n158 n159 n160 n161 n162 n163 n164 n165 n166 n167 n168 n169 n170 n171 n172 n173 n174 n175 n176 n177 n178 n179 n180 n181 n182 n183 n184 n185 n186 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 sel0 sel1 sel2 sel3 sel4 vdd vss tap_select

* TAP FILTER
* The ladder drives n93 through 0.22 MOhm, so a gate cap holds it against the comparator kickback.
* near 0.2 pF, settles within the 500 ns power phase
xcf vss n93 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* COMPARATOR AND LATCH
xcomp vgnd n93 fire_d outp outn vdd vss comparator
xlatch outp outn arm above vdd vss trip_latch

* WIRE ESTIMATES
* estimate, ladder tap to comparator
cw93 n93 vss 5f
* estimate, header to top tree
cwtop top vss 10f

.ends detector
