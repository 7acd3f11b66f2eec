# vlnggen exits with status 0 when Verilator fails

## Seen
A decoder source with a syntax error made `ngspice vlnggen` print Verilator's error and then
`ngspice-45 done`, with exit status 0 and no library written. A make rule that relies on the exit
status would pass, and a stale library from an earlier build would still be loaded by the decks.

## Cause
The vlnggen script ends with `quit` on every path, failure included, and ngspice's quit returns 0.

## Fix
The decoder rule deletes build/decoder before it runs vlnggen and then tests that the library
exists and is not empty, printing the vlnggen log when it is missing.
