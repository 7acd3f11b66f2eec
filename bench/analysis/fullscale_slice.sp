Savtx full scale at DC: reference, manifold and source array with the switch sources held

.include $ROOT/spice/savtx_ref.spice
.include $ROOT/spice/savtx_srcarray.spice

* SUPPLY, REFERENCE AND RSET
vdda vdda 0 {vdd}
vref vref_source 0 0.4
rref vref_source vref 1k
xref vdda 0 vref rset vbpref vbcref 0 vdda savtx_ref
* trim leg at mid code 32
xtrim vdda 0 vdda 0 vbpref vbcref 0 0 0 0 0 vdda vbn vbnc 0 savtx_trimleg
rset rset 0 10k

* MANIFOLD
xrow0 vdda 0 vbn vbnc vbp0 vbc0 vdda savtx_manifold_row
xrow1 vdda 0 vbn vbnc vbp1 vbc1 vdda savtx_manifold_row
xrow2 vdda 0 vbn vbnc vbp2 vbc2 vdda savtx_manifold_row
xrow3 vdda 0 vbn vbnc vbp3 vbc3 vdda savtx_manifold_row
xrow4 vdda 0 vbn vbnc vbp4 vbc4 vdda savtx_manifold_row
xrow5 vdda 0 vbn vbnc vbp5 vbc5 vdda savtx_manifold_row
xrow6 vdda 0 vbn vbnc vbp6 vbc6 vdda savtx_manifold_row
xrow7 vdda 0 vbn vbnc vbp7 vbc7 vdda savtx_manifold_row

* SOURCE ARRAY
* Every unit drain sits at 0.73 V, the switch source at ss_cold in the static bench; the cascodes
* make the current insensitive to the exact value.
xarray vdda vbp0 vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbp7 vbc0 vbc1 vbc2 vbc3 vbc4 vbc5 vbc6 vbc7
+ units units units units units units units units units units units units units units units units
+ units units units units units units units units units units units units units units units units
+ units units units units units units units units units units units units units units units units
+ units units units units units units units units units units units units units units units units
+ units units units units units units units units units units units units units units units units
+ units units units units units units units units units units units units units units units units
+ units units units units units units units units units units units units units units units units
+ units units units units units units units units units units units units units units units dummy
+ savtx_srcarray
vunits units 0 0.73
vdummy dummy 0 0.73

.control
set num_threads=1
op
let offset_mv = (v(rset) - v(vref)) * 1000
let ifs_ma = i(vunits) * 1000
echo "offset_mv = $&offset_mv"
echo "ifs_ma = $&ifs_ma"
.endc

.end
