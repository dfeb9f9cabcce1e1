# Long line over a row of pieces

# Read the piece count
if {![info exists ::env(PIECES)] || ![string is integer -strict $::env(PIECES)] || $::env(PIECES) < 1} {
    puts "line_over_pieces: PIECES must be a count of 1 or more"
    exit 1
}
set pieces $::env(PIECES)
set pitch 0.34
if {[info exists ::env(PITCH)]} {
    if {![string is double -strict $::env(PITCH)] || $::env(PITCH) < 0.34} {
        puts "line_over_pieces: PITCH must be a number of 0.34 um or more"
        exit 1
    }
    set pitch $::env(PITCH)
}

# Start the cell
cellname create line_over_pieces
load line_over_pieces
tech unlock *

# Paint the line
# It runs 0.83 um above the pieces, well inside Magic's sidewall halo.
set length [expr {$pieces * $pitch + 1.0}]
box values 0um 2um ${length}um 3um
paint metal1

# Paint the pieces
for {set k 0} {$k < $pieces} {incr k} {
    set x [expr {0.5 + $k * $pitch}]
    box values ${x}um 1um [expr {$x + 0.17}]um 1.17um
    paint metal1
}

# Write the GDS
gds write line_over_pieces.gds
puts "line_over_pieces: $pieces pieces at a pitch of $pitch um under a line of [format %.2f $length] um"
quit -noprompt
