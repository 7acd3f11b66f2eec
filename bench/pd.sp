Savtx power-down current and wake after power-down pulses of 20, 1 and 0.1 us

.include $ROOT/spice/savtx_ref.spice
.include $ROOT/spice/savtx_clkdata.spice

* INTEGRATION
* Gear, as in the start-up bench: the trapezoidal rule rings on the currents into the bias
* capacitors after a fast edge.
.option method=gear

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vccd vccd 0 {vddl}
vref vref_source 0 0.4
rref vref_source vref 1k
rset rset 0 10k
cset rset 0 5p

* POWER-DOWN
* The operating point is taken in power-down. PD falls at 0.5 us and the bias runs for 15 us, then
* come pulses of 20, 1 and 0.1 us, each followed by 15 us awake. Edges of 1 ns through 1 kohm.
vpd pd_source 0 pwl(0 {vddl} 0.5u {vddl} 0.501u 0 15.5u 0 15.501u {vddl} 35.5u {vddl} 35.501u 0
+ 50.5u 0 50.501u {vddl} 51.5u {vddl} 51.501u 0 66.5u 0 66.501u {vddl} 66.6u {vddl} 66.601u 0)
rpd pd_source pd 1k
* PD and PDB at VDDA's level, as in savtx_core
xpdinv pd 0 0 vdda vdda pdb sky130_fd_sc_hd__inv_1
xpdbuf pdb 0 0 vdda vdda pda sky130_fd_sc_hd__inv_1

* CLOCK
* 20 MHz for the last 2 us of the 20 us pulse, over which the current is read, so the clock gate
* is seen holding a running clock.
vclk clk_source 0 pulse(0 {vddl} 33.5u 0.2n 0.2n 24.8n 50n 40)
rclk clk_source clk 50

* BIAS SECTION, as the start-up bench holds it, trim at code 0
xref vdda 0 vref rset vbpref vbcref pda pdb savtx_ref
xtrim vdda 0 vddl 0 vbpref vbcref 0 0 0 0 0 0 vbn vbnc pda savtx_trimleg
xrow0 vdda 0 vbn vbnc vbp0 vbc0 pdb savtx_manifold_row
xrow1 vdda 0 vbn vbnc vbp1 vbc1 pdb savtx_manifold_row
xrow2 vdda 0 vbn vbnc vbp2 vbc2 pdb savtx_manifold_row
xrow3 vdda 0 vbn vbnc vbp3 vbc3 pdb savtx_manifold_row
xrow4 vdda 0 vbn vbnc vbp4 vbc4 pdb savtx_manifold_row
xrow5 vdda 0 vbn vbnc vbp5 vbc5 pdb savtx_manifold_row
xrow6 vdda 0 vbn vbnc vbp6 vbc6 pdb savtx_manifold_row
xrow7 vdda 0 vbn vbnc vbp7 vbc7 pdb savtx_manifold_row
xswbias vdda 0 vbn vbnc vswh pdb savtx_swbias

* CLOCK GATE, CLOCK TREE, DELAY CELLS AND LINE BUFFERS
* The decoder's lines are held low; the tree and the buffers are unloaded.
xclk vddl vccd 0 clk clkl0 clkl1 clkl2 clkl3 clkl4 clkl5 clkl6 clkl7 dclk 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11
+ ct12 ct13 ct14 ct15 pd savtx_clkdata

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) i(vdda) i(vddl) i(vccd) @m.xrow0.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrow0.xmc2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrow0.xmc3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrow0.xmc4.msky130_fd_pr__pfet_01v8_lvt[id]
* 50 ns steps where nothing moves, as in the start-up bench
tran 5n 81.6u 0 50n
* Row 0's cascodes carry the current of its four replica units, whose gates the row's 16 unit
* sources share, so it follows the channel's full scale.
let row_current = @m.xrow0.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrow0.xmc2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrow0.xmc3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrow0.xmc4.msky130_fd_pr__pfet_01v8_lvt[id]
let pd_volts = v(pd)
let vdda_current = -i(vdda)
let vddl_current = -i(vddl)
let vccd_current = -i(vccd)
wrdata pd.dat pd_volts row_current vdda_current vddl_current vccd_current
.endc

.end
