detector standby with the evaluation clock parked

.include spice/detector.spice

* SUPPLIES
vdrv vdrv 0 {vdd}
vdd_c0_v0 vdd_c0_v0 0 {vdd}
vdd_c0_vh vdd_c0_vh 0 {vdd}
vdd_c31_v0 vdd_c31_v0 0 {vdd}
vdd_c31_vh vdd_c31_vh 0 {vdd}

* PARKED CONTROLS
vhigh high 0 {vdd}
vlow low 0 0
xdrv_power high 0 0 vdrv vdrv power sky130_fd_sc_hd__inv_1
xdrv_fire high 0 0 vdrv vdrv fire sky130_fd_sc_hd__inv_1
xdrv_arm high 0 0 vdrv vdrv arm sky130_fd_sc_hd__inv_1
xdrv_sel_low high 0 0 vdrv vdrv sel_low sky130_fd_sc_hd__inv_1
xdrv_sel_high low 0 0 vdrv vdrv sel_high sky130_fd_sc_hd__inv_1

* SENSE INPUT
vsense_zero sense_zero 0 0
vsense_half sense_half 0 {0.5*vdd}
rsense_c0_v0 sense_zero vgnd_c0_v0 1k
rsense_c0_vh sense_half vgnd_c0_vh 1k
rsense_c31_v0 sense_zero vgnd_c31_v0 1k
rsense_c31_vh sense_half vgnd_c31_vh 1k

* DETECTORS
xdet_c0_v0 vgnd_c0_v0 power fire arm sel_low sel_low sel_low sel_low sel_low sel_low above_c0_v0 vdd_c0_v0 0 detector
xload_c0_v0 above_c0_v0 0 0 vdrv vdrv above_b_c0_v0 sky130_fd_sc_hd__inv_1
xdet_c0_vh vgnd_c0_vh power fire arm sel_low sel_low sel_low sel_low sel_low sel_low above_c0_vh vdd_c0_vh 0 detector
xload_c0_vh above_c0_vh 0 0 vdrv vdrv above_b_c0_vh sky130_fd_sc_hd__inv_1
xdet_c31_v0 vgnd_c31_v0 power fire arm sel_low sel_high sel_high sel_high sel_high sel_high above_c31_v0 vdd_c31_v0 0 detector
xload_c31_v0 above_c31_v0 0 0 vdrv vdrv above_b_c31_v0 sky130_fd_sc_hd__inv_1
xdet_c31_vh vgnd_c31_vh power fire arm sel_low sel_high sel_high sel_high sel_high sel_high above_c31_vh vdd_c31_vh 0 detector
xload_c31_vh above_c31_vh 0 0 vdrv vdrv above_b_c31_vh sky130_fd_sc_hd__inv_1

* LATCH STATES
* Set the trip latch clear and the comparator reset, so that no latch starts metastable.
.ic v(above_c0_v0)=0 v(xdet_c0_v0.outp)={vdd} v(xdet_c0_v0.outn)={vdd}
.ic v(above_c0_vh)=0 v(xdet_c0_vh.outp)={vdd} v(xdet_c0_vh.outn)={vdd}
.ic v(above_c31_v0)=0 v(xdet_c31_v0.outp)={vdd} v(xdet_c31_v0.outn)={vdd}
.ic v(above_c31_vh)=0 v(xdet_c31_vh.outp)={vdd} v(xdet_c31_vh.outn)={vdd}

.options klu
.save v(vdrv) i(vdd_c0_v0) i(vdd_c0_vh) i(vdd_c31_v0) i(vdd_c31_vh)

.control
set num_threads=1
tran 1n 5u
let supply=mean(v(vdrv))
meas tran i_c0_v0 avg i(vdd_c0_v0) from=3u to=5u
let p_c0_v0=-i_c0_v0*supply*1e9
meas tran i_c0_vh avg i(vdd_c0_vh) from=3u to=5u
let p_c0_vh=-i_c0_vh*supply*1e9
meas tran i_c31_v0 avg i(vdd_c31_v0) from=3u to=5u
let p_c31_v0=-i_c31_v0*supply*1e9
meas tran i_c31_vh avg i(vdd_c31_vh) from=3u to=5u
let p_c31_vh=-i_c31_vh*supply*1e9

* WORST CASE
let worst=p_c0_v0
if p_c0_vh > worst
  let worst=p_c0_vh
end
if p_c31_v0 > worst
  let worst=p_c31_v0
end
if p_c31_vh > worst
  let worst=p_c31_vh
end
echo "standby_nw = $&worst"
echo "standby_c0_v0_nw = $&p_c0_v0"
echo "standby_c0_vh_nw = $&p_c0_vh"
echo "standby_c31_v0_nw = $&p_c31_v0"
echo "standby_c31_vh_nw = $&p_c31_vh"
.endc

.end
