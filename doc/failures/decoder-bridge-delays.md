# XSPICE bridge and d_cosim delays default to 1 ns

## Seen
With the decoder's adc_bridge, d_cosim and dac_bridge left at their defaults, a co-simulation
deck at ff_hot put the first RT or CT change 4.6 ns after the CLK rise instead of 2.2 ns. The
hold margin at the latches read 4.2 ns, when the delay chain and buffers give 1.9 ns.

## Cause
adc_bridge's rise_delay and fall_delay, d_cosim's delay and dac_bridge's t_rise and t_fall all
default to 1 ns. Together they add about 2.4 ns of clock-to-output, far more than the kit's flops
give at ff_hot, so the defaults hide a short delay chain.

## Fix
The models set every one of them: adc_bridge 10 ps with both thresholds at VDDL/2 (so no input
is ever unknown, which the Verilator shim would drop), d_cosim 50 ps, dac_bridge 0.2 ns edges.
That is faster than a kit flop at ff_hot, so the printed hold margin errs low.
