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
xref vdda 0 vref rset vbpref vbcref savtx_ref

* TRIM CODE
* One swept code sets both channels' trims, each bit a VDDL level through 1 kohm. At DC a channel's
* full scale does not depend on the other channel's code: the shared lines VBPREF and VBCREF only
* drive gates.
vcode code 0 0
btrim0 trimsrc0 0 v = v(vddl) * (floor(v(code) / 1 + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
btrim1 trimsrc1 0 v = v(vddl) * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
btrim2 trimsrc2 0 v = v(vddl) * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
btrim3 trimsrc3 0 v = v(vddl) * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
btrim4 trimsrc4 0 v = v(vddl) * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
btrim5 trimsrc5 0 v = v(vddl) * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k
rtrim4 trimsrc4 trim4 1k
rtrim5 trimsrc5 trim5 1k

* CHANNEL I
xtrim_i vdda 0 vddl 0 vbpref vbcref trim0 trim1 trim2 trim3 trim4 trim5 vbn_i vbnc_i savtx_trimleg
xchan_i vdda 0 vbn_i vbnc_i outp_i outn_i trim_channel
xloadp_i outp_i returnp_i 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
xloadn_i outn_i returnn_i 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
vreturnp_i returnp_i 0 0
vreturnn_i returnn_i 0 0

* CHANNEL Q
xtrim_q vdda 0 vddl 0 vbpref vbcref trim0 trim1 trim2 trim3 trim4 trim5 vbn_q vbnc_q savtx_trimleg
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
* brings back the sweep from point to point: 64 points in about 2000 iterations.
set ngbehavior=a
source trim_flags.cmd
set wr_singlescale
set wr_vecnames
option numdgt=10
SWEEPS
.endc
.end
