.subckt savtx_channel VDDA VSSA VDDL VCCD VSSD VSSO CLK RT1 RT2 RT3 RT4 RT5 RT6 RT7 CT1 CT2 CT3
+ CT4 CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15 DCLK VBN VBNC OUTP OUTN PD PDB

* BIAS
xrow0 VDDA VSSA VBN VBNC VBP0 VBC0 PDB savtx_manifold_row
xrow1 VDDA VSSA VBN VBNC VBP1 VBC1 PDB savtx_manifold_row
xrow2 VDDA VSSA VBN VBNC VBP2 VBC2 PDB savtx_manifold_row
xrow3 VDDA VSSA VBN VBNC VBP3 VBC3 PDB savtx_manifold_row
xrow4 VDDA VSSA VBN VBNC VBP4 VBC4 PDB savtx_manifold_row
xrow5 VDDA VSSA VBN VBNC VBP5 VBC5 PDB savtx_manifold_row
xrow6 VDDA VSSA VBN VBNC VBP6 VBC6 PDB savtx_manifold_row
xrow7 VDDA VSSA VBN VBNC VBP7 VBC7 PDB savtx_manifold_row
xswbias VDDA VSSA VBN VBNC VSWH PDB savtx_swbias

* SOURCE ARRAY
xsrc VDDA VBP0 VBP1 VBP2 VBP3 VBP4 VBP5 VBP6 VBP7 VBC0 VBC1 VBC2 VBC3 VBC4 VBC5 VBC6 VBC7 S0 S1
+ S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26
+ S27 S28 S29 S30 S31 S32 S33 S34 S35 S36 S37 S38 S39 S40 S41 S42 S43 S44 S45 S46 S47 S48 S49
+ S50 S51 S52 S53 S54 S55 S56 S57 S58 S59 S60 S61 S62 S63 S64 S65 S66 S67 S68 S69 S70 S71 S72
+ S73 S74 S75 S76 S77 S78 S79 S80 S81 S82 S83 S84 S85 S86 S87 S88 S89 S90 S91 S92 S93 S94 S95
+ S96 S97 S98 S99 S100 S101 S102 S103 S104 S105 S106 S107 S108 S109 S110 S111 S112 S113 S114
+ S115 S116 S117 S118 S119 S120 S121 S122 S123 S124 S125 S126 SDUM savtx_srcarray

* SWITCH ARRAY
xsw VDDL VSSD VSSA VSWH CLKL0 CLKL1 CLKL2 CLKL3 CLKL4 CLKL5 CLKL6 CLKL7 RTB1 RTB2 RTB3 RTB4 RTB5
+ RTB6 RTB7 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 CTB8 CTB9 CTB10 CTB11 CTB12 CTB13 CTB14 CTB15 S0
+ S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26
+ S27 S28 S29 S30 S31 S32 S33 S34 S35 S36 S37 S38 S39 S40 S41 S42 S43 S44 S45 S46 S47 S48 S49
+ S50 S51 S52 S53 S54 S55 S56 S57 S58 S59 S60 S61 S62 S63 S64 S65 S66 S67 S68 S69 S70 S71 S72
+ S73 S74 S75 S76 S77 S78 S79 S80 S81 S82 S83 S84 S85 S86 S87 S88 S89 S90 S91 S92 S93 S94 S95
+ S96 S97 S98 S99 S100 S101 S102 S103 S104 S105 S106 S107 S108 S109 S110 S111 S112 S113 S114
+ S115 S116 S117 S118 S119 S120 S121 S122 S123 S124 S125 S126 SDUM OUTP OUTN savtx_swarray

* CLOCK TREE, DECODER CLOCK, DATA BUFFERS
xclk VDDL VCCD VSSD CLK CLKL0 CLKL1 CLKL2 CLKL3 CLKL4 CLKL5 CLKL6 CLKL7 DCLK RT1 RT2 RT3 RT4 RT5
+ RT6 RT7 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15 RTB1 RTB2 RTB3 RTB4
+ RTB5 RTB6 RTB7 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 CTB8 CTB9 CTB10 CTB11 CTB12 CTB13 CTB14
+ CTB15 PD savtx_clkdata

* LOADS
* res_high_po at W=5.73 L=2.25 reads 200.2 ohm at tt, 27 C; each carries up to 1.27 mA
xloadp OUTP VSSO VSSA sky130_fd_pr__res_high_po w=5.73 l=2.25
xloadn OUTN VSSO VSSA sky130_fd_pr__res_high_po w=5.73 l=2.25

* ESTIMATED WIRE LOADS
* VBN and VBNC run outside the extracted array, about 8 x 12 um plus 100 um down the manifold.
cwvbn VBN VSSA 30f
cwvbnc VBNC VSSA 30f
.ends savtx_channel
