# Unit cell: S glitch over 100 mV from skewed switch-gate edges

## Seen

The first cut of savtx_unit_sw had plain inverter drivers (22 transistors). GP was driven from Q
and GN from QB, each by an NMOS pull-down and an lvt PMOS pull-up (W=0.42 L=0.35) from VSWH. In
the one-row slice testbench (schematic, a scratch deck not kept in the project; 16 cells, 200 ohm
loads, row 3 wire loads, 1 us, VSWH at 1.2, 1.0
and 1.45 V), S of column 8, which has the shortest S line of the row (12.4 fF), dipped by 112 mV
at tt, 107 mV at ss_cold and 126 mV at ff_hot when a cell turned off. The cells steered to the
right side at every corner.

## Cause

The switch body is tied to S, so the whole gate oxide of a switch couples its gate edge into S.
The two gate edges only cancel if they run together. QB changes one inverter delay before Q, and
the GN pull-down turns on near the NMOS threshold while the GP pull-up waits for Q to fall below
VSWH minus the PMOS threshold. On turn-off the fast fall of GN therefore ran 70 to 260 ps ahead
of the rise of GP. At ss_cold the rise of QB through three minimum series PMOS, and the weak
pull-up at VSWH = 1.0 V, made the gap widest.

Slowing the GN pull-down (L = 0.5 um) cut ff_hot to 67 mV but raised ss_cold to 132 mV, because
it moved the fall later without moving the rise. Widening the AOI21 pull-up made ff_hot worse
(134 mV).

## Fix

Each driver got an NMOS source follower from VSWH (W=0.42 L=0.15, MNUP and MNUN) whose gate is
the node that also drives the other gate's pull-down. The fall of one gate and the rise of the
other now start from the same edge and the same threshold, and both use NMOS devices, so they
track across corners. The follower loses drive as its output rises, which keeps the rise
slower than the fall. The PMOS pull-ups stay as keepers that bring the off level to VSWH. The
worst dip of the same S line fell to 46 mV (tt), 35 mV (ss_cold) and 69 mV (ff_hot), at 24
transistors. At the VSWH levels of savtx_swbias (0.92, 1.06 and 0.78 V) it is 32, 35 and 22 mV.
