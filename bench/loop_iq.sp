Savtx I/Q pair reference loop gain, both trim legs at code 0 and at code 63

vdda vdda 0 {vdd}

* TWO COPIES OF THE PAIR'S BIAS SECTION
* Each copy is the shared reference, opened at the op-amp input as in loop.sp, loaded by the I
* and Q trim legs and by the eight manifold rows and the switch bias of each channel. Each has
* its own VREF source, so the two injections meet nowhere but at the ideal supply.

* TRIMS AT CODE 0
vref_trim0 vref_source_trim0 0 0.4
rref_trim0 vref_source_trim0 vref_trim0 1k
* Power-down is off in every block: PD at VSSA, PDB at the supply.
xamp_trim0 vdda 0 amp_inp_trim0 vref_trim0 vbpref_trim0 0 vdda savtx_opamp
xdev_trim0 vdda 0 vbpref_trim0 rset_trim0 vbcref_trim0 savtx_refdev
vinject_trim0 amp_inp_trim0 rset_trim0 dc 0 ac 1
rset_trim0 rset_trim0 0 10k
cset_trim0 rset_trim0 0 5p
xtrim_i_trim0 vdda 0 vdda 0 vbpref_trim0 vbcref_trim0 0 0 0 0 0 0 vbn_i_trim0 vbnc_i_trim0 0 savtx_trimleg
xrow0_i_trim0 vdda 0 vbn_i_trim0 vbnc_i_trim0 vbp0_i_trim0 vbc0_i_trim0 vdda savtx_manifold_row
xrow1_i_trim0 vdda 0 vbn_i_trim0 vbnc_i_trim0 vbp1_i_trim0 vbc1_i_trim0 vdda savtx_manifold_row
xrow2_i_trim0 vdda 0 vbn_i_trim0 vbnc_i_trim0 vbp2_i_trim0 vbc2_i_trim0 vdda savtx_manifold_row
xrow3_i_trim0 vdda 0 vbn_i_trim0 vbnc_i_trim0 vbp3_i_trim0 vbc3_i_trim0 vdda savtx_manifold_row
xrow4_i_trim0 vdda 0 vbn_i_trim0 vbnc_i_trim0 vbp4_i_trim0 vbc4_i_trim0 vdda savtx_manifold_row
xrow5_i_trim0 vdda 0 vbn_i_trim0 vbnc_i_trim0 vbp5_i_trim0 vbc5_i_trim0 vdda savtx_manifold_row
xrow6_i_trim0 vdda 0 vbn_i_trim0 vbnc_i_trim0 vbp6_i_trim0 vbc6_i_trim0 vdda savtx_manifold_row
xrow7_i_trim0 vdda 0 vbn_i_trim0 vbnc_i_trim0 vbp7_i_trim0 vbc7_i_trim0 vdda savtx_manifold_row
xswbias_i_trim0 vdda 0 vbn_i_trim0 vbnc_i_trim0 vswh_i_trim0 vdda savtx_swbias
xtrim_q_trim0 vdda 0 vdda 0 vbpref_trim0 vbcref_trim0 0 0 0 0 0 0 vbn_q_trim0 vbnc_q_trim0 0 savtx_trimleg
xrow0_q_trim0 vdda 0 vbn_q_trim0 vbnc_q_trim0 vbp0_q_trim0 vbc0_q_trim0 vdda savtx_manifold_row
xrow1_q_trim0 vdda 0 vbn_q_trim0 vbnc_q_trim0 vbp1_q_trim0 vbc1_q_trim0 vdda savtx_manifold_row
xrow2_q_trim0 vdda 0 vbn_q_trim0 vbnc_q_trim0 vbp2_q_trim0 vbc2_q_trim0 vdda savtx_manifold_row
xrow3_q_trim0 vdda 0 vbn_q_trim0 vbnc_q_trim0 vbp3_q_trim0 vbc3_q_trim0 vdda savtx_manifold_row
xrow4_q_trim0 vdda 0 vbn_q_trim0 vbnc_q_trim0 vbp4_q_trim0 vbc4_q_trim0 vdda savtx_manifold_row
xrow5_q_trim0 vdda 0 vbn_q_trim0 vbnc_q_trim0 vbp5_q_trim0 vbc5_q_trim0 vdda savtx_manifold_row
xrow6_q_trim0 vdda 0 vbn_q_trim0 vbnc_q_trim0 vbp6_q_trim0 vbc6_q_trim0 vdda savtx_manifold_row
xrow7_q_trim0 vdda 0 vbn_q_trim0 vbnc_q_trim0 vbp7_q_trim0 vbc7_q_trim0 vdda savtx_manifold_row
xswbias_q_trim0 vdda 0 vbn_q_trim0 vbnc_q_trim0 vswh_q_trim0 vdda savtx_swbias

* TRIMS AT CODE 63
vref_trim63 vref_source_trim63 0 0.4
rref_trim63 vref_source_trim63 vref_trim63 1k
xamp_trim63 vdda 0 amp_inp_trim63 vref_trim63 vbpref_trim63 0 vdda savtx_opamp
xdev_trim63 vdda 0 vbpref_trim63 rset_trim63 vbcref_trim63 savtx_refdev
vinject_trim63 amp_inp_trim63 rset_trim63 dc 0 ac 1
rset_trim63 rset_trim63 0 10k
cset_trim63 rset_trim63 0 5p
xtrim_i_trim63 vdda 0 vdda 0 vbpref_trim63 vbcref_trim63 vdda vdda vdda vdda vdda vdda vbn_i_trim63 vbnc_i_trim63 0 savtx_trimleg
xrow0_i_trim63 vdda 0 vbn_i_trim63 vbnc_i_trim63 vbp0_i_trim63 vbc0_i_trim63 vdda savtx_manifold_row
xrow1_i_trim63 vdda 0 vbn_i_trim63 vbnc_i_trim63 vbp1_i_trim63 vbc1_i_trim63 vdda savtx_manifold_row
xrow2_i_trim63 vdda 0 vbn_i_trim63 vbnc_i_trim63 vbp2_i_trim63 vbc2_i_trim63 vdda savtx_manifold_row
xrow3_i_trim63 vdda 0 vbn_i_trim63 vbnc_i_trim63 vbp3_i_trim63 vbc3_i_trim63 vdda savtx_manifold_row
xrow4_i_trim63 vdda 0 vbn_i_trim63 vbnc_i_trim63 vbp4_i_trim63 vbc4_i_trim63 vdda savtx_manifold_row
xrow5_i_trim63 vdda 0 vbn_i_trim63 vbnc_i_trim63 vbp5_i_trim63 vbc5_i_trim63 vdda savtx_manifold_row
xrow6_i_trim63 vdda 0 vbn_i_trim63 vbnc_i_trim63 vbp6_i_trim63 vbc6_i_trim63 vdda savtx_manifold_row
xrow7_i_trim63 vdda 0 vbn_i_trim63 vbnc_i_trim63 vbp7_i_trim63 vbc7_i_trim63 vdda savtx_manifold_row
xswbias_i_trim63 vdda 0 vbn_i_trim63 vbnc_i_trim63 vswh_i_trim63 vdda savtx_swbias
xtrim_q_trim63 vdda 0 vdda 0 vbpref_trim63 vbcref_trim63 vdda vdda vdda vdda vdda vdda vbn_q_trim63 vbnc_q_trim63 0 savtx_trimleg
xrow0_q_trim63 vdda 0 vbn_q_trim63 vbnc_q_trim63 vbp0_q_trim63 vbc0_q_trim63 vdda savtx_manifold_row
xrow1_q_trim63 vdda 0 vbn_q_trim63 vbnc_q_trim63 vbp1_q_trim63 vbc1_q_trim63 vdda savtx_manifold_row
xrow2_q_trim63 vdda 0 vbn_q_trim63 vbnc_q_trim63 vbp2_q_trim63 vbc2_q_trim63 vdda savtx_manifold_row
xrow3_q_trim63 vdda 0 vbn_q_trim63 vbnc_q_trim63 vbp3_q_trim63 vbc3_q_trim63 vdda savtx_manifold_row
xrow4_q_trim63 vdda 0 vbn_q_trim63 vbnc_q_trim63 vbp4_q_trim63 vbc4_q_trim63 vdda savtx_manifold_row
xrow5_q_trim63 vdda 0 vbn_q_trim63 vbnc_q_trim63 vbp5_q_trim63 vbc5_q_trim63 vdda savtx_manifold_row
xrow6_q_trim63 vdda 0 vbn_q_trim63 vbnc_q_trim63 vbp6_q_trim63 vbc6_q_trim63 vdda savtx_manifold_row
xrow7_q_trim63 vdda 0 vbn_q_trim63 vbnc_q_trim63 vbp7_q_trim63 vbc7_q_trim63 vdda savtx_manifold_row
xswbias_q_trim63 vdda 0 vbn_q_trim63 vbnc_q_trim63 vswh_q_trim63 vdda savtx_swbias

.control
set num_threads=1
op
ac dec 40 100 1g
let loop_trim0 = -v(rset_trim0) / v(amp_inp_trim0)
let loop_db_trim0 = db(loop_trim0)
let loop_phase_trim0 = 180 / pi * cph(loop_trim0)
meas ac ugf_trim0_hz when loop_db_trim0=0 fall=1
meas ac phase_at_ugf_trim0 find loop_phase_trim0 at=ugf_trim0_hz
meas ac dc_gain_trim0_db find loop_db_trim0 at=100
let pm_trim0_deg = 180 + phase_at_ugf_trim0
echo "pm_trim0_deg = $&pm_trim0_deg"

let loop_trim63 = -v(rset_trim63) / v(amp_inp_trim63)
let loop_db_trim63 = db(loop_trim63)
let loop_phase_trim63 = 180 / pi * cph(loop_trim63)
meas ac ugf_trim63_hz when loop_db_trim63=0 fall=1
meas ac phase_at_ugf_trim63 find loop_phase_trim63 at=ugf_trim63_hz
meas ac dc_gain_trim63_db find loop_db_trim63 at=100
let pm_trim63_deg = 180 + phase_at_ugf_trim63
echo "pm_trim63_deg = $&pm_trim63_deg"

if pm_trim0_deg lt pm_trim63_deg
  let pm_deg = pm_trim0_deg
else
  let pm_deg = pm_trim63_deg
end
echo "pm_deg = $&pm_deg"
.endc

.end
