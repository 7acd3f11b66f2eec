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

Every figure below comes from the CI run of commit bd96a3b (`bash .ci/run` on a clean clone with
two cores), which ended SIGNOFF PASS for both configurations. The dac, static, ripple and model benches
simulate the source array as Magic extracts it (capacitance only) and every other block from its
schematic; they are marked "extracted". The loop, refstep and startup benches hold no array and
are marked "schematic". Rows marked "printed" are figures that the benches print beside the rows.

| Parameter | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Resolution | | 7 bits | | | |
| Full scale at code 127 | 1.2319 to 1.3081 mA | 1.2703 | 1.2667 | 1.2773 | extracted |
| Full scale at code 0, sign reversed | 1.2319 to 1.3081 mA | 1.2704 | 1.2668 | 1.2775 | extracted |
| DNL, no mismatch (printed) | | 0.0010 LSB | 0.0007 LSB | 0.0028 LSB | extracted |
| INL, no mismatch (printed) | | 0.0032 LSB | 0.0024 LSB | 0.0073 LSB | extracted |
| Settled error over the code sequence | 0.5 LSB | 0.0072 | 0.0045 | 0.0149 | extracted |
| Settling of the 0 to 127 and 127 to 0 steps to 0.5 LSB | 40 ns | 4.03 | 4.25 | 4.18 | extracted |
| Power from VDDA and VDDL, full-scale sine code | 6 mW at tt | 3.40 | 3.02 | 3.80 | extracted |
| Power from VCCD (printed) | | 0.015 mW | 0.012 mW | 0.020 mW | extracted |
| Hold margin at the latches (printed) | 1 ns in the timing plan | 2.31 ns | 3.60 ns | 1.68 ns | extracted |
| Output ripple for 50 mV of 1 MHz on VDDA | 2.5 mV | 0.40 | 0.51 | 0.32 | extracted |
| Rejection of 10 MHz VDDA ripple (stretch) | 30 dB | 80.6 | 76.3 | 86.5 | extracted |
| Reference loop phase margin at -40/27/85 C | 55 deg | 79.1/80.3/81.0 | 82.5/83.4/83.8 | 74.5/76.2/78.1 | schematic |
| Reference step overshoot, worst of -40/27/85 C | 5 % | 0.003 | 0.023 | 0.000 | schematic |
| Start-up to 1 % of VREF/RSET, worst of -40/27/85 C and two ramps | 20 us | 1.74 | 2.20 | 1.54 | schematic |
| Model INL against transistor INL, worst of 3 seeds | 0.25 LSB | 0.0037 | 0.0031 | 0.0080 | model and extracted |
| SFDR at 1.001 MHz, 20 MS/s, worst of 3 seeds (stretch) | 45 dBc | 54.4 | 52.2 | 56.0 | model |

Mismatch, 40 fixed seeds at ss_cold (extracted array):

| Parameter | Limit | Worst | Range |
|---|---|---|---|
| DNL | 0.5 LSB | 0.034 (seed 13) | 0.019 to 0.034 |
| INL | 1.0 LSB | 0.393 (seed 2) | 0.076 to 0.393 |
| Full scale | 1.2319 to 1.3081 mA | 1.2434 (seed 34) | 1.2434 to 1.2828 |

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
| I_k, 127 values | both switch currents of cell k at code 127, where every unit drives OUTP | sum 1.2785 mA |
| V_read | OUTP at code 127 | |
| G | least-squares slope of every unit's current over every code against its side's voltage | 14.1 nS |
| R (each side) | side voltage over the current of its switches, OUTP at code 127 and OUTN at code 0 | |
| tau, delay | the last crossings of 50 % and 10 % of the remaining step, averaged over both steps | 0.49 ns, 0.63 ns |

It then runs the model under Icarus over the 128 codes and over 4096 samples of a 205-cycle tone
(1.0010 MHz at 20 MS/s), and compares the model's end-point INL with the staircase's at every
code. Over the nine runs of the CI run the largest difference was 0.0080 LSB (ff_hot, seed 2).
G reads 13.5 to 14.1 nS at tt, 10.3 to 10.9 nS at ss_cold and 27.3 to 28.1 nS at ff_hot, tau
0.45 to 0.52 ns, and the delay 0.44 ns (ff_hot) to 1.10 ns (ss_cold). G stands for every change of a unit's current that follows the code, and over the whole swing it
is a few nA, so a slow drift of the reference after the operating point reads as conductance
(failures/model-operating-point-drift.md). The SFDR is that of the period means of the model's
output, so it holds the static mismatch and the output conductance but none of the glitch energy
of the switches.

## Decoder

rtl/savtx_decoder.sv goes through the stock OpenROAD flow on sky130_fd_sc_hd (flow/run.sh,
`make flow`) at 50 ns. The flow repairs the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C)
Liberty corners with a 5 % derate. CODE is constrained from CLK's falling edge and the outputs
against CLK's edges, with the six delay cells as DCLK's source latency (flow/savtx_decoder.sdc).
In the CI run of bd96a3b the worst setup slack was 7.66 ns (slow corner), the worst hold slack
1.28 ns (fast corner), and detailed routing left no violation. The block holds 120 cells, taps
and buffers included, in a core of about 47 by 47 um.

![Routed decoder](decoder_layout.png)

The Icarus bench checks all 128 codes against a reference thermometer decode, and the reset test
finds no unknown output bit after reset from an unknown state; both read 0 in the same run.

## Open items

- Density rules were not run on the source array. The wiring from the manifold to the array and
  from the array to the switch array is neither drawn nor estimated.
- The static and dac benches start from typed-out operating-point values, which at tt seed 2 moved
  the model deck's transistor INL by 0.0034 LSB (failures/model-operating-point-drift.md). The
  static figures above may carry an error of that order.
- The corner crossings were run outside CI on the schematic of commit 3a9597b (doc/crossings.md),
  before the drawn array and the model.
- The hold margin moves with the simulator's time step (1.51 to 2.61 ns at tt over three decks);
  its lowest CI figure is 1.68 ns at ff_hot.
