# dlygate4sd3_1 stops ngspice at the ss corner

## Seen
A chain of sky130_fd_sc_hd__dlygate4sd3_1 cells simulated at tt and ff but not at ss, at any
temperature: ngspice stopped with `Fatal: Pclm = -0.186547 is not positive` during BSIM4
parameter checking of the cell's pfet_01v8_hvt, and no transient ran.

## Cause
The cell's middle inverters use 0.42/0.5 um pfet_01v8_hvt devices. The model bin that serves this
size at ss has a negative Pclm, which the BSIM4 parameter check treats as fatal.

## Fix
The decoder clock delay uses sky130_fd_sc_hd__clkdlybuf4s50_1, whose long devices are
0.82/0.5 um hvt PMOS and 0.65/0.5 um NMOS. It simulates at tt, ss, ff and sf, and with mismatch
on at ss_cold.
