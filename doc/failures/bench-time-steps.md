# Whole-DAC runs too slow for CI

## Seen
In the CI run of commit d8d588b a dac run took 20 to 30 CPU minutes (budget 8) and a static run
8 to 15, so the static bench with its 43 runs stayed out of CI. The static deck also ran its
transient twice, because its `let` lines read `.meas` results that are not vectors, and the
errors voided the first run.

## Cause
We read ngspice's `rusage` counts on scratch copies of the signoff decks at tt (schematic):
- A Newton iteration of the whole DAC (about 4000 kit devices) takes 12 ms with the machine
  otherwise idle, and 18 to 22 ms when three or more whole-DAC runs share the processor's cache.
  Each run holds 2.9 GB.
- Every PWL corner restarts the time step at a tenth of the gap to the next corner, which then
  doubles at most once a step. The static sweep's 0.5 ns edges every 10 ns cost about 12 time
  points a code, nearly all of them at the corners. A code marker with its own 0.5 ns edge on top
  of 2 ns data edges cost 523 time points for 33 codes instead of 299.
- The dac run (trtol 14, 4963 time points) spends about 1600 time points in the 5 ns after the
  clock's rises and 1900 after its falls, over all 48 periods, and about 4.7 iterations a time
  point.

## Fix
- Static: every source shares the same corners, 2 ns apart, and a code lasts 8 ns. The post
  script's window ends 1 ns before the code column's mid-edge crossing, because a long step across
  the next edge would otherwise be interpolated into the average. The old 0.5 ns edge had this
  error too: it read DNL 0.0075 LSB at tt, where the corrected sweep reads 0.0001 LSB. The
  headroom measures run in the control section. `reltol=2e-3` moved no code by more than
  0.001 LSB. A tt run now takes about 2 CPU minutes, 3 when six run at once.
- dac: `xtrtol=14`, TSTEP 5 ns and `reltol=2e-3` cut the iterations from 23480 (trtol 14 alone)
  to 19211 at tt. The CI run of commit 7f26492 then read settle_ns 24.9 at ss_cold, where the
  CI run of commit d8d588b had read 4.03: the trapezoidal rule rang on the outputs by 2.7 mV from one time
  step to the next for 20 ns after each full-scale step. A TSTEP of 2 ns still rang (23.7 ns). The same
  run read the hold margin at ff_hot as 0.44 ns. `xmu=0.45`, which mixes a little backward Euler
  into the trapezoidal rule, damps the ringing: design runs (scratch copies of the CI decks)
  read settle_ns 3.73, 4.29 and 3.84 and hold_ns 1.51, 3.18 and 2.26 at tt, ss_cold and ff_hot.
  A whole-DAC run takes about 5 to 6 CPU minutes.
- The hold figure still moves with the time step: 2.61 ns at tt with the deck of commit fa5c2ee, 2.31 ns
  with trtol 14 alone, 1.51 ns now. We have not traced why. The figure
  reads interpolated crossings of the CLKL and data lines, which a longer step can move. It is printed beside the rows, and its ff_hot value stays
  above the 1 ns that the timing plan asks for. A hold row with its own finer time step is
  still to be made.
- ripple: `trtol=14` and TSTEP 5 ns, 17992 iterations; ripple_mv moved from 0.5041 to 0.5040 mV.

## Tried and dropped
- A `.dc` sweep of the code, with cascodes of L = 1 um instead of 0.5 um: gmin and source
  stepping still ran at every point (static-dc-convergence.md).
- Code lines as smooth behavioural sources without corners: 125 time points for 128 codes, but
  the codes were not settled (0.72 LSB from the PWL sweep at code 66; 0.29 LSB with gear). With
  a 1 ns cap on the step they are (below).
- `bypass=1`: a third less load time an iteration but half again as many iterations.
- Looser `abstol`, `vntol` and `chgtol`: no change in time points or iterations.

## Later: tanh code lines and a 1 ns step cap
For CI on two cores (ci-two-cores.md) the static and model decks' code lines became behavioural
sources with tanh edges (time constant 0.4 ns), which set no breakpoints, and `.tran` caps the
step at 1 ns. We compared scratch copies of the tt static deck (schematic design runs) against a
DC sweep of the same circuit at `reltol=1e-5` (static-dc-convergence.md), code by code:

| Code lines | Step cap | Time points | Iterations | ngspice s | Worst code against DC |
|---|---|---|---|---|---|
| PWL, 2 ns edges, 8 ns codes | none | 1279 | 6364 | 150 | 0.0049 LSB |
| tanh, 8 ns codes | 1 ns | 1029 | 5566 | 123 | 0.0056 LSB |
| tanh, 8 ns codes | 1.5 ns | 688 | 4951 | 104 | 0.017 LSB (row boundaries) |
| tanh, 8 ns codes | 2 ns | 518 | 4531 | 103 | 0.019 LSB |
| tanh, 6 ns codes | 1 ns | 775 | 4810 | 103 | 0.0098 LSB (code 127) |
| tanh, 6 ns codes, `trtol=7` | 1 ns | 797 | 5135 | 126 | 0.085 LSB (code 48) |

At a row boundary fifteen column lines fall as a row line rises; the finer steps of `trtol=7`
resolve a 22 LSB output glitch that is still 0.3 LSB from settled 3.5 ns after it, so 6 ns codes
are too short. We kept 8 ns codes and the 1 ns cap. Through signoff the tt static run takes 2 min
16 s where it took 2 min 36 s; seeds 1 and 2 at ss_cold read DNL 0.0237 and 0.0269 LSB and INL
0.167 and 0.393 LSB, where the CI run of commit 041c7f5 read 0.0234, 0.0293, 0.167 and 0.394.
At ss_cold the operating point (gmin stepping, about 1400 iterations) stayed, and a run saved
about a tenth; bench/core_nodeset.inc then spared the gmin stepping (ci-two-cores.md).

The ripple bench now runs 1.5 us and reads the last microsecond, one period of the 1 MHz tone:
at tt (signoff sim, schematic array) it read 0.4028 mV and 80.65 dB, where the 2.5 us run with
a 2 us window read 0.3997 mV and 80.5 dB in the CI run of commit 041c7f5.

The model bench forced a time point every 0.1 ns for 10 ns after each of its two clocked steps.
Each forced point restarts the step at a tenth of the gap, so they cost about 800 of its 2027 time
points. Every 0.25 ns for 5 ns leaves 1349 time points; at tt, seeds 1 and 2 read tau 0.4921 and
0.4945 ns and delay 0.6335 and 0.6522 ns, where the finer points read 0.4954 to 0.4985 ns and
0.6237 to 0.6461 ns, and the same inl_agree_lsb and sfdr_dbc to 0.001 (signoff sim, schematic
array).
