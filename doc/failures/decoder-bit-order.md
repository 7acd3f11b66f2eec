# d_cosim lists a vector from its most significant bit

## Seen
Bit 0 first is the natural reading of a d_cosim node list, and the decoder's bridge lines were
planned that way. The shim's source disagreed, so a trial deck listed the nodes MSB first and
applied code 1 (only code[0] high) after reset. The one high line came out on output node 14.
Counted from bit 0, that node would be CT[8], and the node meant for code[0] would have been the
clock.

## Cause
The shim that vlnggen compiles (verilator_shim.cpp) maps node index i of a port declared
`[msb:lsb]` to bit `msb - i`, for inputs and outputs alike. The first node listed is the most
significant bit, so node 14 is out[7], which is CT[1].

## Fix
Every d_cosim, adc_bridge and dac_bridge line for the decoder lists its nodes from the MSB down:
`[dclk rst_n code6 ... code0]` for `in[8:0]` and `[ct15 ... ct1 rt7 ... rt1]` for `out[21:0]`.
A co-simulation run at tt, ss_cold and ff_hot then matched every RT and CT line to the code over
60 periods.
