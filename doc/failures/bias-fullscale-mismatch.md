# Full scale misses its limit in mismatch runs

## Seen
Static bench on the schematic at ss_cold with mismatch, 40 seeds in the CI run of commit 3eac1c9:
full scale from 1.1991 to 1.3226 mA against 1.2319 to 1.3081 mA, with the nominal run at
1.2696 mA. The worst INL of the same seeds was 0.552 LSB. The start-up bench with mismatch
showed the reference current following full scale seed by seed.

## Cause
Every unit copies the same reference current, so the op-amp's input offset, the reference PMOS
against its copy and the shared NMOS diode shift all 127 units together and do not average.
The op-amp's input pair (lvt, 5/4) and its loads (1/2) gave 5.6 mV of offset sigma from Vth
alone, 1.4 % of full scale against the 0.40 V reference. The reference PMOS and its copy (lvt,
16/4) added 0.7 %, and the shared NMOS diode (8/2) 0.64 %. The row NMOS mirrors (8/2) were the
largest row-to-row term and set the INL.

## Fix
Each device was sized from the kit's mismatch coefficients, with the analysis in
doc/fullscale_mismatch.md. The input pair is 20/12 with 5/10 loads, the reference PMOS and its
copy have L = 10, and every NMOS device on VBN (shared diode, row mirrors, cascode and switch
bias branches) went from L = 2 to L = 4 at the same current density. The larger gates of the
reference moved the op-amp's output pole down, and the first cut lost its phase margin (38
degrees at ff_hot, -40 C). Loads that were too long (2/10) also left the input pair with 55 mV of
VSD at ff_hot, 85 C. The loop bench across the corners and temperatures chose the final sizes,
with a phase margin of 74.5 degrees or more. In the CI run of commit 2b4bcfa the 40 seeds of the
static bench at ss_cold, on the extracted array, read 1.2493 to 1.2813 mA with INL at most
0.394 LSB.
