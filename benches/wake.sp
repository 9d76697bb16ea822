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

* START LEVEL
* The row starts from VGND at 0.55 VDD: a 1-ohm switch holds it there until foot_src is halfway up,
* about 0.12 ns before footer_on rises behind its buffer, so that a footer that conducts in sleep cannot
* move the start.
vstart start 0 {0.55*vdd}
sstart vgnd start 0 foot_src start_switch
.model start_switch sw vt={-0.5*vdd} vh=0 ron=1 roff=1e15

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
.param cell_low={0.55*vdd} cell_high={vdd}
.include benches/bank_state_ic.spice
.ic v(vgnd)={0.55*vdd}

.options klu
.save v(footer_on) v(vgnd) v(vddl)

.control
set num_threads=1
tran 50p 30n
let half = 0.5*v(vddl)[0]
meas tran t_on when v(footer_on)=$&half rise=1
let last = length(v(vgnd)) - 1
let vgnd_end = v(vgnd)[last]
if vgnd_end < 0.05
  meas tran t_low when v(vgnd)=0.05 fall=1 td=$&t_on
  let wake_ns = (t_low - t_on)*1e9
else
* VGND is still above 50 mV when the run ends, so the wake is longer than the run after the edge,
* which is printed as the figure: it fails the row as the longer wake would.
  let wake_ns = (time[last] - t_on)*1e9
  echo "VGND is above 50 mV at the end of the run"
end
echo "wake_ns = $&wake_ns"
.endc

.end
