Savtx whole DAC after a power-down: full-scale steps once the bias has woken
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

* POWER-DOWN
* The operating point is taken in power-down, and PD falls at 1 us.
vpd pd_source 0 pwl(0 {vddl} 1u {vddl} 1.0005u 0)
rpd pd_source pd 1k

* CLOCK
* 20 MHz for the last 0.6 us of power-down, which the clock gate must hold, then stopped while the
* bias wakes (pd bench: 5.7 us at tt after a 20 us pulse) and started again at 7.5 us.
vclkpd clk_held 0 pulse(0 {vddl} 0.405u 0.2n 0.2n 24.8n 50n 11)
vclk clksrc clk_held pulse(0 {vddl} 7.505u 0.2n 0.2n 24.8n 50n 8)
rclk clksrc clk 50

* RESET AND CODE
* Reset is released before the clock starts again. The code is 0 for two periods, then 127, 0 and
* 127 for two each, launched 1 ns after CLK falls. All seven code lines carry the same level, so one
* record column stands for each of them.
vrstn rstn_src 0 pwl(0 0 7.43u 0 7.4305u {vddl})
vcode code_src 0 pwl(0 0 7.581u 0 7.5815u {vddl} 7.681u {vddl} 7.6815u 0 7.781u 0 7.7815u {vddl})
rrstn rstn_src rstn 100
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
rcode4 code_src code4 100
rcode5 code_src code5 100
rcode6 code_src code6 100

* DECODER, as in the dac bench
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

* trim at mid code 32 (TRIM5 high)
xcore vdda 0 vddl vccd 0 vsso clk rt1 rt2 rt3 rt4 rt5 rt6 rt7 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8
+ ct9 ct10 ct11 ct12 ct13 ct14 ct15 dclk vref rset outp outn 0 0 0 0 0 vddl pd savtx_core

* FILTER INPUT
cfiltp outp 0 2p
cfiltn outn 0 2p

* ANALYSIS
* The dac bench's tolerances. A largest step of 50 ns keeps the wake cheap, and the clock edges
* set the time points of the steps: against 10 ns it moved error_lsb by 0.0001 LSB and settle_ns
* by 0.0004 ns (tt, extracted unit cells) and saved an eighth of the run.
.save v(clk) v(rstn) v(code0) v(outp) v(outn) v(pd) v(xcore.xchan.clkl0)
.option klu reltol=2e-3 xmu=0.45
.tran 5n 7.89u 0 50n
.control
set num_threads=1
set xtrtol=7
run

let vdiff = v(outp) - v(outn)
let clk = v(clk)
let rstn = v(rstn)
let code0 = v(code0)
let code1 = v(code0)
let code2 = v(code0)
let code3 = v(code0)
let code4 = v(code0)
let code5 = v(code0)
let code6 = v(code0)
let pd = v(pd)
let clkl0 = v(xcore.xchan.clkl0)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata pdrun.txt clk rstn code0 code1 code2 code3 code4 code5 code6 vdiff
wrdata pdrun_aux.txt pd clkl0
.endc
.end
