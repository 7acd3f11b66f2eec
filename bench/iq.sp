Savtx I/Q pair: both decoders co-simulated, 20 MHz clock, each channel on its own code sequence
.include $ROOT/spice/savtx_ref.spice
.include $ROOT/spice/savtx_swarray.spice
.include $ROOT/spice/savtx_clkdata.spice
.include $ROOT/spice/savtx_channel.spice
.include $ROOT/spice/savtx_iq.spice
.include $ROOT/bench/iq_codes.inc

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

* DECODERS
* The pair holds one co-simulated decoder for each channel. Vectors and delays are those of dac.sp.
* Each decoder instance needs a library file and an irreversible place of its own: two d_cosim
* instances of one Verilator library share its record of the outputs and drive wrong codes, and two
* at one place crash ngspice 45 at the start of the transient.
rrstn rstn_src rstn 100
rcode_i0 code_i0_src code_i0 100
rcode_i1 code_i1_src code_i1 100
rcode_i2 code_i2_src code_i2 100
rcode_i3 code_i3_src code_i3 100
rcode_i4 code_i4_src code_i4 100
rcode_i5 code_i5_src code_i5 100
rcode_i6 code_i6_src code_i6 100
rcode_q0 code_q0_src code_q0 100
rcode_q1 code_q1_src code_q1 100
rcode_q2 code_q2_src code_q2 100
rcode_q3 code_q3_src code_q3 100
rcode_q4 code_q4_src code_q4 100
rcode_q5 code_q5_src code_q5 100
rcode_q6 code_q6_src code_q6 100
.model savtx_decoder_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model savtx_decoder d_cosim simulation="$ROOT/build/decoder/savtx_decoder_cosim.so" delay=50p
.model savtx_decoder_q d_cosim simulation="$ROOT/build/decoder/savtx_decoder_cosim_q.so" delay=50p
+ irreversible=2
.model savtx_decoder_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f
+ t_rise=0.2n t_fall=0.2n

* both trims at mid code 32 (TRIM5 high), power-down off (PD low)
xiq vdda 0 vddl vccd 0 vsso clk rstn code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 0 0 0 0 0 vddl 0 0 0 0 0 vddl vref rset
+ outp_i outn_i outp_q outn_q 0 savtx_iq

* FILTER INPUTS
cfiltp_i outp_i 0 2p
cfiltn_i outn_i 0 2p
cfiltp_q outp_q 0 2p
cfiltn_q outn_q 0 2p

* ANALYSIS
* Tolerances and the truncation factor are those of dac.sp, for the same reasons.
.save v(clk) v(rstn) v(code_i0) v(code_i1) v(code_i2) v(code_i3) v(code_i4) v(code_i5) v(code_i6)
+ v(code_q0) v(code_q1) v(code_q2) v(code_q3) v(code_q4) v(code_q5) v(code_q6)
+ v(outp_i) v(outn_i) v(outp_q) v(outn_q)
.option klu reltol=2e-3 xmu=0.45
.tran 5n {iq_stop}
.control
set num_threads=1
set xtrtol=7
run

* RECORDS FOR THE POST SCRIPT, one for each channel
set wr_singlescale
set wr_vecnames
option numdgt=8
let clk = v(clk)
let rstn = v(rstn)
let code0 = v(code_i0)
let code1 = v(code_i1)
let code2 = v(code_i2)
let code3 = v(code_i3)
let code4 = v(code_i4)
let code5 = v(code_i5)
let code6 = v(code_i6)
let vdiff = v(outp_i) - v(outn_i)
wrdata iq_i.txt clk rstn code0 code1 code2 code3 code4 code5 code6 vdiff
let code0 = v(code_q0)
let code1 = v(code_q1)
let code2 = v(code_q2)
let code3 = v(code_q3)
let code4 = v(code_q4)
let code5 = v(code_q5)
let code6 = v(code_q6)
let vdiff = v(outp_q) - v(outn_q)
wrdata iq_q.txt clk rstn code0 code1 code2 code3 code4 code5 code6 vdiff
.endc
.end
