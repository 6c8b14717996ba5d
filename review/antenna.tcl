# ============================================================================
# antenna.tcl    Magic's antenna check on one drawn cell, for make review-antenna
# ============================================================================
# The cell comes from a GDS; CELL names it. The check runs on Magic's own
# extraction, in the folder Magic runs in. Without debug, antennacheck
# lists its violations only as feedback areas, so the count of those is
# printed; debug also prints each one with its ratio and limit.

set cell $::env(CELL)
gds read $::env(GDS)
load $cell
select top cell
extract all
feedback clear
antennacheck debug
antennacheck
puts "antenna feedback areas: [feedback count]"
quit -noprompt
