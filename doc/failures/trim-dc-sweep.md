# The trim search solved every code from scratch

## Seen
The first trim search ran `op` once per trim code in a control loop, on a slice of one channel
(reference, trim leg, manifold and the schematic source array, drains held) at ss, 27 C, 1.8 V with
mismatch. Every `op` started dynamic gmin stepping, so 64 codes took 74000 to 81000 iterations and
about 190 s (seeds 1 to 4, scratch decks). The slice of the whole pair would have taken twice that,
and three such sweeps a run for 16 runs do not fit CI on two cores.

## Cause
`op` always begins from junction initial guesses, and under signoff's `ngbehavior=hsa` a `.dc` sweep
does the same at every point (static-dc-convergence.md). The trim code only moves the NMOS diode's
bias, so a point started from its neighbour needs a few iterations.

## Fix
bench/trim.sp sweeps one code source with `dc vcode 0 63 1`, each trim bit a behavioural VDDL level
of that code through 1 kohm, and reads the compatibility flags again after the netlist (`set
ngbehavior=a`, then `source` of a script that holds only `*ng_script`). The sweep then starts each
point from the one before: 2141 iterations and 8.3 s for the one-channel slice, with the same
currents as the `op` loop to six digits (seed 2). On the pair's slice the sweep took 83 s with
ngspice's default sparse solver and 21 s with `.option klu`, so the deck uses KLU.

## Later: a tie at mid code
Without mismatch the two channels are the same circuit, and at tt the search set code 31 on both,
where 32 leaves the same zero difference. The differences of the two pairs were equal to within
rounding. The search now treats differences within a millionth of a percent as equal and then
prefers the pair nearer the common target (tests/trim.test).
