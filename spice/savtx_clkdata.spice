.subckt savtx_clkdata VDDL VCCD VSSD CLK
+ CLKL0 CLKL1 CLKL2 CLKL3 CLKL4 CLKL5 CLKL6 CLKL7
+ DCLK
+ RTI1 RTI2 RTI3 RTI4 RTI5 RTI6 RTI7
+ CTI1 CTI2 CTI3 CTI4 CTI5 CTI6 CTI7 CTI8 CTI9 CTI10 CTI11 CTI12 CTI13 CTI14 CTI15
+ RT1 RT2 RT3 RT4 RT5 RT6 RT7
+ CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15
+ PD

* CLOCK GATE
* The gate's latch follows its enable only while CLK is low, so PD stops the clock after a whole
* high phase and neither the latches nor the decoder see a runt edge. It is the scan version with
* SCE low: with dlclkp_1 the whole DAC's operating point at ss_cold needed gmin stepping.
xclockenable PD VSSD VSSD VDDL VDDL clock_enable sky130_fd_sc_hd__inv_1
xclockgate CLK clock_enable VSSD VSSD VSSD VDDL VDDL gated_clock sky130_fd_sc_hd__sdlclkp_1

* CLOCK TREE
xclockroot gated_clock VSSD VSSD VDDL VDDL trunk sky130_fd_sc_hd__clkbuf_8
* trunk wire along the eight rows, estimated
ctrunk trunk VSSD 60f
xclockrow0 trunk VSSD VSSD VDDL VDDL CLKL0 sky130_fd_sc_hd__clkbuf_8
xclockrow1 trunk VSSD VSSD VDDL VDDL CLKL1 sky130_fd_sc_hd__clkbuf_8
xclockrow2 trunk VSSD VSSD VDDL VDDL CLKL2 sky130_fd_sc_hd__clkbuf_8
xclockrow3 trunk VSSD VSSD VDDL VDDL CLKL3 sky130_fd_sc_hd__clkbuf_8
xclockrow4 trunk VSSD VSSD VDDL VDDL CLKL4 sky130_fd_sc_hd__clkbuf_8
xclockrow5 trunk VSSD VSSD VDDL VDDL CLKL5 sky130_fd_sc_hd__clkbuf_8
xclockrow6 trunk VSSD VSSD VDDL VDDL CLKL6 sky130_fd_sc_hd__clkbuf_8
xclockrow7 trunk VSSD VSSD VDDL VDDL CLKL7 sky130_fd_sc_hd__clkbuf_8

* DECODER CLOCK DELAY
* clkdlybuf4s50_1 rather than dlygate4sd3_1, because the kit's ss models stop ngspice on the
* latter's 0.42/0.5 um hvt PMOS (Pclm negative). Six cells keep DCLK at least 1.5 ns behind CLK
* at ff_hot, so the decoder's outputs move only after every latch has closed.
xdelay1 gated_clock VSSD VSSD VCCD VCCD delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2 delay1 VSSD VSSD VCCD VCCD delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay3 delay2 VSSD VSSD VCCD VCCD delay3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay4 delay3 VSSD VSSD VCCD VCCD delay4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay5 delay4 VSSD VSSD VCCD VCCD delay5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay6 delay5 VSSD VSSD VCCD VCCD DCLK sky130_fd_sc_hd__clkdlybuf4s50_1

* ROW LINE BUFFERS
xrow1 RTI1 VSSD VSSD VCCD VCCD RT1 sky130_fd_sc_hd__buf_4
xrow2 RTI2 VSSD VSSD VCCD VCCD RT2 sky130_fd_sc_hd__buf_4
xrow3 RTI3 VSSD VSSD VCCD VCCD RT3 sky130_fd_sc_hd__buf_4
xrow4 RTI4 VSSD VSSD VCCD VCCD RT4 sky130_fd_sc_hd__buf_4
xrow5 RTI5 VSSD VSSD VCCD VCCD RT5 sky130_fd_sc_hd__buf_4
xrow6 RTI6 VSSD VSSD VCCD VCCD RT6 sky130_fd_sc_hd__buf_4
xrow7 RTI7 VSSD VSSD VCCD VCCD RT7 sky130_fd_sc_hd__buf_4

* COLUMN LINE BUFFERS
xcolumn1 CTI1 VSSD VSSD VCCD VCCD CT1 sky130_fd_sc_hd__buf_4
xcolumn2 CTI2 VSSD VSSD VCCD VCCD CT2 sky130_fd_sc_hd__buf_4
xcolumn3 CTI3 VSSD VSSD VCCD VCCD CT3 sky130_fd_sc_hd__buf_4
xcolumn4 CTI4 VSSD VSSD VCCD VCCD CT4 sky130_fd_sc_hd__buf_4
xcolumn5 CTI5 VSSD VSSD VCCD VCCD CT5 sky130_fd_sc_hd__buf_4
xcolumn6 CTI6 VSSD VSSD VCCD VCCD CT6 sky130_fd_sc_hd__buf_4
xcolumn7 CTI7 VSSD VSSD VCCD VCCD CT7 sky130_fd_sc_hd__buf_4
xcolumn8 CTI8 VSSD VSSD VCCD VCCD CT8 sky130_fd_sc_hd__buf_4
xcolumn9 CTI9 VSSD VSSD VCCD VCCD CT9 sky130_fd_sc_hd__buf_4
xcolumn10 CTI10 VSSD VSSD VCCD VCCD CT10 sky130_fd_sc_hd__buf_4
xcolumn11 CTI11 VSSD VSSD VCCD VCCD CT11 sky130_fd_sc_hd__buf_4
xcolumn12 CTI12 VSSD VSSD VCCD VCCD CT12 sky130_fd_sc_hd__buf_4
xcolumn13 CTI13 VSSD VSSD VCCD VCCD CT13 sky130_fd_sc_hd__buf_4
xcolumn14 CTI14 VSSD VSSD VCCD VCCD CT14 sky130_fd_sc_hd__buf_4
xcolumn15 CTI15 VSSD VSSD VCCD VCCD CT15 sky130_fd_sc_hd__buf_4
.ends
