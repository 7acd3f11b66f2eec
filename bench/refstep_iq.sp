Savtx I/Q pair reference step response, trim leg I at code 0 and Q at code 63

.include $ROOT/spice/savtx_ref.spice

vdda vdda 0 {vdd}

* THE PAIR'S BIAS SECTION
* The shared reference with its pin load, the I and Q trim legs and the eight manifold rows and the
* switch bias of each channel. VREF steps from 0.40 V to 0.44 V and back with 1 ns edges. The
* reference current is the drain current of the four reference cascodes, as in refstep.sp.
* The trim moves only the NMOS diodes, below VBPREF and VBCREF: two copies with both legs at 0 and
* both at 63 read the same overshoot at every corner and temperature (design runs), so one
* copy holds I at 0 and Q at 63.
vref vref_source 0 pwl(0 0.40 2u 0.40 2.001u 0.44 6u 0.44 6.001u 0.40)
rref vref_source vref 1k
* Power-down is off in every block: PD at VSSA, PDB at the supply.
xref vdda 0 vref rset vbpref vbcref 0 vdda savtx_ref
rset rset 0 10k
cset rset 0 5p
xtrim_i vdda 0 vdda 0 vbpref vbcref 0 0 0 0 0 0 vbn_i vbnc_i 0 savtx_trimleg
xrow0_i vdda 0 vbn_i vbnc_i vbp0_i vbc0_i vdda savtx_manifold_row
xrow1_i vdda 0 vbn_i vbnc_i vbp1_i vbc1_i vdda savtx_manifold_row
xrow2_i vdda 0 vbn_i vbnc_i vbp2_i vbc2_i vdda savtx_manifold_row
xrow3_i vdda 0 vbn_i vbnc_i vbp3_i vbc3_i vdda savtx_manifold_row
xrow4_i vdda 0 vbn_i vbnc_i vbp4_i vbc4_i vdda savtx_manifold_row
xrow5_i vdda 0 vbn_i vbnc_i vbp5_i vbc5_i vdda savtx_manifold_row
xrow6_i vdda 0 vbn_i vbnc_i vbp6_i vbc6_i vdda savtx_manifold_row
xrow7_i vdda 0 vbn_i vbnc_i vbp7_i vbc7_i vdda savtx_manifold_row
xswbias_i vdda 0 vbn_i vbnc_i vswh_i vdda savtx_swbias
xtrim_q vdda 0 vdda 0 vbpref vbcref vdda vdda vdda vdda vdda vdda vbn_q vbnc_q 0 savtx_trimleg
xrow0_q vdda 0 vbn_q vbnc_q vbp0_q vbc0_q vdda savtx_manifold_row
xrow1_q vdda 0 vbn_q vbnc_q vbp1_q vbc1_q vdda savtx_manifold_row
xrow2_q vdda 0 vbn_q vbnc_q vbp2_q vbc2_q vdda savtx_manifold_row
xrow3_q vdda 0 vbn_q vbnc_q vbp3_q vbc3_q vdda savtx_manifold_row
xrow4_q vdda 0 vbn_q vbnc_q vbp4_q vbc4_q vdda savtx_manifold_row
xrow5_q vdda 0 vbn_q vbnc_q vbp5_q vbc5_q vdda savtx_manifold_row
xrow6_q vdda 0 vbn_q vbnc_q vbp6_q vbc6_q vdda savtx_manifold_row
xrow7_q vdda 0 vbn_q vbnc_q vbp7_q vbc7_q vdda savtx_manifold_row
xswbias_q vdda 0 vbn_q vbnc_q vswh_q vdda savtx_swbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref_source) @m.xref.xdev.xmrefc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xdev.xmrefc2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xdev.xmrefc3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xdev.xmrefc4.msky130_fd_pr__pfet_01v8_lvt[id]
* A largest step of 10 ns instead of TSTEP left the overshoots unchanged (doc/failures/ci-two-cores.md).
tran 2n 10u 0 10n
let vref_volts = v(vref_source)
let reference_current = @m.xref.xdev.xmrefc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref.xdev.xmrefc2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref.xdev.xmrefc3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref.xdev.xmrefc4.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata refstep.dat vref_volts reference_current
.endc

.end
