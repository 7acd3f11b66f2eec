# Two co-simulated decoders in one deck

## Seen
The pair's transient holds one d_cosim decoder for each channel. With both instances on the one
model `savtx_decoder`, ngspice printed "Duplicate value 1 in cm_irreversible()" for the second
instance and crashed (SIGSEGV) right after the operating point. Two models on the same library
file ran, but the codes came out wrong (code 5 read as 1, 37 as 20). With `irreversible=0` both
decoders drove nothing.

## Cause
Each d_cosim instance needs an irreversible place of its own, and ngspice's Verilator shim keeps
its record of the outputs in a static array of the loaded library. Two instances of one library
file share that array.

## Fix
Channel Q's decoder loads its own copy of the library (rtl/decoder.mk copies
build/decoder/savtx_decoder_cosim.so to savtx_decoder_cosim_q.so; a link is not enough) through the
model `savtx_decoder_q` at irreversible place 2, which bench/iq.sp defines beside the single
DAC's models. Both channels then convert their own sequences at tt with a settled error of
0.003 LSB (scratch copy of the deck).
