* The cells of bench static
* savtx_srcarray, extracted by Magic
.subckt savtx_srcarray VDDA VSSA
.ends
* savtx_unit_sw
.subckt savtx_unit_sw VDDL VSSD
.ends
