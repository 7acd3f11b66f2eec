# Savtx datasheet

Savtx is a 7-bit, 20 MS/s unary current-steering DAC on SKY130 for the I or Q baseband path of a
low-IF transmitter. 127 cascoded PMOS unit sources of 10 uA sit in an 8 by 16 array whose last
site is a dummy, with a ring of dummy sites around it. A registered row and column thermometer
decoder drives local decode in every cell, and a latch in every cell retimes its PMOS switch pair
to the falling edge of CLK. The full scale of 1.27 mA is steered into two 200 ohm poly loads, so
each output swings from 0 to 254 mV into 2 pF of filter input. A regulated reference sets the unit
current from an off-chip resistor.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground: reference, bias, source array |
| VDDL | supply | latches, local decode, switch drivers, clock tree |
| VCCD | supply | decoder, data buffers, delay cells |
| VSSD | supply | digital ground |
| VSSO | supply | return of the two loads; the steered current leaves here |
| CLK | input | 20 MHz clock; the cells switch on its falling edge |
| CODE[6:0] | input | offset-binary code, launched 1 ns or more after CLK's falling edge |
| RST_N | input | asynchronous reset of the decoder to code 0 |
| TRIM[5:0] | input | gain trim, static VDDL levels; code 32 (TRIM[5] high) gives the untrimmed full scale |
| PD | input | power-down at VDDL's level, high is off |
| VREF | input | reference voltage, 0.40 V through 1 kohm |
| RSET | analog | off-chip 10 kohm to ground with its pad capacitance; IREF = VREF / RSET |
| OUTP, OUTN | output | differential output, 0 to 254 mV on each side |

The decoder (rtl/savtx_decoder.sv) sits beside the analog core (spice/savtx_core.spice). The core
gives it DCLK, CLK delayed by six kit delay cells, and takes its 22 thermometer lines through kit
buffers.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDL, VCCD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Sample rate | | 20 | | MS/s |
| VREF (through 1 kohm) | | 0.40 | | V |
| RSET (with 5 pF) | | 10 | | kohm |
| Load capacitance on each output | | 2 | | pF |

The corners of the tables below are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot
(ff, 1.98 V, 85 C).

## Performance

Every figure below comes from the CI run of commit d220ccc (`bash .ci/run` on a clean clone with
two cores), which ended SIGNOFF PASS for both configurations. The single DAC runs its trim leg at
mid code 32. The dac, static, ripple and model benches
simulate the source array as Magic extracts it (capacitance only) and every other block from its
schematic; they are marked "extracted". The loop, refstep and startup benches hold no array and
are marked "schematic". Rows marked "printed" are figures that the benches print beside the rows.

| Parameter | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Resolution | | 7 bits | | | |
| Full scale at code 127 | 1.2319 to 1.3081 mA | 1.2746 | 1.2760 | 1.2774 | extracted |
| Full scale at code 0, sign reversed | 1.2319 to 1.3081 mA | 1.2748 | 1.2761 | 1.2779 | extracted |
| DNL, no mismatch (printed) | | 0.0040 LSB | 0.0023 LSB | 0.0129 LSB | extracted |
| INL, no mismatch (printed) | | 0.0058 LSB | 0.0039 LSB | 0.0161 LSB | extracted |
| Settled error over the code sequence | 0.5 LSB | 0.0062 | 0.0038 | 0.0127 | extracted |
| Settling of the 0 to 127 and 127 to 0 steps to 0.5 LSB | 40 ns | 4.03 | 4.25 | 4.18 | extracted |
| Power from VDDA and VDDL, full-scale sine code | 6 mW at tt | 3.43 | 3.06 | 3.82 | extracted |
| Power from VCCD (printed) | | 0.017 mW | 0.013 mW | 0.023 mW | extracted |
| Hold margin at the latches (printed) | 1 ns in the timing plan | 2.22 ns | 4.11 ns | 1.75 ns | extracted |
| Output ripple for 50 mV of 1 MHz on VDDA, mid-scale (code 64) | 2.5 mV | 0.42 | 0.53 | 0.34 | extracted |
| Rejection of 10 MHz VDDA ripple, mid-scale (stretch) | 30 dB | 79.7 | 75.1 | 85.2 | extracted |
| Reference loop phase margin at -40/27/85 C | 55 deg | 78.8/80.2/80.9 | 82.3/83.3/83.6 | 74.2/76.0/78.0 | schematic |
| Reference step overshoot, worst of -40/27/85 C | 5 % | 0.003 | 0.021 | 0.000 | schematic |
| Start-up to 1 % of VREF/RSET, worst of -40/27/85 C and two ramps | 20 us | 1.58 | 2.37 | 1.50 | schematic |
| Model INL against transistor INL, worst of 3 seeds | 0.25 LSB | 0.0037 | 0.0030 | 0.0081 | model and extracted |
| SFDR at 1.001 MHz, 20 MS/s, worst of 3 seeds (stretch) | 45 dBc | 58.0 | 56.3 | 58.9 | model |

Both ripple figures hold at mid-scale only. Above the reference loop's bandwidth the full scale
follows VDDA, so at codes 0 and 127 the 1 MHz ripple fails 2.5 mV and the 10 MHz rejection fails
30 dB.

Mismatch, 40 fixed seeds at ss_cold (extracted array):

| Parameter | Limit | Worst | Range |
|---|---|---|---|
| DNL | 0.5 LSB | 0.032 (seed 22) | 0.019 to 0.032 |
| INL | 1.0 LSB | 0.300 (seed 29) | 0.066 to 0.300 |
| Full scale | 1.2319 to 1.3081 mA | 1.2566 (seed 34) | 1.2566 to 1.2956 |

The drawn source array alone (signoff/savtx_array.toml, same run) has no DRC error and matches
its schematic in LVS. The one-sigma spread of its 127 unit currents is at most 0.83 % in three
seeds at each corner, against its own limit of 1.5 %. It measures 391 by 67 um. Magic's antenna
check with the kit's ratios finds no violation in it (`make antenna`, same run). Density rules
were not run, because they apply to a finished tile.

## Plots

The plots are drawn by [doc/plots.tcl](plots.tcl) (`make datasheet-plots`) from the run folders
of the same CI run. Each names its run, bench, corner and view.

![Static transfer curve at tt](plot_transfer.png)

![DNL and INL over 40 mismatch seeds at ss_cold](plot_linearity_mc.png)

![Full-scale steps at tt](plot_step.png)

![Output spectrum of the model at tt](plot_spectrum.png)

The drawn source array, 8 by 16 unit sites inside a ring of dummy sites (Magic, KLayout picture
by `make layout-image`):

![Source array layout](srcarray_layout.png)

## Power-down

While PD is high the op-amp and its bias, the reference PMOS, the trim leg, the manifold and the
switch bias carry no current, a kit clock gate (sky130_fd_sc_hd__sdlclkp_1) at the clock root holds
the latch clocks and DCLK low, and no current reaches the outputs. The decoder keeps its registers.
When PD falls the bias starts again, with a slew boost in the op-amp and a start-up pull on the
trim units' bias, and the clock may run once the full scale has woken. The design is in
[power_down.md](power_down.md).

| Parameter | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Current from VDDA, VDDL and VCCD 20 us after PD rises | 5 uA at tt | 0.71 uA | 0.43 uA | 1.17 uA (printed) | schematic |
| Decoder leakage from the kit's Liberty (printed) | | 0.0002 uA | | 0.48 uA | gate netlist |
| PD falling to full scale within 1 %, worst of pulses of 0.1, 1 and 20 us, at -40 and 85 C | 10 us | 6.68 us | 7.77 us | 5.81 us | schematic |
| Settled error of full-scale steps after a power-down | 0.5 LSB | 0.021 | | | extracted array and cell |
| Latch clock edges while PD is high and CLK runs | 0 | 0 | | | extracted array and cell |

Figures from design runs (`signoff sim`, schematic bias blocks): the pd bench at every corner,
-40 and 85 C, on the tree of commit 152163e, holds the bias section with the clock gate and the line
buffers. The pdrun figures come from an earlier run of that bench at tt, with the extracted unit
switch cell in every instance and eleven clock periods after the wake; the committed deck runs seven
on the schematic cell, and its CI figures had not come in when this was written. The current in power-down leaves out the switch array's leakage. The decoder's
leakage comes from a Yosys gate netlist of rtl/savtx_decoder.sv (48 cells) and the kit's Liberty at
the nearest temperature and supply. After a 20 us pulse VSWH comes within 10 mV of its level 9.5 to
12.6 us after PD falls, later than the full scale.

## Unit switch cell

The unit switch cell is drawn by [layout/savtx_unit_sw.tcl](../layout/savtx_unit_sw.tcl), 21.6 by
9.6 um, so 16 cells abut under the 16 columns of the source array
([unit_sw_layout.md](unit_sw_layout.md)). signoff/savtx_unit_sw.toml judges it alone on its
extraction: no DRC error, an LVS match of 24 devices and 10 ports, and three rows on one cell in a
row of 16 and one on a row of 16 with its clock and data paths.

| Parameter | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| CLKL falling to the crossing of GP and GN, slower edge | 1.34 ns | 0.52 | 0.90 | 0.35 |
| Move of S around a switching edge | 100 mV | 26.0 | 35.1 | 19.4 |
| Level at which GP and GN cross (stretch) | 0.18 V | 0.315 | 0.304 | 0.294 |
| Hold margin at the latches | 1 ns | 3.62 | 6.46 | 2.63 |

Figures from design runs of `signoff run signoff/savtx_unit_sw.toml` and `signoff sim` of its
hold bench on the same tree (extracted cell; the kit's cells as signoff extracts them). The benches
of the whole DAC run the cell's schematic with the drawn cell's port wiring added to every line:
its extraction in all 127 cells would not fit CI on two cores
([failures/unit-sw-extraction-cost.md](failures/unit-sw-extraction-cost.md)).

![Unit switch cell layout](unit_sw_layout.png)

## Real-number model

model/savtx_dac.sv takes the code through the RTL decoder on CLK delayed by 3 ns, through the
local decode of each cell (RB, or RA and CB, wired as the switch array) and through a latch that
is transparent while CLK is low. Unit k gives I_k - G (V - V_read) into the side it is steered to,
so a side with n units whose currents sum to S settles at

    V = R (S + n G V_read) / (1 + n G R)

with R the side's load. A fixed delay after each change of the steering, each output moves to its
new value with one time constant tau.

The model bench (bench/measure/model.tcl) runs one transistor deck (bench/model.sp) at the corner
and seed that signoff gives it: the static staircase of all 128 codes with CLK held low, then a
127 to 0 and a 0 to 127 step, each retimed by CLK's falling edge. From that run it takes

| Parameter | How it is read | tt sample 1 |
|---|---|---|
| I_k, 127 values | both switch currents of cell k at code 127, where every unit drives OUTP | sum 1.2800 mA |
| V_read | OUTP at code 127 | |
| G | least-squares slope of every unit's current over every code against its side's voltage | 14.5 nS |
| R (each side) | side voltage over the current of its switches, OUTP at code 127 and OUTN at code 0 | |
| tau, delay | the last crossings of 50 % and 10 % of the remaining step, averaged over both steps | 0.49 ns, 0.63 ns |

It then runs the model under Icarus over the 128 codes and over 4096 samples of a 205-cycle tone
(1.0010 MHz at 20 MS/s), and compares the model's end-point INL with the staircase's at every
code. Over the nine runs of the CI run the largest difference was 0.0081 LSB (ff_hot, seed 1).
G reads 14.5 to 15.1 nS at tt, 11.5 to 12.0 nS at ss_cold and 27.6 to 28.6 nS at ff_hot, tau
0.46 to 0.52 ns, and the delay 0.44 ns (ff_hot) to 1.10 ns (ss_cold). G stands for every change of a unit's current that follows the code, and over the whole swing it
is a few nA, so a slow drift of the reference after the operating point reads as conductance
(failures/model-operating-point-drift.md). The SFDR is that of the period means of the model's
output, so it holds the static mismatch and the output conductance but none of the glitch energy
of the switches.

## Decoder

rtl/savtx_decoder.sv goes through the stock OpenROAD flow on sky130_fd_sc_hd (flow/run.sh,
`make flow`) at 50 ns. The flow repairs the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C)
Liberty corners with a 5 % derate. CODE is constrained from CLK's falling edge and the outputs
against CLK's edges, with the six delay cells as DCLK's source latency (flow/savtx_decoder.sdc).
In the CI run of d220ccc the worst setup slack was 7.66 ns (slow corner), the worst hold slack
1.28 ns (fast corner), and detailed routing left no violation. The block holds 120 cells, taps
and buffers included, in a core of about 47 by 47 um.

![Routed decoder](decoder_layout.png)

The Icarus bench checks all 128 codes against a reference thermometer decode, and the reset test
finds no unknown output bit after reset from an unknown state; both read 0 in the same run.

## I/Q pair

savtx_iq (spice/savtx_iq.spice) holds two channels on one reference. The op-amp and the reference
PMOS with its cascode bias are shared. Each channel has its own trim leg, which mirrors VBPREF
into that channel's NMOS diode and so sets its manifold, and its own decoder, switch bias, arrays,
clock tree and loads. CLK and RST_N are shared, so both channels retime on the same edge.

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA, VDDL, VCCD, VSSD, VSSO | supply | as the single DAC, shared by both channels |
| CLK, RST_N | input | as the single DAC, shared |
| CODE_I[6:0], CODE_Q[6:0] | input | each channel's offset-binary code |
| TRIM_I[5:0], TRIM_Q[5:0] | input | static VDDL levels; full scale rises with the code, 32 is the untrimmed full scale |
| VREF, RSET | input, analog | as the single DAC, one pair for both channels |
| OUTP_I, OUTN_I, OUTP_Q, OUTN_Q | output | each channel's differential output |
| PD | input | power-down of both channels and the shared reference, as the single DAC |

### Gain trim

A trim code takes a share of the channel's copy current away from its NMOS diode, and every
current of the channel follows (doc/trim_leg.md). One step is 0.133 % of full scale at ss and
0.150 % at ff without mismatch, and the steps are equal across the range. The single DAC runs its
trim leg at mid code 32, where full scale is that of the untrimmed design within 0.5 % over the
corners.

The trim is found once, as a tester would, at 27 C and 1.8 V on the corner's process, and then
held. The trim search (bench/trim.sp) solves a DC slice of the pair (the shared reference, both
trim legs, both manifolds, both drawn source arrays with every drain through its on switch, both
pairs of loads) at all 64 codes, and reads each channel's full-scale voltage as its steered
current times its two loads. The search weighs the full-scale difference against 0.1 % and the
difference of the gain that a full-scale tone sees against 0.2 %, and sets the pair of codes that
keeps the larger ratio smallest. The codes are then held at the corner's own temperature and
supply and at the other end of the temperature range. The model's parameters for both channels
come from the same operating points, and the pair model (model/savtx_iq.sv) gives the image of a
complex tone of 1.001 MHz at 20 MS/s.

Figures of the CI run of commit d220ccc. The trim search holds the extracted source
arrays and the other blocks as schematics; the image is the model's; the pair's bias benches are
schematic.

| Figure | Limit | ss_cold, 10 seeds | ff_hot, 3 seeds | View |
|---|---|---|---|---|
| Full-scale voltage difference before trim, 27 C (printed) | | 0.30 to 1.97 % | 0.35 to 2.02 % | extracted |
| Difference after the trim search, 27 C | 0.1 % | 0.010 to 0.061 % | 0.001 to 0.067 % | extracted |
| Difference with the codes held, worse of the two temperature ends | 0.3 % | 0.035 to 0.171 % | 0.042 to 0.101 % | extracted |
| Largest trim step | 0.18 % | 0.138 to 0.159 % | 0.155 to 0.177 % | extracted |
| Smallest trim step | 0.08 % | 0.112 to 0.128 % | | extracted |
| Smaller half span of the trim | 4 % | 4.09 to 4.18 % | | extracted |
| Image, codes from 27 C, parameters at the corner's temperature | 50 dB | 57.7 to 79.2 dB | 64.0 to 70.7 dB | model |
| Image at 27 C | 60 dB | 63.8 to 91.5 dB | 64.8 to 81.0 dB | model |

Without mismatch the smallest step reads 0.141 % at tt. Both channels converted their own code
sequences in one transient at tt with a settled error of at most 0.0032 LSB (extracted arrays).
The shared reference loop, loaded by both channels with the trims at 0 and 63, keeps a phase
margin of at least 68.8 degrees (ff_hot, -40 C), and a reference step overshoots by at most
0.755 % (ff_hot, -40 C), at every corner and at -40, 27 and 85 C (schematic).

![Trim transfer of both channels over 10 seeds at ss_cold](plot_trim.png)

## Open items

- Density rules were not run on the source array. The wiring from the manifold to the array and
  from the array to the switch array is neither drawn nor estimated.
- The static and dac benches start from operating-point values typed out from a DC slice of the
  design. At tt seed 2 earlier such values moved the model deck's transistor INL by 0.0034 LSB
  (failures/model-operating-point-drift.md), so the static figures above may carry an error of that
  order.
- The corner crossings of the bias benches were run outside CI on the schematic of commit 8faa190
  (doc/crossings.md). The pair's reference step overshoots 4.58 % at ss with low passives. The
  dac, ripple and static benches there are still those of commit 3a9597b.
- The start-up after a supply ramp was not rerun at the corner crossings since the trim units'
  bias got its start-up pull.
- The hold margin printed by the dac bench moves with its time step; the hold row above is read
  with a 10 ps step on one row of drawn cells.
- The benches of the whole DAC simulate the unit switch cell's schematic with its drawn wiring as
  estimates, not its extraction.
