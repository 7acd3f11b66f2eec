# wrdata all writes a second time column

## Seen
The co-simulation check deck wrote its waveforms with `wrdata FILE all` after a `save` list. The
table then carried a `time` column at both ends, and wave::read merged the two into one column
of twice the length, so crossing searches failed on an empty value.

## Cause
`all` includes the time vector itself, which wr_singlescale already writes first.

## Fix
Decks list the saved vectors by name in `wrdata`, never `all`.
