Savtx static transfer: all 128 codes at DC with the latches transparent
.include $ROOT/spice/savtx_ref.spice
.include $ROOT/spice/savtx_swarray.spice
.include $ROOT/spice/savtx_clkdata.spice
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
* The swept code voltage stands for the decoder; each line reaches the core's kit buffers through
* 100 ohm.
vcode code 0 0
brt1 rts1 0 v = {vddl} * u(v(code) - 15.5)
rrt1 rts1 rt1 100
brt2 rts2 0 v = {vddl} * u(v(code) - 31.5)
rrt2 rts2 rt2 100
brt3 rts3 0 v = {vddl} * u(v(code) - 47.5)
rrt3 rts3 rt3 100
brt4 rts4 0 v = {vddl} * u(v(code) - 63.5)
rrt4 rts4 rt4 100
brt5 rts5 0 v = {vddl} * u(v(code) - 79.5)
rrt5 rts5 rt5 100
brt6 rts6 0 v = {vddl} * u(v(code) - 95.5)
rrt6 rts6 rt6 100
brt7 rts7 0 v = {vddl} * u(v(code) - 111.5)
rrt7 rts7 rt7 100
bct1 cts1 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 0.5)
rct1 cts1 ct1 100
bct2 cts2 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 1.5)
rct2 cts2 ct2 100
bct3 cts3 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 2.5)
rct3 cts3 ct3 100
bct4 cts4 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 3.5)
rct4 cts4 ct4 100
bct5 cts5 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 4.5)
rct5 cts5 ct5 100
bct6 cts6 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 5.5)
rct6 cts6 ct6 100
bct7 cts7 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 6.5)
rct7 cts7 ct7 100
bct8 cts8 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 7.5)
rct8 cts8 ct8 100
bct9 cts9 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 8.5)
rct9 cts9 ct9 100
bct10 cts10 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 9.5)
rct10 cts10 ct10 100
bct11 cts11 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 10.5)
rct11 cts11 ct11 100
bct12 cts12 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 11.5)
rct12 cts12 ct12 100
bct13 cts13 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 12.5)
rct13 cts13 ct13 100
bct14 cts14 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 13.5)
rct14 cts14 ct14 100
bct15 cts15 0 v = {vddl} * u(v(code) - 16 * floor((v(code) + 0.5) / 16) - 14.5)
rct15 cts15 ct15 100

xcore vdda 0 vddl vccd 0 vsso clk rt1 rt2 rt3 rt4 rt5 rt6 rt7 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8
+ ct9 ct10 ct11 ct12 ct13 ct14 ct15 dclk vref rset outp outn savtx_core

* FILTER INPUT
cfiltp outp 0 2p
cfiltn outn 0 2p

.control
set num_threads=1
dc vcode 0 127 1
let code = v(code)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata static.txt code v(outp) v(outn) i(vsso)

* HEADROOM AND REFERENCE AT CODE 127
alter vcode 127
op
let vsd_src = v(vdda) - v(xcore.xsrc.mid126)
let vsd_cas = v(xcore.xsrc.mid126) - v(xcore.s126)
let vsd_sw = v(xcore.s126) - v(outp)
let iref = 1e6 * v(rset) / 10k
echo "vsd_src_v = $&vsd_src"
echo "vsd_cas_v = $&vsd_cas"
echo "vsd_sw_v = $&vsd_sw"
echo "vbpref_v = $&v(xcore.xref.vbpref)"
echo "rset_v = $&v(rset)"
echo "iref_ua = $&iref"
echo "vswh_v = $&v(xcore.vswh)"
echo "vbp0_v = $&v(xcore.vbp0)"
echo "vbc0_v = $&v(xcore.vbc0)"
echo "vbn_v = $&v(xcore.vbn)"
.endc
.end
