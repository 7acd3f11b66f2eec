.subckt savtx_core VDDA VSSA VDDL VCCD VSSD VSSO CLK RT1 RT2 RT3 RT4 RT5 RT6 RT7 CT1 CT2 CT3 CT4
+ CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15 DCLK VREF RSET OUTP OUTN TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 TRIM5 PD

* POWER-DOWN
* PD arrives at VDDL's level. Two kit inverters on VDDA give the analog blocks PD and PDB at VDDA's
* level, which the PMOS pull-ups need to be fully off. PD is static, so they put no edge on VDDA.
xpdinv PD VSSA VSSA VDDA VDDA PDB sky130_fd_sc_hd__inv_1
xpdbuf PDB VSSA VSSA VDDA VDDA PDA sky130_fd_sc_hd__inv_1

* REFERENCE AND TRIM LEG
xref VDDA VSSA VREF RSET VBPREF VBCREF PDA PDB savtx_ref
xtrim VDDA VSSA VDDL VSSD VBPREF VBCREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VBN VBNC PDA
+ savtx_trimleg

* CHANNEL
xchan VDDA VSSA VDDL VCCD VSSD VSSO CLK RT1 RT2 RT3 RT4 RT5 RT6 RT7 CT1 CT2 CT3 CT4 CT5 CT6 CT7
+ CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15 DCLK VBN VBNC OUTP OUTN PD PDB savtx_channel
.ends savtx_core
