Savtx model parameters: the static staircase and two clocked full-scale steps on the transistors
.include header.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells.spice
.include $ROOT/spice/savtx_ref.spice
.include $ROOT/spice/savtx_swarray.spice
.include $ROOT/spice/savtx_clkdata.spice
.include $ROOT/spice/savtx_channel.spice
.include $ROOT/spice/savtx_core.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vccd vccd 0 {vddl}
vsso vsso 0 0

* OFF-CHIP REFERENCE
vrefsrc vrefsrc 0 0.4
rref vrefsrc vref 1k
rset rset 0 10k
cset rset 0 5p

* CODE LINES AND CLOCK
* The staircase holds CLK low (latches transparent) as the static bench does; the clock then runs
* for a 127 to 0 and a 0 to 127 step.
.include $ROOT/bench/model_codes.inc
rclk clksrc clk 50
rrt1 rts1 rt1 100
rrt2 rts2 rt2 100
rrt3 rts3 rt3 100
rrt4 rts4 rt4 100
rrt5 rts5 rt5 100
rrt6 rts6 rt6 100
rrt7 rts7 rt7 100
rct1 cts1 ct1 100
rct2 cts2 ct2 100
rct3 cts3 ct3 100
rct4 cts4 ct4 100
rct5 cts5 ct5 100
rct6 cts6 ct6 100
rct7 cts7 ct7 100
rct8 cts8 ct8 100
rct9 cts9 ct9 100
rct10 cts10 ct10 100
rct11 cts11 ct11 100
rct12 cts12 ct12 100
rct13 cts13 ct13 100
rct14 cts14 ct14 100
rct15 cts15 ct15 100

* trim at mid code 32 (TRIM5 high), power-down off (PD low)
xcore vdda 0 vddl vccd 0 vsso clk rt1 rt2 rt3 rt4 rt5 rt6 rt7 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8
+ ct9 ct10 ct11 ct12 ct13 ct14 ct15 dclk vref rset outp outn 0 0 0 0 0 vddl 0 savtx_core
* No starting values for the operating point here. From bench/core_nodeset.inc the operating point
* of tt seed 2 ends about 0.1 mV off at RSET, within the 2e-3 tolerance, and the reference then
* drifts through the first microsecond of the staircase, which doubles the fitted G.

* FILTER INPUT
cfiltp outp 0 2p
cfiltn outn 0 2p

* UNIT CURRENTS
* Both switch currents of every cell; the bench script types in the .save lines and the vectors.
.save v(code) v(clk) v(outp) v(outn) i(vsso)
.include units.inc

* The static bench's tolerances and 1 ns step cap; the sample source forces the time points of the
* steps.
.option klu trtol=30 reltol=2e-3
.tran 10n {steps_stop} 0 1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata model.txt code v(clk) v(outp) v(outn) i(vsso)
wrdata units.txt UNIT_CURRENTS
.endc
.end
