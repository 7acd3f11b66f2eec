# Source array layout

savtx_srcarray is the drawn core of Savtx: 8 rows of 16 cascoded PMOS unit sources inside a full
ring of dummy sites, so 10 rows of 18 identical sites in all. The Magic Tcl script
[layout/savtx_srcarray.tcl](../layout/savtx_srcarray.tcl) draws it, and `make layout` writes
build/layout/savtx_srcarray.gds. Each site holds the unit source (pfet_01v8_lvt, 4 fingers of
W = 4 um, L = 4 um) and its cascode (W = 4 um, L = 0.5 um) side by side, each drawn by the kit's
device generator with its own n-tap guard ring, in one n-well that covers the array. A site is
21.6 um wide and 6.6 um tall, and the array 390.5 um by 67.1 um.

![The drawn array](srcarray_layout.png)

The picture shows the wells, diffusion, poly and metals 1 to 3 of the whole array, with the metal 4
supply plane hidden. `make layout-image` (KLayout, [layout/plot_layout.py](../layout/plot_layout.py))
drew it from the GDS that `make layout` writes with the script as committed beside this note.

## Wiring

| Layer | Carries |
|---|---|
| local interconnect | body ties from the outer source stripes to the source's guard ring, and from that ring to the cascode's |
| metal 1 | the generator's source and drain stripes, the joined gate pads, tabs under every via 1 |
| metal 2 | along each row: VBP over the source gates, VBC below the cascode gates and a VDDA strap over the sources, and in each site a short MID strap and a drain stub |
| metal 3 | in each column: 8 drain tracks, one for each row, and a 3 um VDDA line |
| metal 4 | a VDDA plane over the whole array |

| Port | Layer | Edge |
|---|---|---|
| VDDA | metal 4 | top left corner of the plane |
| VBP0 to VBP7, VBC0 to VBC7 | metal 2 | left, where the manifold rows sit |
| S0 to S126, SDUM | metal 3 | bottom, towards the switch array |

The drains leave on the bottom edge in column order. Column c brings out S(c), S(16 + c) and so
on up to S(112 + c), from left to right, followed by its VDDA line. The dummy columns bring out
tracks that are tied to VDDA.

## Matching

Every device is placed from one of the two generator cells, with no rotation or mirror, so all units have the
same finger order and current direction. Every unit site is an exact copy of the others. It has
a site on each side, because the ring of dummy sites gives the edge units the neighbours that the
inner units have. The dummies are drawn like the units, and their gates, drains and the node
between source and cascode are tied to VDDA, so they are off and LVS drops them as shorted
devices.

The metal over a unit is the same everywhere. Each site lies under all 8 drain tracks of its
column and under the column's VDDA line, and its drain stub runs under all 8 tracks. Only the
position of the one via 2 that joins the stub to its own track changes with the row. The ring
rows carry the same metal 2 lines as the unit rows, tied to VDDA through their dummies, so row 0
and row 7 see the same lines above and below as the inner rows.

The row lines enter from the left, where the manifold rows sit, and every unit of a row shares
one VBP and one VBC. Within a row, then, the units differ only by their position along x, and a
gradient along the row repeats in every row. Because the units of a row turn on in column order,
a current difference d between adjacent columns gives an INL of 32 d LSB at mid-row, and an
isotropic gradient g (relative current per um) gives about 690 g LSB. A gradient across the rows
moves each row's 16 units together, like an error of the row bias, and gives about 850 g LSB at
the 6.6 um row pitch. For 0.1 LSB, g must stay under 1.2e-4 per um.

The gate lines carry no DC current, but the sources draw 1.27 mA from VDDA, and the VSG of every
unit is set against the manifold's VDDA. We feed the array through the metal 4 plane, because a
metal 3 bus along one edge would have left the far columns about 4 mV low. A scratch run of the
array bench with VDDA 4 mV low at tt read 9.760 uA per unit against 10.001 uA, a loss of 2.4%.
The plane is about 6 squares long (0.3 ohm of metal 4), so the drop across it is under 0.2 mV,
and the metal 3 lines and metal 2 straps add under 0.1 mV. The extraction is capacitance only, so
no bench sees these drops.

## Checks

signoff/savtx_array.toml judges the drawn array alone. The bench
[bench/srcarray.sp](../bench/srcarray.sp) holds every drain at the switch-source level of its
corner, ties all rows to one ideal VBP and one ideal VBC, and reads the 128 drain currents at the
operating point. The bias and drain levels are those that the manifold and the switches gave at
code 127 in static runs of the whole DAC on the extracted array.

| Corner | VBP | VBC | Drains |
|---|---|---|---|
| tt | 1.010 V | 0.601 V | 0.589 V |
| ss_cold | 0.680 V | 0.333 V | 0.761 V |
| ff_hot | 1.331 V | 0.869 V | 0.459 V |

[bench/measure/srcarray.tcl](../bench/measure/srcarray.tcl) prints the mean unit current, the sum,
the one-sigma spread and the full spread over the 127 units, and the dummy unit's current. The
row unit_match holds the one-sigma spread in each of 3 mismatch runs at every corner to the
1.5% that the architecture's matching budget gives the unit source. The results below are from
`signoff run signoff/savtx_array.toml` and `signoff sim` design runs on the layout as committed with
this note.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DRC errors (kit's KLayout deck and Magic's full rules) | 0 | 0 | | |
| LVS | match | 256 devices and 145 ports match | | |
| One-sigma spread of the unit currents, 3 seeds | 1.5% | 0.56 to 0.65% | 0.72 to 0.83% | 0.48 to 0.55% |
| Unit current, nominal | | 10.001 uA | 9.911 uA | 10.098 uA |
| Spread of the unit currents, nominal | | 0 | 0 | 0 |

The extraction holds 8.1 pF of wiring capacitance. Each VBP line carries about 318 fF, of which
202 fF is to VDDA, and each VBC line about 93 fF, where the schematic's estimate was 32 fF for
each. Each drain carries about 24 fF, 5 fF of it to the neighbouring track.

The models configuration simulates this extraction in place of the schematic. The static bench at
tt, nominal, reads a full scale of 1.2703 mA on the extracted array and 1.2704 mA with
`--schematic` in the same tree. Its DNL and INL rise from 0.0003 and 0.0006 LSB to 0.0017 and
0.0037 LSB. The error decays over the first few codes and returns at the start of each row. That
points to slower settling of the heavier row lines after each 8 ns code step rather than to a DC
error, since the array bench reads no spread at all without mismatch. It was not traced further.

The planted layout fault [tests/faults/srcarray_sdum_tied.patch](../tests/faults/srcarray_sdum_tied.patch)
draws site (7, 15) as a tied-off dummy, which LVS must refuse. It does: VDDA and SDUM come out
shorted.

## Antenna ratios

signoff's DRC leaves antennas out, so `make antenna` (part of `make test`) runs Magic's
antennacheck on the GDS with the kit's ratios from sky130A.tech
([layout/antenna.tcl](../layout/antenna.tcl)) and fails on any violation or on a log without a
count. It sees only the wiring inside the array, so the row lines and drain tracks must be checked
again once the level above extends them. [tests/antenna.test](../tests/antenna.test) draws one
nfet whose gate sits on 1.5 mm of metal 1, which the check must flag, and the same gate on 5 um,
which it must pass.

## Not done

- The array is 5.8 times as wide as it is tall, because each source lays its four 4 um fingers
  side by side. Turning the site by 90 degrees would make it nearly square but needs a fourth
  routing layer under the supply plane.
- Density rules are not run, because they apply to a finished tile and the array's metal fill is
  left to the level that places it.
- The wiring from the manifold rows to the left edge and from the bottom edge to the switch array
  is not drawn, so it is neither estimated nor extracted.
