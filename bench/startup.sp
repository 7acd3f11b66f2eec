Savtx bias start-up from a fast and a slow supply ramp

.include $ROOT/spice/savtx_ref.spice

.param vref_volts=0.4 rset_ohms=10k
.csparam target_current={vref_volts/rset_ohms}

* INTEGRATION
* Gear: under the trapezoidal rule the current into RSET and its 5 pF alternated at every time step
* for tens of microseconds after the 100 ns ramp and read as a late start-up.
.option method=gear

* REFERENCE VOLTAGE, shared by both copies
vref vref_source 0 {vref_volts}
rref vref_source vref 1k

* TWO COPIES OF THE BIAS SECTION, each with its own supply, every node starting at 0 V
* Power-down is off in every block: PD at VSSA, PDB at the supply.
* The reference current is the drain current of the four reference cascodes, the current that the
* copy mirrors (the kit model gives it positive); it excludes the current into the 5 pF of RSET.

* FAST RAMP: 0 to vdd in 100 ns
vdda_fast vdda_fast 0 pwl(0 0 100n {vdd})
xref_fast vdda_fast 0 vref rset_fast vbpref_fast vbcref_fast 0 vdda_fast savtx_ref
* trim leg at mid code 32, its logic on the ramped supply
xtrim_fast vdda_fast 0 vdda_fast 0 vbpref_fast vbcref_fast 0 0 0 0 0 vdda_fast vbn_fast vbnc_fast 0 savtx_trimleg
rset_fast rset_fast 0 {rset_ohms}
cset_fast rset_fast 0 5p
xrow0_fast vdda_fast 0 vbn_fast vbnc_fast vbp0_fast vbc0_fast vdda_fast savtx_manifold_row
xrow1_fast vdda_fast 0 vbn_fast vbnc_fast vbp1_fast vbc1_fast vdda_fast savtx_manifold_row
xrow2_fast vdda_fast 0 vbn_fast vbnc_fast vbp2_fast vbc2_fast vdda_fast savtx_manifold_row
xrow3_fast vdda_fast 0 vbn_fast vbnc_fast vbp3_fast vbc3_fast vdda_fast savtx_manifold_row
xrow4_fast vdda_fast 0 vbn_fast vbnc_fast vbp4_fast vbc4_fast vdda_fast savtx_manifold_row
xrow5_fast vdda_fast 0 vbn_fast vbnc_fast vbp5_fast vbc5_fast vdda_fast savtx_manifold_row
xrow6_fast vdda_fast 0 vbn_fast vbnc_fast vbp6_fast vbc6_fast vdda_fast savtx_manifold_row
xrow7_fast vdda_fast 0 vbn_fast vbnc_fast vbp7_fast vbc7_fast vdda_fast savtx_manifold_row
xswbias_fast vdda_fast 0 vbn_fast vbnc_fast vswh_fast vdda_fast savtx_swbias

* SLOW RAMP: 0 to vdd in 10 us, the ramp of the row
vdda_slow vdda_slow 0 pwl(0 0 10u {vdd})
xref_slow vdda_slow 0 vref rset_slow vbpref_slow vbcref_slow 0 vdda_slow savtx_ref
xtrim_slow vdda_slow 0 vdda_slow 0 vbpref_slow vbcref_slow 0 0 0 0 0 vdda_slow vbn_slow vbnc_slow 0 savtx_trimleg
rset_slow rset_slow 0 {rset_ohms}
cset_slow rset_slow 0 5p
xrow0_slow vdda_slow 0 vbn_slow vbnc_slow vbp0_slow vbc0_slow vdda_slow savtx_manifold_row
xrow1_slow vdda_slow 0 vbn_slow vbnc_slow vbp1_slow vbc1_slow vdda_slow savtx_manifold_row
xrow2_slow vdda_slow 0 vbn_slow vbnc_slow vbp2_slow vbc2_slow vdda_slow savtx_manifold_row
xrow3_slow vdda_slow 0 vbn_slow vbnc_slow vbp3_slow vbc3_slow vdda_slow savtx_manifold_row
xrow4_slow vdda_slow 0 vbn_slow vbnc_slow vbp4_slow vbc4_slow vdda_slow savtx_manifold_row
xrow5_slow vdda_slow 0 vbn_slow vbnc_slow vbp5_slow vbc5_slow vdda_slow savtx_manifold_row
xrow6_slow vdda_slow 0 vbn_slow vbnc_slow vbp6_slow vbc6_slow vdda_slow savtx_manifold_row
xrow7_slow vdda_slow 0 vbn_slow vbnc_slow vbp7_slow vbc7_slow vdda_slow savtx_manifold_row
xswbias_slow vdda_slow 0 vbn_slow vbnc_slow vswh_slow vdda_slow savtx_swbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda_fast) v(vdda_slow) @m.xref_fast.xdev.xmrefc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref_fast.xdev.xmrefc2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref_fast.xdev.xmrefc3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref_fast.xdev.xmrefc4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref_slow.xdev.xmrefc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref_slow.xdev.xmrefc2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref_slow.xdev.xmrefc3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref_slow.xdev.xmrefc4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref_slow.xamp.xmpb1.msky130_fd_pr__pfet_01v8_lvt[id]
* Without a largest step ngspice takes TSTEP as one, 10000 points over 50 us. At 50 ns the
* ready times moved by at most 0.02 us (doc/failures/ci-two-cores.md).
tran 5n 50u 0 50n uic
let target_current_wave = 0 * v(vdda_fast) + target_current
let supply = v(vdda_fast)
let reference_current = @m.xref_fast.xdev.xmrefc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref_fast.xdev.xmrefc2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref_fast.xdev.xmrefc3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref_fast.xdev.xmrefc4.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata startup_fast.dat supply reference_current target_current_wave
let supply = v(vdda_slow)
let reference_current = @m.xref_slow.xdev.xmrefc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref_slow.xdev.xmrefc2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref_slow.xdev.xmrefc3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xref_slow.xdev.xmrefc4.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata startup_slow.dat supply reference_current target_current_wave
let bias = @m.xref_slow.xamp.xmpb1.msky130_fd_pr__pfet_01v8_lvt[id]
let opamp_bias_ua = abs(bias[length(bias) - 1]) * 1e6
echo "opamp_bias_ua = $&opamp_bias_ua"
.endc

.end
