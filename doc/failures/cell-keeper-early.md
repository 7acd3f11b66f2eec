# Unit cell: keeper turned the off-going switch off too early at ss_cold

## Seen

With the source-follower pull-ups added and the keepers still pfet_01v8_lvt (W=0.42 L=0.35), the
one-row slice testbench (schematic, a scratch deck not kept in the project) at ss_cold with VSWH
raised to 1.45 V showed S of column 8 rising by
143 mV when a cell turned on. The other corners and VSWH values stayed under 75 mV.

## Cause

On turn-on QB falls first. The GN keeper has its gate on QB and its source at VSWH, so at 1.45 V
it turned on while QB was still high and lifted GN about 100 ps before GP fell. For that time
neither switch conducted and the unit current charged S.

## Fix

The keepers are now pfet_01v8 (standard Vt, W=0.42 L=0.15). Their higher threshold delays them
until the follower has started, and at low VSWH they are too weak to lead. The same case gives
75 mV, and the off level still reaches VSWH within about 3 ns at ss_cold with VSWH = 1.0 V.
An lvt keeper with L = 1 um worked as well (84 mV worst) and was not kept.
