# The static sweep needs gmin stepping at every code

## Seen
The first static bench swept all 128 codes with a `.dc` of a code voltage, the latches
transparent. Run through signoff at tt, every DC point started dynamic gmin stepping, so one
sweep took 5 to 11 minutes and the 43 runs of the static rows would not fit in CI. Options did not
help: `itl2` up to 10000, `rshunt`, looser `reltol`, `vntol` and `abstol`, `gmin`, KLU and
pivoting settings all left gmin stepping at every point.

## Cause
signoff runs ngspice with `ngbehavior=hsa`, which keeps the sky130 model expansion fast but breaks
DC continuation for two or more cascoded pfet_01v8_lvt stacks that meet at one node. A scratch
deck with two unit stacks (W=16 L=4 source, W=4 L=0.5 cascode) into one 10 kohm resistor needs
gmin stepping at every point of a 1 mV sweep at tt. The same deck converges point to point
without `hsa`, with one stack, or with the two stacks into separate resistors. The reference
(four stacks into RSET) and the array (127 stacks into OUTP and OUTN) both have this shape.
Without `hsa` the subcircuit expansion of the whole DAC takes about 6 minutes instead of 25 s.

## Fix
The static bench is a transient. Each code is held for 8 ns with CLK low, and the outputs are
averaged over 2 ns before the next code's edge, when the output pole (about 0.5 ns) has long
settled. The transient needs one operating point, and each code change converges in a few time
steps. Its timing is in bench-time-steps.md.
