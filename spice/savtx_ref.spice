.subckt savtx_ref VDDA VSSA VREF RSET VBPREF VBCREF PD PDB
* RSET on the non-inverting input: the reference PMOS inverts, so the loop is negative
xamp VDDA VSSA RSET VREF VBPREF PD PDB savtx_opamp
xdev VDDA VSSA VBPREF RSET VBCREF savtx_refdev
.ends savtx_ref
