# The pair model's image floor came from rounding ties

## Seen
With two identical parameter files the pair model should leave no image, but the first testbench
read an image of 108.3 dB below the tone, where the gain cases agreed with their formulas to
0.001 dB.

## Cause
The tone's phases fell exactly on the zero crossings of cos and sin for some samples, where the
code 63.5 + 63.5 x is a tie. The two functions reach zero with residues of opposite sign near
1e-16, so one channel rounded to 64 and the other to 63. One code step in one sample of 4096 is
20 log10(4096 x 0.254 / 0.004) = 108.3 dB.

## Fix
bench/model/savtx_iq_tb.sv offsets the tone's phase by half a step of 2 pi / 4096, so no sample
falls on a tie. With identical channels the image bin is then exactly zero, and image::db reports
that as an error instead of a figure. The trim search does not run the image without mismatch.
