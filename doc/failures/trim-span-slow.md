# The trim's span fell short on the slow process

## Seen
The first trim units were two nfet_01v8 of W = 1 um and L = 19 um in series, sized so that one unit
carries 0.13 % of the NMOS diode's current. On the one-channel slice (schematic, no mismatch) the
step read 0.131 % at tt and 27 C but 0.120 % at ss and 27 C, so the trim reached only -3.98 % below
mid code at ss, against the +-4 % it must span.

## Cause
A unit is long and narrow and the diode device short and wide, so the kit's length and width
terms move their thresholds differently with process. Against its W/L share, a unit carried 0.78
of the diode's current density at tt, 0.72 at ss and 0.86 at ff. The unit's share of the diode,
and so the step, follows that ratio.

## Fix
The units are now L = 17 um each (34 um a unit), 12 % more current, and the fixed diode devices
MND1 to MND4 went from W = 16 to 15.28 um so that mid code, with 31 units joined, gives the full
scale of the untrimmed design at tt. On the slice the steps read 0.14 % at tt, 0.13 % at ss and
0.155 % at ff (27 C), and the span is at least 4.09 % below and above mid code at ss. The ratio
still moves mid code's full scale by -0.43 % (ff) to +0.47 % (ss) from the untrimmed design; the
fullscale rows at mid code hold with that.

## Later
The units now mirror a bias diode of their own instead of taking their gate from VBN, which makes
the steps equal across the code range and halves their spread over process (doc/trim_leg.md).
