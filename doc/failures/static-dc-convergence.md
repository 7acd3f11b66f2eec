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

## Later: the cause was the analysis, not the cascodes
In HSPICE-compatibility mode (`hs`, part of signoff's `hsa`), ngspice's `.dc` runs the whole
operating-point search, from junction initial guesses, at every point of a sweep, by design
(dctrcurv.c); in its default mode it starts each point from the one before and searches only if
that fails. `hs` alone reproduces the gmin stepping on the two-stack deck above; `ltpsa` and `kia`
do not. Setting `ngbehavior` back in the control section and sourcing an empty command file, so
that ngspice reads its compatibility flags again after the netlist, brings the point-to-point
sweep back.

On the whole DAC (tt, schematic, scratch decks) a DC sweep then still cost more than the
transient: behavioural code lines that read the code node (B sources, or XSPICE `pwl` blocks
through VCVSs) made the first point of the `.dc` need source stepping (7146 iterations at
`reltol=1e-5`), where `.op` of the same deck took 96; `itl1=500` brought the first point to 202
iterations but the later points from 29 to 237 iterations each. We left the DC sweep. It serves as
the reference for the transient's accuracy: at `reltol=1e-5` it agrees with the transient within
0.005 LSB at every code, and reads DNL 0.00003 and INL 0.0002 LSB at tt where the transient reads
0.001 and 0.003 (bench-time-steps.md).
