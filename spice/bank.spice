.subckt bank row0 row1 row2 row3 col0 col1 col2 col3 din0 din1 din2 din3 pre_n wl_en we_en sa_en footer_on rdata0 rdata1 rdata2 rdata3 sa_done0 sa_done1 sa_done2 sa_done3 vgnd vdd vss

* CELLS
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vgnd vss array

* ROWS
xdecoder row0 row1 row2 row3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* PRECHARGE
xprecharge0 bl0 blb0 pre_n vdd precharge
xprecharge1 bl1 blb1 pre_n vdd precharge
xprecharge2 bl2 blb2 pre_n vdd precharge
xprecharge3 bl3 blb3 pre_n vdd precharge
xprecharge4 bl4 blb4 pre_n vdd precharge
xprecharge5 bl5 blb5 pre_n vdd precharge
xprecharge6 bl6 blb6 pre_n vdd precharge
xprecharge7 bl7 blb7 pre_n vdd precharge
xprecharge8 bl8 blb8 pre_n vdd precharge
xprecharge9 bl9 blb9 pre_n vdd precharge
xprecharge10 bl10 blb10 pre_n vdd precharge
xprecharge11 bl11 blb11 pre_n vdd precharge
xprecharge12 bl12 blb12 pre_n vdd precharge
xprecharge13 bl13 blb13 pre_n vdd precharge
xprecharge14 bl14 blb14 pre_n vdd precharge
xprecharge15 bl15 blb15 pre_n vdd precharge

* DATA PATH
xmux0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 col0 col1 col2 col3 dl0 dlb0 vdd vss column_mux
xwrite0 din0 we_en dl0 dlb0 vdd vss write_driver
xsense0 dl0 dlb0 sa_en rdata0 sa_done0 vdd vss sense_amp
xmux1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 col0 col1 col2 col3 dl1 dlb1 vdd vss column_mux
xwrite1 din1 we_en dl1 dlb1 vdd vss write_driver
xsense1 dl1 dlb1 sa_en rdata1 sa_done1 vdd vss sense_amp
xmux2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 col0 col1 col2 col3 dl2 dlb2 vdd vss column_mux
xwrite2 din2 we_en dl2 dlb2 vdd vss write_driver
xsense2 dl2 dlb2 sa_en rdata2 sa_done2 vdd vss sense_amp
xmux3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 col0 col1 col2 col3 dl3 dlb3 vdd vss column_mux
xwrite3 din3 we_en dl3 dlb3 vdd vss write_driver
xsense3 dl3 dlb3 sa_en rdata3 sa_done3 vdd vss sense_amp

* FOOTER
xfooter vgnd footer_on vdd vss footer

* WIRE ESTIMATES
* Control lines run the 58 um width of the array at about 0.2 fF/um, data lines half of it.
cwire_pre_n pre_n vss 12f
cwire_sa_en sa_en vss 12f
cwire_we_en we_en vss 12f
cwire_col0 col0 vss 12f
cwire_col1 col1 vss 12f
cwire_col2 col2 vss 12f
cwire_col3 col3 vss 12f
cwire_dl0 dl0 vss 6f
cwire_dlb0 dlb0 vss 6f
cwire_dl1 dl1 vss 6f
cwire_dlb1 dlb1 vss 6f
cwire_dl2 dl2 vss 6f
cwire_dlb2 dlb2 vss 6f
cwire_dl3 dl3 vss 6f
cwire_dlb3 dlb3 vss 6f

.ends
