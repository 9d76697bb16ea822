detector evaluating once a microsecond under the logic
.include build/logic/bomret_logic.spice
.include spice/detector.spice

* SUPPLIES
* The detector and the logic have their own sources so that each current can be read.
Vdd vdd 0 {vdd}
Vdetector vdd_detector 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vss vss 0 0

* PINS
* clk runs only to reset, to enter sleep in the low phase of eval_clk (50 us), to wake (57.3 us)
* and to enter sleep again in its high phase (58.2 us).
Vclk clk_in 0 PWL(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0
+ 50000n 0 50000.1n {vdd} 50010n {vdd} 50010.1n 0
+ 57300n 0 57300.1n {vdd} 57310n {vdd} 57310.1n 0
+ 58200n 0 58200.1n {vdd} 58210n {vdd} 58210.1n 0)
Vrst_n rst_n_in 0 PWL(0 0 25n 0 25.1n {vdd})
Vsleep sleep_in 0 PWL(0 0 49990n 0 49990.1n {vdd} 57290n {vdd} 57290.1n 0 58190n 0 58190.1n {vdd})
Veval eval_in 0 PWL(0 0 51000n 0 51000.1n {vdd} 51500n {vdd} 51500.1n 0
+ 52000n 0 52000.1n {vdd} 52500n {vdd} 52500.1n 0 53000n 0 53000.1n {vdd} 53500n {vdd} 53500.1n 0
+ 54000n 0 54000.1n {vdd} 54500n {vdd} 54500.1n 0 55000n 0 55000.1n {vdd} 55500n {vdd} 55500.1n 0
+ 56000n 0 56000.1n {vdd} 56500n {vdd} 56500.1n 0 57000n 0 57000.1n {vdd} 57500n {vdd} 57500.1n 0
+ 58000n 0 58000.1n {vdd} 58500n {vdd} 58500.1n 0 59000n 0 59000.1n {vdd} 59500n {vdd} 59500.1n 0
+ 60000n 0 60000.1n {vdd} 60500n {vdd} 60500.1n 0)
Xdrive_clk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Xdrive_rst_n rst_n_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xdrive_sleep sleep_in vss vss vdd vdd sleep sky130_fd_sc_hd__buf_2
Xdrive_eval eval_in vss vss vdd vdd eval_clk sky130_fd_sc_hd__buf_2

* TRIM
* The code that the die's own search returns; benches/evaluate.py sets it from that search.
.param trim_code=16
Vtrim0 trim0_in 0 {vdd*(trim_code - 2*floor(trim_code/2))}
Vtrim1 trim1_in 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vtrim2 trim2_in 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Vtrim3 trim3_in 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
Vtrim4 trim4_in 0 {vdd*floor(trim_code/16)}
Xdrive_trim0 trim0_in vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
Xdrive_trim1 trim1_in vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xdrive_trim2 trim2_in vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xdrive_trim3 trim3_in vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xdrive_trim4 trim4_in vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1

* every access input parked low
Xtie_low vss vss vss vdd vdd tie_low sky130_fd_sc_hd__buf_1

* VIRTUAL GROUND
* Held at 0.1 VDD, well below every tap, so above must never rise.
Vsense sense_in 0 {0.1*vdd}
Rsense sense_in sense 1k

* LOGIC AND DETECTOR
Xlogic clk rst_n tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low
+ tie_low tie_low sleep tie_low eval_clk tie_low trim0 trim1 trim2 trim3 trim4 above
+ tie_low tie_low tie_low tie_low row0 row1 row2 row3 col0 col1 col2 col3 din0 din1 din2 din3
+ pre_n wl_en we_en sa_en footer_on power fire arm shift select0 select1 select2 select3 select4 valid
+ code0 code1 code2 code3 code4 done vdd_logic vss bomret_logic
Xdetector sense power fire arm shift select0 select1 select2 select3 select4 above vdd_detector vss detector
Xload above vss vss vdd vdd above_n sky130_fd_sc_hd__inv_1

.options klu
.save v(above) v(arm) v(vdd) i(Vdetector) i(Vlogic)
.control
set num_threads=1
tran 2n 61u 0 20n

* MEAN CURRENT OVER FOUR EVALUATIONS
meas tran detector_avg avg i(Vdetector) from=52u to=56u
meas tran logic_avg avg i(Vlogic) from=52u to=56u
let mean_ua = -1e6 * detector_avg
let logic_ua = -1e6 * logic_avg

* ARM AND ABOVE
meas tran supply find v(vdd) at=1u
meas tran arm_low_phase max v(arm) from=50.05u to=50.95u
meas tran arm_high_phase max v(arm) from=58.25u to=58.95u
meas tran arm_up find v(arm) at=55u
meas tran above_peak max v(above) from=1u to=61u
let arm_early = (arm_low_phase gt supply / 2) + (arm_high_phase gt supply / 2)
let arm_missing = arm_up lt supply / 2
let above_rose = above_peak gt supply / 2
echo "mean_ua = $&mean_ua"
echo "logic_ua = $&logic_ua"
echo "arm_early = $&arm_early"
echo "arm_missing = $&arm_missing"
echo "above_rose = $&above_rose"
.endc
.end
