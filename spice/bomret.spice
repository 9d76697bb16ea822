.subckt bomret clk rst_n en we addr0 addr1 addr2 addr3 addr4 addr5 wdata0 wdata1 wdata2 wdata3
+ rdata0 rdata1 rdata2 rdata3 sleep validate eval_clk valid trim0 trim1 trim2 trim3 trim4 test
+ code0 code1 code2 code3 code4 done sense vdd vss

* LOGIC
xlogic clk rst_n en we addr0 addr1 addr2 addr3 addr4 addr5 wdata0 wdata1 wdata2 wdata3
+ sleep validate eval_clk test trim0 trim1 trim2 trim3 trim4 above sa_done0 sa_done1 sa_done2 sa_done3
+ row0 row1 row2 row3 col0 col1 col2 col3 din0 din1 din2 din3 pre_n wl_en we_en sa_en footer_on
+ power fire arm shift select0 select1 select2 select3 select4 valid
+ code0 code1 code2 code3 code4 done vdd vss bomret_logic

* BANK
* The virtual ground leaves the macro as the sense pin.
xbank row0 row1 row2 row3 col0 col1 col2 col3 din0 din1 din2 din3 pre_n wl_en we_en sa_en footer_on
+ rdata0 rdata1 rdata2 rdata3 sa_done0 sa_done1 sa_done2 sa_done3 sense vdd vss bank

* DETECTOR
xdetector sense power fire arm shift select0 select1 select2 select3 select4 above vdd vss detector

.ends
