.subckt savtx_srcarray VDDA VSSA
.ends
