set gds $::env(ANTENNA_GDS)
set top $::env(ANTENNA_TOP)
set folder [file dirname [file normalize $gds]]

# EXTRACTION
gds readonly true
gds read $gds
load $top
select top cell
cd $folder
extract do local
extract all

# ANTENNA RATIOS
# antennacheck prints nothing for a clean layout, so the count is read from the feedback areas
# that it leaves, and a run that stops before the last line prints no count at all.
antennacheck
feedback save [file join $folder $top.antenna.txt]
puts "antenna_violations = [feedback count]"
quit -noprompt
