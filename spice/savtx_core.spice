.subckt savtx_core VDDA VSSA VDDL VCCD VSSD VSSO CLK RT1 RT2 RT3 RT4 RT5 RT6 RT7 CT1 CT2 CT3 CT4
+ CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15 DCLK VREF RSET OUTP OUTN TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 TRIM5

* REFERENCE AND TRIM LEG
xref VDDA VSSA VREF RSET VBPREF VBCREF savtx_ref
xtrim VDDA VSSA VDDL VSSD VBPREF VBCREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VBN VBNC savtx_trimleg

* CHANNEL
xchan VDDA VSSA VDDL VCCD VSSD VSSO CLK RT1 RT2 RT3 RT4 RT5 RT6 RT7 CT1 CT2 CT3 CT4 CT5 CT6 CT7
+ CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15 DCLK VBN VBNC OUTP OUTN savtx_channel
.ends savtx_core
