Savtx I/Q trim search: DC slice of the pair, swept over the trim code
.include header.spice
.include cells.spice
.include $ROOT/spice/savtx_ref.spice
.include $ROOT/bench/trim_slice.inc
.include $ROOT/bench/trim_nodeset.inc

* SUPPLIES
* The control section sets them for each sweep.
vdda vdda 0 1.8
vddl vddl 0 1.8

* OFF-CHIP REFERENCE
vrefsrc vrefsrc 0 0.4
rref vrefsrc vref 1k
rset rset 0 10k

* SHARED REFERENCE
* Power-down is off in every block: PD at VSSA, PDB at the supply.
xref vdda 0 vref rset vbpref vbcref 0 vdda savtx_ref

* TRIM CODES
* Channel I's code is vcode and channel Q's is vcode plus voffset, each bit a VDDL level through
* 1 kohm. The search sweeps vcode with no offset; the held codes set both.
vcode code 0 0
voffset offset 0 0
btrim_i0 trimsrc_i0 0 v = v(vddl) * (floor(v(code) / 1 + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
btrim_i1 trimsrc_i1 0 v = v(vddl) * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
btrim_i2 trimsrc_i2 0 v = v(vddl) * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
btrim_i3 trimsrc_i3 0 v = v(vddl) * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
btrim_i4 trimsrc_i4 0 v = v(vddl) * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
btrim_i5 trimsrc_i5 0 v = v(vddl) * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
rtrim_i0 trimsrc_i0 trim_i0 1k
rtrim_i1 trimsrc_i1 trim_i1 1k
rtrim_i2 trimsrc_i2 trim_i2 1k
rtrim_i3 trimsrc_i3 trim_i3 1k
rtrim_i4 trimsrc_i4 trim_i4 1k
rtrim_i5 trimsrc_i5 trim_i5 1k
btrim_q0 trimsrc_q0 0 v = v(vddl) * (floor((v(code) + v(offset)) / 1 + 1e-6) - 2 * floor((v(code) + v(offset)) / 2 + 1e-6))
btrim_q1 trimsrc_q1 0 v = v(vddl) * (floor((v(code) + v(offset)) / 2 + 1e-6) - 2 * floor((v(code) + v(offset)) / 4 + 1e-6))
btrim_q2 trimsrc_q2 0 v = v(vddl) * (floor((v(code) + v(offset)) / 4 + 1e-6) - 2 * floor((v(code) + v(offset)) / 8 + 1e-6))
btrim_q3 trimsrc_q3 0 v = v(vddl) * (floor((v(code) + v(offset)) / 8 + 1e-6) - 2 * floor((v(code) + v(offset)) / 16 + 1e-6))
btrim_q4 trimsrc_q4 0 v = v(vddl) * (floor((v(code) + v(offset)) / 16 + 1e-6) - 2 * floor((v(code) + v(offset)) / 32 + 1e-6))
btrim_q5 trimsrc_q5 0 v = v(vddl) * (floor((v(code) + v(offset)) / 32 + 1e-6) - 2 * floor((v(code) + v(offset)) / 64 + 1e-6))
rtrim_q0 trimsrc_q0 trim_q0 1k
rtrim_q1 trimsrc_q1 trim_q1 1k
rtrim_q2 trimsrc_q2 trim_q2 1k
rtrim_q3 trimsrc_q3 trim_q3 1k
rtrim_q4 trimsrc_q4 trim_q4 1k
rtrim_q5 trimsrc_q5 trim_q5 1k

* CHANNEL I
xtrim_i vdda 0 vddl 0 vbpref vbcref trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 vbn_i vbnc_i 0 savtx_trimleg
xchan_i vdda 0 vbn_i vbnc_i outp_i outn_i trim_channel
xloadp_i outp_i returnp_i 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
xloadn_i outn_i returnn_i 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
vreturnp_i returnp_i 0 0
vreturnn_i returnn_i 0 0

* CHANNEL Q
xtrim_q vdda 0 vddl 0 vbpref vbcref trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 vbn_q vbnc_q 0 savtx_trimleg
xchan_q vdda 0 vbn_q vbnc_q outp_q outn_q trim_channel
xloadp_q outp_q returnp_q 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
xloadn_q outn_q returnn_q 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
vreturnp_q returnp_q 0 0
vreturnn_q returnn_q 0 0

.option klu

.control
set num_threads=1
* signoff's hs compatibility solves every point of a DC sweep from scratch (gmin stepping, about
* 1200 iterations a point here). Reading the flags again after the netlist, from an empty script,
* brings back the sweep from point to point.
set ngbehavior=a
source trim_flags.cmd
set wr_singlescale
set wr_vecnames
option numdgt=10
SWEEPS
.endc
.end
