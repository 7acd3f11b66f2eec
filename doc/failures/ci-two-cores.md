# CI does not fit two cores

## Seen
A clean clone of commit aa4f6c7 ran `bash .ci/run` under `taskset -c 6,7`, so that `make test`
gave signoff two jobs. After 93 minutes it had finished the three dac runs and 42 of the 43 static
runs and had just started the ripple bench. By the run times of the six-core CI run of the same
commit, the benches left (ripple, loop, refstep, startup, model, decoder, flow, the four faults
and the array configuration) need about 100 more CPU minutes, so the whole run would have taken
about 145 minutes against CI's limit of 120. We stopped it there.

## Cause
The static bench runs 43 times (40 seeds at ss_cold and the three corners), and each run takes 3.5 to 4 minutes of one core whether two or six runs share the
machine. ngspice's accounting of one run (ss_cold, seed 5) gives 22 s to expand the netlist,
1353 iterations (35 s) for the operating point, which needs gmin stepping, and 180 s for the
transient: 1291 time points at 5.4 Newton iterations each, 75 % of it in device evaluation of
about 4300 kit devices. The model bench adds nine runs of the same staircase.

## Tried
- `abstol=1e-10` and `vntol=1e-5` on a 200 ns slice: 1366, 1363 and 1351 transient iterations,
  no gain.
- `bypass=1`: 10 % faster, but DNL read 93 LSB at seed 5. Not usable.
- A `.dc` sweep of the code needs gmin stepping at every point (static-dc-convergence.md).
- `noopiter` made the operating point slower.
- Later, on scratch copies of the tt static deck (schematic): `reltol` 5e-3 and 1e-2 left 6252 and
  6201 of 6364 iterations; `method=gear` took 10 % more time points; `itl4=40` changed nothing, so
  no time point had failed to converge; `bypass=1` at `reltol=5e-4` still moved codes by 0.2 LSB.
- A `.dc` sweep in ngspice's default mode: its first point costs thousands of iterations
  (static-dc-convergence.md).
- At ss_cold, `itl1=500` and `.nodeset`s of the bias nodes left the operating point's gmin
  stepping (about 1400 iterations, a fifth of a static run).

## Fix
None yet. Every device of the unit cells stays in the static deck, because the drivers and
latches are part of the IP and no ideal source may stand in for them. What is left is the number
of time points per code (about ten, set by the two corners of each line edge) and the work per
point.
