# Reference loop crosses over above 1 MHz when cold

## Seen
loop bench on the schematic, with 5.5 pF of Miller capacitance (CC, three 30 x 30 um MIM). The
crossover was 1.38 MHz at ff_hot, -40 C, and 1.16 MHz at tt, -40 C, above the 1 MHz design limit,
with 73 and 77 degrees of phase margin.

## Cause
The gm of the op-amp input pair and of the reference PMOS both rise at cold, and the low resistor
corner of ff_hot raises the constant-gm bias further.

## Fix
CC is five MIM of 30 x 30 um (about 9.3 pF). The crossover is now 0.42 to 0.89 MHz and the phase
margin 88 to 93 degrees over the three corners at -40, 27 and 85 C.
