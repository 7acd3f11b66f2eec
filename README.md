# Savtx

Savtx is a 7-bit, 20 MS/s unary current-steering DAC on SKY130 for the I or Q baseband path of a
low-IF transmitter. 127 unit sources of 10 uA sit in an 8 by 16 array whose last site is a dummy.
Row and column thermometer codes meet in local decode in every cell, and a retiming latch ahead of
each cell's PMOS switch pair makes every cell switch on the falling edge of the clock. The full
scale of 1.27 mA is steered into two 200 ohm poly loads, so each side swings from 0 to 254 mV into
2 pF of filter input. It runs from 1.62 to 1.98 V over -40 to 85 C. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

Savtx also comes as a matched I/Q pair, savtx_iq: two channels on one shared reference, each with
its own decoder and its own 6-bit gain trim (TRIM_I[5:0], TRIM_Q[5:0]) of about +-4 % of full
scale in steps near 0.13 %. The trim sits in each channel's trim leg, which mirrors the shared
reference into that channel's manifold. The single DAC is the same circuit with one trim leg at mid
code 32.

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

Figures from the CI run of commit d220ccc (`taskset -c 2,3 bash .ci/run` on a clean clone, two
cores), which ended SIGNOFF PASS for signoff/savtx.toml and signoff/savtx_array.toml, the I/Q
pair's rows included. The dac, static, ripple and model benches simulate the source array as Magic
extracts it and the other blocks, the trim leg at mid code among them, from their schematics. The
loop, refstep and startup benches hold no array. signoff's own table labels every analog row "met
on the schematic", because part of each netlist is schematic. The datasheet has the full table,
the mismatch runs, the model, the pair and the plots.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Settled error over the code sequence | 0.5 LSB | 0.0063 | 0.0038 | 0.0128 | extracted |
| Settling of the full-scale steps | 40 ns | 4.51 | 5.05 | 4.74 | extracted |
| Power from VDDA and VDDL, sine code | 6 mW (tt) | 3.48 | 3.10 | 3.88 | extracted |
| Full scale at code 127 | 1.2319 to 1.3081 mA | 1.2746 | 1.2760 | 1.2774 | extracted |
| DNL / INL, worst of 40 seeds | 0.5 / 1.0 LSB | | 0.036 / 0.277 | | extracted |
| Full scale, lowest of 40 seeds | 1.2319 mA | | 1.2662 | | extracted |
| Ripple at 1 MHz for 50 mV on VDDA at mid-scale | 2.5 mV | 0.42 | 0.53 | 0.34 | extracted |
| Rejection of 10 MHz VDDA ripple at mid-scale (stretch) | 30 dB | 73.3 | 71.2 | 75.6 | extracted |
| Reference loop phase margin, worst of -40/27/85 C | 55 deg | 78.8 | 82.3 | 74.2 | schematic |
| Reference step overshoot | 5 % | 0.003 | 0.021 | 0.000 | schematic |
| Start-up to 1 % of VREF/RSET | 20 us | 1.67 | 2.15 | 1.51 | schematic |
| Model INL against transistors, worst of 3 seeds | 0.25 LSB | 0.0037 | 0.0030 | 0.0081 | model and extracted |
| SFDR at 1.001 MHz on the model, worst of 3 seeds (stretch) | 45 dBc | 58.0 | 56.3 | 58.9 | model |
| Decoder mismatches / unknown bits after reset | 0 / 0 | 0 / 0 | | | RTL |
| Decoder setup / hold slack, slow and fast corners, routing violations | 0 ns / 0 ns / 0 | 7.66 / 1.28 / 0 | | | routed |

The I/Q pair in the same run (trim search on the pair's DC slice with the extracted source arrays,
model image, the pair's transient and bias benches on schematics):

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| Channels' error in one transient | 0.5 LSB | 0.0032 | tt | extracted |
| Full-scale voltage difference before trim (printed) | | 1.97 % | ss_cold, 10 seeds | extracted |
| Difference after the trim search, 27 C | 0.1 % | 0.061 % | ss_cold, 10 seeds | extracted |
| Difference with the codes held at both temperature ends | 0.3 % | 0.171 % / 0.101 % | ss_cold 10 / ff_hot 3 seeds | extracted |
| Largest trim step | 0.18 % | 0.159 % / 0.177 % | ss_cold 10 / ff_hot 3 seeds | extracted |
| Smallest trim step | 0.08 % | 0.112 % | ss_cold, 10 seeds | extracted |
| Smaller half span of the trim | 4 % | 4.09 % | ss_cold, 10 seeds | extracted |
| Image at the corner's temperature | 50 dB | 57.7 / 64.0 | ss_cold 10 / ff_hot 3 seeds | model |
| Image at 27 C | 60 dB | 63.8 / 64.8 | ss_cold 10 / ff_hot 3 seeds | model |
| Shared loop phase margin, trims 0 and 63 | 55 deg | 68.8 | ff_hot, -40 C | schematic |
| Shared reference step overshoot | 5 % | 0.755 % | ff_hot, -40 C | schematic |

The drawn array alone has no DRC error, no antenna violation, matches its schematic, and spreads
its unit currents by at most 0.83 % (one sigma) against its own limit of 1.5 %. Each of the five
planted faults (a decoder column swap, a Miller capacitor left at one unit, the last column's CB
tied to CT15, two trim bits' units exchanged, and a source site drawn as a tied dummy) is caught.

The two-core CI run of commit 152163e, which adds power-down, the drawn switch cell's own
configuration and the drawn cell's wiring on the switch array's lines, had not ended after 106 minutes under `taskset -c 0,1`
(the pair's, power-down and fault runs were left; the dac, static, ripple, start-up, step and model figures read by then were inside their limits). That is inside CI's limit of 120 minutes but over the 100
that we keep as a margin, so it is the first item open
([doc/failures/ci-two-cores.md](doc/failures/ci-two-cores.md)). The figures of the dac, static,
ripple, start-up and model rows above come from that run; the other rows are those of the run of
d220ccc, which took 90 minutes (5429 s). A whole-DAC transient holds about 2.9 GB and the pair's
about 6.5 GB, so `make test` limits signoff's jobs by free memory as well as cores.

## Blocks

| Block | Source | Picture | Bench |
|---|---|---|---|
| op-amp | [xschem/savtx_opamp.sch](xschem/savtx_opamp.sch) | [schematic](doc/schematic_savtx_opamp.png) | [bench/loop.sp](bench/loop.sp) |
| reference devices | [xschem/savtx_refdev.sch](xschem/savtx_refdev.sch) | [schematic](doc/schematic_savtx_refdev.png) | [bench/refstep.sp](bench/refstep.sp) |
| reference loop | [spice/savtx_ref.spice](spice/savtx_ref.spice) | | [bench/startup.sp](bench/startup.sp) |
| trim leg | [xschem/savtx_trimleg.sch](xschem/savtx_trimleg.sch), [notes](doc/trim_leg.md) | [schematic](doc/schematic_savtx_trimleg.png) | [bench/trim.sp](bench/trim.sp) |
| manifold row | [xschem/savtx_manifold_row.sch](xschem/savtx_manifold_row.sch) | [schematic](doc/schematic_savtx_manifold_row.png) | [bench/static.sp](bench/static.sp) |
| switch bias | [xschem/savtx_swbias.sch](xschem/savtx_swbias.sch) | [schematic](doc/schematic_savtx_swbias.png) | [bench/dac.sp](bench/dac.sp) |
| unit switch cell | [xschem/savtx_unit_sw.sch](xschem/savtx_unit_sw.sch), drawn by [layout/savtx_unit_sw.tcl](layout/savtx_unit_sw.tcl) | [schematic](doc/schematic_savtx_unit_sw.png), [layout](doc/unit_sw_layout.png), [notes](doc/unit_sw_layout.md) | [bench/unit_sw.sp](bench/unit_sw.sp), [bench/hold.sp](bench/hold.sp), [bench/dac.sp](bench/dac.sp) |
| source array | [spice/savtx_srcarray.spice](spice/savtx_srcarray.spice) (typed out by [spice/gen_srcarray.tcl](spice/gen_srcarray.tcl)), drawn by [layout/savtx_srcarray.tcl](layout/savtx_srcarray.tcl) | [layout](doc/srcarray_layout.png), [notes](doc/srcarray_layout.md) | [bench/static.sp](bench/static.sp), [bench/srcarray.sp](bench/srcarray.sp) |
| switch array | [spice/savtx_swarray.spice](spice/savtx_swarray.spice) (typed out by [spice/gen_swarray.tcl](spice/gen_swarray.tcl)) | | [bench/dac.sp](bench/dac.sp) |
| clock and data buffers | [spice/savtx_clkdata.spice](spice/savtx_clkdata.spice) | | [bench/dac.sp](bench/dac.sp) |
| channel | [spice/savtx_channel.spice](spice/savtx_channel.spice) | | [bench/dac.sp](bench/dac.sp) |
| core (single DAC) | [spice/savtx_core.spice](spice/savtx_core.spice) | | [bench/dac.sp](bench/dac.sp), [bench/ripple.sp](bench/ripple.sp) |
| power-down | PD in the leaf cells above, [notes](doc/power_down.md) | | [bench/pd.sp](bench/pd.sp), [bench/pdrun.sp](bench/pdrun.sp) |
| I/Q pair | [spice/savtx_iq.spice](spice/savtx_iq.spice) | | [bench/iq.sp](bench/iq.sp), [bench/loop_iq.sp](bench/loop_iq.sp), [bench/refstep_iq.sp](bench/refstep_iq.sp), [bench/trim.sp](bench/trim.sp) |
| decoder | [rtl/savtx_decoder.sv](rtl/savtx_decoder.sv) | [routed](doc/decoder_layout.png) | [bench/decoder](bench/decoder), [flow](flow) |
| model | [model/savtx_dac.sv](model/savtx_dac.sv), pair [model/savtx_iq.sv](model/savtx_iq.sv) | [spectrum](doc/plot_spectrum.png) | [bench/model.sp](bench/model.sp), [bench/model](bench/model), [bench/measure/image.tcl](bench/measure/image.tcl) |

The measurement scripts are in [bench/measure](bench/measure) and their tests in [tests](tests).
The design review is kept in [doc/design_review.rst](doc/design_review.rst) and the failures met
during design in [doc/failures](doc/failures).

## Use

```
make          # netlists from xschem, typed-out arrays and stimuli, the Verilated decoder, the array's GDS
make test     # the measurement tests, the array's antenna ratios, then signoff on every configuration
```

`make test` is what CI runs (`bash .ci/run`, which also installs the Debian packages that it
needs). Only a configuration whose last line is SIGNOFF PASS is signed off. Other
targets while designing: `make demo` (the whole DAC at tt), `make static CORNER=tt` (one static sweep without
mismatch), `make flow` (the decoder through the OpenROAD flow), `make antenna` (Magic's antenna
ratios on the drawn array, also part of `make test`), `make schematic-images`,
`make layout-image`, `make decoder-image`, `make unit-sw-layout` (the drawn unit switch cell alone)
and `make datasheet-plots LABEL="CI run of ..."` (the
committed pictures; gnuplot and ImageMagick).

The project needs `signoff`, the team's sign-off command, beside xschem, ngspice 45, Verilator,
Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME`, tclsh with tcllib and the sky130A PDK under `PDK_ROOT`.

## Views

| View | Where | Simulated in |
|---|---|---|
| Schematic | xschem/ (leaf cells), spice/ (levels above) | every bench |
| Extracted array | Magic extraction of build/layout/savtx_srcarray.gds, capacitance only | dac, static, ripple, model; signoff/savtx_array.toml |
| Extracted switch cell | Magic extraction of build/layout/savtx_unit_sw.gds, capacitance only | unit_sw and hold in signoff/savtx_unit_sw.toml; its port wiring as estimates in spice/gen_swarray.tcl for every whole-DAC bench |
| Real-number model | model/savtx_dac.sv, with its parameters from the transistors at each corner and seed | model |
| RTL | rtl/savtx_decoder.sv (rtl/savtx_decoder_cosim.v wraps it for d_cosim) | decoder; dac and ripple through Verilator |
| Routed decoder | build/flow/results/sky130hd/savtx_decoder/base/6_final.gds from `make flow` | flow |

## Pending

[signoff/pending](signoff/pending) lists what is not met or not built yet, and CI prints it.
Two-core CI of commit 152163e ran longer than 106 minutes, over the 100 minutes that we keep. It
holds no row of the specification now. SIGNOFF OPEN would mean that every failing item is on that
list. Outside the sign-off, these stay open:

- Density rules were not run on the drawn array (they apply to a finished tile), and the wiring
  from the manifold to the array and from the array to the switch array is neither drawn nor
  estimated.
- The corner crossings of the bias benches (loop, refstep, startup and the pair's loop and step)
  were run on the schematic of commit 8faa190; the dac, ripple and static figures there are still
  those of commit 3a9597b ([doc/crossings.md](doc/crossings.md)). The pair's step overshoots
  4.58 % at ss with low passives, against 5 %.
- The static and dac benches start from operating-point values typed out by
  bench/gen_core_nodeset.tcl from a DC slice of the present design. At tt seed 2 the earlier
  values left the reference drifting within the simulator's tolerance and moved the model deck's
  transistor INL by 0.0034 LSB, so the static figures may carry an error of that order
  ([doc/failures/model-operating-point-drift.md](doc/failures/model-operating-point-drift.md)).
- The start-up after a supply ramp was not rerun at the corner crossings since the trim units'
  node XT got its start-up pull ([doc/design_review.rst](doc/design_review.rst), row 44). The
  wake row reads the channel's full scale at trim code 0 at every corner.
- After a power-down VSWH comes within 10 mV of its final level 9.5 to 12.6 us after PD falls,
  later than the full scale that the wake row reads. The current in power-down leaves out the
  switch array's leakage ([doc/power_down.md](doc/power_down.md)).
- The trim's margins are thin: its smaller half span is 4.09 % at ss (limit 4 %) and its largest
  step 0.177 % at ff (limit 0.18 %) in the design runs of [doc/trim_leg.md](doc/trim_leg.md).
- The drawn unit switch cell passes its own configuration, but the benches of the whole DAC run its
  schematic with the drawn cell's port wiring added: its extraction in all 127 cells would take
  two-core CI to about 113 minutes (signoff/pending,
  [doc/failures/unit-sw-extraction-cost.md](doc/failures/unit-sw-extraction-cost.md)).
- The trim leg, the reference and the pair's floorplan are not drawn.
- The dac bench still prints a hold margin that moves with its time step. The hold row reads the
  margin on one row of drawn cells with a 10 ps step ([doc/hold_margin.md](doc/hold_margin.md)).
