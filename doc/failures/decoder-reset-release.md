# Decoder testbench saw an extra clock edge after reset

## Seen
The first run of the 128-code testbench reported one failure: before the first code's clock edge
the outputs held the decode of code 127 instead of 0.

## Cause
The testbench held the code at 127 during reset, to show that reset wins over the code, and
released reset on a falling edge. The first code was only applied on the next falling edge, so
the rising edge in between loaded 127. The decoder was right.

## Fix
The testbench sets the code to 0 when it releases reset, so the edge after release loads 0.
