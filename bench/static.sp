Savtx static transfer: all 128 codes, 6 ns each and 10 ns at a row boundary, latches transparent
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

* CLOCK HELD LOW
vclk clksrc 0 0
rclk clksrc clk 50

* CODE LINES
* Each line reaches the core's kit buffers through 100 ohm. A code lasts 6 ns and the first code of
* a row 10 ns, with CLK low, on tanh edges typed out by bench/gen_static_codes.tcl.
.include $ROOT/bench/static_codes.inc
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
.include $ROOT/bench/core_nodeset.inc

* FILTER INPUT
cfiltp outp 0 2p
cfiltn outn 0 2p

.save v(code) v(outp) v(outn) i(vsso) v(vdda) v(rset) v(xcore.xchan.xsrc.mid126) v(xcore.xchan.s126)
+ v(xcore.vbpref) v(xcore.xchan.vswh) v(xcore.xchan.vbp0) v(xcore.xchan.vbc0) v(xcore.vbn)
* The settled value at the end of each code is what counts, so the time step is left loose.
* A relative tolerance of 2e-3 saves about a tenth of the iterations and moved no code by more
* than 0.001 LSB (tt, schematic design runs). At the row-boundary codes of the slow-hot and
* fast-cold crossings the loose steps read up to 0.075 LSB of DNL, where trtol=7 and reltol=1e-4
* read 0.005 (doc/crossings.md); at ss_cold the mismatch seeds moved by 0.005 LSB at most.
* The code lines set no breakpoints, so the step is capped at 1 ns: about six time points a code.
* With 8 ns codes a 1.5 ns cap moved codes at the row boundaries by up to 0.017 LSB against a DC
* sweep of the same deck, 1 ns by 0.006 LSB at most (tt, schematic design runs;
* bench-time-steps.md). Against 8 ns codes, the 6 ns codes moved no code by more than 0.005 LSB at
* tt and 0.0074 LSB at ss_cold seeds 1 and 2, for 4 to 12 % fewer iterations (signoff sim runs of
* the deck of b4b001a, extracted array).
.option klu trtol=30 reltol=2e-3
.tran 10n {static_stop} 0 1n
.csparam headroom_at = {static_stop - 1n}

.control
set num_threads=1
run
let code = v(code)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata static.txt code v(outp) v(outn) i(vsso)

* HEADROOM AND REFERENCE AT CODE 127
meas tran vdda_end find v(vdda) at=$&headroom_at
meas tran source_drain_end find v(xcore.xchan.xsrc.mid126) at=$&headroom_at
meas tran switch_source_end find v(xcore.xchan.s126) at=$&headroom_at
meas tran outp_end find v(outp) at=$&headroom_at
meas tran vbpref_v find v(xcore.vbpref) at=$&headroom_at
meas tran rset_v find v(rset) at=$&headroom_at
meas tran vswh_v find v(xcore.xchan.vswh) at=$&headroom_at
meas tran vbp0_v find v(xcore.xchan.vbp0) at=$&headroom_at
meas tran vbc0_v find v(xcore.xchan.vbc0) at=$&headroom_at
meas tran vbn_v find v(xcore.vbn) at=$&headroom_at
let vsd_src = vdda_end - source_drain_end
let vsd_cas = source_drain_end - switch_source_end
let vsd_sw = switch_source_end - outp_end
let iref = 1e6 * rset_v / 10k
echo "vsd_src_v = $&vsd_src"
echo "vsd_cas_v = $&vsd_cas"
echo "vsd_sw_v = $&vsd_sw"
echo "iref_ua = $&iref"
.endc
.end
