# Unit switch cell layout

savtx_unit_sw is drawn by the Magic Tcl script [layout/savtx_unit_sw.tcl](../layout/savtx_unit_sw.tcl),
and `make unit-sw-layout` writes build/layout/savtx_unit_sw.gds. The cell holds the 24 devices of
[xschem/savtx_unit_sw.sch](../xschem/savtx_unit_sw.sch), each drawn by the kit's generator: 10
pfet_01v8 and 12 nfet_01v8 of W = 0.42 um and L = 0.15 um, and the two pfet_01v8_lvt switches of
W = 2 um and L = 0.35 um. It is 21.6 um wide, the column pitch of the source array, and 9.6 um
tall (207.36 um2), so 16 cells abut in a row under the 16 columns of the array.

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
- a channel of five metal 2 tracks (QB, then CLKB and Q on one track, CLKL, RA and RB)
- the NMOS row
- the VSSD rail on metal 1 over a row of p-taps
- the switch pair in its own n-well tied to S, under an S bar on metal 1 along the top edge

Devices sit in gate columns at a 1.5 um pitch. Each PMOS and the NMOS below it share a gate net,
joined by local interconnect across the channel, and the gate reaches its track through a
contact and a via 1 beside the gate. The generator draws every gate contact on the channel side
and on local interconnect only, so the metal 1 wires that join the two rows can pass over it.
Neighbouring terminals of one net are bridged on metal 1. P2 and N1 each need one longer link,
which runs on metal 2 along its row, and N3 runs on metal 2 just above the NMOS row.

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
| GP | 1.686 fF | VSSD 0.586, VSWH 0.287, S 0.202, Q 0.194, OUTP 0.061 |
| GN | 1.697 fF | VSSD 0.561, VSWH 0.352, S 0.224, QB 0.162, OUTN 0.061 |
| OUTP | 0.796 fF | S 0.607, VSSD 0.091, GP 0.061 |
| OUTN | 0.811 fF | S 0.563, VSSD 0.149, GN 0.061 |

GP couples mostly to Q and GN to QB, because the gate pin next to each driver output carries the
driver's own input. Each output couples to its own gate line equally.

Every cell has its own clock inverter beside the latch. CLKL is picked off its track at columns 1
and 5, and CLKB is a local wire of the same length in every cell. Cells must be placed without
mirror, so that every latch sees its clock the same way and every switch pair keeps the same
current direction.

The cell's own wiring adds to the row and column lines. Per cell, the extraction gives 6.43 fF on
CLKL, 6.00 fF on RA, 4.93 fF on RB and 2.04 fF on CB, and inside the cell 3.10 fF on CLKB, 4.98 fF
on Q, 5.34 fF on QB and 5.48 fF on S. A row of 16 cells then loads CLKL with about 103 fF, and
an RT line, which is RB of one row and RA of the next, with about 175 fF, before any wire outside
the cells.

## Checks

There is no configuration for this cell in signoff/ yet. The signoff figures below come from
`signoff run CONFIG --only drc,lvs` on a configuration of kind analog that lists only this cell,
with build/layout/savtx_unit_sw.gds as its layout and build/xschem/savtx_unit_sw.spice as its
schematic.

| Check | Tool | Result |
|---|---|---|
| DRC, full rules | Magic (`drc euclidean on`, `drc style drc(full)`, `drc check`, `drc catchup`, `drc count`) | 0 errors |
| DRC | signoff drc (the kit's KLayout deck and Magic's full rules) | no violation |
| LVS | signoff lvs (Magic extraction, netgen with sky130A_setup.tcl) | 24 devices and 10 ports match |
| DRC of three abutted cells at 21.6 um | Magic, full rules | 0 errors |
| Antenna ratios | [layout/antenna.tcl](../layout/antenna.tcl) on the cell | 0 violations |

The planted fault [tests/faults/unit_sw_outputs_swapped.patch](../tests/faults/unit_sw_outputs_swapped.patch)
puts the OUTP label on the drain stub of MSN and OUTN on that of MSP. Built from a patched copy,
the layout fails LVS. netgen finds both driver groups wired differently from the schematic,
because the switch gated by GP now lands on OUTN.

## Not done

- No bench simulates the extracted cell. The models configuration still runs the schematic, so
  the hold margin and the GP and GN edges have not been rerun with the cell's wiring. In a scratch
  copy of the configuration that gave the cell its layout key, one static run at tt took 135 s
  against 111 s with the schematic cell (two signoff sim runs side by side, commit 60d758d). The
  extraction holds 133 capacitors a cell, so every whole-DAC run would grow by about a fifth.
- The wire loads in spice/gen_swarray.tcl assume cells of 12 by 8 um, 0.15 fF/um and a fan-in
  from the source pitch, which gives 32 fF for a CLKL or RT line. The drawn cell tiles at the
  source pitch, and a row of drawn cells loads these lines three to five times as much.
- Eight rows of cells stand 76.8 um tall before the channels between them. The floor plan of
  the switch rows beside the source array is not drawn.
- Density rules are not run, as for the source array.
