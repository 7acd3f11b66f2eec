# Resistor cascode bias puts the unit current 2 to 3 % high at ff_hot

## Seen
Scratch DC run on the savtx_manifold_row schematic with a unit site (source and cascode) biased
from VBP and VBC, its drain at the switch source level of each corner. With a res_high_po of 34 to
40 kohm in place of the triode PMOS of the VBC branch, the unit current was 10.18 to 10.29 uA at
ff_hot against 10.00 uA.

## Cause
The resistor keeps the VSD of the unit source nearly constant, so at ff_hot it fell to 0.30 V,
below the source's vdsat (0.33 V). The source's output resistance collapsed, and the difference
between the drain of an array cascode (S, 0.5 V) and that of the replica cascode (VBP, 1.33 V)
reached the current.

## Fix
The VBC branch keeps the triode PMOS (MPT, W=3 L=4), whose VSD grows with temperature as vdsat
does: 0.41 V at ss_cold and 0.60 V at ff_hot, 85 C. The unit current is then within 0.8 % of
10 uA at every corner and temperature.
