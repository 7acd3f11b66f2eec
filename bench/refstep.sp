Savtx reference step response

.include $ROOT/spice/savtx_ref.spice

* SUPPLY AND REFERENCE
* VREF steps from 0.40 V to 0.44 V and back, 1 ns edges
vdda vdda 0 {vdd}
vref vref_source 0 pwl(0 0.40 2u 0.40 2.001u 0.44 6u 0.44 6.001u 0.40)
rref vref_source vref 1k

* REFERENCE WITH ITS PIN LOAD
* The reference current is the drain current of the four reference cascodes, the current that the
* copy mirrors (the kit model gives it positive). The current into RSET and its pin would add the
* charge that a VREF edge couples through the op-amp's input
* pair onto RSET and into the 5 pF: a 17 uA spike of 2 ns that the PMOS does not carry.
* Power-down is off in every block: PD at VSSA, PDB at the supply.
xref vdda 0 vref rset vbpref vbcref 0 vdda savtx_ref
* trim leg at mid code 32
xtrim vdda 0 vdda 0 vbpref vbcref 0 0 0 0 0 vdda vbn vbnc 0 savtx_trimleg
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
set wr_singlescale
set wr_vecnames
save v(vref_source) @m.xref.xdev.xmrefc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xdev.xmrefc2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xdev.xmrefc3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xdev.xmrefc4.msky130_fd_pr__pfet_01v8_lvt[id]
* A largest step of 10 ns instead of TSTEP left the overshoots unchanged (doc/failures/ci-two-cores.md).
tran 2n 10u 0 10n
let reference_current = @m.xref.xdev.xmrefc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref.xdev.xmrefc2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref.xdev.xmrefc3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref.xdev.xmrefc4.msky130_fd_pr__pfet_01v8_lvt[id]
let vref_volts = v(vref_source)
wrdata refstep.dat vref_volts reference_current
.endc

.end
