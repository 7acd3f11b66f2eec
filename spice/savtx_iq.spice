.subckt savtx_iq VDDA VSSA VDDL VCCD VSSD VSSO CLK RST_N CODE_I0 CODE_I1 CODE_I2 CODE_I3 CODE_I4
+ CODE_I5 CODE_I6 CODE_Q0 CODE_Q1 CODE_Q2 CODE_Q3 CODE_Q4 CODE_Q5 CODE_Q6 TRIM_I0 TRIM_I1
+ TRIM_I2 TRIM_I3 TRIM_I4 TRIM_I5 TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5 VREF RSET
+ OUTP_I OUTN_I OUTP_Q OUTN_Q PD

* POWER-DOWN
* PD and PDB at VDDA's level for the analog blocks, as in savtx_core
xpdinv PD VSSA VSSA VDDA VDDA PDB sky130_fd_sc_hd__inv_1
xpdbuf PDB VSSA VSSA VDDA VDDA PDA sky130_fd_sc_hd__inv_1

* SHARED REFERENCE
xref VDDA VSSA VREF RSET VBPREF VBCREF PDA PDB savtx_ref

* CHANNEL I
* The decoders' bridge and d_cosim models (savtx_decoder_in, savtx_decoder, savtx_decoder_q,
* savtx_decoder_out) are defined by the bench, because they name the supply and the built libraries.
* Channel Q's decoder loads its own copy of the library, because two d_cosim instances of one
* Verilator library share its record of the outputs.
xtrim_i VDDA VSSA VDDL VSSD VBPREF VBCREF TRIM_I0 TRIM_I1 TRIM_I2 TRIM_I3 TRIM_I4 TRIM_I5 VBN_I
+ VBNC_I PDA savtx_trimleg
xchan_i VDDA VSSA VDDL VCCD VSSD VSSO CLK RT1_I RT2_I RT3_I RT4_I RT5_I RT6_I RT7_I CT1_I CT2_I
+ CT3_I CT4_I CT5_I CT6_I CT7_I CT8_I CT9_I CT10_I CT11_I CT12_I CT13_I CT14_I CT15_I DCLK_I
+ VBN_I VBNC_I OUTP_I OUTN_I PD PDB savtx_channel
cdclk_i DCLK_I VSSD 30f
adecoderin_i [DCLK_I RST_N CODE_I6 CODE_I5 CODE_I4 CODE_I3 CODE_I2 CODE_I1 CODE_I0]
+ [dec_clk_i dec_rstn_i dec_code6_i dec_code5_i dec_code4_i dec_code3_i dec_code2_i dec_code1_i
+ dec_code0_i] savtx_decoder_in
adecoder_i [dec_clk_i dec_rstn_i dec_code6_i dec_code5_i dec_code4_i dec_code3_i dec_code2_i
+ dec_code1_i dec_code0_i]
+ [dec_ct15_i dec_ct14_i dec_ct13_i dec_ct12_i dec_ct11_i dec_ct10_i dec_ct9_i dec_ct8_i
+ dec_ct7_i dec_ct6_i dec_ct5_i dec_ct4_i dec_ct3_i dec_ct2_i dec_ct1_i dec_rt7_i dec_rt6_i
+ dec_rt5_i dec_rt4_i dec_rt3_i dec_rt2_i dec_rt1_i] savtx_decoder
adecoderout_i [dec_ct15_i dec_ct14_i dec_ct13_i dec_ct12_i dec_ct11_i dec_ct10_i dec_ct9_i
+ dec_ct8_i dec_ct7_i dec_ct6_i dec_ct5_i dec_ct4_i dec_ct3_i dec_ct2_i dec_ct1_i dec_rt7_i
+ dec_rt6_i dec_rt5_i dec_rt4_i dec_rt3_i dec_rt2_i dec_rt1_i]
+ [CT15_I CT14_I CT13_I CT12_I CT11_I CT10_I CT9_I CT8_I CT7_I CT6_I CT5_I CT4_I CT3_I CT2_I
+ CT1_I RT7_I RT6_I RT5_I RT4_I RT3_I RT2_I RT1_I] savtx_decoder_out

* CHANNEL Q
xtrim_q VDDA VSSA VDDL VSSD VBPREF VBCREF TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5 VBN_Q
+ VBNC_Q PDA savtx_trimleg
xchan_q VDDA VSSA VDDL VCCD VSSD VSSO CLK RT1_Q RT2_Q RT3_Q RT4_Q RT5_Q RT6_Q RT7_Q CT1_Q CT2_Q
+ CT3_Q CT4_Q CT5_Q CT6_Q CT7_Q CT8_Q CT9_Q CT10_Q CT11_Q CT12_Q CT13_Q CT14_Q CT15_Q DCLK_Q
+ VBN_Q VBNC_Q OUTP_Q OUTN_Q PD PDB savtx_channel
cdclk_q DCLK_Q VSSD 30f
adecoderin_q [DCLK_Q RST_N CODE_Q6 CODE_Q5 CODE_Q4 CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0]
+ [dec_clk_q dec_rstn_q dec_code6_q dec_code5_q dec_code4_q dec_code3_q dec_code2_q dec_code1_q
+ dec_code0_q] savtx_decoder_in
adecoder_q [dec_clk_q dec_rstn_q dec_code6_q dec_code5_q dec_code4_q dec_code3_q dec_code2_q
+ dec_code1_q dec_code0_q]
+ [dec_ct15_q dec_ct14_q dec_ct13_q dec_ct12_q dec_ct11_q dec_ct10_q dec_ct9_q dec_ct8_q
+ dec_ct7_q dec_ct6_q dec_ct5_q dec_ct4_q dec_ct3_q dec_ct2_q dec_ct1_q dec_rt7_q dec_rt6_q
+ dec_rt5_q dec_rt4_q dec_rt3_q dec_rt2_q dec_rt1_q] savtx_decoder_q
adecoderout_q [dec_ct15_q dec_ct14_q dec_ct13_q dec_ct12_q dec_ct11_q dec_ct10_q dec_ct9_q
+ dec_ct8_q dec_ct7_q dec_ct6_q dec_ct5_q dec_ct4_q dec_ct3_q dec_ct2_q dec_ct1_q dec_rt7_q
+ dec_rt6_q dec_rt5_q dec_rt4_q dec_rt3_q dec_rt2_q dec_rt1_q]
+ [CT15_Q CT14_Q CT13_Q CT12_Q CT11_Q CT10_Q CT9_Q CT8_Q CT7_Q CT6_Q CT5_Q CT4_Q CT3_Q CT2_Q
+ CT1_Q RT7_Q RT6_Q RT5_Q RT4_Q RT3_Q RT2_Q RT1_Q] savtx_decoder_out

.ends savtx_iq
