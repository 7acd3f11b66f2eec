# The pair model could not pass a file name to its channels

## Seen
model/savtx_iq.sv instantiates savtx_dac twice, each with its own parameter file. Icarus 13
stopped with "Unable to bind variable" on any expression that used a `string` parameter, so the
file names could not be passed down.

## Cause
A known limitation of Icarus 13 with `parameter string` (its issue 1442).

## Fix
savtx_dac's PARAMETERS is an untyped parameter, and savtx_iq and its testbench hold the paths as
1024-character vectors; `$fopen` and `%0s` skip the leading zero bytes. The one-channel testbench
wrote byte-identical records with the old and the new savtx_dac.sv on the same parameter file.
image::run refuses a path with a quote or of more than 1024 characters.
