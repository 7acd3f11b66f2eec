# Savtx

Savtx is a 7-bit, 20 MS/s unary current-steering DAC on SKY130 for the I or Q baseband path of a
low-IF transmitter. 127 unit sources of 10 uA sit in an 8 by 16 array whose last site is a dummy.
Row and column thermometer codes meet in local decode in every cell, and a retiming latch ahead of
each cell's PMOS switch pair makes every cell switch on the falling edge of the clock. The full
scale of 1.27 mA is steered into two 200 ohm poly loads, so each side swings from 0 to 254 mV into
2 pF of filter input. It runs from 1.62 to 1.98 V over -40 to 85 C.

```
CLK --+--> clock tree (VDDL) ------------------------------> CLKL0..7: 127 latches
      +--> kit delay cells --> DCLK
CODE[6:0] --> savtx_decoder (SystemVerilog, registers on DCLK)
                 | RT[7:1], CT[15:1]
                 v kit buffers (buf_4, VCCD)
   127 x savtx_unit_sw: local decode -> latch -> drivers (VSWH..VSSD) -> PMOS pair
                 ^ S0..S126                                  | OUTP, OUTN
   savtx_srcarray: 8 x 16 cascoded PMOS sources              v 2 x 200 ohm res_high_po to VSSO
                 ^ VBP0..7, VBC0..7
   savtx_manifold_row x 8 <-- VBN, VBNC <-- savtx_ref (op-amp regulating the reference PMOS into RSET)
   savtx_swbias --> VSWH
```

## Results

All figures are from the CI run of commit 2b4bcfa (`bash .ci/run` on a clean clone, 35 minutes
and 213 CPU minutes on 8 cores). It ended SIGNOFF OPEN for signoff/savtx.toml, with only the
model and flow rows failing, both on the pending list, and SIGNOFF PASS for
signoff/savtx_array.toml. The dac, static and ripple benches simulate the source array as Magic
extracts it (capacitance only) and the other blocks from their schematics. signoff's own table
labels these rows "met on the schematic", although its netlist of savtx_srcarray is the
extraction. The loop, refstep and startup benches contain no array and are schematic throughout.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Settled error over the code sequence (extracted) | 0.5 LSB | 0.0072 | 0.0045 | 0.0149 |
| Settling of the 0 to 127 and 127 to 0 steps (extracted) | 40 ns | 4.03 | 4.25 | 4.18 |
| Power from VDDA and VDDL over the sine (extracted) | 6 mW (tt) | 3.40 | 3.02 | 3.80 |
| VCCD power, printed beside (extracted) | | 0.015 mW | 0.012 mW | 0.020 mW |
| Hold margin at the latches, printed beside (extracted) | 1 ns | 2.31 | 3.60 | 1.68 |
| VSWH droop after a full-scale step, printed beside (extracted) | | 43 mV | 40 mV | 65 mV |
| Full scale at code 127, nominal (extracted) | 1.2319 to 1.3081 mA | 1.2703 | 1.2667 | 1.2773 |
| Full scale at code 0, sign reversed, nominal (extracted) | 1.2319 to 1.3081 mA | 1.2704 | 1.2668 | 1.2775 |
| DNL, nominal, printed (extracted) | | 0.0017 | 0.0019 | 0.0028 |
| INL, nominal, printed (extracted) | | 0.0037 | 0.0032 | 0.0070 |
| Ripple at 1 MHz for 50 mV on VDDA (extracted) | 2.5 mV | 0.40 | 0.50 | 0.32 |
| Rejection of 10 MHz VDDA ripple, stretch (extracted) | 30 dB | 80.5 | 76.5 | 86.3 |
| Reference loop phase margin, -40/27/85 C (schematic) | 55 deg | 79.1/80.3/81.0 | 82.5/83.4/83.8 | 74.5/76.2/78.1 |
| Reference step overshoot, worst of -40/27/85 C (schematic) | 5 % | 0.003 | 0.023 | 0.000 |
| Start-up to 1 % of VREF/RSET, worst of -40/27/85 C and of the 100 ns and 10 us ramps (schematic) | 20 us | 1.74 | 2.20 | 1.54 |
| Decoder mismatches over 128 codes (Icarus) | 0 | 0 | | |
| Decoder output bits unknown after reset (Icarus) | 0 | 0 | | |

Mismatch, 40 fixed seeds at ss_cold, same CI run, extracted array:

| Row | Limit | Worst | Range |
|---|---|---|---|
| DNL | 0.5 LSB | 0.033 (seed 23) | 0.017 to 0.033 |
| INL | 1.0 LSB | 0.394 (seed 5) | 0.069 to 0.394 |
| Full scale | 1.2319 to 1.3081 mA | 1.2493 (seed 34) | 1.2493 to 1.2813 |

The drawn array alone (signoff/savtx_array.toml, same CI run) has no DRC error, matches its
schematic in LVS, and gives a one-sigma spread of the 127 unit currents from 0.48 to 0.83 % in
three seeds at each corner, against its own limit of 1.5 %. It measures 391 by 67 um (26,203 um2).
Antenna and density rules were not run on it. Its planted fault and the two of the main configuration (a
decoder column swap and a Miller capacitor left at one unit) are each caught.

The reference loop and the shared mirrors are sized from the kit's mismatch coefficients
([doc/fullscale_mismatch.md](doc/fullscale_mismatch.md)). Every bench was also run once at four
corner crossings outside CI, and the static bench with 10 seeds at tt and ff_hot
([doc/crossings.md](doc/crossings.md), schematic of commit 3a9597b). ss_cold is the worst corner
for DNL and INL but not for the upper side of full scale, which ff_hot approaches.

A whole-DAC transient holds about 2.9 GB, so `make test` limits signoff's parallel jobs by free
memory as well as cores. In that run a dac run took 9 to 10 minutes of one core, a static run
about 3 and a ripple run about 8. The static bench ([bench/static.sp](bench/static.sp)) sweeps all
128 codes on transistors, each held for 8 ns with the latches transparent, and runs 43 times in
CI. By CPU time a 2-core machine would need about 110 minutes, close to CI's limit of 120; this
was not tried.

## Blocks

| Block | Source | Bench |
|---|---|---|
| op-amp | [xschem/savtx_opamp.sch](xschem/savtx_opamp.sch) | [bench/loop.sp](bench/loop.sp) |
| reference devices | [xschem/savtx_refdev.sch](xschem/savtx_refdev.sch) | [bench/refstep.sp](bench/refstep.sp) |
| reference loop | [spice/savtx_ref.spice](spice/savtx_ref.spice) | [bench/startup.sp](bench/startup.sp) |
| manifold row | [xschem/savtx_manifold_row.sch](xschem/savtx_manifold_row.sch) | [bench/static.sp](bench/static.sp) |
| switch bias | [xschem/savtx_swbias.sch](xschem/savtx_swbias.sch) | [bench/dac.sp](bench/dac.sp) |
| unit switch cell | [xschem/savtx_unit_sw.sch](xschem/savtx_unit_sw.sch) | [bench/dac.sp](bench/dac.sp) |
| source array | [spice/savtx_srcarray.spice](spice/savtx_srcarray.spice) (typed out by [spice/gen_srcarray.tcl](spice/gen_srcarray.tcl)), drawn by [layout/savtx_srcarray.tcl](layout/savtx_srcarray.tcl) ([doc/srcarray_layout.md](doc/srcarray_layout.md)) | [bench/static.sp](bench/static.sp), [bench/srcarray.sp](bench/srcarray.sp) |
| switch array | [spice/savtx_swarray.spice](spice/savtx_swarray.spice) (typed out by [spice/gen_swarray.tcl](spice/gen_swarray.tcl)) | [bench/dac.sp](bench/dac.sp) |
| clock and data buffers | [spice/savtx_clkdata.spice](spice/savtx_clkdata.spice) | [bench/dac.sp](bench/dac.sp) |
| core | [spice/savtx_core.spice](spice/savtx_core.spice) | [bench/dac.sp](bench/dac.sp), [bench/ripple.sp](bench/ripple.sp) |
| decoder | [rtl/savtx_decoder.sv](rtl/savtx_decoder.sv) | [bench/decoder](bench/decoder) |

The measurement scripts are in [bench/measure](bench/measure) and their tests in [tests](tests).
The design review is kept in [doc/design_review.rst](doc/design_review.rst) and the failures met
during design in [doc/failures](doc/failures).

## Use

```
make          # netlists from xschem, typed-out arrays, the Verilated decoder, the array's GDS
make demo     # the whole DAC at tt, with its figures
make static   # one static sweep at one corner (CORNER=tt), without mismatch
make test     # the measurement tests, then signoff run on every configuration in signoff/
```

The project needs `signoff`, the team's sign-off command, beside xschem, ngspice 45, Verilator,
Icarus Verilog, Magic, netgen, KLayout, tclsh with tcllib and the sky130A PDK under `PDK_ROOT`. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
[signoff/pending](signoff/pending), which lists what is not met or not built yet.
