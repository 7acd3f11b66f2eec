# Full scale under mismatch

Every unit of the array copies one reference current, so anything in series with that current
moves all 127 units together and does not average. The chain is the op-amp's input offset
(V(RSET) - VREF, against 0.40 V), the reference PMOS against its copy, the shared NMOS diode
against the eight row mirrors, the row PMOS replica against the units, and the units themselves.
Only the last three average, over 8 rows and over 127 units. The specification's limit is 3 % of
1.27 mA in each of 40 seeds, and we size for a worst seed within 2 %, which needs a sigma near
0.7 % or less.

## Method

The kit gives sigma(Vth) = A / sqrt(W L) with A = 10.89 mV um for pfet_01v8_lvt, 5.856 mV um for
pfet_01v8 and 3.356 mV um for nfet_01v8. bench/analysis/fullscale_slice.sp is the reference, the
eight manifold rows and the source array at DC, with every unit drain held at 0.73 V (the switch
source at ss_cold). bench/analysis/fullscale_sensitivity.tcl puts 1 mV in series with one gate at
a time and multiplies the change of full scale by that device's sigma(Vth). A row cell's device
moves all eight rows in that run, so its share is divided by sqrt(8) below. The array units are
not in the slice's cells: a unit has the row replica's size and current, so its sigma is four
times a replica device's share (0.99 %), divided by sqrt(127). The same script with `seeds 40`
runs the slice with the kit's mismatch, which also draws oxide thickness.

```
signoff sim signoff/savtx.toml startup --corner ss_cold --out /tmp/startup_ss
tclsh bench/analysis/fullscale_sensitivity.tcl /tmp/startup_ss/spec/startup/ss_cold_temp_-40 /tmp/sens
tclsh bench/analysis/fullscale_sensitivity.tcl /tmp/startup_ss/spec/startup/ss_cold_temp_-40 /tmp/seeds seeds 40
```

## Contributions at ss_cold

Sigma of full scale in percent, from Vth mismatch alone, schematic, design runs of the commit
before the resize (a7d7d52) and of the resized cells (3a9597b). The seed rows of the resized
cells come from the finger-by-finger replica and array of the next section, whose devices draw
other random numbers than the earlier single devices (0.48 %, 1.2520 to 1.2775 mA).

| Contributor | Before | Share | After | Share |
|---|---|---|---|---|
| op-amp input pair | lvt 5/4 | 0.86 | lvt 20/12 | 0.25 |
| op-amp mirror loads | 1/2 | 1.11 | 5/10 | 0.21 |
| reference PMOS against copy | 4 x lvt 16/4 each | 0.70 | 4 x lvt 10/10 each | 0.32 |
| their cascodes | 4 x lvt 4/0.5 each | 0.05 | unchanged | 0.14 |
| shared NMOS diode | 4 x 8/2 | 0.64 | 4 x 16/4 | 0.32 |
| row NMOS mirrors, over 8 rows | 4 x 8/2 a row | 0.23 | 4 x 16/4 a row | 0.12 |
| row PMOS replicas, over 8 rows | 4 x lvt 16/4 a row | 0.18 | 16 fingers of lvt 4/4 a row | 0.18 |
| array units, over 127 | lvt 16/4 | 0.09 | 4 fingers of lvt 4/4 | 0.09 |
| root sum of squares | | 1.72 | | 0.62 |
| 40 seeds of the slice, all mismatch | | 1.97 | | 0.58 |
| 40 seeds, range | | 1.2248 to 1.3225 mA | | 1.2489 to 1.2810 mA |

The op-amp's offset sigma went from 5.6 mV to 1.3 mV (Vth alone). The slice tracks the static
bench: seeds 3 and 5 of the old cells read 1.3225 and 1.2248 mA in the slice and 1.3228 and
1.2254 mA in the static bench.

## Sizing

- In strong inversion, the current mismatch of a device at a fixed current falls with L and does
  not depend on W. The reference PMOS and its copy went from L = 4 to L = 10, and W/L went from 4
  to 1, so their gate area rose only from 256 to 400 um2 a side and the load on the op-amp's
  output stayed moderate.
- The input pair runs in weak inversion, where its gm is set by current, so its offset falls
  with area. At 20/12 the pair keeps VSD above 0.25 V at every corner. A wider pair of 40/6 on
  loads of 2/10 sat at 55 mV of VSD at ff_hot, 85 C, and the loop lost its regulation there.
- The loads' offset reaches the input as gm(load)/gm(pair) times their own, and a long load has
  a low gm. The second stage MN3 follows the loads' L and density (5 x 5/10), so there is no
  systematic offset.
- The NMOS devices on VBN went from L = 2 to L = 4 at the same density, in the shared diode, the
  row mirrors, the row's VBC branch, the cascode bias branch and the switch bias, so that every
  mirror ratio stays exact.
- The Miller network is unchanged. The loop bench gives a phase margin of 74.5 degrees or more
  at every corner and at -40, 27 and 85 C. A first cut with the reference at W/L = 2 and MN3 at
  10/10 had 38 degrees at ff_hot, -40 C, from the larger gate load on the op-amp's output and the
  slower second stage.

## Fingers

Magic extracts each unit source as four devices of W = 4 um, and the kit scales its corner shift
of Vth by a factor of the device's own W. The row replica and the schematic array are therefore
written finger by finger too (doc/failures/srcarray-finger-corner-shift.md). The mismatch of a
unit is unchanged, four draws of 2.72 mV in place of one of 1.36 mV.

## What is left

The row PMOS replicas now set the row-to-row error and with it the INL, at 0.50 % a row. The 40-seed figures of the static bench in CI are in README.md.
