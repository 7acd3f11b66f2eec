Savtx unit switch cell: one cell in a row of 16, clocked and fed as in the switch array

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vccd vccd 0 {vddl}

* SWITCH BIAS
* The corner's VSWH level through 1 kohm and 10 pF, for the follower's output and its MIM.
vswhsrc vswhsrc 0 {vswh}
rvswh vswhsrc vswh 1k
cvswh vswh 0 10p

* CLOCK
* 20 MHz, rising at 5 ns and falling at 30 ns, into the row's clock buffer. The falling edge is
* the retiming edge.
vclk clksrc 0 pulse(0 {vddl} 5n 0.2n 0.2n 24.8n 50n)
rclk clksrc clk 50
xclockrow clk 0 0 vddl vddl clkl sky130_fd_sc_hd__clkbuf_8
cwclkl clkl 0 3f

* ROW AND COLUMN LINES
* Each line changes 8 ns after the clock rises, while the latches are closed. The cell turns on
* through CB at 80 ns and off at 130 ns, on through RB at 180 ns (the whole row) and off at
* 230 ns, and stays off when RA falls before 280 ns.
vra rasrc 0 pwl(0 {vddl} 263n {vddl} 263.2n 0)
vrb rbsrc 0 pwl(0 0 163n 0 163.2n {vddl} 213n {vddl} 213.2n 0)
vcb cbsrc 0 pwl(0 0 63n 0 63.2n {vddl} 113n {vddl} 113.2n 0)
rra rasrc rai 100
rrb rbsrc rbi 100
rcb cbsrc cbi 100
xrowa rai 0 0 vccd vccd ra sky130_fd_sc_hd__buf_4
xrowb rbi 0 0 vccd vccd rb sky130_fd_sc_hd__buf_4
xcolumn cbi 0 0 vccd vccd cb sky130_fd_sc_hd__buf_4
cwra ra 0 5.3f
cwrb rb 0 5.3f
cwcb cb 0 9.3f

* CELL UNDER TEST
* A unit current into S. The S line of row 0 and the cascode's drain give S its least capacitance,
* so S moves most there. Each output is held near the load voltage through 200 ohm and the filter
* input.
xdut vddl 0 vswh clkl ra rb cb s outp outn savtx_unit_sw
isrc vdda s 10u
cs s 0 10f
vload load 0 0.127
rloadp outp load 200
rloadn outn load 200
cfiltp outp 0 2p
cfiltn outn 0 2p

* THE OTHER 15 CELLS OF THE ROW
* Their column lines are tied low, so they switch with RB only, and their outputs have loads of
* their own.
xcell1 vddl 0 vswh clkl ra rb 0 s1 rowp rown savtx_unit_sw
xcell2 vddl 0 vswh clkl ra rb 0 s2 rowp rown savtx_unit_sw
xcell3 vddl 0 vswh clkl ra rb 0 s3 rowp rown savtx_unit_sw
xcell4 vddl 0 vswh clkl ra rb 0 s4 rowp rown savtx_unit_sw
xcell5 vddl 0 vswh clkl ra rb 0 s5 rowp rown savtx_unit_sw
xcell6 vddl 0 vswh clkl ra rb 0 s6 rowp rown savtx_unit_sw
xcell7 vddl 0 vswh clkl ra rb 0 s7 rowp rown savtx_unit_sw
xcell8 vddl 0 vswh clkl ra rb 0 s8 rowp rown savtx_unit_sw
xcell9 vddl 0 vswh clkl ra rb 0 s9 rowp rown savtx_unit_sw
xcell10 vddl 0 vswh clkl ra rb 0 s10 rowp rown savtx_unit_sw
xcell11 vddl 0 vswh clkl ra rb 0 s11 rowp rown savtx_unit_sw
xcell12 vddl 0 vswh clkl ra rb 0 s12 rowp rown savtx_unit_sw
xcell13 vddl 0 vswh clkl ra rb 0 s13 rowp rown savtx_unit_sw
xcell14 vddl 0 vswh clkl ra rb 0 s14 rowp rown savtx_unit_sw
xcell15 vddl 0 vswh clkl ra rb 0 s15 rowp rown savtx_unit_sw
isrc1 vdda s1 10u
isrc2 vdda s2 10u
isrc3 vdda s3 10u
isrc4 vdda s4 10u
isrc5 vdda s5 10u
isrc6 vdda s6 10u
isrc7 vdda s7 10u
isrc8 vdda s8 10u
isrc9 vdda s9 10u
isrc10 vdda s10 10u
isrc11 vdda s11 10u
isrc12 vdda s12 10u
isrc13 vdda s13 10u
isrc14 vdda s14 10u
isrc15 vdda s15 10u
cs1 s1 0 10f
cs2 s2 0 10f
cs3 s3 0 10f
cs4 s4 0 10f
cs5 s5 0 10f
cs6 s6 0 10f
cs7 s7 0 10f
cs8 s8 0 10f
cs9 s9 0 10f
cs10 s10 0 10f
cs11 s11 0 10f
cs12 s12 0 10f
cs13 s13 0 10f
cs14 s14 0 10f
cs15 s15 0 10f
rloadrowp rowp load 200
rloadrown rown load 200
cfiltrowp rowp 0 2p
cfiltrown rown 0 2p

* ANALYSIS
* The crossing of GP and GN is read from the record's points, so the step is held to 20 ps.
.save v(clkl) v(ra) v(rb) v(cb) v(xdut.gp) v(xdut.gn) v(s) v(outp) v(outn)
.tran 0.5n 300n 0 20p

.control
set num_threads=1
run
let gp = v(xdut.gp)
let gn = v(xdut.gn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata unit_sw.txt v(clkl) v(ra) v(rb) v(cb) gp gn v(s) v(outp) v(outn)
.endc
.end
