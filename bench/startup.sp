Savtx bias start-up from a supply ramp

.include $ROOT/spice/savtx_ref.spice

.param vref_volts=0.4 rset_ohms=10k
.csparam target_current={vref_volts/rset_ohms}

* SUPPLY AND REFERENCE
* VDDA ramps from 0 V in 10 us, every node starts at 0 V
vdda vdda 0 pwl(0 0 10u {vdd})
vref vref_source 0 {vref_volts}
rref vref_source vref 1k

* REFERENCE WITH ITS PIN LOAD
xref vdda 0 vref rset vbn vbnc savtx_ref
vsense rset rset_pin 0
rset rset_pin 0 {rset_ohms}
cset rset_pin 0 5p

* MANIFOLD AND SWITCH BIAS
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
save v(vdda) i(vsense) @m.xref.xamp.xmpb1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 50u uic
let supply = v(vdda)
let reference_current = i(vsense)
let target_current_wave = 0 * supply + target_current
wrdata startup.dat supply reference_current target_current_wave
let bias = @m.xref.xamp.xmpb1.msky130_fd_pr__pfet_01v8_lvt[id]
let opamp_bias_ua = abs(bias[length(bias) - 1]) * 1e6
echo "opamp_bias_ua = $&opamp_bias_ua"
.endc

.end
