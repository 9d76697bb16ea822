.subckt precharge bl blb pre_n vdd

* PRECHARGE
* 1 um restores about 40 fF of bitline well inside half a cycle
xpre_bl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EQUALISER
* half width, only evens out the last few tens of millivolts
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
