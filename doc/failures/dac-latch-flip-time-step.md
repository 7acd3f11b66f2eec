# Four rows of latches flipped by a long time step

## Seen
dac bench at ss_cold on the extracted array, with `set xtrtol=14`. Code 44 read as 108 (error
64.0 LSB). The row and column lines were right. The output jumped by 64 units between 2355.7 and
2357.7 ns, inside one time step across the rise of CLK, when the latches of rows 3 to 6 close.
CLKL overshot to 1.67 V in the same steps. The same deck on the schematic array had converted
every code, because its time steps fell elsewhere.

## Cause
A truncation factor of 14 let ngspice take steps of 0.5 to 0.9 ns through a clock edge of about
0.1 ns. The trapezoidal solution rang on the clock lines and the closing latches settled to the
wrong state.

## Fix
`set xtrtol=7`. The same deck then gave 0.0045 LSB at ss_cold in 9.8 minutes of one core. Gear
integration at a factor of 14 also converted every code, in 11 minutes (design runs of the
extracted array at ss_cold, commit 436c663).
