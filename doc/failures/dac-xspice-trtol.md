# The decoder's XSPICE devices multiply the time points

## Seen
The first whole-DAC run at tt did not finish within 20 minutes. Its log starts with "Reducing
trtol to 1 for xspice 'A' devices".

## Cause
With any XSPICE device in a circuit, ngspice cuts the truncation-error factor trtol from 7 to 1
for the whole circuit, so every analog node is held to a seven times tighter time-step control.
The d_cosim decoder and its bridges are XSPICE devices.

## Fix
The dac deck sets the control variable `xtrtol`, which keeps the analog part at the given factor
(7 at first, 14 since bench-time-steps.md). It also uses KLU and a TSTEP of 5 ns, because ngspice
caps every step at TSTEP.
