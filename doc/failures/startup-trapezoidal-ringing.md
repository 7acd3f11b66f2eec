# Start-up read late from trapezoidal ringing

## Seen
Start-up bench on the schematic at tt, 85 C, 100 ns VDDA ramp, trapezoidal integration (a design
run of commit 3a9597b with the gear option taken out). The current into RSET and its 5 pF
alternated from one 5 ns time step to the next long after the reference had settled, and read
as ready 9.90 us after the ramp. The drain current of the reference cascodes in the same run read
1.74 us. The bench had run only the 10 us ramp of the row, where the ringing stayed inside the
band.

## Cause
The trapezoidal rule has no damping, so after a fast edge the current of a capacitor (here the
5 pF at RSET) can alternate from step to step while every node voltage is smooth.

## Fix
The bench runs two copies of the bias section in one transient, one on a 100 ns ramp and one on
the 10 us ramp, under `.option method=gear`, and reads the drain current of the reference
cascodes, which excludes the capacitor's current. The post script prints both ready times and
`ready_us` as the later one. A 1 ms ramp, run once outside CI, is in doc/crossings.md.

The refstep bench keeps trapezoidal integration, so that real ringing of the loop is not damped
away, and reads the same cascode current, which cannot carry the capacitor's alternation. The loop
bench is an AC analysis and has no time step.
