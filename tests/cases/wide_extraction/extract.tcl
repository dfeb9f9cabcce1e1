# Extraction as signoff runs it for LVS

crashbackups stop
if {[catch {
    drc off
    gds read line_over_pieces.gds
    if {[cellname list exists line_over_pieces] eq 0} { error {the cell was not read} }
    load line_over_pieces
    select top cell
    expand
    puts "UNIT [cif scale out]"
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o flat.spice
} problem]} { puts "Error: $problem" } else { puts "\nSCRIPT FINISHED" }
quit -noprompt
