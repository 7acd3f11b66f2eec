Savtx reference loop gain

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vref vref_source 0 0.4
rref vref_source vref 1k

* REFERENCE, OPENED AT THE OP-AMP INPUT
* The op-amp and the reference device are wired as in savtx_ref, except that a series source sits
* between RSET and the non-inverting input. The input is a gate, so the injection point sees a
* low impedance on one side and a high one on the other, and the loop gain is -v(rset)/v(amp_inp).
* Power-down is off in every block: PD at VSSA, PDB at the supply.
xamp vdda 0 amp_inp vref vbpref 0 vdda savtx_opamp
xdev vdda 0 vbpref rset vbcref savtx_refdev
* trim leg at mid code 32
xtrim vdda 0 vdda 0 vbpref vbcref 0 0 0 0 0 vdda vbn vbnc 0 savtx_trimleg
vinject amp_inp rset dc 0 ac 1
rset rset 0 10k
cset rset 0 5p

* MANIFOLD LOAD
xrow0 vdda 0 vbn vbnc vbp0 vbc0 vdda savtx_manifold_row
xrow1 vdda 0 vbn vbnc vbp1 vbc1 vdda savtx_manifold_row
xrow2 vdda 0 vbn vbnc vbp2 vbc2 vdda savtx_manifold_row
xrow3 vdda 0 vbn vbnc vbp3 vbc3 vdda savtx_manifold_row
xrow4 vdda 0 vbn vbnc vbp4 vbc4 vdda savtx_manifold_row
xrow5 vdda 0 vbn vbnc vbp5 vbc5 vdda savtx_manifold_row
xrow6 vdda 0 vbn vbnc vbp6 vbc6 vdda savtx_manifold_row
xrow7 vdda 0 vbn vbnc vbp7 vbc7 vdda savtx_manifold_row
xswbias vdda 0 vbn vbnc vswh vdda savtx_swbias

.control
set num_threads=1
op
ac dec 40 100 1g
let loop = -v(rset) / v(amp_inp)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
meas ac dc_gain_db find loop_db at=100
let pm_deg = 180 + phase_at_ugf
echo "pm_deg = $&pm_deg"
.endc

.end
