Savtx reference step response

.include $ROOT/spice/savtx_ref.spice

* SUPPLY AND REFERENCE
* VREF steps from 0.40 V to 0.44 V and back, 1 ns edges
vdda vdda 0 {vdd}
vref vref_source 0 pwl(0 0.40 2u 0.40 2.001u 0.44 6u 0.44 6.001u 0.40)
rref vref_source vref 1k

* REFERENCE WITH ITS PIN LOAD
* vsense carries the reference PMOS current, the sum of RSET and its 5 pF
xref vdda 0 vref rset vbn vbnc savtx_ref
vsense rset rset_pin 0
rset rset_pin 0 10k
cset rset_pin 0 5p

* MANIFOLD LOAD
xrow0 vdda 0 vbn vbnc vbp0 vbc0 savtx_manifold_row
xrow1 vdda 0 vbn vbnc vbp1 vbc1 savtx_manifold_row
xrow2 vdda 0 vbn vbnc vbp2 vbc2 savtx_manifold_row
xrow3 vdda 0 vbn vbnc vbp3 vbc3 savtx_manifold_row
xrow4 vdda 0 vbn vbnc vbp4 vbc4 savtx_manifold_row
xrow5 vdda 0 vbn vbnc vbp5 vbc5 savtx_manifold_row
xrow6 vdda 0 vbn vbnc vbp6 vbc6 savtx_manifold_row
xrow7 vdda 0 vbn vbnc vbp7 vbc7 savtx_manifold_row
xswbias vdda 0 vbn vbnc vswh savtx_swbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref_source) i(vsense)
tran 2n 10u
let reference_current = i(vsense)
let vref_volts = v(vref_source)
wrdata refstep.dat vref_volts reference_current
.endc

.end
