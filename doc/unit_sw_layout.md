# Unit switch cell layout

savtx_unit_sw is drawn by the Magic Tcl script [layout/savtx_unit_sw.tcl](../layout/savtx_unit_sw.tcl),
and `make unit-sw-layout` writes build/layout/savtx_unit_sw.gds. The cell holds the 24 devices of
[xschem/savtx_unit_sw.sch](../xschem/savtx_unit_sw.sch), each drawn by the kit's generator: 10
pfet_01v8 and 12 nfet_01v8 of L = 0.15 um, and the two pfet_01v8_lvt switches of W = 2 um and
L = 0.35 um. The four PMOS and the four NMOS that charge and discharge QB (MP1 to MP4, MN1 to MN4)
are 0.84 um wide, and the other logic devices 0.42 um. The cell is 21.6 um wide, the column pitch
of the source array, and 9.6 um tall (207.36 um2), so 16 cells abut in a row under the 16 columns
of the array.

![The drawn cell](unit_sw_layout.png)

The picture shows wells, diffusion, poly and metals 1 to 3. Local interconnect is hidden, so the
gate lines in the channel do not appear. It was drawn from the GDS that the script as committed
beside this note writes:

```
make unit-sw-layout
$PYTHON_EXE layout/plot_layout.py build/layout/savtx_unit_sw.gds doc/unit_sw_layout.png 1200 540 3
```

## Floor plan

The cell is built like a standard cell row with a switch band on top. From the bottom edge up:

- VDDL rail on metal 1 over a row of n-taps, and the VSWH rail on metal 2 just above it
- the PMOS row, with the decode and latch PMOS in the VDDL well and the two driver PMOS in a
  separate VSWH well 1.3 um away
- a channel of five metal 2 tracks (QB, then CLKB and Q on one track, CLKL, RA and RB), of which
  QB, CLKB and Q are drawn at the minimum width of 0.14 um
- the NMOS row
- the VSSD rail on metal 1 over a row of p-taps
- the switch pair in its own n-well tied to S, under an S bar on metal 1 along the top edge

Devices sit in gate columns at a 1.5 um pitch. Each PMOS and the NMOS below it share a gate net,
joined by local interconnect across the channel, and the gate reaches its track through a
contact and a via 1 beside the gate. The generator draws every gate contact on the channel side
and on local interconnect only, so the metal 1 wires that join the two rows can pass over it.
Neighbouring terminals of one net are bridged on metal 1. P2 and N1 each need one longer link,
which runs on metal 2 along its row, and N3 runs on metal 2 just above the NMOS row.

The wide devices of the QB stacks (PMOS in columns 2 to 5, NMOS in columns 2, 3, 4 and 6) grow
away from the channel, the PMOS towards the VDDL rail and the NMOS towards the VSSD rail. Their
gate contacts then stay in line with the narrow devices', and the cell keeps its height. The QB
track lies 0.5 um below the CLKB and Q track rather than at the 0.42 um pitch of the others, which
leaves 0.36 um of space between the two. Every via 1 on a narrow track has a metal 2 pad of 0.32
by 0.26 um.

| Column | Gate | PMOS | NMOS |
|---|---|---|---|
| 1 | CLKL | MCP | MCN |
| 2 | CB | MP4 | MN4 |
| 3 | RA | MP3 | MN3 |
| 4 | RB | MP2 | MN2 |
| 5 | CLKL | MP1 | MN7 |
| 6 | CLKB | MP7 | MN1 |
| 7 | Q | MP6 | MN6 |
| 8 | QB | MP5 | MN5 |
| 9 | Q | MPDP | MNDP |
| 10 | QB | | MNUP |
| 11 | QB | MPDN | MNDN |
| 12 | Q | | MNUN |

The drain of MNUP and of MNUN runs down through the empty PMOS slot of its column to the VSWH
rail, and an n-tap of the VSWH well sits on each of these wires.

## Ports

| Port | Layer | Where |
|---|---|---|
| VDDL | metal 1 | rail along the bottom edge, left to right |
| VSWH | metal 2 | rail above VDDL, left to right |
| CLKL, RA, RB | metal 2 | channel tracks, left to right |
| VSSD | metal 1 | rail between the NMOS row and the switch band, left to right |
| CB | metal 3 | line from the bottom edge to the top edge, 2.0 um from the left edge |
| S | metal 1 | bar along the top edge over the switch pair |
| OUTP, OUTN | metal 3 | stubs on the top edge, one over each switch drain |

The top edge faces the source array. The row lines and supplies continue through abutted cells,
and CB continues through cells stacked in one column. Because S, OUTP and OUTN leave on the top
edge, rows of cells cannot abut top to bottom and need a channel between them.

## Matching and timing

The two switches are one generator cell placed twice without mirror, with the source on the left
and the drain on the right, so their current flows the same way. MSN is MSP moved right by 3.0 um,
which is also the distance between the GP driver (columns 9 and 10) and the GN driver (columns 11
and 12). Each gate line is then a copy of the other: a metal 1 wire of 2.95 um from the driver
PMOS drain to the driver NMOS drain, a 1.29 um bridge to the follower's source, and a metal 2 wire
of 2.24 um over the VSSD rail to the gate contact. Each drain rises through a via 1 and a via 2
to its metal 3 stub. The S bar crosses both stubs, and no other wire passes over either switch.
The S well and bar run on 2.8 um to the right of MSN, close to the 3.0 um between the two
switches, so that OUTN has metal and well on its right as OUTP does. The channel tracks that
cross GP also cross GN, which is why the Q and QB tracks run on to column 12.

The extraction that the LVS run under Checks made (Magic, capacitance only) gives the two sides
nearly the same load:

| Net | Total | Largest parts |
|---|---|---|
| GP | 1.675 fF | VSSD 0.587, VSWH 0.286, S 0.202, Q 0.189, OUTP 0.061 |
| GN | 1.688 fF | VSSD 0.564, VSWH 0.349, S 0.224, QB 0.155, OUTN 0.061 |
| OUTP | 0.797 fF | S 0.607, VSSD 0.091, GP 0.061 |
| OUTN | 0.811 fF | S 0.563, VSSD 0.149, GN 0.061 |

GP couples mostly to Q and GN to QB, because the gate pin next to each driver output carries the
driver's own input. Each output couples to its own gate line equally.

Every cell has its own clock inverter beside the latch. CLKL is picked off its track at columns 1
and 5, and CLKB is a local wire of the same length in every cell. Cells must be placed without
mirror, so that every latch sees its clock the same way and every switch pair keeps the same
current direction.

The timing plan gives the clock tree and the latch 2 ns together in the settling budget, and asks
that the switch gates cross low, so that one switch still conducts at the crossing and S moves
less than 100 mV. The layout serves both by keeping the latch, the drivers and the switches in one
cell, so no wire outside the cell lies between the latch and a switch gate, and by drawing GP and
GN as copies of each other, so both edges see the same load. What it cannot shorten is the QB
track, which must reach the GN driver in column 11. With every logic device at 0.42 um, turning
the cell off pulled QB up through three minimum PMOS in series against 5.34 fF of wiring, and the
drawn cell missed the delay limit (see Bench). The QB stacks are now twice as wide, and the QB,
CLKB and Q tracks are narrow and spaced apart. QB carries 5.24 fF of wiring and Q 4.52 fF, and the
coupling between them, which counts twice because they swing in opposite directions, fell from
1.50 to 1.16 fF.

The cell's own wiring adds to the row and column lines. Per cell, the extraction gives 6.26 fF on
CLKL, 6.03 fF on RA, 4.97 fF on RB and 2.06 fF on CB, and inside the cell 2.89 fF on CLKB, 4.52 fF
on Q, 5.24 fF on QB and 5.48 fF on S. A row of 16 cells then loads CLKL with about 100 fF, and
an RT line, which is RB of one row and RA of the next, with about 176 fF. Since every instance is
the extracted cell, spice/gen_swarray.tcl counts only the wires outside the cells: the 20 um from
a buffer to the array on CLKL, that and one row pitch on an RT line, and that and the seven
channels of a column on a CT line. It places the rows at a pitch of 15.6 um (the cell and a 6 um
channel for the two output buses), and the S lines run straight down from the source array,
whose column pitch is also 21.6 um.

## Checks

signoff/savtx_unit_sw.toml (kind analog) judges the drawn cell alone, as Magic extracts it
(capacitance only). `make layout` and so `make all` write the GDS. The configuration runs DRC,
LVS, the extraction, three rows on bench/unit_sw.sp and the hold row on bench/hold.sp at tt,
ss_cold and ff_hot, and the planted fault. signoff/savtx.toml still lists the cell in [library],
so the benches of the whole DAC run its schematic with the drawn cell's port wiring added by
spice/gen_swarray.tcl.

| Check | Tool | Result |
|---|---|---|
| DRC | signoff drc (the kit's KLayout deck and Magic's full rules) | no violation |
| LVS | signoff lvs (Magic extraction, netgen with sky130A_setup.tcl) | 24 devices and 10 ports match |
| Planted fault | signoff faults, `make unit-sw-layout` on the patched copy | fails LVS |

These checks are outside the configuration and were run by hand on the GDS that `make
unit-sw-layout` writes, with the wide QB stacks:

| Check | Tool | Result |
|---|---|---|
| DRC, full rules | Magic (`drc euclidean on`, `drc style drc(full)`, `drc check`, `drc catchup`, `drc list count total`) | 0 errors |
| DRC of three abutted cells at 21.6 um | Magic, full rules | 0 errors |
| Antenna ratios | [layout/antenna.tcl](../layout/antenna.tcl) on the cell | 0 violations |

The planted fault [tests/faults/unit_sw_outputs_swapped.patch](../tests/faults/unit_sw_outputs_swapped.patch)
puts the OUTP label on the drain stub of MSN and OUTN on that of MSP. Built from a patched copy,
the layout fails LVS. netgen finds both driver groups wired differently from the schematic,
because the switch gated by GP now lands on OUTN.

## Bench

[bench/unit_sw.sp](../bench/unit_sw.sp) drives the cell as the switch array does. CLK reaches a row
of 16 cells through the row's sky130_fd_sc_hd__clkbuf_8, RA, RB and CB come from
sky130_fd_sc_hd__buf_4 on VCCD, VSWH is the corner's switch-bias level through 1 kohm and 10 pF,
S takes a 10 uA bench source with 10 fF (the S line of row 0 and the cascode's drain, the least
that S sees), and each output is held at 127 mV through 200 ohm and 2 pF. The data lines change
while the latches are closed, so the cell under test turns on and off through CB, then with the
whole row through RB, and holds its state at one edge. [bench/measure/unit_sw.tcl](../bench/measure/unit_sw.tcl)
takes each falling edge of CLKL at the cell, checks that GP and GN cross exactly once where the
selection changed and never where it held, and that the unit reaches the output that the gates
select, and prints:

| Figure | Meaning | Limit |
|---|---|---|
| `delay_ns` | CLKL falling at the cell to the crossing of GP and GN, the slower of turn-on and turn-off | 1.34 ns |
| `cross_v` | GP at that crossing, the higher of turn-on and turn-off | 0.18 V |
| `s_step_mv` | largest move of S from the falling edge to the next rising edge | 100 mV |

The delay limit is the 2 ns of clock tree and latch less 0.66 ns, which CLK to CLKL took at
ss_cold in a scratch deck of the clock tree with 16 extracted cells on each row. The crossing
limit is the gate level at which two switches sharing the unit need S less than 100 mV above one
switch on at VSSD: 0.184 V at ss_cold, 0.205 V at tt and 0.238 V at ff_hot (DC, one W = 2 um,
L = 0.35 um switch against two, drain at 127 mV).

The drawn cell meets the delay at every corner. These are the figures of
`signoff run -j 2 signoff/savtx_unit_sw.toml` (extracted) and of `signoff sim
signoff/savtx_unit_sw.toml unit_sw --corner CORNER --schematic` (schematic), on the working tree
after commit d0d9c80 with the wide QB stacks:

| Figure | tt extracted | tt schematic | ss_cold extracted | ss_cold schematic | ff_hot extracted | ff_hot schematic |
|---|---|---|---|---|---|---|
| delay, turn-on (ns) | 0.521 | 0.232 | 0.898 | 0.373 | 0.349 | 0.163 |
| delay, turn-off (ns) | 0.485 | 0.259 | 0.897 | 0.474 | 0.325 | 0.171 |
| crossing, turn-on (V) | 0.315 | 0.320 | 0.304 | 0.318 | 0.294 | 0.306 |
| crossing, turn-off (V) | 0.144 | 0.161 | 0.143 | 0.199 | 0.168 | 0.171 |
| S step (mV) | 26.0 | 39.4 | 35.1 | 46.6 | 19.4 | 27.0 |

With every logic device at 0.42 um, the extracted cell took 1.133 ns to turn on and 1.450 ns to
turn off at ss_cold. Most of the turn-off delay lay between CLKL and QB: QB rose 1.0 ns after
CLKL fell, and Q fell 0.5 ns after that. The sizes were chosen on that extraction at ss_cold, with
the widths edited in its netlist and the junction areas scaled, but its wiring kept (ngspice by
hand on a copy of the signoff run folder):

| Devices at 0.84 um | Turn-on (ns) | Turn-off (ns) | Crossing, turn-on (V) | S step (mV) |
|---|---|---|---|---|
| none | 1.133 | 1.450 | 0.296 | 38.0 |
| MP1 to MP4 | 1.174 | 0.809 | 0.296 | 37.5 |
| MP1 to MP4, MN1 to MN4 | 0.944 | 0.902 | 0.303 | 36.4 |
| MP1 to MP4 and MP5 | 0.999 | 0.837 | 0.323 | 35.3 |
| MP1 to MP4, MP5, MNDP and MNDN | 0.993 | 0.848 | 0.185 | 74.9 |

Widening the PMOS stack alone moved the delay to turn-on, which then ran through MN1 and the
minimum N1 stack, so both stacks were widened. A wider MP5 speeds the rise of Q instead, but
raises the crossing. In every row of the table the S step is a dip of S while the gates move,
through the switches' gate capacitance. Wider pull-down drivers bring the crossing down to
0.185 V, but GP and GN then fall so fast that S dips twice as far, so the drivers were left at
minimum size. Drawn with the wide stacks, the cell took 0.950 ns at ss_cold on the old tracks and
0.898 ns on the narrow, spaced ones.

On turn-on, GN starts to rise as GP starts to fall, so the gates cross at about a third of the
VSWH swing, on the schematic as on the layout. At 0.30 V two switches need S 188 mV above its
level at rest to pass the unit between them (DC, tt), so at the crossing neither conducts its
share. The edges are fast enough that S moves only 19 to 35 mV, within the plan's 100 mV, so
unit_sw_s_step holds the requirement and unit_sw_cross is printed as a stretch row.

The wider MP1 adds 0.42 um of gate width to CLKL in every cell. In the ss_cold run of bench/unit_sw.sp,
the row's clock buffer took 0.383 ns from CLK to CLKL against 0.380 ns with the minimum cell
(a `meas` added to copies of the two run folders).

## Whole DAC with the extracted cell

`signoff sim signoff/savtx.toml BENCH --corner tt`, one run at a time under `taskset -c 2,3`, with
the new wire loads. The first two columns hold the cell with every logic device at 0.42 um, on the
working tree after commit d0d9c80, and the schematic column ran a scratch copy of
signoff/savtx.toml that lists the cell in [library] again. The last column holds the cell with the
wide QB stacks, in a copy of commit d0d9c80 that took the switch cell's schematic, layout script,
bench and configurations, signoff/savtx.toml, the hold bench and the switch array's wire loads
from the working tree.

| Figure | Schematic cell, 0.42 um | Extracted cell, 0.42 um | Extracted cell, wide QB stacks |
|---|---|---|---|
| dac `error_lsb` | 0.00617 | 0.00724 | 0.00717 |
| dac `settle_ns` | 4.228 | 4.675 | 4.617 |
| dac `hold_ns` | 2.222 | 2.177 | 2.185 |
| dac `vswh_droop_mv` | 47.1 | 90.9 | 63.0 |
| dac `power_mw` | 3.410 | 3.519 | 3.523 |
| dac wall time | 315 s | 378 s | 366 s |
| static `dnl_lsb` | 0.00397 | 0.0039 | 0.00464 |
| static `inl_lsb` | 0.00584 | 0.00651 | 0.00673 |
| static `ifs_ma` | 1.2746 | 1.2746 | 1.2746 |
| static (`--samples 0`) wall time | 122 s | 153 s | 144 s |

The extraction couples VSWH to QB (about 1.0 fF), Q (0.32 fF), GP and GN (0.29 and 0.35 fF) in every
cell, and QB and Q swing the whole of VDDL, so the droop of VSWH after a full-scale step grows with
the extracted cell. With the wide QB stacks the droop is a third smaller, and we have not traced
which change of the cell caused that. Settling stays far inside its 40 ns. The static run grows by
about a fifth and the dac run by a sixth against the schematic cell. The hold bench (`signoff sim
signoff/savtx.toml hold --corner ff_hot --samples 0`, in the same copy) read 1.92 ns with the wide
QB stacks, against the 1 ns it must keep; it now runs in signoff/savtx_unit_sw.toml
(doc/hold_margin.md). At ss_cold one static run without mismatch took 148 s with
the extracted 0.42 um cell against 130 s with the schematic cell (that one beside a second static
run), and read a DNL of 0.042 LSB against 0.002 LSB and a full scale of 1.2754 mA against 1.2760 mA.

## Not done

- The gates still cross at 0.29 to 0.32 V when the cell turns on, against the 0.18 V of the
  stretch row. A lower crossing needs a later rise of GN, without the faster fall that deepens
  the dip of S.
- The 0.66 ns of clock tree in the delay limit was measured with the minimum cell and has not
  been measured again.
- The benches of the whole DAC do not simulate the extraction: with it two-core CI would take about
  113 minutes against 100 (doc/failures/unit-sw-extraction-cost.md). They run the cell's schematic,
  and spice/gen_swarray.tcl adds to every line the capacitance that the drawn cell puts on its
  ports in this extraction.
- Eight rows of cells stand 124.8 um tall with the channels that gen_swarray.tcl assumes. The
  floor plan of the switch rows beside the source array is not drawn.
- Density rules are not run, as for the source array.
