#!/bin/bash
# Magic's crash on a long edge

set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
work=$root/build/wide_extraction
counts=${*:-52000 53000}
big_stack_kb=65536

# Check the tools
if [ -z "${PDK_ROOT:-}" ]; then echo "wide_extraction: PDK_ROOT is not set"; exit 1; fi
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
if [ ! -f "$magicrc" ]; then echo "wide_extraction: no sky130A.magicrc under \$PDK_ROOT"; exit 1; fi
if ! command -v magic >/dev/null; then echo "wide_extraction: magic is not on PATH"; exit 1; fi
echo "wide_extraction: Magic $(magic -dnull -noconsole --version 2>/dev/null | head -n 1), stack limit $(ulimit -s) kB"

# Draw and extract one count
# Prints the outcome, and returns 1 when the cell could not be drawn.
extract_once() {
    local pieces=$1 stack=$2 folder=$work/pieces_$1_stack_$2
    rm -rf "$folder"; mkdir -p "$folder"; cd "$folder" || return 1
    PIECES=$pieces magic -dnull -noconsole -rcfile "$magicrc" "$here/line_over_pieces.tcl" </dev/null >draw.log 2>&1
    if [ ! -s line_over_pieces.gds ]; then echo "wide_extraction: $pieces pieces: no GDS drawn; see $folder/draw.log"; return 1; fi
    ( ulimit -s "$stack"; magic -dnull -noconsole -rcfile "$magicrc" "$here/extract.tcl" </dev/null >extract.log 2>&1 )
    local status=$?
    local outcome="exit $status"
    if [ $status -gt 128 ]; then outcome="killed by signal $((status - 128))"; fi
    if grep -q '^SCRIPT FINISHED$' extract.log; then outcome="$outcome, SCRIPT FINISHED"; else outcome="$outcome, no SCRIPT FINISHED"; fi
    echo "wide_extraction: $(grep '^line_over_pieces:' draw.log | sed 's/^line_over_pieces: //'), stack $stack kB: $outcome"
}

# Run each count, then the last with a larger stack
for pieces in $counts; do
    extract_once "$pieces" "$(ulimit -s)" || exit 1
done
extract_once "$pieces" "$big_stack_kb" || exit 1
