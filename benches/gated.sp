bank supply current gated against ungated
.include spice/array.spice
.include spice/bank.spice

* SUPPLIES
vbank vdd 0 {vdd}
vlogic vddl 0 {vdd}

* INPUTS
* Clock parked, wordlines off and precharge on, footer_on low in the gated run.
.param gated=1
vhold hold_src 0 0
xhold hold_src 0 0 vddl vddl low sky130_fd_sc_hd__buf_4
vfoot foot_src 0 {(1 - gated)*vdd}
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
* Both runs start from a checkerboard with the read latches cleared, which is checked afterwards.
* The latches are set because a symmetric latch can start at its metastable point.
* In the gated run VGND and the low node of every cell start at 0.866 VDD, where VGND settles
* at ff (1.715 V), because charging VGND from 0 V through the array would take tens of microseconds.
.param vgnd_start={gated*0.866*vdd} cell_low={vgnd_start} cell_high={vdd}
.ic v(vgnd)={vgnd_start}
.include benches/bank_state_ic.spice

* The kit's default gmin of 1e-12 S on every junction adds nanoamperes to the bank's currents.
.options klu gmin=1e-15
.save i(vbank) v(vgnd)
.include benches/bank_state_save.spice

.control
set num_threads=1

* LIMITS
* A cell or latch whose nodes end within 10 mV of each other sits at its metastable point and counts as lost.
let split_limit = 0.01
let drift_limit_pct = 0.2

* GATED
* The step is bounded because long gated transients showed false spikes on VGND.
tran 10n 40u 0 50n
meas tran i_gated_early avg i(vbank) from=24u to=32u
meas tran i_gated_late avg i(vbank) from=32u to=40u
meas tran vgnd_late avg v(vgnd) from=32u to=40u
source benches/bank_state_check.ctl
let value = 100*abs(i_gated_late - i_gated_early)/abs(i_gated_late)
set gated_drift = "$&value"
let value = 1000*vgnd_late
set gated_vgnd = "$&value"
let value = 1000*vecmin(split)
set gated_split = "$&value"
let value = mean(split lt split_limit)*length(split)
set gated_errors = "$&value"
set gated_current = "$&i_gated_late"

* UNGATED
alterparam gated=0
reset
tran 1n 1u 0 10n
meas tran i_ungated_early avg i(vbank) from=0.2u to=0.6u
meas tran i_ungated_late avg i(vbank) from=0.6u to=1u
source benches/bank_state_check.ctl

* FIGURES
let drift_gated_pct = $gated_drift
let drift_ungated_pct = 100*abs(i_ungated_late - i_ungated_early)/abs(i_ungated_late)
let vgnd_gated_mv = $gated_vgnd
let split_gated_mv = $gated_split
let state_errors = $gated_errors + mean(split lt split_limit)*length(split)
let ratio_pct = 100*$gated_current/i_ungated_late
echo "drift_gated_pct = $&drift_gated_pct"
echo "drift_ungated_pct = $&drift_ungated_pct"
echo "vgnd_gated_mv = $&vgnd_gated_mv"
echo "split_gated_mv = $&split_gated_mv"
echo "state_errors = $&state_errors"

* An unsettled run prints no ratio, which fails its row.
if drift_gated_pct lt drift_limit_pct & drift_ungated_pct lt drift_limit_pct
  echo "ratio_pct = $&ratio_pct"
else
  echo "gated: a current moved by more than $&drift_limit_pct % between the last two windows"
end
.endc

.end
