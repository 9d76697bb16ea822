wake of the virtual ground after the footer turns on
.include spice/array.spice
.include spice/bank.spice

* SUPPLIES
vbank vdd 0 {vdd}
vlogic vddl 0 {vdd}

* INPUTS
* Every bank input except footer_on is held low as in sleep, precharge on.
vhold hold_src 0 0
xhold hold_src 0 0 vddl vddl low sky130_fd_sc_hd__buf_4
vfoot foot_src 0 pwl(0 0 2n 0 2.1n {vdd})
xfoot foot_src 0 0 vddl vddl footer_on sky130_fd_sc_hd__buf_2

xbank low low low low low low low low low low low low low low low low footer_on rdata0 rdata1 rdata2 rdata3 done0 done1 done2 done3 vgnd vdd 0 bank

* LOADS
xrdata0 rdata0 0 0 vddl vddl rdata_load0 sky130_fd_sc_hd__inv_1
xdone0 done0 0 0 vddl vddl done_load0 sky130_fd_sc_hd__inv_1
xrdata1 rdata1 0 0 vddl vddl rdata_load1 sky130_fd_sc_hd__inv_1
xdone1 done1 0 0 vddl vddl done_load1 sky130_fd_sc_hd__inv_1
xrdata2 rdata2 0 0 vddl vddl rdata_load2 sky130_fd_sc_hd__inv_1
xdone2 done2 0 0 vddl vddl done_load2 sky130_fd_sc_hd__inv_1
xrdata3 rdata3 0 0 vddl vddl rdata_load3 sky130_fd_sc_hd__inv_1
xdone3 done3 0 0 vddl vddl done_load3 sky130_fd_sc_hd__inv_1

* STATE
* The cells start as a checkerboard and vgnd starts above where the detector trips.
* The read latches are set as well, because a symmetric latch solves to its metastable point.
.ic v(rdata0)=0 v(xbank.xsense0.rdata_n)={vdd} v(rdata1)=0 v(xbank.xsense1.rdata_n)={vdd} v(rdata2)=0 v(xbank.xsense2.rdata_n)={vdd} v(rdata3)=0 v(xbank.xsense3.rdata_n)={vdd}
.ic v(xbank.xarray.xcell_0_0.q)={0.55*vdd} v(xbank.xarray.xcell_0_1.q)={vdd} v(xbank.xarray.xcell_0_2.q)={0.55*vdd} v(xbank.xarray.xcell_0_3.q)={vdd} v(xbank.xarray.xcell_0_4.q)={0.55*vdd} v(xbank.xarray.xcell_0_5.q)={vdd} v(xbank.xarray.xcell_0_6.q)={0.55*vdd} v(xbank.xarray.xcell_0_7.q)={vdd} v(xbank.xarray.xcell_0_8.q)={0.55*vdd} v(xbank.xarray.xcell_0_9.q)={vdd} v(xbank.xarray.xcell_0_10.q)={0.55*vdd} v(xbank.xarray.xcell_0_11.q)={vdd} v(xbank.xarray.xcell_0_12.q)={0.55*vdd} v(xbank.xarray.xcell_0_13.q)={vdd} v(xbank.xarray.xcell_0_14.q)={0.55*vdd} v(xbank.xarray.xcell_0_15.q)={vdd}
.ic v(xbank.xarray.xcell_1_0.q)={vdd} v(xbank.xarray.xcell_1_1.q)={0.55*vdd} v(xbank.xarray.xcell_1_2.q)={vdd} v(xbank.xarray.xcell_1_3.q)={0.55*vdd} v(xbank.xarray.xcell_1_4.q)={vdd} v(xbank.xarray.xcell_1_5.q)={0.55*vdd} v(xbank.xarray.xcell_1_6.q)={vdd} v(xbank.xarray.xcell_1_7.q)={0.55*vdd} v(xbank.xarray.xcell_1_8.q)={vdd} v(xbank.xarray.xcell_1_9.q)={0.55*vdd} v(xbank.xarray.xcell_1_10.q)={vdd} v(xbank.xarray.xcell_1_11.q)={0.55*vdd} v(xbank.xarray.xcell_1_12.q)={vdd} v(xbank.xarray.xcell_1_13.q)={0.55*vdd} v(xbank.xarray.xcell_1_14.q)={vdd} v(xbank.xarray.xcell_1_15.q)={0.55*vdd}
.ic v(xbank.xarray.xcell_2_0.q)={0.55*vdd} v(xbank.xarray.xcell_2_1.q)={vdd} v(xbank.xarray.xcell_2_2.q)={0.55*vdd} v(xbank.xarray.xcell_2_3.q)={vdd} v(xbank.xarray.xcell_2_4.q)={0.55*vdd} v(xbank.xarray.xcell_2_5.q)={vdd} v(xbank.xarray.xcell_2_6.q)={0.55*vdd} v(xbank.xarray.xcell_2_7.q)={vdd} v(xbank.xarray.xcell_2_8.q)={0.55*vdd} v(xbank.xarray.xcell_2_9.q)={vdd} v(xbank.xarray.xcell_2_10.q)={0.55*vdd} v(xbank.xarray.xcell_2_11.q)={vdd} v(xbank.xarray.xcell_2_12.q)={0.55*vdd} v(xbank.xarray.xcell_2_13.q)={vdd} v(xbank.xarray.xcell_2_14.q)={0.55*vdd} v(xbank.xarray.xcell_2_15.q)={vdd}
.ic v(xbank.xarray.xcell_3_0.q)={vdd} v(xbank.xarray.xcell_3_1.q)={0.55*vdd} v(xbank.xarray.xcell_3_2.q)={vdd} v(xbank.xarray.xcell_3_3.q)={0.55*vdd} v(xbank.xarray.xcell_3_4.q)={vdd} v(xbank.xarray.xcell_3_5.q)={0.55*vdd} v(xbank.xarray.xcell_3_6.q)={vdd} v(xbank.xarray.xcell_3_7.q)={0.55*vdd} v(xbank.xarray.xcell_3_8.q)={vdd} v(xbank.xarray.xcell_3_9.q)={0.55*vdd} v(xbank.xarray.xcell_3_10.q)={vdd} v(xbank.xarray.xcell_3_11.q)={0.55*vdd} v(xbank.xarray.xcell_3_12.q)={vdd} v(xbank.xarray.xcell_3_13.q)={0.55*vdd} v(xbank.xarray.xcell_3_14.q)={vdd} v(xbank.xarray.xcell_3_15.q)={0.55*vdd}
.ic v(xbank.xarray.xcell_4_0.q)={0.55*vdd} v(xbank.xarray.xcell_4_1.q)={vdd} v(xbank.xarray.xcell_4_2.q)={0.55*vdd} v(xbank.xarray.xcell_4_3.q)={vdd} v(xbank.xarray.xcell_4_4.q)={0.55*vdd} v(xbank.xarray.xcell_4_5.q)={vdd} v(xbank.xarray.xcell_4_6.q)={0.55*vdd} v(xbank.xarray.xcell_4_7.q)={vdd} v(xbank.xarray.xcell_4_8.q)={0.55*vdd} v(xbank.xarray.xcell_4_9.q)={vdd} v(xbank.xarray.xcell_4_10.q)={0.55*vdd} v(xbank.xarray.xcell_4_11.q)={vdd} v(xbank.xarray.xcell_4_12.q)={0.55*vdd} v(xbank.xarray.xcell_4_13.q)={vdd} v(xbank.xarray.xcell_4_14.q)={0.55*vdd} v(xbank.xarray.xcell_4_15.q)={vdd}
.ic v(xbank.xarray.xcell_5_0.q)={vdd} v(xbank.xarray.xcell_5_1.q)={0.55*vdd} v(xbank.xarray.xcell_5_2.q)={vdd} v(xbank.xarray.xcell_5_3.q)={0.55*vdd} v(xbank.xarray.xcell_5_4.q)={vdd} v(xbank.xarray.xcell_5_5.q)={0.55*vdd} v(xbank.xarray.xcell_5_6.q)={vdd} v(xbank.xarray.xcell_5_7.q)={0.55*vdd} v(xbank.xarray.xcell_5_8.q)={vdd} v(xbank.xarray.xcell_5_9.q)={0.55*vdd} v(xbank.xarray.xcell_5_10.q)={vdd} v(xbank.xarray.xcell_5_11.q)={0.55*vdd} v(xbank.xarray.xcell_5_12.q)={vdd} v(xbank.xarray.xcell_5_13.q)={0.55*vdd} v(xbank.xarray.xcell_5_14.q)={vdd} v(xbank.xarray.xcell_5_15.q)={0.55*vdd}
.ic v(xbank.xarray.xcell_6_0.q)={0.55*vdd} v(xbank.xarray.xcell_6_1.q)={vdd} v(xbank.xarray.xcell_6_2.q)={0.55*vdd} v(xbank.xarray.xcell_6_3.q)={vdd} v(xbank.xarray.xcell_6_4.q)={0.55*vdd} v(xbank.xarray.xcell_6_5.q)={vdd} v(xbank.xarray.xcell_6_6.q)={0.55*vdd} v(xbank.xarray.xcell_6_7.q)={vdd} v(xbank.xarray.xcell_6_8.q)={0.55*vdd} v(xbank.xarray.xcell_6_9.q)={vdd} v(xbank.xarray.xcell_6_10.q)={0.55*vdd} v(xbank.xarray.xcell_6_11.q)={vdd} v(xbank.xarray.xcell_6_12.q)={0.55*vdd} v(xbank.xarray.xcell_6_13.q)={vdd} v(xbank.xarray.xcell_6_14.q)={0.55*vdd} v(xbank.xarray.xcell_6_15.q)={vdd}
.ic v(xbank.xarray.xcell_7_0.q)={vdd} v(xbank.xarray.xcell_7_1.q)={0.55*vdd} v(xbank.xarray.xcell_7_2.q)={vdd} v(xbank.xarray.xcell_7_3.q)={0.55*vdd} v(xbank.xarray.xcell_7_4.q)={vdd} v(xbank.xarray.xcell_7_5.q)={0.55*vdd} v(xbank.xarray.xcell_7_6.q)={vdd} v(xbank.xarray.xcell_7_7.q)={0.55*vdd} v(xbank.xarray.xcell_7_8.q)={vdd} v(xbank.xarray.xcell_7_9.q)={0.55*vdd} v(xbank.xarray.xcell_7_10.q)={vdd} v(xbank.xarray.xcell_7_11.q)={0.55*vdd} v(xbank.xarray.xcell_7_12.q)={vdd} v(xbank.xarray.xcell_7_13.q)={0.55*vdd} v(xbank.xarray.xcell_7_14.q)={vdd} v(xbank.xarray.xcell_7_15.q)={0.55*vdd}
.ic v(xbank.xarray.xcell_8_0.q)={0.55*vdd} v(xbank.xarray.xcell_8_1.q)={vdd} v(xbank.xarray.xcell_8_2.q)={0.55*vdd} v(xbank.xarray.xcell_8_3.q)={vdd} v(xbank.xarray.xcell_8_4.q)={0.55*vdd} v(xbank.xarray.xcell_8_5.q)={vdd} v(xbank.xarray.xcell_8_6.q)={0.55*vdd} v(xbank.xarray.xcell_8_7.q)={vdd} v(xbank.xarray.xcell_8_8.q)={0.55*vdd} v(xbank.xarray.xcell_8_9.q)={vdd} v(xbank.xarray.xcell_8_10.q)={0.55*vdd} v(xbank.xarray.xcell_8_11.q)={vdd} v(xbank.xarray.xcell_8_12.q)={0.55*vdd} v(xbank.xarray.xcell_8_13.q)={vdd} v(xbank.xarray.xcell_8_14.q)={0.55*vdd} v(xbank.xarray.xcell_8_15.q)={vdd}
.ic v(xbank.xarray.xcell_9_0.q)={vdd} v(xbank.xarray.xcell_9_1.q)={0.55*vdd} v(xbank.xarray.xcell_9_2.q)={vdd} v(xbank.xarray.xcell_9_3.q)={0.55*vdd} v(xbank.xarray.xcell_9_4.q)={vdd} v(xbank.xarray.xcell_9_5.q)={0.55*vdd} v(xbank.xarray.xcell_9_6.q)={vdd} v(xbank.xarray.xcell_9_7.q)={0.55*vdd} v(xbank.xarray.xcell_9_8.q)={vdd} v(xbank.xarray.xcell_9_9.q)={0.55*vdd} v(xbank.xarray.xcell_9_10.q)={vdd} v(xbank.xarray.xcell_9_11.q)={0.55*vdd} v(xbank.xarray.xcell_9_12.q)={vdd} v(xbank.xarray.xcell_9_13.q)={0.55*vdd} v(xbank.xarray.xcell_9_14.q)={vdd} v(xbank.xarray.xcell_9_15.q)={0.55*vdd}
.ic v(xbank.xarray.xcell_10_0.q)={0.55*vdd} v(xbank.xarray.xcell_10_1.q)={vdd} v(xbank.xarray.xcell_10_2.q)={0.55*vdd} v(xbank.xarray.xcell_10_3.q)={vdd} v(xbank.xarray.xcell_10_4.q)={0.55*vdd} v(xbank.xarray.xcell_10_5.q)={vdd} v(xbank.xarray.xcell_10_6.q)={0.55*vdd} v(xbank.xarray.xcell_10_7.q)={vdd} v(xbank.xarray.xcell_10_8.q)={0.55*vdd} v(xbank.xarray.xcell_10_9.q)={vdd} v(xbank.xarray.xcell_10_10.q)={0.55*vdd} v(xbank.xarray.xcell_10_11.q)={vdd} v(xbank.xarray.xcell_10_12.q)={0.55*vdd} v(xbank.xarray.xcell_10_13.q)={vdd} v(xbank.xarray.xcell_10_14.q)={0.55*vdd} v(xbank.xarray.xcell_10_15.q)={vdd}
.ic v(xbank.xarray.xcell_11_0.q)={vdd} v(xbank.xarray.xcell_11_1.q)={0.55*vdd} v(xbank.xarray.xcell_11_2.q)={vdd} v(xbank.xarray.xcell_11_3.q)={0.55*vdd} v(xbank.xarray.xcell_11_4.q)={vdd} v(xbank.xarray.xcell_11_5.q)={0.55*vdd} v(xbank.xarray.xcell_11_6.q)={vdd} v(xbank.xarray.xcell_11_7.q)={0.55*vdd} v(xbank.xarray.xcell_11_8.q)={vdd} v(xbank.xarray.xcell_11_9.q)={0.55*vdd} v(xbank.xarray.xcell_11_10.q)={vdd} v(xbank.xarray.xcell_11_11.q)={0.55*vdd} v(xbank.xarray.xcell_11_12.q)={vdd} v(xbank.xarray.xcell_11_13.q)={0.55*vdd} v(xbank.xarray.xcell_11_14.q)={vdd} v(xbank.xarray.xcell_11_15.q)={0.55*vdd}
.ic v(xbank.xarray.xcell_12_0.q)={0.55*vdd} v(xbank.xarray.xcell_12_1.q)={vdd} v(xbank.xarray.xcell_12_2.q)={0.55*vdd} v(xbank.xarray.xcell_12_3.q)={vdd} v(xbank.xarray.xcell_12_4.q)={0.55*vdd} v(xbank.xarray.xcell_12_5.q)={vdd} v(xbank.xarray.xcell_12_6.q)={0.55*vdd} v(xbank.xarray.xcell_12_7.q)={vdd} v(xbank.xarray.xcell_12_8.q)={0.55*vdd} v(xbank.xarray.xcell_12_9.q)={vdd} v(xbank.xarray.xcell_12_10.q)={0.55*vdd} v(xbank.xarray.xcell_12_11.q)={vdd} v(xbank.xarray.xcell_12_12.q)={0.55*vdd} v(xbank.xarray.xcell_12_13.q)={vdd} v(xbank.xarray.xcell_12_14.q)={0.55*vdd} v(xbank.xarray.xcell_12_15.q)={vdd}
.ic v(xbank.xarray.xcell_13_0.q)={vdd} v(xbank.xarray.xcell_13_1.q)={0.55*vdd} v(xbank.xarray.xcell_13_2.q)={vdd} v(xbank.xarray.xcell_13_3.q)={0.55*vdd} v(xbank.xarray.xcell_13_4.q)={vdd} v(xbank.xarray.xcell_13_5.q)={0.55*vdd} v(xbank.xarray.xcell_13_6.q)={vdd} v(xbank.xarray.xcell_13_7.q)={0.55*vdd} v(xbank.xarray.xcell_13_8.q)={vdd} v(xbank.xarray.xcell_13_9.q)={0.55*vdd} v(xbank.xarray.xcell_13_10.q)={vdd} v(xbank.xarray.xcell_13_11.q)={0.55*vdd} v(xbank.xarray.xcell_13_12.q)={vdd} v(xbank.xarray.xcell_13_13.q)={0.55*vdd} v(xbank.xarray.xcell_13_14.q)={vdd} v(xbank.xarray.xcell_13_15.q)={0.55*vdd}
.ic v(xbank.xarray.xcell_14_0.q)={0.55*vdd} v(xbank.xarray.xcell_14_1.q)={vdd} v(xbank.xarray.xcell_14_2.q)={0.55*vdd} v(xbank.xarray.xcell_14_3.q)={vdd} v(xbank.xarray.xcell_14_4.q)={0.55*vdd} v(xbank.xarray.xcell_14_5.q)={vdd} v(xbank.xarray.xcell_14_6.q)={0.55*vdd} v(xbank.xarray.xcell_14_7.q)={vdd} v(xbank.xarray.xcell_14_8.q)={0.55*vdd} v(xbank.xarray.xcell_14_9.q)={vdd} v(xbank.xarray.xcell_14_10.q)={0.55*vdd} v(xbank.xarray.xcell_14_11.q)={vdd} v(xbank.xarray.xcell_14_12.q)={0.55*vdd} v(xbank.xarray.xcell_14_13.q)={vdd} v(xbank.xarray.xcell_14_14.q)={0.55*vdd} v(xbank.xarray.xcell_14_15.q)={vdd}
.ic v(xbank.xarray.xcell_15_0.q)={vdd} v(xbank.xarray.xcell_15_1.q)={0.55*vdd} v(xbank.xarray.xcell_15_2.q)={vdd} v(xbank.xarray.xcell_15_3.q)={0.55*vdd} v(xbank.xarray.xcell_15_4.q)={vdd} v(xbank.xarray.xcell_15_5.q)={0.55*vdd} v(xbank.xarray.xcell_15_6.q)={vdd} v(xbank.xarray.xcell_15_7.q)={0.55*vdd} v(xbank.xarray.xcell_15_8.q)={vdd} v(xbank.xarray.xcell_15_9.q)={0.55*vdd} v(xbank.xarray.xcell_15_10.q)={vdd} v(xbank.xarray.xcell_15_11.q)={0.55*vdd} v(xbank.xarray.xcell_15_12.q)={vdd} v(xbank.xarray.xcell_15_13.q)={0.55*vdd} v(xbank.xarray.xcell_15_14.q)={vdd} v(xbank.xarray.xcell_15_15.q)={0.55*vdd}
.ic v(vgnd)={0.55*vdd}

.options klu
.save v(footer_on) v(vgnd) v(vddl)

.control
set num_threads=1
tran 50p 30n
let half = 0.5*v(vddl)[0]
meas tran t_on when v(footer_on)=$&half rise=1
meas tran t_low when v(vgnd)=0.05 fall=1
let wake_ns = (t_low - t_on)*1e9
echo "wake_ns = $&wake_ns"
.endc

.end
