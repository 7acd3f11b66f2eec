# VREF edge read as overshoot of the reference current

## Seen
refstep bench on the schematic, after the op-amp's input pair grew to 20/12. Overshoot read 240
to 350 % at every corner, while the loop had 74 degrees of phase margin or more. The record showed
a spike of 17 uA for about 2 ns on each VREF edge, with the reference current otherwise
overdamped.

## Cause
The bench took the reference current as the current into RSET and its 5 pF. The 1 ns VREF edge
couples through the gate capacitance of the input pair onto the RSET node, and that charge flows
into the 5 pF. The reference PMOS carried none of it. Once the bench read the PMOS current, a
second error showed: the window of the first step ran to the middle of the second VREF edge and
caught the 0.17 uA kick that the second edge gives the PMOS gate.

## Fix
The bench records the drain current of the four reference cascodes, the current that the copy
mirrors. The window of a step ends where the next VREF edge starts (VREF within 5 % of the step
of its level), with a tcltest case for a kick from the next edge (refstep-1.5). Overshoot is now
0.023 % or less at every corner and temperature.
