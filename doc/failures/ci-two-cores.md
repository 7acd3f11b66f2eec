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
- At ss_cold, `itl1=500` and `.nodeset`s of the bias lines alone (VBPREF, VBN, VSWH, the row
  lines) left the operating point's gmin stepping (about 1400 iterations of the whole DAC). The
  reference alone shows the same at ss_cold (1292 iterations) and ff_hot (713), and 76 at tt.
  Source stepping in place of gmin stepping was faster but found a dead reference (RSET at
  0.25 mV) with 10 steps. `.nodeset`s on every node of the reference spared it at ss_cold
  nominal (149 iterations for the operating point and the first 7 ns, where it took 1471) but not
  at seed 1. There a nodeset of every node of the whole DAC gave 9 iterations; reference, manifold
  and switch bias alone still stepped; adding either the 127 source-cascode midpoints or the 127
  switch sources S0 to S126 gave 33. bench/core_nodeset.inc (typed out by
  bench/gen_core_nodeset.tcl) sets the reference, the outputs and S0 to S126, each linear in the
  supply through its tt and ss_cold values: 34 iterations at ss_cold seed 1 and 31 at tt. Seeds 1
  and 2 of the static bench at ss_cold then ran 143 and 139 s, where they took 200 and 165 s, and
  read the same DNL, INL and full scale to 0.0001 LSB and 0.000003 mA (both pairs ran beside the
  two-core CI run of e52a65e). At ff_hot another block
  still needs gmin stepping (about 700 iterations), even from the exact operating point of the
  reference and S0 to S126.

## Fix
Every device of the unit cells stays in the static deck, because the drivers and latches are part
of the IP and no ideal source may stand in for them. The work per run went down instead:
- The static and model staircases drive the code lines from tanh sources that set no
  breakpoints, with the step capped at 1 ns (bench-time-steps.md): about 8 time points a code
  where the PWL corners cost 10.
- bench/core_nodeset.inc spares the gmin stepping of the operating point at tt and ss_cold in the
  static and dac benches. The model bench runs without it (model-operating-point-drift.md).
- The model bench forces time points every 0.25 ns for 5 ns after its clocked steps instead of
  every 0.1 ns for 10 ns.
- The ripple bench runs 1.5 us and reads one microsecond.

A two-core clean-clone run of commit e52a65e, which had the first and last of these, had finished
the three dac runs and 31 of the 43 static runs (174 s each on average) after 60 minutes, on the
way to about 115 minutes; we stopped it there to add the other two.
A two-core clean-clone run of commit 59c42fa, which had all four and the antenna check of the
array, took 98 minutes and ended SIGNOFF PASS for both configurations. Of that, signoff's spec
group took 86 minutes and the planted faults 7.5. The two-core run of commit bd96a3b, whose model
bench steps gmin again (model-operating-point-drift.md), took 97 minutes and also ended SIGNOFF
PASS for both.

## Later: the I/Q pair
Every whole-DAC deck now holds the trim leg at mid code, about 170 more kit devices. The pair adds
a DC command bench (the trim search, 14 runs), one transient of both channels at tt and the loop
and step benches on the pair's bias (9 runs each). Three more ways to cut the static run were
tried on scratch copies of the deck (tt and ss_cold seeds 1 and 2, transient iterations from
ngspice's `rusage`):

- A serpentine code order (0 to 15 up, 31 to 16 down, and so on), so that every code change
  moves one line: turning a unit off costs 58 iterations where turning one on costs 31, and half
  of the codes turn one off, so 6 ns slots took 6 % more iterations than today's order and read
  codes up to 0.051 LSB off.
- Shorter slots in today's order: the edge and the 3 ns after it cost about 31 iterations
  whatever the slot, so only the quiet points go. 6 ns codes with 10 ns at the first code of each
  row take 4 to 12 % fewer iterations (4896 against 5566 at tt) and move no code by more than
  0.0074 LSB. The static deck now uses them. The model bench keeps 8 ns, because at 6 ns its
  fitted output conductance doubled (22.7 to 23.8 nS against 13.8 to 14.1 nS).
- `xmu`, gear and a 2 ns step cap: no gain, or codes off by 0.02 to 0.05 LSB.

bench/core_nodeset.inc is now typed out by bench/gen_core_nodeset.tcl from ngspice operating points
of a DC slice of the present design at tt and ss_cold (`make nodeset`), and it also sets the trim
leg's nodes. It gives 37 iterations for the operating point at ss_cold seed 1 (1330 without it)
and 31 at tt. The trim search's slice starts from bench/trim_nodeset.inc, typed by the same script.

## Later: the pair back in CI
In the two-core run of 2bda8e6 (121 minutes) the run folders' times add up to 13489 s of one core:
static 6125 (43 runs), model 1857, dac 1551, trim 795, ripple 788, startup 584, iq 454,
refstep_iq 363, loop_iq 160, refstep 113, flow 112 and loop 24, and the planted faults 564. Two
stretches left a core idle. The last-column fault's dac run (486 s) ran alone at the end, and
before signoff started, the antenna check (132 s of Magic) and the unit tests ran on one core.

Tried on scratch copies of the static deck of 2bda8e6, run by hand with signoff's flags (ss_cold
seed 1 unless named, transient iterations from `rusage`):

| Change | Iterations | Worst code moved |
|---|---|---|
| none (tanh edges of 0.4 ns, 1 ns cap) | 5744 | |
| edges of 0.2 ns | 5282 | 0.002 LSB |
| edges of 0.1 ns | 5289 | 0.002 LSB |
| edges of 0.05 ns | 5415 | 0.005 LSB |
| edges of 0.8 ns | 5749 | 0.006 LSB |
| 0.5 ns cap | 8202 | 0.024 LSB |
| 0.7 ns cap | 6509 | 0.003 LSB |
| edges of 0.1 ns, 1.5 ns cap | 4522 | 0.012 LSB |
| edges of 0.1 ns, gear, 1.5, 2 or 3 ns cap | 4434, 3613, 3191 | 0.083, 0.017, 0.069 LSB |
| code lines held (no edge at all) | 1600 | |

Codes are compared by the post script's own window averages against the unchanged deck. Quiet
time points cost two iterations each, so the 127 code changes cost about 4100 of the 5744.
A cap above 1 ns leaves the settling of the bias and cascode nodes after each edge
under-resolved, and the codes move. At ff_hot the 0.1 ns edges saved nothing (5425 against 5427).

What changed:
- The staircases of the static and model benches switch with a 0.1 ns time constant, so that a
  whole edge falls between two time points.
- The dac sequence holds 127 and 0 for two periods instead of four, and its sine has 10 samples
  instead of 20: 33 codes instead of 47. A signoff sim run at tt (schematic) read 0.00619 LSB of
  error, 4.0293 ns of settling and 3.4256 mW, where the old sequence read 0.00728 LSB, 4.0294 ns
  and 3.4217 mW, in 284 s.
- The last-column fault is aimed at a row of our own, dnl_tt (the static bench at tt, one run),
  instead of works_tt. With the fault applied it reads 1.00003 LSB.
- `make test` runs the unit tests, the antenna check and the array's configuration beside the main
  configuration's signoff run.
- The startup, refstep and refstep_iq benches gave ngspice no largest step, so it took TSTEP (5 and
  2 ns) as one and the startup runs held 10032 time points over 50 us. With 50 ns and 10 ns the
  nine startup runs took 8 to 11 s each where they had taken 51 to 60 s, and read ready_us within
  0.02 us of the old runs; the refstep and refstep_iq runs took 3 to 12 s where refstep_iq had
  taken 40 s, with the same overshoots to 0.001 % (signoff sim beside a CI run, schematic).
- The pair's transient converts 10 codes on each channel instead of 14. At tt it read 0.0032 LSB
  (0.0029 before).
- A ripple run of 1.2 us instead of 1.5 us was tried and dropped: its last microsecond then
  starts 0.2 us after the tones, and it read 10 % less ripple and 1.2 to 2.3 dB more rejection
  than the 1.5 us runs, so the start of the tones had not died away.

A clean clone of 099bce7, which had the first four of these changes, took 92 minutes (5542 s)
under `taskset -c 0,1` and ended SIGNOFF PASS for both configurations. Its static runs took 109 to
145 s (median 115 s) where those of 2bda8e6 had taken about 142, and the spec group ended in
5404 s. A clean clone of d220ccc, with the start-up and step benches' time steps and the shorter
pair transient too, took 90 minutes (5429 s) under `taskset -c 2,3`, also SIGNOFF PASS.
For its first 26 minutes the run of 099bce7 shared the machine with it.

## Later: power-down and the drawn switch cell
Power-down adds the pd bench (eight runs of the bias section, about 37 s each on one core), one
whole-DAC transient after a power-down at tt (pdrun) and a planted slip on the pd bench. The drawn
switch cell adds its own configuration, signoff/savtx_unit_sw.toml (DRC, LVS, extraction, three
short runs of bench/unit_sw.sp and three of the hold bench, about 30 s each), which runs beside
the main configuration.

Tried or measured on the way (one core each, signoff's flags):

- The extracted switch cell in every whole-DAC bench: a static run a fifth longer, about 113
  minutes in all. Left out, with its own note (unit-sw-extraction-cost.md).
- Static codes of 5 ns instead of 6 ns (schematic cell, ss_cold and seeds 1 and 2 on the tree of
  d220ccc): 3 % less time, and codes moved by up to 0.019 LSB (INL of seed 1 from 0.249 to 0.261).
  Dropped.
- The pdrun transient with a largest step of 50 ns instead of 10 ns: 197 s against 225 s, with
  error_lsb moved by 0.0001 LSB. Kept, with seven clock periods after the wake instead of eleven.
- The first clock gate, sky130_fd_sc_hd__dlclkp_1, made every whole-DAC operating point take
  dynamic gmin stepping: a static run at ss_cold seed 1 took 1362 iterations for its operating
  point against 37 and ran 174 s. The scan version sdlclkp_1 with its scan enable low, and starting
  values for the new nodes from bench/gen_core_nodeset.tcl, bring ss_cold back (three static runs
  in 382 s against 375 s before power-down). At tt the operating point still steps gmin (static at
  tt 159 s against 128 s). Of the 43 static runs only the one at tt pays for it.

A clean-clone run of commit 152163e under `taskset -c 0,1` had not ended after 106 minutes
(the pair's, power-down and fault runs were left; the dac, static, ripple, start-up, step and model figures read by then were inside their limits), over the budget of 100 minutes. The static runs took 121 to 189 s each (gmin stepping at
5 of the 40 seeds), and the switch cell's configuration ran beside the first dac runs.
