Savtx latch hold margin: switch row 6 with its clock path, decoder clock delay and launch registers
.include $ROOT/spice/savtx_clkdata.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vccd vccd 0 {vddl}
vsso vsso 0 0

* CLOCK
* One rising edge at 1 ns with the dac bench's 0.2 ns edge. Before it the circuit sits at its
* operating point with CLK low, as it does late in the low half of a period.
vclk clksrc 0 pwl(0 0 1n 0 1.2n {vddl})
rclk clksrc clk 50

* SWITCH BIAS AND UNIT CURRENTS
* The corner's VSWH level through 1 kohm and 10 pF, for the follower's output and its MIM, and a
* unit current into every S node. The hold margin is set by the clock and data paths alone.
vswhsrc vswhsrc 0 {vswh}
rvswh vswhsrc vswh 1k
cvswh vswh 0 10p
isrc96 vdda s96 10u
isrc97 vdda s97 10u
isrc98 vdda s98 10u
isrc99 vdda s99 10u
isrc100 vdda s100 10u
isrc101 vdda s101 10u
isrc102 vdda s102 10u
isrc103 vdda s103 10u
isrc104 vdda s104 10u
isrc105 vdda s105 10u
isrc106 vdda s106 10u
isrc107 vdda s107 10u
isrc108 vdda s108 10u
isrc109 vdda s109 10u
isrc110 vdda s110 10u
isrc111 vdda s111 10u

* CLOCK TREE, DECODER CLOCK DELAY, LINE BUFFERS
* Only RT6, RT7 and CT1 to CT15 reach row 6, so the other row line buffers are held low.
xclkdata vddl vccd 0 clk clkl0 clkl1 clkl2 clkl3 clkl4 clkl5 clkl6 clkl7 dclk
+ 0 0 0 0 0 rti6 rti7
+ cti1 cti2 cti3 cti4 cti5 cti6 cti7 cti8 cti9 cti10 cti11 cti12 cti13 cti14 cti15
+ rt1 rt2 rt3 rt4 rt5 rt6 rt7
+ ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 0 savtx_clkdata
* decoder clock net, as in the dac bench
cdclk dclk 0 30f

* LAUNCH REGISTERS
* The routed decoder's output registers are dfrtp_1, and here every register sits on DCLK without
* the decoder's own clock buffers and output buffers. RT6 and the odd CT lines rise, RT7 and the
* even CT lines fall, so each kind of line moves both ways on the one edge. A register's start
* value is set on its slave latch node, which Q follows and which holds while DCLK is low
* (a_1108_47 in the dfrtp_1 that signoff extracts from the kit's layout). The value binds only in
* the operating point, so a high start is 1.5 V at every supply: the .ic line takes no parameter.
xreg_rt6 dclk vccd vccd 0 0 vccd vccd rti6 sky130_fd_sc_hd__dfrtp_1
xreg_rt7 dclk 0 vccd 0 0 vccd vccd rti7 sky130_fd_sc_hd__dfrtp_1
xreg_ct1 dclk vccd vccd 0 0 vccd vccd cti1 sky130_fd_sc_hd__dfrtp_1
xreg_ct2 dclk 0 vccd 0 0 vccd vccd cti2 sky130_fd_sc_hd__dfrtp_1
xreg_ct3 dclk vccd vccd 0 0 vccd vccd cti3 sky130_fd_sc_hd__dfrtp_1
xreg_ct4 dclk 0 vccd 0 0 vccd vccd cti4 sky130_fd_sc_hd__dfrtp_1
xreg_ct5 dclk vccd vccd 0 0 vccd vccd cti5 sky130_fd_sc_hd__dfrtp_1
xreg_ct6 dclk 0 vccd 0 0 vccd vccd cti6 sky130_fd_sc_hd__dfrtp_1
xreg_ct7 dclk vccd vccd 0 0 vccd vccd cti7 sky130_fd_sc_hd__dfrtp_1
xreg_ct8 dclk 0 vccd 0 0 vccd vccd cti8 sky130_fd_sc_hd__dfrtp_1
xreg_ct9 dclk vccd vccd 0 0 vccd vccd cti9 sky130_fd_sc_hd__dfrtp_1
xreg_ct10 dclk 0 vccd 0 0 vccd vccd cti10 sky130_fd_sc_hd__dfrtp_1
xreg_ct11 dclk vccd vccd 0 0 vccd vccd cti11 sky130_fd_sc_hd__dfrtp_1
xreg_ct12 dclk 0 vccd 0 0 vccd vccd cti12 sky130_fd_sc_hd__dfrtp_1
xreg_ct13 dclk vccd vccd 0 0 vccd vccd cti13 sky130_fd_sc_hd__dfrtp_1
xreg_ct14 dclk 0 vccd 0 0 vccd vccd cti14 sky130_fd_sc_hd__dfrtp_1
xreg_ct15 dclk vccd vccd 0 0 vccd vccd cti15 sky130_fd_sc_hd__dfrtp_1
.ic v(xreg_rt6.a_1108_47)=0 v(xreg_rt7.a_1108_47)=1.5 v(xreg_ct1.a_1108_47)=0
+ v(xreg_ct2.a_1108_47)=1.5 v(xreg_ct3.a_1108_47)=0 v(xreg_ct4.a_1108_47)=1.5
+ v(xreg_ct5.a_1108_47)=0 v(xreg_ct6.a_1108_47)=1.5 v(xreg_ct7.a_1108_47)=0
+ v(xreg_ct8.a_1108_47)=1.5 v(xreg_ct9.a_1108_47)=0 v(xreg_ct10.a_1108_47)=1.5
+ v(xreg_ct11.a_1108_47)=0 v(xreg_ct12.a_1108_47)=1.5 v(xreg_ct13.a_1108_47)=0
+ v(xreg_ct14.a_1108_47)=1.5 v(xreg_ct15.a_1108_47)=0

* ROW 6 OF THE SWITCH ARRAY
* RA is RT6, RB is RT7 and column c reads CT(c+1). Column 15 reads CT16, which is 0.
xcell96 vddl 0 vswh clkl6 rt6 rt7 ct1 s96 outp outn savtx_unit_sw
xcell97 vddl 0 vswh clkl6 rt6 rt7 ct2 s97 outp outn savtx_unit_sw
xcell98 vddl 0 vswh clkl6 rt6 rt7 ct3 s98 outp outn savtx_unit_sw
xcell99 vddl 0 vswh clkl6 rt6 rt7 ct4 s99 outp outn savtx_unit_sw
xcell100 vddl 0 vswh clkl6 rt6 rt7 ct5 s100 outp outn savtx_unit_sw
xcell101 vddl 0 vswh clkl6 rt6 rt7 ct6 s101 outp outn savtx_unit_sw
xcell102 vddl 0 vswh clkl6 rt6 rt7 ct7 s102 outp outn savtx_unit_sw
xcell103 vddl 0 vswh clkl6 rt6 rt7 ct8 s103 outp outn savtx_unit_sw
xcell104 vddl 0 vswh clkl6 rt6 rt7 ct9 s104 outp outn savtx_unit_sw
xcell105 vddl 0 vswh clkl6 rt6 rt7 ct10 s105 outp outn savtx_unit_sw
xcell106 vddl 0 vswh clkl6 rt6 rt7 ct11 s106 outp outn savtx_unit_sw
xcell107 vddl 0 vswh clkl6 rt6 rt7 ct12 s107 outp outn savtx_unit_sw
xcell108 vddl 0 vswh clkl6 rt6 rt7 ct13 s108 outp outn savtx_unit_sw
xcell109 vddl 0 vswh clkl6 rt6 rt7 ct14 s109 outp outn savtx_unit_sw
xcell110 vddl 0 vswh clkl6 rt6 rt7 ct15 s110 outp outn savtx_unit_sw
xcell111 vddl 0 vswh clkl6 rt6 rt7 0 s111 outp outn savtx_unit_sw

* WIRE LOADS OF ROW 6
* Wires outside the cells, as spice/gen_swarray.tcl types them for drawn cells of 21.6 by 9.6 um
cws96 s96 0 21.5f
cws97 s97 0 21.5f
cws98 s98 0 21.5f
cws99 s99 0 21.5f
cws100 s100 0 21.5f
cws101 s101 0 21.5f
cws102 s102 0 21.5f
cws103 s103 0 21.5f
cws104 s104 0 21.5f
cws105 s105 0 21.5f
cws106 s106 0 21.5f
cws107 s107 0 21.5f
cws108 s108 0 21.5f
cws109 s109 0 21.5f
cws110 s110 0 21.5f
cws111 s111 0 21.5f
cwrt6 rt6 0 5.3f
cwrt7 rt7 0 5.3f
cwct1 ct1 0 9.3f
cwct2 ct2 0 9.3f
cwct3 ct3 0 9.3f
cwct4 ct4 0 9.3f
cwct5 ct5 0 9.3f
cwct6 ct6 0 9.3f
cwct7 ct7 0 9.3f
cwct8 ct8 0 9.3f
cwct9 ct9 0 9.3f
cwct10 ct10 0 9.3f
cwct11 ct11 0 9.3f
cwct12 ct12 0 9.3f
cwct13 ct13 0 9.3f
cwct14 ct14 0 9.3f
cwct15 ct15 0 9.3f
cwclkl6 clkl6 0 3.0f
cwoutp outp 0 597.9f
cwoutn outn 0 597.9f

* OUTPUT LOADS AND FILTER INPUT
xloadp outp vsso 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
xloadn outn vsso 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
cfiltp outp 0 2p
cfiltn outn 0 2p

* ANALYSIS
* Halving the largest step of 10 ps moved hold_ns by at most 0.003 ns (doc/hold_margin.md).
.save v(clk) v(clkl6) v(rt6) v(rt7) v(ct1) v(ct2) v(ct3) v(ct4) v(ct5) v(ct6) v(ct7) v(ct8)
+ v(ct9) v(ct10) v(ct11) v(ct12) v(ct13) v(ct14) v(ct15)
.option klu
.tran 0.5n 12n 0 10p
.control
set num_threads=1
run

* RECORD FOR THE POST SCRIPT
let clk = v(clk)
let clkl6 = v(clkl6)
let rt6 = v(rt6)
let rt7 = v(rt7)
let ct1 = v(ct1)
let ct2 = v(ct2)
let ct3 = v(ct3)
let ct4 = v(ct4)
let ct5 = v(ct5)
let ct6 = v(ct6)
let ct7 = v(ct7)
let ct8 = v(ct8)
let ct9 = v(ct9)
let ct10 = v(ct10)
let ct11 = v(ct11)
let ct12 = v(ct12)
let ct13 = v(ct13)
let ct14 = v(ct14)
let ct15 = v(ct15)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata hold.txt clk clkl6 rt6 rt7 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15
.endc
.end
