# VSWH too close to the switch source at tt

## Seen
Scratch DC run on the savtx_swbias schematic, after the follower became a level-shifted wide
device. The switch replica MR was W=0.5 L=0.35 at 9.4 uA and the shifter diode MW had the density
of the follower. VSWH was 0.78 V at tt, 0.13 V above the switch source S (0.65 V), where at least
0.2 V is needed.

## Cause
At 19 uA/um the replica density was only four times that of the switch (5 uA/um), which raises
its VSG by about 0.15 V. The shifter took a further 25 mV because its current came out below
plan.

## Fix
MR is W=0.42 at 11 uA (26 uA/um), and MW is wider than the follower's density (W=20 at 3.4 uA),
which lifts VSWH about 30 mV above the replica. VSWH is now 0.92 V (tt), 1.06 V (ss_cold) and
0.78 V (ff_hot), at least 0.27 V above S at each corner.
