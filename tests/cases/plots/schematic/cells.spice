* The cells of bench dac
* savtx_opamp
.subckt savtx_opamp VDDA VSSA
.ends
* savtx_srcarray
.subckt savtx_srcarray VDDA VSSA
.ends
