# Row replica cascodes leave saturation at ff_hot

## Seen
Scratch DC run on the savtx_manifold_row schematic at ff_hot. The four replica cascodes (MC1 to
MC4) run at a VSD of 0.14 to 0.19 V against a vdsat of 0.29 V, and the unit site carries 10.08 uA
at 85 C, 0.8 % above its replica. At tt and ss_cold the error is below 0.25 %.

## Cause
With the gate of the replica sources at the bottom of the stack, the replica cascode gets
VSG(source) minus VSD(source). At ff_hot the unit source needs about 0.66 V of VSG and, for
saturation with 50 mV to spare, 0.38 V of VSD, which leaves less than the cascode's vdsat. The
replica source then sits about 90 mV lower in VSD than an array source, and the L=4 source turns
that into 0.8 % of current.

## Fix
None yet. A smaller triode device lowers the source VSD at ff_hot but takes the margin of the
unit source at ss_cold below 50 mV. The error is systematic and common to every row, so it moves
full scale, not linearity, and exceeds the 0.7 % budget for systematic mirror error by about
0.1 %.
