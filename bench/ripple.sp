Savtx supply ripple: code 64, clock running, 50 mV at 1 MHz and 10 MHz on VDDA
.include $ROOT/spice/savtx_ref.spice
.include $ROOT/spice/savtx_swarray.spice
.include $ROOT/spice/savtx_clkdata.spice
.include $ROOT/spice/savtx_channel.spice
.include $ROOT/spice/savtx_core.spice

* SUPPLIES
* The two tones share one run: neither falls on the other's harmonics or on the clock's.
vdda1 vddamid 0 sin({vdd} 50m 1meg)
vdda10 vdda vddamid sin(0 50m 10meg)
vddl vddl 0 {vddl}
vccd vccd 0 {vddl}
vsso vsso 0 0

* OFF-CHIP REFERENCE
vrefsrc vrefsrc 0 0.4
rref vrefsrc vref 1k
rset rset 0 10k
cset rset 0 5p

* CLOCK
vclk clksrc 0 pulse(0 {vddl} 5n 0.2n 0.2n 24.8n 50n)
rclk clksrc clk 50

* CODE 64
rrt1 vddl rt1 100
rrt2 vddl rt2 100
rrt3 vddl rt3 100
rrt4 vddl rt4 100
rrt5 0 rt5 100
rrt6 0 rt6 100
rrt7 0 rt7 100
rct1 0 ct1 100
rct2 0 ct2 100
rct3 0 ct3 100
rct4 0 ct4 100
rct5 0 ct5 100
rct6 0 ct6 100
rct7 0 ct7 100
rct8 0 ct8 100
rct9 0 ct9 100
rct10 0 ct10 100
rct11 0 ct11 100
rct12 0 ct12 100
rct13 0 ct13 100
rct14 0 ct14 100
rct15 0 ct15 100

* trim at mid code 32 (TRIM5 high), power-down off (PD low)
xcore vdda 0 vddl vccd 0 vsso clk rt1 rt2 rt3 rt4 rt5 rt6 rt7 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8
+ ct9 ct10 ct11 ct12 ct13 ct14 ct15 dclk vref rset outp outn 0 0 0 0 0 vddl 0 savtx_core

* FILTER INPUT
cfiltp outp 0 2p
cfiltn outn 0 2p

.save v(vdda) v(outp) v(outn)
* A truncation factor of 14 and a 5 ns TSTEP moved ripple_mv by 0.1 uV and rejection10_db by 0.06 dB
* (tt, schematic design runs).
* The post script reads the last microsecond: one period of the 1 MHz tone after 0.5 us in which
* the start of the tones dies away.
.option klu trtol=14
.tran 5n 1.5u

.control
set num_threads=1
run
let vdiff = v(outp) - v(outn)
let vdda = v(vdda)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata ripple.txt vdda vdiff
.endc
.end
