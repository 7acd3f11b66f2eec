# Hold margin of the retiming latches

Every unit cell has a latch that is transparent while its row clock CLKL is low and closes when
CLKL rises. The decoder registers its row and column lines on DCLK, which is CLK delayed by six
clkdlybuf4s50_1 in spice/savtx_clkdata.spice, and the lines reach the cells through buf_4 line
buffers. The hold margin is the time from CLKL's rise at the cells to the first change of a row
or column line there, and it must be at least 1 ns at every corner (row `hold` of
signoff/savtx_unit_sw.toml, figure `hold.hold_ns`). That configuration judges the drawn cell alone,
so the bench runs on 16 extracted cells.

The dac bench prints the same figure from the whole DAC, but there it read 1.5 to 2.6 ns at tt over
three decks. That transient sets no largest step below its 5 ns TSTEP, so the points across each
edge are left to the step control, and its decoder is a co-simulated model behind a bridge.
bench/hold.sp measures the margin on one switch row with a largest step that does not move it.

## The bench

bench/hold.sp holds:

- spice/savtx_clkdata.spice as it is, with the clock gate (PD low), the clock root, its trunk, all
  eight row clock buffers (so the trunk carries its full load) and the delay chain to DCLK
- 17 sky130_fd_sc_hd__dfrtp_1 on DCLK, the register that the routed decoder uses for its outputs,
  driving the buf_4 buffers of RT6, RT7 and CT1 to CT15
- row 6 of the switch array, 16 savtx_unit_sw cells with RA on RT6, RB on RT7 and CB on CT1 to
  CT15 and VSSD, and the wire loads that spice/gen_swarray.tcl gives row 6 for drawn cells
  (3.0 fF on CLKL6, 5.3 fF on each RT line, 9.3 fF on each CT line)
- VSWH at the corner's level through 1 kohm and 10 pF, a 10 uA unit current into every S node,
  and the 200 ohm loads, the output bus and the 2 pF filter input on OUTP and OUTN

CLK rises once, at 1 ns, through 50 ohm with a 0.2 ns edge, and the run ends at 12 ns. Before the
edge the circuit sits at its operating point with CLK low, which is where it sits late in the low
half of a 20 MHz period. RT6 and the odd CT lines rise on the edge and RT7 and the even CT lines
fall, so both kinds of line move both ways in one run. Each register's start value is set by an
`.ic` on its slave latch node, which binds only in the operating point.

bench/measure/hold.tcl reads every edge at half of CLK's high level. It takes the last rise of
CLKL6 after the CLK rise and the first crossing of any line, either way, and prints the
difference as `hold_ns`. It fails when a line does not move after the edge, so a stuck line
cannot drop out of the figure unseen. Its tests are in tests/hold.test.

## Why row 6

The schematic of the clock tree has no distance in it. The trunk is one node with its 60 fF
estimate, every row buffer hangs on it, and every CLKL line gets the same wire load, so no row is
farther from the clock root than another. The rows differ only in their cells:

- rows 0 to 6 carry 16 cells on CLKL, and row 7 carries 15 because its last site is the dummy
- the first line to change is a CT line in every corner, and every CT line reaches every row
- row 0 has RA tied to VDDL, so only rows 1 to 6 see two RT lines move

So rows 0 to 6 have the least margin and the same margin, and we take row 6 because both of its RT
lines are live. A run with the last cell of row 6 removed, as in row 7, read 0.007 ns more at
ff_hot. When the floor plan is drawn and the trunk gets a real length, the row at its far end
should replace row 6.

## Time step

The transient runs with a largest step of 10 ps, and ngspice takes that step across the whole
record (1211 points in 12 ns). Halving it to 5 ps in signoff's run folder of ff_hot, run by hand
with signoff's five .spiceinit lines (tools-and-traps), read 2.6285 ns against 2.6301 ns. On the
first version of the bench, in the models configuration with the reference and bias blocks, the
change was at most 0.0024 ns over the three corners.

## Results

`signoff sim signoff/savtx_unit_sw.toml hold --corner CORNER`, with the QB stack of the cell at
0.84 um. The unit cells are extracted from build/layout/savtx_unit_sw.gds (capacitance only), and
the kit's cells are the ones that signoff extracts from the kit's layout in a configuration of kind
analog. Each run took 30 to 40 s of one core.

| Corner | hold_ns | Limit |
|---|---|---|
| tt | 3.6228 | 1 ns |
| ss_cold | 6.4605 | 1 ns |
| ff_hot | 2.6301 | 1 ns |

The first version of the bench ran in the models configuration on the kit's SPICE cells, without
the clock gate, and read 2.5956, 4.5038 and 1.9239 ns on the extracted unit cell and 2.6828,
4.6603 and 2.0022 ns on its schematic. The drawn cells put about 100 fF of their own wiring on
CLKL (doc/unit_sw_layout.md); added as one capacitor to CLKL6 of the schematic run at ff_hot, it
lowered that figure to 1.9177 ns, the whole difference between the two views there. The rest of
today's higher margin came with two changes made together, the move to the analog configuration,
where the kit's cells are signoff's extractions of their layout, and the clock gate that
power-down put ahead of the clock root and the delay chain. The two were not run apart.

## What the figure leaves out

- The decoder as `make flow` routes it (6_final.v) puts two levels of clkbuf_8 between its clock
  pin and the registers and a clkdlybuf4s15_1 after each register. With that structure in the
  bench, ff_hot read 2.0238 ns (0.100 ns more). With only one clkbuf_8 ahead of the registers it
  read 1.8910 ns (0.033 ns less), because the buffer takes the 17 register clock pins off the last
  delay cell and saves more than its own delay. The bench keeps the registers on DCLK itself.
- The other rows' cells on RT6, RT7 and the CT lines are left out. They only slow the lines, so
  they would add margin.
- Every wire load is lumped at the far end of its line, as in the switch array.
- The bench runs without mismatch.
