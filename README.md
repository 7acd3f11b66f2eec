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

All figures are from the schematic (no layout is drawn yet), with the kit's models and estimated
wire loads, from the CI run of commit 3eac1c9 (`signoff run`, whole, on a clean clone; 23 minutes
and 138 CPU minutes on 8 cores). It ended SIGNOFF OPEN, with every failing row on the pending list.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Settled error over the code sequence | 0.5 LSB | 0.0008 | 0.0009 | 0.0016 |
| Settling of the 0 to 127 and 127 to 0 steps | 40 ns | 3.73 | 4.29 | 3.84 |
| Power from VDDA and VDDL over the sine | 6 mW (tt) | 3.40 | 3.02 | 3.81 |
| VCCD power (printed beside) | | 0.015 mW | 0.012 mW | 0.020 mW |
| Hold margin at the latches (printed beside) | 1 ns | 1.51 | 3.18 | 2.26 |
| VSWH droop after a full-scale step (printed beside) | | 44 mV | 38 mV | 72 mV |
| Full scale at code 127, nominal | 1.2319 to 1.3081 mA | 1.2729 | 1.2696 | 1.2801 |
| Full scale at code 0, sign reversed, nominal | 1.2319 to 1.3081 mA | 1.2729 | 1.2696 | 1.2801 |
| DNL, nominal (printed) | | 0.0002 | 0.0021 | 0.0002 |
| INL, nominal (printed) | | 0.0006 | 0.0025 | 0.0018 |
| Ripple at 1 MHz for 50 mV on VDDA | 2.5 mV | 0.50 | 0.67 | 0.40 |
| Rejection of 10 MHz VDDA ripple (stretch) | 30 dB | 53.2 | 50.7 | 55.6 |
| Reference loop phase margin, -40/27/85 C | 55 deg | 91.1/91.2/91.3 | 92.9/92.9/92.9 | 88.2/88.5/89.0 |
| Reference step overshoot, worst of -40/27/85 C | 5 % | 0.052 | 0.051 | 0.054 |
| Start-up to 1 % of VREF/RSET, worst of -40/27/85 C | 20 us | 1.21 | 1.48 | 0.99 |
| Decoder mismatches over 128 codes (Icarus) | 0 | 0 | | |
| Decoder output bits unknown after reset (Icarus) | 0 | 0 | | |

Mismatch, 40 fixed seeds at ss_cold, same CI run:

| Row | Limit | Worst | Range |
|---|---|---|---|
| DNL | 0.5 LSB | 0.039 (seed 7) | 0.020 to 0.039 |
| INL | 1.0 LSB | 0.552 (seed 7) | 0.112 to 0.552 |
| Full scale | 1.2319 to 1.3081 mA | 1.1991 (seed 34), missed | 1.1991 to 1.3226 |

The full scale in mismatch runs is the open row. The reference current follows the reference
loop's input offset seed by seed, and the op-amp and shared mirror devices are still to be sized
from the kit's mismatch coefficients.

A whole-DAC transient holds about 2.9 GB, so `make test` limits signoff's parallel jobs by free
memory as well as cores. In that run each dac run took about 6 minutes of one core, a static run
2 to 3 and a ripple run about 5. The static bench ([bench/static.sp](bench/static.sp)) sweeps all
128 codes on transistors, each held for 8 ns with the latches transparent, and runs 43 times in CI.

## Blocks

| Block | Source | Bench |
|---|---|---|
| op-amp | [xschem/savtx_opamp.sch](xschem/savtx_opamp.sch) | [bench/loop.sp](bench/loop.sp) |
| reference devices | [xschem/savtx_refdev.sch](xschem/savtx_refdev.sch) | [bench/refstep.sp](bench/refstep.sp) |
| reference loop | [spice/savtx_ref.spice](spice/savtx_ref.spice) | [bench/startup.sp](bench/startup.sp) |
| manifold row | [xschem/savtx_manifold_row.sch](xschem/savtx_manifold_row.sch) | [bench/static.sp](bench/static.sp) |
| switch bias | [xschem/savtx_swbias.sch](xschem/savtx_swbias.sch) | [bench/dac.sp](bench/dac.sp) |
| unit switch cell | [xschem/savtx_unit_sw.sch](xschem/savtx_unit_sw.sch) | [bench/dac.sp](bench/dac.sp) |
| source array | [spice/savtx_srcarray.spice](spice/savtx_srcarray.spice) (typed out by [spice/gen_srcarray.tcl](spice/gen_srcarray.tcl)) | [bench/static.sp](bench/static.sp) |
| switch array | [spice/savtx_swarray.spice](spice/savtx_swarray.spice) (typed out by [spice/gen_swarray.tcl](spice/gen_swarray.tcl)) | [bench/dac.sp](bench/dac.sp) |
| clock and data buffers | [spice/savtx_clkdata.spice](spice/savtx_clkdata.spice) | [bench/dac.sp](bench/dac.sp) |
| core | [spice/savtx_core.spice](spice/savtx_core.spice) | [bench/dac.sp](bench/dac.sp), [bench/ripple.sp](bench/ripple.sp) |
| decoder | [rtl/savtx_decoder.sv](rtl/savtx_decoder.sv) | [bench/decoder](bench/decoder) |

The measurement scripts are in [bench/measure](bench/measure) and their tests in [tests](tests).
The design review is kept in [doc/design_review.rst](doc/design_review.rst) and the failures met
during design in [doc/failures](doc/failures).

## Use

```
make          # netlists from xschem, typed-out arrays, the Verilated decoder
make demo     # the whole DAC at tt, with its figures
make static   # one static sweep at one corner (CORNER=tt), without mismatch
make test     # the measurement tests, then signoff run on every configuration in signoff/
```

The project needs `signoff`, the team's sign-off command, beside xschem, ngspice 45, Verilator,
Icarus Verilog, tclsh with tcllib and the sky130A PDK under `PDK_ROOT`. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
[signoff/pending](signoff/pending), which lists what is not met or not built yet.
