Savtx whole DAC: decoder co-simulated, 20 MHz clock, steps, row boundaries and a sine
.include $ROOT/spice/savtx_ref.spice
.include $ROOT/spice/savtx_swarray.spice
.include $ROOT/spice/savtx_clkdata.spice
.include $ROOT/spice/savtx_channel.spice
.include $ROOT/spice/savtx_core.spice
.include $ROOT/bench/dac_codes.inc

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

* CLOCK
* 20 MHz, rising at 5 ns and falling at 30 ns; the falling edge is the retiming edge.
vclk clksrc 0 pulse(0 {vddl} 5n 0.2n 0.2n 24.8n 50n)
rclk clksrc clk 50

* DECODER
* Verilator through d_cosim. Every vector is listed from its MSB: in[8:0] = {clk, rst_n, code[6:0]}
* and out[21:0] = {ct[15:1], rt[7:1]}. The bridge and d_cosim delays are set because all default to 1 ns.
rrstn rstn_src rstn 100
rcode0 code0_src code0 100
rcode1 code1_src code1 100
rcode2 code2_src code2 100
rcode3 code3_src code3 100
rcode4 code4_src code4 100
rcode5 code5_src code5 100
rcode6 code6_src code6 100
* decoder clock net
cdclk dclk 0 30f
adecoderin [dclk rstn code6 code5 code4 code3 code2 code1 code0]
+ [dec_clk dec_rstn dec_code6 dec_code5 dec_code4 dec_code3 dec_code2 dec_code1 dec_code0] savtx_decoder_in
adecoder [dec_clk dec_rstn dec_code6 dec_code5 dec_code4 dec_code3 dec_code2 dec_code1 dec_code0]
+ [dec_ct15 dec_ct14 dec_ct13 dec_ct12 dec_ct11 dec_ct10 dec_ct9 dec_ct8 dec_ct7 dec_ct6 dec_ct5
+ dec_ct4 dec_ct3 dec_ct2 dec_ct1 dec_rt7 dec_rt6 dec_rt5 dec_rt4 dec_rt3 dec_rt2 dec_rt1] savtx_decoder
adecoderout [dec_ct15 dec_ct14 dec_ct13 dec_ct12 dec_ct11 dec_ct10 dec_ct9 dec_ct8 dec_ct7 dec_ct6
+ dec_ct5 dec_ct4 dec_ct3 dec_ct2 dec_ct1 dec_rt7 dec_rt6 dec_rt5 dec_rt4 dec_rt3 dec_rt2 dec_rt1]
+ [ct15 ct14 ct13 ct12 ct11 ct10 ct9 ct8 ct7 ct6 ct5 ct4 ct3 ct2 ct1 rt7 rt6 rt5 rt4 rt3 rt2 rt1]
+ savtx_decoder_out
.model savtx_decoder_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model savtx_decoder d_cosim simulation="$ROOT/build/decoder/savtx_decoder_cosim.so" delay=50p
.model savtx_decoder_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f
+ t_rise=0.2n t_fall=0.2n

* trim at mid code 32 (TRIM5 high), power-down off (PD low)
xcore vdda 0 vddl vccd 0 vsso clk rt1 rt2 rt3 rt4 rt5 rt6 rt7 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8
+ ct9 ct10 ct11 ct12 ct13 ct14 ct15 dclk vref rset outp outn 0 0 0 0 0 vddl 0 savtx_core
.include $ROOT/bench/core_nodeset.inc

* FILTER INPUT
cfiltp outp 0 2p
cfiltn outn 0 2p

* ANALYSIS
.save v(clk) v(rstn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(outp)
+ v(outn) v(xcore.xchan.vswh) v(xcore.xchan.s0) v(xcore.xchan.dclk) v(xcore.xchan.clkl0) v(xcore.xchan.clkl1) v(xcore.xchan.clkl2)
+ v(xcore.xchan.clkl3) v(xcore.xchan.clkl4) v(xcore.xchan.clkl5) v(xcore.xchan.clkl6) v(xcore.xchan.clkl7) v(xcore.xchan.rtb1)
+ v(xcore.xchan.rtb2) v(xcore.xchan.rtb3) v(xcore.xchan.rtb4) v(xcore.xchan.rtb5) v(xcore.xchan.rtb6) v(xcore.xchan.rtb7)
+ v(xcore.xchan.ctb1) v(xcore.xchan.ctb2) v(xcore.xchan.ctb3) v(xcore.xchan.ctb4) v(xcore.xchan.ctb5) v(xcore.xchan.ctb6)
+ v(xcore.xchan.ctb7) v(xcore.xchan.ctb8) v(xcore.xchan.ctb9) v(xcore.xchan.ctb10) v(xcore.xchan.ctb11) v(xcore.xchan.ctb12)
+ v(xcore.xchan.ctb13) v(xcore.xchan.ctb14) v(xcore.xchan.ctb15) i(vdda) i(vddl) i(vccd)
+ v(vdda) v(vddl) v(vccd) v(sine)
* A relative tolerance of 2e-3 and a truncation factor of 14 take about a fifth of the iterations
* away (tt, schematic design runs). With them the trapezoidal rule rang on the outputs at ss_cold
* (2.7 mV from step to step for 20 ns after a full-scale step), so xmu=0.45 damps it.
.option klu reltol=2e-3 xmu=0.45
.tran 5n {dac_stop}
.control
set num_threads=1
* The decoder's XSPICE devices would cut trtol to 1 and multiply the time points. At 14, a 0.5 to
* 0.9 ns step across a clock rise flipped the latches of four rows (ss_cold, extracted array).
set xtrtol=7
run


* RECORDS FOR THE POST SCRIPT
let vdiff = v(outp) - v(outn)
let rstn = v(rstn)
let clk = v(clk)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
let code6 = v(code6)
let clkl0 = v(xcore.xchan.clkl0)
let clkl1 = v(xcore.xchan.clkl1)
let clkl2 = v(xcore.xchan.clkl2)
let clkl3 = v(xcore.xchan.clkl3)
let clkl4 = v(xcore.xchan.clkl4)
let clkl5 = v(xcore.xchan.clkl5)
let clkl6 = v(xcore.xchan.clkl6)
let clkl7 = v(xcore.xchan.clkl7)
let rt1 = v(xcore.xchan.rtb1)
let rt2 = v(xcore.xchan.rtb2)
let rt3 = v(xcore.xchan.rtb3)
let rt4 = v(xcore.xchan.rtb4)
let rt5 = v(xcore.xchan.rtb5)
let rt6 = v(xcore.xchan.rtb6)
let rt7 = v(xcore.xchan.rtb7)
let ct1 = v(xcore.xchan.ctb1)
let ct2 = v(xcore.xchan.ctb2)
let ct3 = v(xcore.xchan.ctb3)
let ct4 = v(xcore.xchan.ctb4)
let ct5 = v(xcore.xchan.ctb5)
let ct6 = v(xcore.xchan.ctb6)
let ct7 = v(xcore.xchan.ctb7)
let ct8 = v(xcore.xchan.ctb8)
let ct9 = v(xcore.xchan.ctb9)
let ct10 = v(xcore.xchan.ctb10)
let ct11 = v(xcore.xchan.ctb11)
let ct12 = v(xcore.xchan.ctb12)
let ct13 = v(xcore.xchan.ctb13)
let ct14 = v(xcore.xchan.ctb14)
let ct15 = v(xcore.xchan.ctb15)
let vswh = v(xcore.xchan.vswh)
set wr_singlescale
set wr_vecnames
option numdgt=8
let sine = v(sine)
let analog = -v(vdda) * i(vdda)
let latch = -v(vddl) * i(vddl)
let digital = -v(vccd) * i(vccd)
wrdata dac_power.txt sine analog latch digital
wrdata dac.txt clk rstn code0 code1 code2 code3 code4 code5 code6 vdiff
wrdata dac_aux.txt clkl0 clkl1 clkl2 clkl3 clkl4 clkl5 clkl6 clkl7 rt1 rt2 rt3 rt4 rt5 rt6 rt7
+ ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 vswh
.endc
.end
